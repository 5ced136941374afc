* model_points.sp  Pufref settled points at -40, 27 and 125 C for the model

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/loads.inc
.include bench/modes.inc

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) v(xdut.vbe) v(xdut.vref_raw)
+ v(test) i(vmeter) i(vdda_src) i(vload0) i(vload1) i(vload2) i(vload3)
.include bench/restore_top.inc

* ----------------------------------------------------------------------------
* One ramp transient from zero for each temperature and mode
* ----------------------------------------------------------------------------
* Mode 0 gives VREF, the core's VBE and VREF_RAW and the four sinks at 1.5 V
* through 10 kohm. Mode 1 gives the VBE reading on the pin under the 1 Gohm
* tester, and mode 3 the current out of the pin forced to 1.0 V. Each select
* is held high from power-up, so the reading is the mode's settled state.
setplot new
set points_plot = $curplot
let temperature = vector(3)
let vref        = vector(3)
let vbe         = vector(3)
let vref_raw    = vector(3)
let ibias0      = vector(3)
let ibias1      = vector(3)
let ibias2      = vector(3)
let ibias3      = vector(3)
let vbe_pin     = vector(3)
let iref_pin    = vector(3)
let t_full      = t_ramp0 + t_ramp
let sel_high    = vddl
let index       = 0
set points_good
foreach point_temp -40 27 125
  option temp = $point_temp
  foreach point_mode 0 1 3

    * selects and force for the mode
    alter @vsel_vbe[pwl]  = [ 0 0 1 0 ]
    alter @vsel_iref[pwl] = [ 0 0 1 0 ]
    alter rforce = 1e12
    if $point_mode = 1
      alter @vsel_vbe[pwl] = [ 0 0 $&t_ramp0 0 $&t_full $&sel_high ]
    end
    if $point_mode = 3
      alter @vsel_iref[pwl] = [ 0 0 $&t_ramp0 0 $&t_full $&sel_high ]
      alter rforce = 1
    end

    * The VBE pin charges its 50 pF from 0 V with the replica's current,
    * which at ss_cold and -40 C still moved by 9 mV in 20 us at 200 us, so
    * that mode runs twice as long.
    set point_stop = 200u
    if $point_mode = 1
      set point_stop = 400u
    end
    tran 0.5u $point_stop 0 2u uic
    set tran_plot = $curplot
    let t_stop   = $point_stop
    let t_begin  = t_stop - 10u
    let t_before = t_stop - 30u
    let t_after  = t_stop - 20u
    meas tran vref_end   avg v(vref)           from=$&t_begin  to=$&t_stop
    meas tran vref_ago   avg v(vref)           from=$&t_before to=$&t_after
    meas tran idd_avg    avg i(vdda_src)       from=$&t_begin  to=$&t_stop
    meas tran vbe_end    avg v(xdut.vbe)       from=$&t_begin  to=$&t_stop
    meas tran raw_end    avg v(xdut.vref_raw)  from=$&t_begin  to=$&t_stop
    meas tran pin_end    avg v(test)           from=$&t_begin  to=$&t_stop
    meas tran pin_ago    avg v(test)           from=$&t_before to=$&t_after
    meas tran pin_i_end  avg i(vmeter)         from=$&t_begin  to=$&t_stop
    meas tran pin_i_ago  avg i(vmeter)         from=$&t_before to=$&t_after
    meas tran ib0_end    avg i(vload0)         from=$&t_begin  to=$&t_stop
    meas tran ib1_end    avg i(vload1)         from=$&t_begin  to=$&t_stop
    meas tran ib2_end    avg i(vload2)         from=$&t_begin  to=$&t_stop
    meas tran ib3_end    avg i(vload3)         from=$&t_begin  to=$&t_stop
    let check_vref  = vref_end
    let check_idd   = -idd_avg
    let check_index = length(time) - 1
    .include bench/core_check.inc
    if core_on = 0
      unset points_good
    end

    * a point still moving by 0.1 mV, or its pin current by 0.1 %, in 20 us
    * is not settled
    let drift = abs(vref_end - vref_ago)
    if $point_mode = 1
      let drift = abs(pin_end - pin_ago)
    end
    if $point_mode = 3
      let drift = abs(pin_i_end / pin_i_ago - 1) * 100m
    end
    if drift gt 0.1m
      echo "point at $point_temp C in mode $point_mode not settled: moved $&drift in 20 us"
      unset points_good
    end

    setplot $points_plot
    if $point_mode = 0
      let temperature[$&index] = $point_temp
      let vref[$&index]        = {$tran_plot}.vref_end
      let vbe[$&index]         = {$tran_plot}.vbe_end
      let vref_raw[$&index]    = {$tran_plot}.raw_end
      let ibias0[$&index]      = -{$tran_plot}.ib0_end
      let ibias1[$&index]      = -{$tran_plot}.ib1_end
      let ibias2[$&index]      = -{$tran_plot}.ib2_end
      let ibias3[$&index]      = -{$tran_plot}.ib3_end
    end
    if $point_mode = 1
      let vbe_pin[$&index]     = {$tran_plot}.pin_end
    end
    if $point_mode = 3
      let iref_pin[$&index]    = {$tran_plot}.pin_i_end
    end
    destroy $tran_plot
  end
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Points for the fit
* ----------------------------------------------------------------------------
* rows of temperature, VREF, VBE, VREF_RAW, four sinks, VBE on the pin and
* the pin current, which bench/model_bench.py reads
setplot $points_plot
setscale temperature
set wr_singlescale
set wr_vecnames
if $?points_good
  wrdata points.csv vref vbe vref_raw ibias0 ibias1 ibias2 ibias3 vbe_pin iref_pin
  echo "points = $&index"
else
  echo "core or settling check failed at some point: no data written"
end
.endc
.end
