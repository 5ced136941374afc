* restore_top.inc  written by bench/make_restore.py, do not edit
* from build/extracted/pufref_core.spice
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
alter @b.xdut.xcore.x1.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x1.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x3.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x3.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x5.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x5.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x7.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x7.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x10.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x10.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x11.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x11.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x19.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x19.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x25.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x25.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x28.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x28.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x29.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x29.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x32.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x32.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x37.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x37.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x43.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x43.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x46.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x46.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x47.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x47.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x51.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x51.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x52.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x52.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x55.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x55.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x57.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x57.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x59.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x59.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x61.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x61.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x65.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x65.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x66.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x66.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x83.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x83.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x86.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x86.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x88.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x88.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x91.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x91.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x97.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x97.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x98.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x98.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x99.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x99.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x103.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x103.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x105.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x105.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x106.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x106.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xcore.x110.x0.brbody[tc1] = xhigh_tc1
alter @b.xdut.xcore.x110.x0.brbody[tc2] = 2.7e-6
alter @b.xdut.xbuffer.xrz.brbody[tc1] = xhigh_tc1
alter @b.xdut.xbuffer.xrz.brbody[tc2] = 2.7e-6
