* ============================================================================
* pufref_testmux.sp  Test-pin multiplexer with level shifters
* ============================================================================

.subckt pufref_testmux vdda vss vddl vpg vpc vng vbe vref_raw test sel_vbe sel_vref sel_iref

* The core's vbe node stays a port of this cell but nothing here touches it.
* VBE mode reads a replica diode, so the pin's charge never reaches R2.

* ----------------------------------------------------------------------------
* Local bias
* ----------------------------------------------------------------------------
* Every device here that switches or whose drain swings takes its gate from
* vpm or vnm, never from vpg, vpc or vng. A kick then lands on these two
* nodes, which feed nothing in the core.

* 1/32 of the vng unit, 8 nA at tt
xbias_n     vpm        vng        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2.5   l=16   ad=0.725   as=0.725   pd=5.58   ps=5.58

* PMOS diode at 8 nA, VSG within 11 mV of a w=4 l=10 diode at 62 nA over
* the corners, so the pulls and gate drivers keep their currents
xbias_pd1   bias_pd1   vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58
xbias_pd2   bias_pd2   vpm        bias_pd1   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58
xbias_pd3   vpm        vpm        bias_pd2   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58

* copy of the PMOS diode into the NMOS diode
xbias_p1    bias_p1    vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58
xbias_p2    bias_p2    vpm        bias_p1    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58
xbias_p3    vnm        vpm        bias_p2    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58

* NMOS diode at 8 nA, VGS within 4 mV of a w=2 l=4 diode at 62 nA
xbias_nd    vnm        vnm        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=16   ad=0.29    as=0.29    pd=2.58   ps=2.58

* reservoirs, hold the local bias through the shifter edges
xdec_vpm    vpm        vdda       sky130_fd_pr__cap_mim_m3_1  w=5  l=5
xdec_vnm    vnm        vss        sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* ----------------------------------------------------------------------------
* Level shifter, VBE channel
* ----------------------------------------------------------------------------
* Each shifter drives its en net high to close its transmission gate. With
* both inputs off (vddl absent, or the select low), the NMOS pull on vnm
* pulls en low and the PMOS pull on vpm pulls en_n high, which turns the
* latch off from either state.

* input inverter on vddl, drives only the input pair gate
xvbe_invp   sel_vbe_n  sel_vbe    vddl       vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58   ps=2.58
xvbe_invn   sel_vbe_n  sel_vbe    vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* input pair, strong at 1.62 V gate drive
xvbe_inon   en_vbe_n   sel_vbe    vbe_lock   vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58
xvbe_inoff  en_vbe     sel_vbe_n  vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* Interlock, as wide as the input device. It holds this gate open until the
* slow VREF_RAW gate is nearly open, because the controller's two-edge gap
* is shorter than that gate's ramp. It does not keep a tester drive off
* VREF_RAW, so the tester waits after mode 2 before any other mode.
xvbe_lockn  vbe_lock   en_vref_n  vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* cross-coupled pair, narrow and long so the input pair wins by ten times or more
xvbe_latn   en_vbe_n   en_vbe     vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xvbe_lat    en_vbe     en_vbe_n   vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* off pulls, near 3 nA down and 11 nA up at tt
xvbe_pulln  en_vbe     vnm        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xvbe_pullp  en_vbe_n   vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-up preset, holds en_vbe low on a vdda ramp with no bias yet
xpre_vbe_en   en_vbe    vss        sky130_fd_pr__cap_mim_m3_1  w=8  l=8
xpre_vbe_enb  en_vbe_n  vdda       sky130_fd_pr__cap_mim_m3_1  w=8  l=8

* ----------------------------------------------------------------------------
* Level shifter, VREF_RAW channel
* ----------------------------------------------------------------------------
* The latch drives two current-starved inverters, which open the gate pair
* en_vref and en_vref_n over 18 to 48 us and close it in 4 to 9 us. On
* either ramp the gate's channel charge flows out while the channel still
* conducts, into the pin's 50 pF, instead of landing on the 1.2 Mohm
* VREF_RAW node in one step.

* input inverter on vddl, drives only the input pair gate
xref_invp   sel_vref_n sel_vref   vddl       vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58   ps=2.58
xref_invn   sel_vref_n sel_vref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* input pair, strong at 1.62 V gate drive
xref_inon   lat_vref_n sel_vref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58
xref_inoff  lat_vref   sel_vref_n vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* cross-coupled pair, narrow and long so the input pair wins by ten times or more
xref_latn   lat_vref_n lat_vref   vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_lat    lat_vref   lat_vref_n vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* off pulls, near 3 nA down and 11 nA up at tt
xref_pulln  lat_vref   vnm        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_pullp  lat_vref_n vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-up preset, holds lat_vref low on a vdda ramp with no bias yet
xpre_ref_lat  lat_vref   vss       sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xpre_ref_latb lat_vref_n vdda      sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* slow driver of en_vref, two long PMOS in series source near 5 nA
xref_upa    ref_upa    vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_upb    ref_upb    vpm        ref_upa    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_upsw   en_vref    lat_vref_n ref_upb    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_dnsw   en_vref    lat_vref_n ref_dn     vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* Sink near 24 nA at tt and 12 nA at ss_cold, three times the source, so
* the gate closes faster than it opens. The tester's wait after mode 2 is
* set by this closing time.
xref_dn     ref_dn     vnm        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=3     l=20   ad=0.87    as=0.87    pd=6.58   ps=6.58

