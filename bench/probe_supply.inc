* probe_supply.inc  written by bench/make_probes.py from pufref_core.spice, pufref_startup.spice, pufref_cbias.spice, pufref_buffer.spice, pufref_sinks.spice and the schematics, do not edit
let idd_core_all = abs(@m.xdut.xreference.xcore.x0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x11.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x16.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x24.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x39.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x52.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x54.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x60.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x62.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x63.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x72.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x103.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcore.x113.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_startup_all = abs(@m.xdut.xreference.xstartup.x14.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xstartup.x22.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_cbias_all = abs(@m.xdut.xreference.xcbias.x0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcbias.x3.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xcbias.x8.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_buffer_all = abs(@m.xdut.xreference.xbuffer.x1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xbuffer.x24.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xbuffer.x30.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xbuffer.x33.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xbuffer.x37.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xreference.xbuffer.x40.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_testmux_all = abs(@m.xdut.xtestmux.xbias_pd1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xbias_p1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xvbe_latn.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xvbe_lat.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xvbe_pullp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_latn.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_lat.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_pullp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_upa.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xrefb_upa.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xcur_latn.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xcur_lat.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xcur_pullp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xrep_unita.msky130_fd_pr__pfet_g5v0d10v5[id])
