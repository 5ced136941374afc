* probe_core.inc  written by bench/make_probes.py from pufref_core.spice, do not edit
let icore_all = abs(@m.xdut.xreference.xcore.x13.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x30.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x91.msky130_fd_pr__nfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x101.msky130_fd_pr__nfet_g5v0d10v5[id])
