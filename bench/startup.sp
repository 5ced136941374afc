* startup.sp  Pufref start-up from a 10 us supply ramp, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
.include bench/restore_top.inc

tran 0.1u 210u 0 0.2u uic
wrnodev settled_tran.ic
meas tran vref_final avg v(vref) from=200u to=210u
meas tran idd_avg avg i(vdda_src) from=200u to=210u
meas tran vref_peak max v(vref)
let check_vref = vref_final
let check_idd  = -idd_avg
let check_index = length(time) - 1
.include bench/core_check.inc

* last time outside the 1 % band, counted from the start of the ramp
let outside = abs(v(vref) - vref_final) gt (0.01 * vref_final)
let t_last  = vecmax(time * outside)
* overshoot, the highest VREF of the whole run
if $?core_good
  wrdata startup.csv v(vref) v(vdda)
  let startup_us   = (t_last - t_ramp0) * 1e6
  let vref_peak_mv = vref_peak * 1000
  let overshoot_mv = (vref_peak - vref_final) * 1000
  echo "startup_us = $&startup_us"
  echo "vref_peak_mv = $&vref_peak_mv"
  echo "overshoot_mv = $&overshoot_mv"
end
.endc
.end
