* psrr.sp  Pufref supply rejection at the vref pin, body TC restored

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
.include bench/restore_top.inc

* settled state from the supply ramp
tran 0.5u 200u 0 2u
meas tran vref_end avg v(vref) from=190u to=200u
set vref_settled = "$&vref_end"

* The AC point is a fresh operating point. It must be the ramp's settled
* state, so it is held to the transient's VREF within 1 mV.
op
let check_vref  = v(vref)
let check_idd   = -i(vdda_src)
let check_index = -1
.include bench/core_check.inc
let op_shift = abs(v(vref) - $vref_settled)
if op_shift gt 1m
  echo "operating point differs from the settled transient by $&op_shift V"
  unset core_good
end

ac dec 20 10 1meg
let response = v(vref) / v(vdda)
if $?core_good
  wrdata psrr.csv response
end
.endc
.end
