* model_sweep.sp  Pufref over -40 to 125 C for the model comparison

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) v(xdut.vbe) v(xdut.vref_raw)
+ i(vdda_src) i(vload0) i(vload1) i(vload2) i(vload3)
.include bench/restore_top.inc

* ----------------------------------------------------------------------------
* One ramp transient from zero at each temperature
* ----------------------------------------------------------------------------
* Each point is the settled end of its own ramp, as in the tc bench, and
* each transient's plot is dropped once read.
setplot new
set sweep_plot = $curplot
let vref     = vector(34)
let vbe      = vector(34)
let vref_raw = vector(34)
let ibias0   = vector(34)
let ibias1   = vector(34)
let ibias2   = vector(34)
let ibias3   = vector(34)
let index    = 0
set sweep_good
foreach sweep_temp -40 -35 -30 -25 -20 -15 -10 -5 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70 75 80 85 90 95 100 105 110 115 120 125
  option temp = $sweep_temp
  * At tt and 65 C with the leaves extracted, a 2 us step let the ramp fall
  * into the res_xhigh_po false state, the R2 chain near -1 MV.
  tran 0.5u 200u 0 1u uic
  set tran_plot = $curplot
  meas tran vref_end avg v(vref)           from=190u to=200u
  meas tran vref_ago avg v(vref)           from=170u to=180u
  meas tran idd_avg  avg i(vdda_src)       from=190u to=200u
  meas tran vbe_end  avg v(xdut.vbe)       from=190u to=200u
  meas tran raw_end  avg v(xdut.vref_raw)  from=190u to=200u
  meas tran ib0_end  avg i(vload0)         from=190u to=200u
  meas tran ib1_end  avg i(vload1)         from=190u to=200u
  meas tran ib2_end  avg i(vload2)         from=190u to=200u
  meas tran ib3_end  avg i(vload3)         from=190u to=200u
  let check_vref  = vref_end
  let check_idd   = -idd_avg
  let check_index = length(time) - 1
  .include bench/core_check.inc
  if core_on = 0
    unset sweep_good
  end

  * a point still moving by 0.1 mV in 20 us is not settled
  let drift = abs(vref_end - vref_ago)
  if drift gt 0.1m
    echo "sweep point at $sweep_temp C not settled: VREF moved $&drift V in 20 us"
    unset sweep_good
  end

  setplot $sweep_plot
  let vref[$&index]     = {$tran_plot}.vref_end
  let vbe[$&index]      = {$tran_plot}.vbe_end
  let vref_raw[$&index] = {$tran_plot}.raw_end
  let ibias0[$&index]   = -{$tran_plot}.ib0_end
  let ibias1[$&index]   = -{$tran_plot}.ib1_end
  let ibias2[$&index]   = -{$tran_plot}.ib2_end
  let ibias3[$&index]   = -{$tran_plot}.ib3_end
  let index = index + 1
  destroy $tran_plot
end

* ----------------------------------------------------------------------------
* Sweep for the comparison
* ----------------------------------------------------------------------------
* rows of temperature, VREF, VBE, VREF_RAW and the four sinks, which
* bench/model_bench.py reads
setplot $sweep_plot
compose temperature start=-40 stop=125 step=5
setscale temperature
let sweep_points = index
if length(temperature) ne sweep_points
  echo "sweep ran $&sweep_points points for $&length(temperature) temperatures"
  unset sweep_good
end
set wr_singlescale
set wr_vecnames
if $?sweep_good
  wrdata sweep.csv vref vbe vref_raw ibias0 ibias1 ibias2 ibias3
  echo "sweep_points = $&sweep_points"
else
  echo "core or settling check failed at some temperature: no data written"
end
.endc
.end
