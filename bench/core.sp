* core.sp  Drawn core with schematic start-up, cascode bias and sinks, body TC restored

.include circuit/pufref_startup.sp
.include circuit/pufref_cbias.sp
.include circuit/pufref_sinks.sp

.csparam xhigh_tc1 = {xhigh_tc1}
.param t_ramp0 = 10u
.param t_ramp  = 10u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdda_src  vdda_s  0  dc {vdd}  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
rdda      vdda_s  vdda  10    $ supply wiring, as in the whole-circuit fixture

* ----------------------------------------------------------------------------
* Core with its start-up, cascode bias and sinks
* ----------------------------------------------------------------------------
* The sinks hold the reference diode on vng, without which the cascode
* bias collapses.
xcore     vdda  0  vpg  vpc  vref_raw  vbe  pufref_core
xstartup  vdda  0  vpg  vpc  vnc             pufref_startup
xcbias    vdda  0  vpg  vpc  vnc  vng        pufref_cbias
xsinks    0  vnc  vng  ibias0  ibias1  ibias2  ibias3  pufref_sinks
.include bench/loads.inc

* ----------------------------------------------------------------------------
* PMOS threshold reference
* ----------------------------------------------------------------------------
vth_src   vth_s  0  dc {vdd}  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
.include bench/vth_ref.inc

.control
set num_threads=1
save v(vdda) v(vpg) v(vpc) v(vng) v(vref_raw) v(vbe) v(vth_s) v(vthp) i(vdda_src)
.include bench/restore_core.inc

* from zero with uic: an operating point of the res_xhigh_po body can
* settle with the R2 chain at hundreds of volts
tran 0.1u 200u 0 0.5u uic
meas tran vraw_end avg v(vref_raw) from=190u to=200u
meas tran idd_avg  avg i(vdda_src) from=190u to=200u

* core on: the window is derived from the three blocks' own 2.36 uA at tt
let check_vref  = vraw_end
let check_idd   = -idd_avg
let check_index = length(time) - 1
set check_nominal = 2.36e-6
set check_vpg = vpg
set check_vpc = vpc
set check_vng = vng
.include bench/core_check.inc
if core_on = 1
  let vref_raw_mv = vraw_end * 1000
  echo "vref_raw_mv = $&vref_raw_mv"
end
.endc
.end
