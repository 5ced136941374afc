* ============================================================================
* core_check.inc  Core-on guard before any figure is printed
* ============================================================================
* The bench sets check_vref (V), check_idd (A) and check_index, the point of
* the current plot to judge, or -1 for an operating point. A bench whose
* core is not xdut names its gate node first (set check_vpg = vpg). A core
* left in its zero-current state fails here and prints no figure.
set check_gate = xdut.vpg
if $?check_vpg
  set check_gate = $check_vpg
end
if check_index < 0
  let check_vsg  = v(vdda) - v($check_gate)
  let check_vth  = v(vth_s) - v(vthp)
else
  let check_vsg  = v(vdda)[check_index] - v($check_gate)[check_index]
  let check_vth  = v(vth_s)[check_index] - v(vthp)[check_index]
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
* Guard
* ----------------------------------------------------------------------------
unset core_good
let core_vref_ok = (check_vref ge 1.15) * (check_vref le 1.25)
let core_idd_ok  = (check_idd ge check_idd_low) * (check_idd le check_idd_high)
let core_vpg_ok  = (check_vsg - check_vth) ge 0.2
let core_on      = core_vref_ok * core_idd_ok * core_vpg_ok
echo "core check at $temp C: vref $&check_vref V, idd $&check_idd A in $&check_idd_low to $&check_idd_high A, vpg overdrive $&check_vsg - $&check_vth V"
if core_on = 1
  set core_good
else
  echo "core check failed: the core is not on, no figure is printed"
end
