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

* sense diode and 1:16 release, small gates so kick follows the sense
* current within a microsecond; 16 units trip once the sense carries a
* sixteenth of the pull-up, well before the core reaches its current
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
xnr11  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr12  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr13  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr14  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr15  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnr16  kick   sense  vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=2   ad=0.12  as=0.12  pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Kick pull-up
* ----------------------------------------------------------------------------
* Gate on vnc, which is low while no current flows and near 1.1 V once the
* core runs, so the pull-up is strongest before start.
* 320 um of series gate, 33 nA at tt once started and 7 to 9 times below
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

* 5 units on vpg, 0.35 to 0.5 uA at tt before start. Pulled this gently,
* vpg passes its settled value by 20 mV at most before the sense trips, at
* tt, ss_cold and ff_hot. At ff, 3.6 V and -40 C the pull is three times
* stronger against the core's current, and vpg passes it by 0.15 V.
xnkg1  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg2  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg3  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg4  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkg5  vpg    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42

* 4 units on vpc, which carries only cascode gates; they hold vpc within
* 0.3 V of its settled value at tt, ss_cold and ff_hot, enough to open the
* cascodes
xnkc1  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc2  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc3  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42
xnkc4  vpc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42

* 1 unit on vnc. A supply ramp couples vnc up through the pull-up's gates
* and leaves it there for tens of microseconds; held low, it keeps the
* pull-up at full strength until the release.
xnkn1  vnc    kick   vss    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=4   ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends pufref_startup
