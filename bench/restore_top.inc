* restore_top.inc  written by bench/make_restore.py, do not edit
* from build/extracted/pufref_core.spice, build/extracted/pufref_startup.spice, build/extracted/pufref_cbias.spice, build/extracted/pufref_buffer.spice, build/extracted/pufref_sinks.spice
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
if $?schematic_core
  alter @b.xdut.xreference.xcore.xr1a.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1a.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr1b.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1b.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr1c.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1c.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr1d.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1d.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr1e.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1e.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr1f.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1f.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr1g.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr1g.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2a.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2a.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2b.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2b.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2c.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2c.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2d.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2d.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2e.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2e.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2f.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2f.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2g.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2g.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2h.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2h.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2i.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2i.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2j.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2j.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2k.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2k.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2l.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2l.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2m.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2m.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2n.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2n.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2o.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2o.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2p.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2p.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2q.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2q.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2r.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2r.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2s.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2s.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2t.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2t.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2u.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2u.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2v.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2v.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.xr2w.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.xr2w.brbody[tc2] = 2.7e-6
else
  alter @b.xdut.xreference.xcore.x2.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x2.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x4.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x4.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x6.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x6.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x9.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x9.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x25.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x25.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x26.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x26.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x31.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x31.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x34.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x34.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x35.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x35.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x41.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x41.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x42.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x42.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x43.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x43.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x44.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x44.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x48.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x48.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x49.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x49.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x50.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x50.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x56.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x56.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x57.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x57.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x58.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x58.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x64.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x64.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x65.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x65.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x74.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x74.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x79.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x79.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x80.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x80.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x84.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x84.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x86.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x86.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x97.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x97.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x99.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x99.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x100.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x100.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x104.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x104.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x105.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x105.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x106.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x106.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x110.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x110.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xcore.x114.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xcore.x114.x0.brbody[tc2] = 2.7e-6
end
if $?schematic_buffer
  alter @b.xdut.xreference.xbuffer.xrza.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.xrza.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.xrzb.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.xrzb.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.xrzc.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.xrzc.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.xrzd.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.xrzd.brbody[tc2] = 2.7e-6
else
  alter @b.xdut.xreference.xbuffer.x7.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.x7.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.x11.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.x11.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.x39.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.x39.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.x43.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.x43.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.x46.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.x46.x0.brbody[tc2] = 2.7e-6
  alter @b.xdut.xreference.xbuffer.x52.x0.brbody[tc1] = xhigh_tc1
  alter @b.xdut.xreference.xbuffer.x52.x0.brbody[tc2] = 2.7e-6
end
