* ============================================================================
* pufref_cbias.sp  Cascode gate and sink reference bias
* ============================================================================

.subckt pufref_cbias vdda vss vpg vpc vnc vng

* ----------------------------------------------------------------------------
* PMOS cascode gate vpc
* ----------------------------------------------------------------------------
* W/L near a fifth of the mirror unit puts vpc about 0.5 V under vpg,
* leaving the mirror devices 0.1 V past saturation at ss_cold
xpc1  pc1   vpc   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpc2  vpc   vpc   pc1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=20  ad=0.29  as=0.29  pd=2.58   ps=2.58

* one sink unit draws the vpc diode current
xnc1  vpc   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10   l=2   ad=2.9   as=2.9   pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Sink reference current
* ----------------------------------------------------------------------------
* matched mirror unit, so the sinks follow I0; its diode is in pufref_sinks
xpg1  pg1   vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpg2  pg2   vpg   pg1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpg3  pg3   vpg   pg2   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5    l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpg4  vng   vpc   pg3   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* NMOS cascode gate vnc
* ----------------------------------------------------------------------------
* One short device, since vnc needs no matching. It has 16 um2 of gate on
* vpg where a matched unit has 300, and 0.75 of the unit's W/L since short
* devices carry more.
xpn1  pn1   vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1    l=16  ad=0.29  as=0.29  pd=2.58   ps=2.58
xpn2  vnc   vpc   pn1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58

* long diode sets vnc one sink VDS above the cascode's VGS, sized for
* 2 uA a sink at ff_hot
xnn1  vnc   vnc   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1    l=10  ad=0.29  as=0.29  pd=2.58   ps=2.58

.ends pufref_cbias
