* ============================================================================
* probe_core.inc  Core branch current from the R1-side NMOS
* ============================================================================
* An extracted device may have drain and source exchanged, so each current
* is taken by its magnitude.
let icore_all = 0
foreach device $probe_branch
  let icore_all = icore_all + abs(@{$device}[id])
end
