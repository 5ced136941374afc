* idd.sp  Pufref vdda current in normal mode, res_xhigh_po body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
.include bench/restore_top.inc

tran 0.5u 300u uic
wrnodev settled_tran.ic
meas tran idd_avg avg i(vdda_src) from=250u to=300u
meas tran vref_end avg v(vref) from=290u to=300u
let check_vref = vref_end
let check_idd  = -idd_avg
let check_index = length(time) - 1
.include bench/core_check.inc

if $?core_good
  let idd_ua = -idd_avg * 1e6
  echo "idd_ua = $&idd_ua"
end
.endc
.end
