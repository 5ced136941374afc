* ============================================================================
* vth_ref.inc  PMOS threshold reference for the core-on guard
* ============================================================================
* A lone mirror-sized device at 0.1 uA per square defines the threshold for
* the vpg overdrive guard. The bench gives it the supply vth_s of its own, so
* the vdda current stays the block's alone.
xvth      vthp  vthp  vth_s  vth_s  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
ivth      vthp  0  25n
