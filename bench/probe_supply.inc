* probe_supply.inc  written by bench/make_probes.py from pufref_core.spice and the schematics, do not edit
let idd_core_all = abs(@m.xdut.xcore.x0.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x11.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x16.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x24.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x39.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x52.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x54.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x60.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x62.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x63.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x72.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x103.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.x113.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_startup_all = abs(@m.xdut.xstartup.xps1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xstartup.xpu1.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_cbias_all = abs(@m.xdut.xcbias.xpc1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcbias.xpg1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcbias.xpn1.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_buffer_all = abs(@m.xdut.xbuffer.xtail1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xbuffer.xsrc1a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xbuffer.xsrc2a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xbuffer.xsrc3a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xbuffer.xsrc4a.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xbuffer.xsrc5a.msky130_fd_pr__pfet_g5v0d10v5[id])
let idd_testmux_all = abs(@m.xdut.xtestmux.xbias_pd1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xbias_p1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xvbe_latn.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xvbe_lat.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xvbe_pullp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_latn.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_lat.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_pullp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xref_upa.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xrefb_upa.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xcur_latn.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xcur_lat.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xcur_pullp.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xtestmux.xrep_unita.msky130_fd_pr__pfet_g5v0d10v5[id])
