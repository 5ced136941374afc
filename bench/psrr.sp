* psrr.sp  Pufref supply rejection at the vref pin, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

* load current probe on the vref pin, 0 at DC
iload_probe  0  vref  dc 0  ac 0

.control
set num_threads=1
.include bench/restore_top.inc

* ----------------------------------------------------------------------------
* Settled state from the supply ramp
* ----------------------------------------------------------------------------
tran 0.5u 200u 0 2u uic
meas tran vref_end avg v(vref) from=190u to=200u
meas tran idd_avg avg i(vdda_src) from=190u to=200u
let check_vref  = vref_end
let check_idd   = -idd_avg
let check_index = length(time) - 1
.include bench/core_check.inc
wrnodev settled_tran.ic
set vref_settled = "$&vref_end"

* ----------------------------------------------------------------------------
* Operating point for the AC run, by a DC solve held to the settled state
* ----------------------------------------------------------------------------
let vdda_flat = v(vdda_s)[check_index]
let vddl_flat = v(vddl_s)[check_index]
alter @vdda_src[pwl] = [ 0 $&vdda_flat 1 $&vdda_flat ]
alter @vth_src[pwl]  = [ 0 $&vdda_flat 1 $&vdda_flat ]
alter @vddl_src[pwl] = [ 0 $&vddl_flat 1 $&vddl_flat ]
.include bench/op_settled.inc
let op_shift = abs(v(vref) - $vref_settled)
if op_shift gt 1m
  echo "operating point differs from the settled transient by $&op_shift V"
  unset core_good
end

* ----------------------------------------------------------------------------
* Supply response
* ----------------------------------------------------------------------------
ac dec 20 10 1meg
let response = v(vref) / v(vdda)
if $?core_good
  wrdata psrr.csv response
end

* ----------------------------------------------------------------------------
* Output resistance at 1 Hz
* ----------------------------------------------------------------------------
alter @vdda_src[acmag]     = 0
alter @iload_probe[acmag]  = 1
ac lin 1 1 1
let zout = abs(v(vref))
if $?core_good
  echo "vref_zout_ohm = $&zout"
end
.endc
.end
