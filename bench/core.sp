* core.sp  Drawn core with schematic start-up and cascode bias, body TC restored

.include circuit/pufref_startup.sp
.include circuit/pufref_cbias.sp

.csparam xhigh_tc1 = {xhigh_tc1}
.param t_ramp0 = 10u
.param t_ramp  = 10u

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vdda_src  vdda_s  0  dc {vdd}  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
rdda      vdda_s  vdda  10    $ supply wiring, as in the whole-circuit fixture

* ----------------------------------------------------------------------------
* Core with its start-up and cascode bias
* ----------------------------------------------------------------------------
xcore     vdda  0  vpg  vpc  vref_raw  vbe  pufref_core
xstartup  vdda  0  vpg  vpc  vnc             pufref_startup
xcbias    vdda  0  vpg  vpc  vnc  vng        pufref_cbias

* ----------------------------------------------------------------------------
* PMOS threshold reference
* ----------------------------------------------------------------------------
vth_src   vth_s  0  dc {vdd}  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
.include bench/vth_ref.inc

.control
set num_threads=1
save v(vdda) v(vpg) v(vpc) v(vref_raw) v(vbe) v(vth_s) v(vthp) i(vdda_src)
.include bench/restore_core.inc

* from zero with uic: an operating point of the res_xhigh_po body can
* settle with the R2 chain at hundreds of volts
tran 0.1u 200u 0 0.5u uic
meas tran vraw_end avg v(vref_raw) from=190u to=200u
meas tran idd_avg  avg i(vdda_src) from=190u to=200u
meas tran vpg_end  avg v(vpg) from=190u to=200u
meas tran vdda_end avg v(vdda) from=190u to=200u
meas tran vth_end  avg v(vth_s) from=190u to=200u
meas tran vthp_end avg v(vthp) from=190u to=200u

* core on: the three blocks draw 1 to 8 uA and vpg stands 0.2 V past the
* PMOS threshold; the zero-current state fails both
let idd      = -idd_avg
let vsg      = vdda_end - vpg_end
let vth      = vth_end - vthp_end
let core_on  = (idd ge 1e-6) * (idd le 8e-6) * ((vsg - vth) ge 0.2)
echo "core check: idd $&idd A, vpg overdrive $&vsg - $&vth V"
if core_on = 1
  let vref_raw_mv = vraw_end * 1000
  echo "vref_raw_mv = $&vref_raw_mv"
else
  echo "core check failed: the core is not on, no figure is printed"
end
.endc
.end
