* load.sp  DC current that vref sources and sinks within 1 mV, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

* ----------------------------------------------------------------------------
* Load staircase on vref
* ----------------------------------------------------------------------------
* From 200 us the load climbs one step every 60 us. With vmode at 1 it
* draws 50 nA more a step, 60 steps to 3 uA, past the drop-out of every
* corner. With vmode at 0 it pushes 5 uA more a step, 40 steps to 200 uA,
* then 1 mA on the 41st.
.param hold = 60u
vmode  mode  0  dc 1
bload  vref  0  i = v(mode) > 0.5
+                   ? 50n * min(max(floor((time - 200u) / hold) + 1, 0), 60)
+                   : (time < 200u + 40 * hold
+                      ? -5u * max(floor((time - 200u) / hold) + 1, 0)
+                      : -1m)

.control
set num_threads=1
save v(vref) v(vdda) v(vdda_s) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) i(vdda_src)
.include bench/restore_top.inc

* A DC sweep was not used, because its own first point at ss_cold put VREF
* at 1.279 V, away from the settled 1.207 V. Each step is held for 60 us
* and read over its last 10 us instead. A step that still moves by 0.1 mV
* in 20 us ends the staircase like one outside the band.
set vref_tolerance = 1m
let hold = 60u

* ----------------------------------------------------------------------------
* Sink staircase
* ----------------------------------------------------------------------------
alter vmode = 0
tran 0.5u 2660u 0 1u uic
meas tran vref_end avg v(vref) from=190u to=200u
meas tran idd_avg avg i(vdda_src) from=190u to=200u
let settled = 0
while time[settled] lt 200u
  let settled = settled + 1
end
let check_vref  = vref_end
let check_idd   = -idd_avg
let check_index = settled
.include bench/core_check.inc

* the end state, 1 mA in, is the one checked against the rails
wrnodev settled_tran.ic

* largest step with every step up to it inside the band and settled
let sink_limit = 0
let step = 1
while step le 40
  let t_end = 200u + step * hold
  let t_mid = t_end - 10u
  let t_ago = t_end - 30u
  let t_old = t_end - 20u
  meas tran vref_step avg v(vref) from=$&t_mid to=$&t_end
  meas tran vref_prev avg v(vref) from=$&t_ago to=$&t_old
  let shift = vref_step - vref_end
  if abs(shift) gt $vref_tolerance
    break
  end
  if abs(vref_step - vref_prev) gt 0.1m
    echo "sink step $&step not settled: VREF moved $&vref_step - $&vref_prev V in 20 us"
    break
  end
  let sink_limit = step * 5u
  let step = step + 1
end
meas tran vref_1m avg v(vref) from=2650u to=2660u
let sink_limit_ua    = sink_limit * 1e6
let shift_sink_1m_mv = (vref_1m - vref_end) * 1e3
set sink_limit_ua    = "$&sink_limit_ua"
set shift_sink_1m_mv = "$&shift_sink_1m_mv"
set vref_sink_start  = "$&vref_end"

* ----------------------------------------------------------------------------
* Source staircase
* ----------------------------------------------------------------------------
* Past its limit the ideal load pulls vref below ground, so this end state
* is not written.
alter vmode = 1
tran 0.5u 3800u 0 1u uic
meas tran vref_start avg v(vref) from=190u to=200u
if abs(vref_start - $vref_sink_start) gt 0.1m
  echo "the two staircases settled apart: $vref_sink_start V and $&vref_start V"
  unset core_good
end
let source_limit = 0
let step = 1
while step le 60
  let t_end = 200u + step * hold
  let t_mid = t_end - 10u
  let t_ago = t_end - 30u
  let t_old = t_end - 20u
  meas tran vref_step avg v(vref) from=$&t_mid to=$&t_end
  meas tran vref_prev avg v(vref) from=$&t_ago to=$&t_old
  let shift = vref_step - vref_start
  if step = 10
    let shift_source_half_mv = shift * 1e3
  end
  if abs(shift) gt $vref_tolerance
    break
  end
  if abs(vref_step - vref_prev) gt 0.1m
    echo "source step $&step not settled: VREF moved $&vref_step - $&vref_prev V in 20 us"
    break
  end
  let source_limit = step * 50n
  let step = step + 1
end

if $?core_good
  let source_limit_ua = source_limit * 1e6
  echo "sink_limit_ua = $sink_limit_ua"
  echo "source_limit_ua = $&source_limit_ua"
  echo "shift_sink_1m_mv = $shift_sink_1m_mv"
  if step gt 10
    echo "shift_source_half_mv = $&shift_source_half_mv"
  end
end
.endc
.end
