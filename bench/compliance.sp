* compliance.sp  Bias sink current across 0.5 to 2.5 V, body TC restored

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/idle.inc

* ----------------------------------------------------------------------------
* Sink loads swept together
* ----------------------------------------------------------------------------
* 1.5 V until the block settles, then down to 0.5 V and up to 2.5 V slowly
* enough that the pin capacitance draws under 1 nA
.param t_hold = 200u
.csparam t_hold = {t_hold}
rload0  ibias0  load   10k
rload1  ibias1  load1  10k
rload2  ibias2  load2  10k
rload3  ibias3  load3  10k
vsweep  load   0  pwl(0 1.5 {t_hold} 1.5 {t_hold + 20u} 0.5 {t_hold + 220u} 2.5)
vcopy1  load1  load  0
vcopy2  load2  load  0
vcopy3  load3  load  0

.control
set num_threads=1
.include bench/restore_top.inc

tran 0.5u 420u 0 1u
meas tran idd_avg avg i(vdda_src) from=190u to=200u
meas tran vref_hold avg v(vref) from=190u to=200u
let hold = length(time) - 1
let index = 0
while time[index] lt t_hold
  let hold = index
  let index = index + 1
end
let check_vref = vref_hold
let check_idd  = -idd_avg
let check_index = hold
.include bench/core_check.inc

* pin current against its value at 1.5 V, over the sweep
let sweep = time ge (t_hold + 20u)
let i0 = (v(load) - v(ibias0)) / 10k
let i1 = (v(load1) - v(ibias1)) / 10k
let i2 = (v(load2) - v(ibias2)) / 10k
let i3 = (v(load3) - v(ibias3)) / 10k
let ibias0_err_pct = vecmax(abs(i0 / i0[hold] - 1) * sweep) * 100
let ibias1_err_pct = vecmax(abs(i1 / i1[hold] - 1) * sweep) * 100
let ibias2_err_pct = vecmax(abs(i2 / i2[hold] - 1) * sweep) * 100
let ibias3_err_pct = vecmax(abs(i3 / i3[hold] - 1) * sweep) * 100
if $?core_good
  echo "ibias0_err_pct = $&ibias0_err_pct"
  echo "ibias1_err_pct = $&ibias1_err_pct"
  echo "ibias2_err_pct = $&ibias2_err_pct"
  echo "ibias3_err_pct = $&ibias3_err_pct"
end
.endc
.end
