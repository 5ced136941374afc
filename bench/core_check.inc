* ============================================================================
* core_check.inc  Core-on guard before any figure is printed
* ============================================================================
* The bench sets check_vref (V), check_idd (A) and check_index, the point of
* the current plot to judge, or -1 for an operating point. A bench whose
* reference is not xdut of pufref names its bias nets first (set check_vpg =
* vpg, and check_vpc and check_vng alike). A core left in its zero-current
* state, or a cascode bias that has lost its reference diode, fails here and
* prints no figure.
set check_gate = xdut.vpg
set check_cascode = xdut.vpc
set check_sink = xdut.vng
if $?check_vpg
  set check_gate = $check_vpg
end
if $?check_vpc
  set check_cascode = $check_vpc
end
if $?check_vng
  set check_sink = $check_vng
end
if check_index < 0
  let check_vsg  = v(vdda) - v($check_gate)
  let check_vth  = v(vth_s) - v(vthp)
  let check_vpc  = v($check_gate) - v($check_cascode)
  let check_vng  = v($check_sink)
else
  let check_vsg  = v(vdda)[check_index] - v($check_gate)[check_index]
  let check_vth  = v(vth_s)[check_index] - v(vthp)[check_index]
  let check_vpc  = v($check_gate)[check_index] - v($check_cascode)[check_index]
  let check_vng  = v($check_sink)[check_index]
end

* ----------------------------------------------------------------------------
* Expected vdda current at this corner and temperature
* ----------------------------------------------------------------------------
* The block's vdda current is PTAT copies of VT ln 24 / R1, 4.0 uA at tt and
* 27 C (idd bench). It scales with absolute temperature, and inversely with
* R1's sheet resistance, taken from the corner's xhigh_tc1 by the kit's rule
* tc1 = -1.47e-3 - 5e-7 rs, and with the restored body TC about 27 C. The
* window is a factor of 3 each way, so a healthy core sits in its geometric
* middle, and a dead core (tens of nA) or one running at several times its
* current is refused. $temp follows each temperature that a bench sets. A
* bench of part of the circuit first sets its own figure at tt and 27 C
* (set check_nominal = 2.36e-6).
let check_sheet    = -(xhigh_tc1 + 1.47e-3) / 5e-7
let check_delta    = $temp - 27
let check_body     = check_sheet / 2000 * (1 + xhigh_tc1 * check_delta + 2.7e-6 * check_delta * check_delta)
if $?check_nominal
  let check_tt = $check_nominal
else
  let check_tt = 4.0e-6
end
let check_expected = check_tt * ($temp + 273.15) / 300.15 / check_body
let check_idd_low  = check_expected / 3
let check_idd_high = check_expected * 3

* ----------------------------------------------------------------------------
* Cascode and sink bias windows
* ----------------------------------------------------------------------------
* vpg - vpc read 0.199, 0.350 and 0.632 V and vng 0.837, 0.733 and 0.605 V
* at ss_cold, tt and ff_hot (startup bench). Each window is a factor of 2
* each way about a line in temperature through those points. Without the
* sinks' reference diode vng charges to vdda and vpc falls to ground, which
* puts vpg - vpc above 1.5 V, so such a run is refused although VREF moves
* by only a few millivolts.
let check_vpc_expected = 0.35 + 2.6e-3 * check_delta
let check_vng_expected = 0.733 - 1.4e-3 * check_delta
let check_vpc_low  = check_vpc_expected / 2
let check_vpc_high = check_vpc_expected * 2
let check_vng_low  = check_vng_expected / 2
let check_vng_high = check_vng_expected * 2

* ----------------------------------------------------------------------------
* Guard
* ----------------------------------------------------------------------------
unset core_good
let core_vref_ok = (check_vref ge 1.15) * (check_vref le 1.25)
let core_idd_ok  = (check_idd ge check_idd_low) * (check_idd le check_idd_high)
let core_vpg_ok  = (check_vsg - check_vth) ge 0.2
let core_vpc_ok  = (check_vpc ge check_vpc_low) * (check_vpc le check_vpc_high)
let core_vng_ok  = (check_vng ge check_vng_low) * (check_vng le check_vng_high)
let core_on      = core_vref_ok * core_idd_ok * core_vpg_ok * core_vpc_ok * core_vng_ok
echo "core check at $temp C: vref $&check_vref V, idd $&check_idd A in $&check_idd_low to $&check_idd_high A, vpg overdrive $&check_vsg - $&check_vth V"
echo "bias check at $temp C: vpg - vpc $&check_vpc V in $&check_vpc_low to $&check_vpc_high V, vng $&check_vng V in $&check_vng_low to $&check_vng_high V"
if core_on = 1
  set core_good
else
  echo "core check failed: the core is not on, no figure is printed"
end
