* dead.sp  Pufref start from its zero-current state, body TC restored

.include bench/circuit.inc
.include bench/loads.inc
.include bench/idle.inc

.csparam xhigh_tc1 = {xhigh_tc1}

* ----------------------------------------------------------------------------
* Supplies already up, core held dead in the operating point
* ----------------------------------------------------------------------------
vdda_src  vdda_s  0  {vdd}
rdda      vdda_s  vdda  10
vddl_src  vddl  0  {vddl}
xdut      vdda vddl 0 vref ibias0 ibias1 ibias2 ibias3 test sel_vbe sel_vref sel_iref  pufref
cref      vref  0  10p

vth_src   vth_s  0  {vdd}
.include bench/vth_ref.inc

* The operating point holds the mirror and cascode gates at vdda, the sink
* gate and the start-up's kick at 0, and solves every other node with them.
* The transient starts from it without uic. Started with uic from 0 V, the
* mirror's inner stack nodes rose to vdda in the first step and lifted vpg
* 1.8 V above vdda through the gate capacitance.
.ic v(xdut.vpg)={vdd} v(xdut.vpc)={vdd} v(xdut.vng)=0 v(xdut.xreference.xstartup.kick)=0

.control
set num_threads=1
save v(vref) v(vdda) v(vdda_s) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) i(vdda_src)
.include bench/restore_top.inc

* the transient operating point fallback is cut, so a failed solve fails
optran 0 1 0 1n 10n 0
tran 0.2u 300u 0 1u
wrnodev settled_tran.ic
meas tran vref_final avg v(vref) from=250u to=300u
meas tran vref_peak max v(vref)
let check_index = length(time) - 1
let check_vref  = vref_final
let check_idd   = -i(vdda_src)[check_index]
.include bench/core_check.inc

* the operating point must hold the core dead
let dead_vpg_v = v(vdda)[0] - v(xdut.vpg)[0]
if abs(dead_vpg_v) gt 0.01
  echo "vpg starts $&dead_vpg_v V from vdda, the core is not held dead"
  unset core_good
end

let t_last = vecmax(time * (abs(v(vref) - vref_final) gt (0.01 * vref_final)))
if $?core_good
  wrdata dead.csv v(vref) v(vdda)
  let dead_start_us = t_last * 1e6
  let vref_peak_mv  = vref_peak * 1000
  let overshoot_mv  = (vref_peak - vref_final) * 1000
  echo "dead_start_us = $&dead_start_us"
  echo "vref_peak_mv = $&vref_peak_mv"
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end
