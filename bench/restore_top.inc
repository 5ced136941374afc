* restore_top.inc  written by bench/make_restore.py, do not edit
* from build/extracted/pufref_core.spice
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
alter @b.xdut.xcore.x2.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x2.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x4.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x4.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x6.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x6.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x9.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x9.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x25.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x25.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x26.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x26.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x31.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x31.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x34.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x34.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x35.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x35.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x41.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x41.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x42.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x42.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x43.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x43.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x44.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x44.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x48.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x48.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x49.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x49.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x50.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x50.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x56.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x56.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x57.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x57.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x58.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x58.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x64.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x64.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x65.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x65.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x74.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x74.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x79.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x79.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x80.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x80.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x84.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x84.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x86.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x86.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x97.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x97.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x99.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x99.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x100.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x100.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x104.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x104.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x105.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x105.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x106.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x106.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x110.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x110.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x114.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x114.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xbuffer.xrz.brbody[tc1] = xhigh_tc1
alter @b.xdut.xbuffer.xrz.brbody[tc2] = 2.7e-6
