* restore_core.inc  written by bench/make_restore.py, do not edit
* from build/extracted/pufref_core.spice, build/extracted/pufref_startup.spice, build/extracted/pufref_cbias.spice, build/extracted/pufref_buffer.spice, build/extracted/pufref_sinks.spice
* tc1 comes from the corner parameter xhigh_tc1 through .csparam
alter @b.xcore.x2.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x2.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x4.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x4.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x6.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x6.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x9.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x9.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x25.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x25.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x26.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x26.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x31.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x31.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x34.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x34.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x35.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x35.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x41.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x41.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x42.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x42.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x43.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x43.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x44.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x44.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x48.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x48.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x49.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x49.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x50.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x50.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x56.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x56.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x57.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x57.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x58.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x58.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x64.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x64.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x65.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x65.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x74.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x74.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x79.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x79.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x80.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x80.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x84.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x84.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x86.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x86.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x97.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x97.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x99.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x99.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x100.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x100.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x104.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x104.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x105.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x105.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x106.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x106.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x110.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x110.x0.brbody[tc2] = 2.7e-6
alter @b.xcore.x114.x0.brbody[tc1] = xhigh_tc1
alter @b.xcore.x114.x0.brbody[tc2] = 2.7e-6
