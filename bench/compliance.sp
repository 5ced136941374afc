* compliance.sp  Bias sink current across 0.5 to 2.5 V, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/idle.inc

* ----------------------------------------------------------------------------
* Sink loads swept together
* ----------------------------------------------------------------------------
* 1.5 V until the block settles, then down to 0.5 V and up to 2.5 V slowly
* enough that the pin capacitance draws under 1 nA
.param t_hold = 200u
.csparam t_hold = {t_hold}
rload0  ibias0  load0  10k
rload1  ibias1  load1  10k
rload2  ibias2  load2  10k
rload3  ibias3  load3  10k
vload0  load0   sweep  0
vload1  load1   sweep  0
vload2  load2   sweep  0
vload3  load3   sweep  0
vsweep  sweep   0  pwl(0 1.5 {t_hold} 1.5 {t_hold + 20u} 0.5 {t_hold + 220u} 2.5)

.control
set num_threads=1
.include bench/restore_top.inc

* Integrate with gear, because trapezoidal 1 us steps made the pin current
* alternate by 0.5 % from step to step at 3.6 V and -40 C, which is a
* quarter of the row, while the pin voltage was held.
option method=gear
tran 0.5u 420u 0 1u uic
wrnodev settled_tran.ic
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
let i0 = -i(vload0)
let i1 = -i(vload1)
let i2 = -i(vload2)
let i3 = -i(vload3)
let ibias0_err_pct = vecmax(abs(i0 / i0[hold] - 1) * sweep) * 100
let ibias1_err_pct = vecmax(abs(i1 / i1[hold] - 1) * sweep) * 100
let ibias2_err_pct = vecmax(abs(i2 / i2[hold] - 1) * sweep) * 100
let ibias3_err_pct = vecmax(abs(i3 / i3[hold] - 1) * sweep) * 100
if $?core_good
  echo "ibias0_err_pct = $&ibias0_err_pct"
  echo "ibias1_err_pct = $&ibias1_err_pct"
  echo "ibias2_err_pct = $&ibias2_err_pct"
  echo "ibias3_err_pct = $&ibias3_err_pct"
  let sink_errs = vector(4)
  let sink_errs[0] = ibias0_err_pct
  let sink_errs[1] = ibias1_err_pct
  let sink_errs[2] = ibias2_err_pct
  let sink_errs[3] = ibias3_err_pct
  let worst_err_pct = vecmax(sink_errs)
  echo "worst_err_pct = $&worst_err_pct"
end
.endc
.end
