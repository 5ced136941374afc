* probe_save.inc  written by bench/make_probes.py from pufref_core.spice, do not edit
save @m.xdut.xcore.x13.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.x30.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.x91.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.x101.msky130_fd_pr__nfet_g5v0d10v5[id]
