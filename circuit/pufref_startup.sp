* ============================================================================
* pufref_startup.sp  Current-sensing start-up for the PTAT core
* ============================================================================

.subckt pufref_startup vdda vss vpg vpc vnc

* ----------------------------------------------------------------------------
* Sense branch
* ----------------------------------------------------------------------------
* The sense copy sits behind its own vpc cascode, so it reads only current
* that the cascodes pass. A low vpg with vpc still high reads as no current.
* about 1/8 of a unit, 30 nA at tt
xps1  ps1   vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps2  ps2   vpg   ps1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps3  ps3   vpg   ps2   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpsc  sense vpc   ps3   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   ad=0.12  as=0.12  pd=1.42  ps=1.42

* sense diode and 1:8 release device
xnsd  sense sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr1  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr2  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr3  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr4  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr5  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr6  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr7  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58
xnr8  kick  sense vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=4   ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Kick pull-up
* ----------------------------------------------------------------------------
* Gate on vnc, which sits at 0 V while no current flows and near 1.04 V once
* the core runs, so the pull-up is strong before start and 29 to 72 nA after.
* 200 um of series gate keeps it below the release at every corner.
xpu1  pu1   vnc   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu2  pu2   vnc   pu1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu3  pu3   vnc   pu2   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu4  pu4   vnc   pu3   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu5  pu5   vnc   pu4   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu6  pu6   vnc   pu5   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu7  pu7   vnc   pu6   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu8  pu8   vnc   pu7   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu9  pu9   vnc   pu8   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu10 kick  vnc   pu9   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Injectors
* ----------------------------------------------------------------------------
* pull vpg and vpc down together while kick is high, so current can pass
* the cascodes and reach the sense branch
* The diode on kick makes the injectors a 1:10 mirror of the pull-up, so
* the kick stays near 3 uA. A kick set by the full supply on the injector
* gates drove VREF to 2.06 V during start-up.
xnkc  kick  kick  vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=10  ad=0.12  as=0.12  pd=1.42  ps=1.42
xnk1  vpg   kick  vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=4     l=10  ad=1.16  as=1.16  pd=8.58  ps=8.58
xnk2  vpc   kick  vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=4     l=10  ad=1.16  as=1.16  pd=8.58  ps=8.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------
cw1   kick  vss   5f
cw2   sense vss   3f

.ends pufref_startup
