* ============================================================================
* probe_save.inc  Drain currents of the branch and supply probes
* ============================================================================
.include bench/lists_check.inc
foreach device $probe_branch $probe_core $probe_startup $probe_cbias $probe_buffer $probe_testmux
  save @{$device}[id]
end
