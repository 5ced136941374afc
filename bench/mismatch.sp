* mismatch.sp  Pufref VREF of one mismatch sample, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
.include bench/restore_top.inc

tran 0.5u 200u 0 2u uic
wrnodev settled_tran.ic
meas tran vref_end avg v(vref) from=190u to=200u
meas tran idd_avg avg i(vdda_src) from=190u to=200u
let check_vref = vref_end
let check_idd  = -idd_avg
let check_index = length(time) - 1
.include bench/core_check.inc

if $?core_good
  let vref_mv = vref_end * 1000
  echo "vref_mv = $&vref_mv"
end
.endc
.end
