* ============================================================================
* pufref_startup.sp  Current-sensing start-up for the PTAT core
* ============================================================================

.subckt pufref_startup vdda vss vpg vpc vnc

* ----------------------------------------------------------------------------
* Sense branch
* ----------------------------------------------------------------------------
* The sense copy sits behind its own vpc cascode, so it reads only current
* that the cascodes pass. A low vpg with vpc still high reads as no current.
* about 1/24 of a unit, 15 nA at tt, 50 um2 of gate on vpg
xps1   ps1    vpg    vdda   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps2   ps2    vpg    ps1    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps3   ps3    vpg    ps2    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps4   ps4    vpg    ps3    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps5   ps5    vpg    ps4    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xps6   ps6    vpg    ps5    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpsc   sense  vpc    ps6    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1   ad=0.12  as=0.12  pd=1.42  ps=1.42

* sense diode and 1:10 release, small gates so kick follows the sense
* current within a microsecond
xnsd   sense  sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr1   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr2   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr3   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr4   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr5   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr6   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr7   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr8   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr9   kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr10  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Kick pull-up
* ----------------------------------------------------------------------------
* Gate on vnc, which is low while no current flows and near 1.1 V once the
* core runs, so the pull-up is strongest before start.
* 320 um of series gate, 33 nA at tt once started and 2 to 12 times below
* what the release can sink at every corner
xpu1   pu1    vnc    vdda   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu2   pu2    vnc    pu1    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu3   pu3    vnc    pu2    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu4   pu4    vnc    pu3    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu5   pu5    vnc    pu4    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu6   pu6    vnc    pu5    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu7   pu7    vnc    pu6    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu8   pu8    vnc    pu7    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu9   pu9    vnc    pu8    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu10  pu10   vnc    pu9    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu11  pu11   vnc    pu10   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu12  pu12   vnc    pu11   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu13  pu13   vnc    pu12   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu14  pu14   vnc    pu13   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu15  pu15   vnc    pu14   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42
xpu16  kick   vnc    pu15   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20  ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Injectors
* ----------------------------------------------------------------------------
* pull vpg and vpc down together while kick is high, so current can pass
* the cascodes and reach the sense branch
* The diode on kick makes the injectors a mirror of the pull-up, so the
* kick follows the pull-up current and not the supply. Every injector is a
* copy of the diode, since a wider device beside the narrow diode mirrors
* it by a ratio that moves with the corner.

* kick diode, the unit of every injector
xnkd   kick   kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42

* 16 units on vpg, near 0.75 uA at tt before start
xnkg1  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg2  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg3  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg4  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg5  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg6  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg7  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg8  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg9  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg10 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg11 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg12 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg13 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg14 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg15 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg16 vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42

* 8 units on vpc, which carries only cascode gates
xnkc1  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc2  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc3  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc4  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc5  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc6  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc7  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc8  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends pufref_startup
