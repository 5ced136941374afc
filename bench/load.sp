* load.sp  DC current that vref sources and sinks within 1 mV, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

* positive values draw current out of vref, negative ones push it in
iload  vref  0  dc 0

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
* Operating point held to the settled state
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
* Load sweeps
* ----------------------------------------------------------------------------
* The output stage sources only what its PTAT source units carry, so the
* source sweep stops at 3 uA, past the drop-out of every corner. Sinking
* is limited by the output devices' gain alone.
set vref_tolerance = 1m
dc iload 0 3u 25n
let source_shift   = v(vref) - v(vref)[0]
let source_current = vector(length(source_shift)) * 25n
dc iload 0 -1m -5u
let sink_shift   = v(vref) - v(vref)[0]
let sink_current = vector(length(sink_shift)) * 5u

* largest current with every point up to it inside the band
let source_limit = 0
let index = 0
while index lt length(dc1.source_current)
  if abs(dc1.source_shift[index]) gt $vref_tolerance
    break
  end
  let source_limit = dc1.source_current[index]
  let index = index + 1
end
let sink_limit = 0
let index = 0
while index lt length(sink_current)
  if abs(sink_shift[index]) gt $vref_tolerance
    break
  end
  let sink_limit = sink_current[index]
  let index = index + 1
end

if $?core_good
  let source_limit_ua = source_limit * 1e6
  let sink_limit_ua   = sink_limit * 1e6
  let sink_top_ua     = sink_current[length(sink_current) - 1] * 1e6
  let shift_source_half_mv = dc1.source_shift[20] * 1e3
  let shift_sink_100u_mv   = sink_shift[20] * 1e3
  let shift_sink_1m_mv     = sink_shift[length(sink_shift) - 1] * 1e3
  echo "source_limit_ua = $&source_limit_ua"
  echo "sink_limit_ua = $&sink_limit_ua"
  echo "sink_top_ua = $&sink_top_ua"
  echo "shift_source_half_mv = $&shift_source_half_mv"
  echo "shift_sink_100u_mv = $&shift_sink_100u_mv"
  echo "shift_sink_1m_mv = $&shift_sink_1m_mv"
end
.endc
.end
