* ============================================================================
* pufref_sinks.sp  Four cascoded 1 uA PTAT bias sinks
* ============================================================================

.subckt pufref_sinks vss vnc vng ibias0 ibias1 ibias2 ibias3

* ----------------------------------------------------------------------------
* Reference unit
* ----------------------------------------------------------------------------
* one sink unit as a diode under its own cascode takes the reference
* current from pufref_cbias, so vng copies I0 into every sink unit
xng2  vng   vnc   ng1   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xng1  ng1   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Sinks, four units each
* ----------------------------------------------------------------------------
* W/L of 20 a sink keeps the stack under 0.35 V at 2 uA, ff_hot; L = 2 um
* for the copy accuracy, the cascode makes the output resistance
xb0a  ib0   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb0b  ib0   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb0c  ib0   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb0d  ib0   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc0a  ibias0 vnc  ib0   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc0b  ibias0 vnc  ib0   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc0c  ibias0 vnc  ib0   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc0d  ibias0 vnc  ib0   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58

xb1a  ib1   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb1b  ib1   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb1c  ib1   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb1d  ib1   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc1a  ibias1 vnc  ib1   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc1b  ibias1 vnc  ib1   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc1c  ibias1 vnc  ib1   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc1d  ibias1 vnc  ib1   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58

xb2a  ib2   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb2b  ib2   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb2c  ib2   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb2d  ib2   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc2a  ibias2 vnc  ib2   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc2b  ibias2 vnc  ib2   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc2c  ibias2 vnc  ib2   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc2d  ibias2 vnc  ib2   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58

xb3a  ib3   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb3b  ib3   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb3c  ib3   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xb3d  ib3   vng   vss   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=2  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc3a  ibias3 vnc  ib3   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc3b  ibias3 vnc  ib3   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc3c  ibias3 vnc  ib3   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58
xc3d  ibias3 vnc  ib3   vss   sky130_fd_pr__nfet_g5v0d10v5  w=10  l=1  ad=2.9  as=2.9  pd=20.58  ps=20.58

.ends pufref_sinks
