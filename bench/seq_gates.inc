* ============================================================================
* seq_gates.inc  Largest transmission-gate drive from gate_from on
* ============================================================================
let gate_drives    = vector(3)
let gate_drives[0] = tail_max(v(xdut.xtestmux.en_vbe), time, gate_from)
let gate_drives[1] = tail_max(v(xdut.xtestmux.en_vref), time, gate_from)
let gate_drives[2] = tail_max(v(xdut.xtestmux.en_iref), time, gate_from)
let gate_drive     = vecmax(gate_drives)
