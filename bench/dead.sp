* dead.sp  Pufref start from its zero-current state, body TC restored

.include circuit/pufref.sp
.include bench/loads.inc
.include bench/idle.inc

.csparam xhigh_tc1 = {xhigh_tc1}

* ----------------------------------------------------------------------------
* Supplies already up, core held dead at the first point
* ----------------------------------------------------------------------------
vdda_src  vdda  0  {vdd}
vddl_src  vddl  0  {vddl}
xdut      vdda vddl 0 vref ibias0 ibias1 ibias2 ibias3 test sel_vbe sel_vref sel_iref  pufref
cref      vref  0  10p

vth_src   vth_s  0  {vdd}
.include bench/vth_ref.inc

* mirror and cascode gates at vdda, sink gate at 0, every other node at 0
.ic v(xdut.vpg)={vdd} v(xdut.vpc)={vdd} v(xdut.vng)=0

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) i(vdda_src)
.include bench/restore_top.inc

tran 0.2u 300u 0 1u uic
meas tran vref_final avg v(vref) from=250u to=300u
let check_index = length(time) - 1
let check_vref  = vref_final
let check_idd   = -i(vdda_src)[check_index]
.include bench/core_check.inc

let t_last = vecmax(time * (abs(v(vref) - vref_final) gt (0.01 * vref_final)))
if $?core_good
  let dead_start_us = t_last * 1e6
  echo "dead_start_us = $&dead_start_us"
end
.endc
.end
