* ============================================================================
* pufref_buffer.sp  Two-stage Miller reference buffer
* ============================================================================

.subckt pufref_buffer vdda vss vpg vpc inp inn out

* ----------------------------------------------------------------------------
* Tail current
* ----------------------------------------------------------------------------
* Every square of gate on vpg slows the core's settling, so each unit here
* has 9 um2 where a core unit has 300. It need not match.
* one unit, 0.76 of the core unit's W/L since short devices carry more
xtail1  tailmid  vpg    vdda     vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xtail2  tailcas  vpg    tailmid  vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1

* wide and short for a low VSG
xtailc  tail     vpc    tailcas  vdda     sky130_fd_pr__pfet_g5v0d10v5  w=8     l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58

* The tail cascode keeps only about 0.1 V of saturation margin at ss_cold,
* 3.0 V and 1.25 V in. Past that it drops out, and the tail falls back to the
* plain unit below it, which holds its current to about 1.65 V in.

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
* W/L of 10 for weak inversion and low VSG, 320 um2 a side for offset
xinp1   stage1   inp    tail     tail     sky130_fd_pr__pfet_g5v0d10v5  w=40    l=4   ad=11.6  as=11.6  pd=80.58  ps=80.58
xinp2   stage1   inp    tail     tail     sky130_fd_pr__pfet_g5v0d10v5  w=40    l=4   ad=11.6  as=11.6  pd=80.58  ps=80.58
xinn1   mirror   inn    tail     tail     sky130_fd_pr__pfet_g5v0d10v5  w=40    l=4   ad=11.6  as=11.6  pd=80.58  ps=80.58
xinn2   mirror   inn    tail     tail     sky130_fd_pr__pfet_g5v0d10v5  w=40    l=4   ad=11.6  as=11.6  pd=80.58  ps=80.58

* ----------------------------------------------------------------------------
* Mirror load
* ----------------------------------------------------------------------------
* long and wide for offset, weak inversion like the output device
xload1  mirror   mirror vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=24    l=8   ad=6.96  as=6.96  pd=48.58  ps=48.58
xload2  stage1   mirror vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=24    l=8   ad=6.96  as=6.96  pd=48.58  ps=48.58

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------
* ten times the load's W/L for its density at 5 units, short for low gate load
xout1   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout2   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout3   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout4   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout5   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout6   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout7   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout8   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout9   out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58
xout10  out      stage1 vss      vss      sky130_fd_pr__nfet_g5v0d10v5  w=6     l=2   ad=1.74  as=1.74  pd=12.58  ps=12.58

* output load, five tail units
xsrc1a  srcmid   vpg    vdda     vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc1b  srcout   vpg    srcmid   vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc2a  srcmid   vpg    vdda     vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc2b  srcout   vpg    srcmid   vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc3a  srcmid   vpg    vdda     vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc3b  srcout   vpg    srcmid   vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc4a  srcmid   vpg    vdda     vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc4b  srcout   vpg    srcmid   vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc5a  srcmid   vpg    vdda     vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1
xsrc5b  srcout   vpg    srcmid   vdda     sky130_fd_pr__pfet_g5v0d10v5  w=0.76  l=6   ad=0.22  as=0.22  pd=2.1    ps=2.1

* cascode, wide and short to leave the load about 0.5 V
xcas    out      vpc    srcout   vdda     sky130_fd_pr__pfet_g5v0d10v5  w=10    l=1   ad=2.9   as=2.9   pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Rz is 189 kohm, four of the core's 15 um units in series, or
* 1.18 (1 + CL/Cc)/gm2, because the stage1 and mirror capacitance pull the
* second pole below gm2/CL. It is the same poly as the core's R1, which sets
* gm2, so gm2 Rz holds over the corners.
xrza    stage1   rza    vss      sky130_fd_pr__res_xhigh_po    w=0.69  l=15
xrzb    rza      rzb    vss      sky130_fd_pr__res_xhigh_po    w=0.69  l=15
xrzc    rzb      rzc    vss      sky130_fd_pr__res_xhigh_po    w=0.69  l=15
xrzd    rzc      zero   vss      sky130_fd_pr__res_xhigh_po    w=0.69  l=15
* 3.55 pF sets GBW near 110 kHz with the pair's 2.5 uS
xcc     zero     out    sky130_fd_pr__cap_mim_m3_1    w=42    l=42

.ends pufref_buffer