* slow driver of en_vref_n, same devices
xrefb_upa   refb_upa   vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrefb_upb   refb_upb   vpm        refb_upa   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrefb_upsw  en_vref_n  lat_vref   refb_upb   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrefb_dnsw  en_vref_n  lat_vref   refb_dn    vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=1    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xrefb_dn    refb_dn    vnm        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=20   ad=0.29    as=0.29    pd=2.58   ps=2.58

* Gate presets. They hold the gate pair open while the drivers have no
* bias on a vdda ramp, and set most of the ramp time. en_vref's is the
* larger, since the drawn leaf couples it about 7 fF to the rising side.
xpre_ref_en   en_vref   vss        sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xpre_ref_enb  en_vref_n vdda       sky130_fd_pr__cap_mim_m3_1  w=5  l=5

* ----------------------------------------------------------------------------
* Level shifter, current channel
* ----------------------------------------------------------------------------

* input inverter on vddl, drives only the input pair gate
xcur_invp   sel_iref_n sel_iref   vddl       vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58   ps=2.58
xcur_invn   sel_iref_n sel_iref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* input pair, strong at 1.62 V gate drive
xcur_inon   en_iref_n  sel_iref   cur_lock   vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58
xcur_inoff  en_iref    sel_iref_n vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* interlock with the slow VREF_RAW gate, as in the VBE channel
xcur_lockn  cur_lock   en_vref_n  vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* cross-coupled pair, narrow and long so the input pair wins by ten times or more
xcur_latn   en_iref_n  en_iref    vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcur_lat    en_iref    en_iref_n  vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* off pulls, near 3 nA down and 11 nA up at tt
xcur_pulln  en_iref    vnm        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcur_pullp  en_iref_n  vpm        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-up preset, holds en_iref low on a vdda ramp with no bias yet
xpre_cur_en   en_iref   vss        sky130_fd_pr__cap_mim_m3_1  w=8  l=8
xpre_cur_enb  en_iref_n vdda       sky130_fd_pr__cap_mim_m3_1  w=8  l=8

* ----------------------------------------------------------------------------
* Replica of I0 and its VBE diode
* ----------------------------------------------------------------------------
* One replica serves both channels. It is always on and steered, so its
* drain never leaves saturation and no gate on vpg or vpc sees a device
* switch on. Out of current mode it flows through the diode switch into a
* pnp like Q3, whose emitter the VBE channel reads. That pnp carries I0,
* half of Q3's current, so the VBE reading lies (kT/q) ln 2 below Q3's VBE.
* In each flip both paths can be off for up to 0.5 us, as the interlock
* lets the current gate move only as fast as the VREF_RAW gate. rep_out then
* rises to about 2.8 V at 3.0 V and -40 C and the cascode leaves saturation
* for that time, which puts about 6 fC on vpg.

* core unit, long L for Vt matching
xrep_unita  rep_mida   vpg        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5     l=20   ad=1.45    as=1.45    pd=10.58  ps=10.58
xrep_unitb  rep_midb   vpg        rep_mida   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5     l=20   ad=1.45    as=1.45    pd=10.58  ps=10.58
xrep_unitc  rep_cas    vpg        rep_midb   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5     l=20   ad=1.45    as=1.45    pd=10.58  ps=10.58

* cascode as the core's, one a unit, for the same unit VSD
xrep_cas    rep_out    vpc        rep_cas    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=4     l=1    ad=1.16    as=1.16    pd=8.58   ps=8.58

* diode switch, on whenever the current gate is open
xrep_diodesw rep_out   en_iref_n  vbe_copy   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

* same pnp as Q3, placed beside it
xvr_q       vss        vss        vbe_copy   sky130_fd_pr__pnp_05v5_W3p40L3p40

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------

* long L to cut leakage at 125 C, Ron near 20 kohm
xvbe_tgn    test       en_vbe     vbe_copy   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58
xvbe_tgp    test       en_vbe_n   vbe_copy   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

* long L to cut leakage onto the 1.2 Mohm node, gates ramped slowly
xref_tgn    test       en_vref    vref_raw   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58
xref_tgp    test       en_vref_n  vref_raw   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

* carries up to 0.5 uA at ff_hot, drop below 10 mV
xcur_tgn    test       en_iref    rep_out    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58
xcur_tgp    test       en_iref_n  rep_out    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

.ends pufref_testmux
