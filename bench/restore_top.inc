* restore_top.inc  written by bench/make_restore.py, do not edit
* from circuit/
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
alter @b.xdut.xcore.xr1a.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1a.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr1b.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1b.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr1c.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1c.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr1d.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1d.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr1e.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1e.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr1f.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1f.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr1g.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr1g.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2a.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2a.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2b.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2b.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2c.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2c.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2d.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2d.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2e.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2e.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2f.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2f.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2g.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2g.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2h.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2h.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2i.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2i.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2j.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2j.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2k.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2k.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2l.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2l.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2m.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2m.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2n.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2n.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2o.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2o.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2p.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2p.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2q.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2q.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2r.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2r.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2s.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2s.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2t.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2t.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2u.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2u.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2v.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2v.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.xr2w.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.xr2w.brbody[tc2] = 2.7e-6
alter @b.xdut.xbuffer.xrz.brbody[tc1] = xhigh_tc1
alter @b.xdut.xbuffer.xrz.brbody[tc2] = 2.7e-6
