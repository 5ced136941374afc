* ============================================================================
* pufref_core.sp  Delta-VBE PTAT core and reference output branch
* ============================================================================

.subckt pufref_core vdda vss vpg vpc vref_raw vbe

* ----------------------------------------------------------------------------
* PMOS mirror, 1 : 3 : 2 units
* ----------------------------------------------------------------------------
* unit is three series w=5 l=20 devices: 300 um2 and near 0.4 V overdrive
* at 0.25 uA, for the 0.6 % copy error budget and the vpg guard at ss_cold
xpa1  sa1   vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpa2  sa2   vpg   sa1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpa3  pa    vpg   sa2   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58

* Q1 side, three units
xpba1  sba1  vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpba2  sba2  vpg   sba1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpba3  pb    vpg   sba2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpbb1  sbb1  vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpbb2  sbb2  vpg   sbb1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpbb3  pb    vpg   sbb2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpbc1  sbc1  vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpbc2  sbc2  vpg   sbc1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpbc3  pb    vpg   sbc2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58

* output copy, two units
xpoa1  soa1  vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpoa2  soa2  vpg   soa1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpoa3  po    vpg   soa2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpob1  sob1  vpg   vdda  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpob2  sob2  vpg   sob1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58
xpob3  po    vpg   sob2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5  l=20  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ----------------------------------------------------------------------------
* LV cascodes
* ----------------------------------------------------------------------------
* wide and short, so they need little of the headroom
xca   vpg   vpc   pa    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xcb1  nb    vpc   pb    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xcb2  nb    vpc   pb    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xcb3  nb    vpc   pb    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xco1  vref_raw vpc po   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
xco2  vref_raw vpc po   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4  l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58

* ----------------------------------------------------------------------------
* NMOS pair, 3 : 1
* ----------------------------------------------------------------------------
* 200 um2 on the R1 side and 600 um2 on the Q1 side hold the pair offset
* near 0.7 mV; L = 10 um keeps the R1-side Early voltage high for PSRR
xna1  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna2  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna3  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna4  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna5  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna6  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna7  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna8  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna9  nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna10 nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna11 nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xna12 nb    nb    e1    vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xnr1  vpg   nb    r1t   vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xnr2  vpg   nb    r1t   vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xnr3  vpg   nb    r1t   vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xnr4  vpg   nb    r1t   vss   sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58

* ----------------------------------------------------------------------------
* R1, seven units
* ----------------------------------------------------------------------------
* unit is w=0.69 l=15, about 47 kohm, shared with R2 for ratio tracking
xr1a  r1t   r1a   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr1b  r1a   r1b   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr1c  r1b   r1c   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr1d  r1c   r1d   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr1e  r1d   r1e   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr1f  r1e   r1f   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr1g  r1f   e2    vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15

* ----------------------------------------------------------------------------
* R2, twenty-three units
* ----------------------------------------------------------------------------
xr2a  vref_raw r2a  vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2b  r2a   r2b   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2c  r2b   r2c   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2d  r2c   r2d   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2e  r2d   r2e   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2f  r2e   r2f   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2g  r2f   r2g   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2h  r2g   r2h   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2i  r2h   r2i   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2j  r2i   r2j   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2k  r2j   r2k   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2l  r2k   r2l   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2m  r2l   r2m   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2n  r2m   r2n   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2o  r2n   r2o   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2p  r2o   r2p   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2q  r2p   r2q   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2r  r2q   r2r   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2s  r2r   r2s   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2t  r2s   r2t   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2u  r2t   r2u   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2v  r2u   r2v   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15
xr2w  r2v   vbe   vss   sky130_fd_pr__res_xhigh_po  w=0.69  l=15

* ----------------------------------------------------------------------------
* Bipolars, 1 : 8 plus output diode
* ----------------------------------------------------------------------------
xq1   vss   vss   e1    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2a  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2b  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2c  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2d  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2e  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2f  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2g  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2h  vss   vss   e2    sky130_fd_pr__pnp_05v5_W3p40L3p40
xq3   vss   vss   vbe   sky130_fd_pr__pnp_05v5_W3p40L3p40

.ends pufref_core
