* tc.sp  Pufref VREF over -40 to 125 C, res_xhigh_po body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) i(vdda_src)
.include bench/restore_top.inc

* ----------------------------------------------------------------------------
* One ramp transient from zero at each temperature
* ----------------------------------------------------------------------------
* A DC temperature sweep steps its operating point from one temperature to
* the next and can settle on the res_xhigh_po false state, so each point is
* the settled end of its own ramp instead. VREF is kept in a plot of its own
* at full precision, and each transient's plot is dropped once read.
setplot new
set tc_plot = $curplot
let vref  = vector(34)
let index = 0
set tc_good
foreach tc_temp -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $tc_temp
  * At tt and 65 C with the leaves extracted, a 2 us step let the ramp fall
  * into the res_xhigh_po false state, the R2 chain near -1 MV.
  tran 0.5u 200u 0 1u uic
  set tran_plot = $curplot
  meas tran vref_end avg v(vref) from=190u to=200u
  meas tran vref_ago avg v(vref) from=170u to=180u
  meas tran idd_avg  avg i(vdda_src) from=190u to=200u
  let check_vref  = vref_end
  let check_idd   = -idd_avg
  let check_index = length(time) - 1
  .include bench/core_check.inc
  if core_on = 0
    unset tc_good
  end

  * a point still moving by 0.1 mV in 20 us is not settled
  let drift = abs(vref_end - vref_ago)
  if drift gt 0.1m
    echo "tc point at $tc_temp C not settled: VREF moved $&drift V in 20 us"
    unset tc_good
  end

  setplot $tc_plot
  let vref[$&index] = {$tran_plot}.vref_end
  let index = index + 1
  destroy $tran_plot
end

* ----------------------------------------------------------------------------
* Sweep for the box method
* ----------------------------------------------------------------------------
* rows of temperature and VREF, which measure/boxtc.py reads
setplot $tc_plot
compose temperature start=-40 stop=125 step=5
setscale temperature
let tc_points = index
if length(temperature) ne tc_points
  echo "tc sweep ran $&tc_points points for $&length(temperature) temperatures"
  unset tc_good
end
if $?tc_good
  wrdata tc.csv vref
  echo "tc_points = $&tc_points"
else
  echo "core check failed at some temperature: no data written"
end
.endc
.end
