* restore_core.inc  written by bench/make_restore.py, do not edit
* from build/extracted/pufref_core.spice
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
alter @b.xcore.x1.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x1.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x2.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x2.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x3.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x3.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x6.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x6.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x7.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x7.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x9.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x9.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x17.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x17.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x19.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x19.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x21.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x21.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x22.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x22.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x29.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x29.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x34.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x34.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x37.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x37.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x52.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x52.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x54.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x54.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x59.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x59.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x60.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x60.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x62.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x62.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x63.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x63.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x66.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x66.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x71.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x71.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x75.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x75.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x79.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x79.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x80.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x80.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x82.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x82.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x83.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x83.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x88.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x88.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x93.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x93.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x97.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x97.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x100.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x100.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x101.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x101.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x102.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x102.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x105.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x105.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x109.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x109.x0.brbody[tc2] = 2.7e-6
