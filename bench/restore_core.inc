* restore_core.inc  written by bench/make_restore.py, do not edit
* from build/extracted/pufref_core.spice
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
alter @b.xcore.x1.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x1.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x3.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x3.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x5.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x5.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x7.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x7.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x10.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x10.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x11.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x11.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x19.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x19.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x25.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x25.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x28.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x28.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x29.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x29.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x32.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x32.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x37.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x37.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x43.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x43.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x46.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x46.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x47.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x47.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x51.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x51.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x52.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x52.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x55.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x55.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x57.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x57.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x59.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x59.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x61.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x61.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x65.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x65.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x66.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x66.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x83.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x83.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x86.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x86.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x88.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x88.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x91.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x91.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x97.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x97.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x98.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x98.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x99.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x99.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x103.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x103.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x105.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x105.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x106.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x106.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x110.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x110.x0.brbody[tc2] = 2.7e-6
