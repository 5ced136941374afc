* model_supply.sp  Pufref VREF at 3.0 and 3.6 V and its drop-out supply

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.csparam t_ramp     = {t_ramp}
.csparam supply_vdd = {vdd}

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) i(vdda_src)
.include bench/restore_top.inc

* ----------------------------------------------------------------------------
* Supply, ramp to the corner's vdd, steps to 3.0 and 3.6 V, slow fall
* ----------------------------------------------------------------------------
* The core starts at the corner's own supply. Each step rises or falls in
* 1 us and settles for 120 us. The fall from 3.6 to 1.5 V takes 1 ms, at
* 2.1 mV/us, and gives the supply at which the block drops out.
let t_full = t_ramp0 + t_ramp
let supply = supply_vdd
alter @vdda_src[pwl] = [ 0 0 $&t_ramp0 0 $&t_full $&supply 200u $&supply 201u 3.0 320u 3.0 321u 3.6 440u 3.6 1440u 1.5 ]
alter @vth_src[pwl]  = [ 0 0 $&t_ramp0 0 $&t_full $&supply 200u $&supply 201u 3.0 320u 3.0 321u 3.6 440u 3.6 1440u 1.5 ]
tran 0.5u 1440u 0 1u uic
set plot_tran = $curplot

* ----------------------------------------------------------------------------
* Settled points at 3.0 and 3.6 V
* ----------------------------------------------------------------------------
let point_vdda = vector(2)
let point_vref = vector(2)
let index      = 0
set supply_good
foreach supply_end 320 440
  let t_end    = $supply_end * 1u
  let t_begin  = t_end - 10u
  let t_before = t_end - 30u
  let t_after  = t_end - 20u
  meas tran vref_at  avg v(vref)       from=$&t_begin  to=$&t_end
  meas tran vref_ago avg v(vref)       from=$&t_before to=$&t_after
  meas tran vdda_at  avg v(vdda)       from=$&t_begin  to=$&t_end
  meas tran idd_at   avg i(vdda_src)   from=$&t_begin  to=$&t_end

  * guard at the end of the step
  let check_index = floor(mean(time le t_end) * length(time) + 0.5) - 1
  let check_vref  = vref_at
  let check_idd   = -idd_at
  .include bench/core_check.inc
  if core_on = 0
    unset supply_good
  end

  * a point still moving by 0.1 mV in 20 us is not settled
  let drift = abs(vref_at - vref_ago)
  if drift gt 0.1m
    echo "supply point ending at $supply_end us not settled: VREF moved $&drift V in 20 us"
    unset supply_good
  end

  let point_vdda[$&index] = vdda_at
  let point_vref[$&index] = vref_at
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures and the fall
* ----------------------------------------------------------------------------
* rows of vdda and VREF at the two points, and of time, VREF and vdda over
* the whole run, which bench/model_bench.py reads for the supply gain and the
* drop-out supply
set wr_singlescale
set wr_vecnames
if $?supply_good
  wrdata supply.csv v(vref) v(vdda)
  setplot new
  let vdda = {$plot_tran}.point_vdda
  let vref = {$plot_tran}.point_vref
  setscale vdda
  wrdata supply_points.csv vref
  echo "supply_points = 2"
else
  echo "supply points failed: no figure is printed"
end
.endc
.end
