* ============================================================================
* probe_supply.inc  vdda current of each leaf
* ============================================================================
* Each leaf's current is the sum over its MOS devices with a drain or
* source on vdda, taken by magnitude.
let idd_core_all = 0
foreach device $probe_core
  let idd_core_all = idd_core_all + abs(@{$device}[id])
end

let idd_startup_all = 0
foreach device $probe_startup
  let idd_startup_all = idd_startup_all + abs(@{$device}[id])
end

let idd_cbias_all = 0
foreach device $probe_cbias
  let idd_cbias_all = idd_cbias_all + abs(@{$device}[id])
end

let idd_buffer_all = 0
foreach device $probe_buffer
  let idd_buffer_all = idd_buffer_all + abs(@{$device}[id])
end

let idd_testmux_all = 0
foreach device $probe_testmux
  let idd_testmux_all = idd_testmux_all + abs(@{$device}[id])
end
