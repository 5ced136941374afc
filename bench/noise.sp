* noise.sp  Pufref output noise at the vref pin, body noise restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

* ----------------------------------------------------------------------------
* Body noise
* ----------------------------------------------------------------------------
* The kit's res_xhigh_po body is a B source with no noise of its own.
.include build/lists/pufref/body_noise.inc
.csparam body_rs     = {sw_sky130_fd_pr__res_xhigh_po_rs}
.csparam body_polycd = {sw_polycd}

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
* Operating point for the noise runs, held to the settled state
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
* Output noise
* ----------------------------------------------------------------------------
.include build/lists/pufref/body_noise_set.inc

* spot and band noise; each run makes a spectrum and an integral plot, and
* its results are kept as variables before the next run replaces them
noise v(vref) vdda_src dec 20 10 100k
let spot = 0
while noise1.frequency[spot] lt 999
  let spot = spot + 1
end
let spot_hz          = noise1.frequency[spot]
let noise_1k_nv      = noise1.onoise_spectrum[spot] * 1e9
let noise_10_100k_uv = noise2.onoise_total * 1e6
set spot_hz          = "$&spot_hz"
set noise_1k_nv      = "$&noise_1k_nv"
set noise_10_100k_uv = "$&noise_10_100k_uv"
noise v(vref) vdda_src dec 20 0.1 10
let noise_0p1_10_uv  = noise4.onoise_total * 1e6
set noise_0p1_10_uv  = "$&noise_0p1_10_uv"
if abs($spot_hz - 1k) gt 1
  echo "spot noise point is at $spot_hz Hz, not 1 kHz"
  unset core_good
end
if $?core_good
  echo "noise_1k_nv = $noise_1k_nv"
  echo "noise_0p1_10_uv = $noise_0p1_10_uv"
  echo "noise_10_100k_uv = $noise_10_100k_uv"
end
.endc
.end
