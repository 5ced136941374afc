* ============================================================================
* pufref_testmux.sp  Test-pin multiplexer with level shifters
* ============================================================================

.subckt pufref_testmux vdda vss vddl vpg vpc vng vbe vref_raw test sel_vbe sel_vref sel_iref

* ----------------------------------------------------------------------------
* Level shifter, VBE channel
* ----------------------------------------------------------------------------
* Each shifter drives its en net high to close its transmission gate. With
* both inputs off (vddl absent, or the select low), the NMOS on vng pulls en
* low and the PMOS stack on vpg pulls en_n high, which turns the latch off from
* either state. A pull on en alone would lose to a latch already held on,
* because nothing then holds en_n low.

* input inverter on vddl, drives only the input pair gate
xvbe_invp   sel_vbe_n  sel_vbe    vddl       vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58   ps=2.58
xvbe_invn   sel_vbe_n  sel_vbe    vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* input pair, strong at 1.62 V gate drive
xvbe_inon   en_vbe_n   sel_vbe    vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58
xvbe_inoff  en_vbe     sel_vbe_n  vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* cross-coupled pair, narrow and long so the input pair wins by ten times or more
xvbe_latn   en_vbe_n   en_vbe     vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xvbe_lat    en_vbe     en_vbe_n   vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* off pull-down, about 1/50 of the vng unit
xvbe_pulln  en_vbe     vng        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=20   ad=0.58    as=0.58    pd=4.58   ps=4.58

* off pull-up, about 1/12 of the vpg unit, three long devices in series
xvbe_pullpa vbe_pull1  vpg        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xvbe_pullpb vbe_pull2  vpg        vbe_pull1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xvbe_pullpc en_vbe_n   vpg        vbe_pull2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-up preset, holds en_vbe low on a vdda ramp with no bias yet
xpre_vbe_en   en_vbe    vss        sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xpre_vbe_enb  en_vbe_n  vdda       sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* ----------------------------------------------------------------------------
* Level shifter, VREF_RAW channel
* ----------------------------------------------------------------------------

* input inverter on vddl, drives only the input pair gate
xref_invp   sel_vref_n sel_vref   vddl       vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58   ps=2.58
xref_invn   sel_vref_n sel_vref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* input pair, strong at 1.62 V gate drive
xref_inon   en_vref_n  sel_vref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58
xref_inoff  en_vref    sel_vref_n vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* cross-coupled pair, narrow and long so the input pair wins by ten times or more
xref_latn   en_vref_n  en_vref    vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_lat    en_vref    en_vref_n  vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* off pull-down, about 1/50 of the vng unit
xref_pulln  en_vref    vng        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=20   ad=0.58    as=0.58    pd=4.58   ps=4.58

* off pull-up, about 1/12 of the vpg unit, three long devices in series
xref_pullpa ref_pull1  vpg        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_pullpb ref_pull2  vpg        ref_pull1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xref_pullpc en_vref_n  vpg        ref_pull2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-up preset, holds en_vref low on a vdda ramp with no bias yet
xpre_ref_en   en_vref   vss        sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xpre_ref_enb  en_vref_n vdda       sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* ----------------------------------------------------------------------------
* Level shifter, current channel
* ----------------------------------------------------------------------------

* input inverter on vddl, drives only the input pair gate
xcur_invp   sel_iref_n sel_iref   vddl       vddl  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=0.5  ad=0.29    as=0.29    pd=2.58   ps=2.58
xcur_invn   sel_iref_n sel_iref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=0.42  l=0.5  ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* input pair, strong at 1.62 V gate drive
xcur_inon   en_iref_n  sel_iref   vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58
xcur_inoff  en_iref    sel_iref_n vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=1    ad=0.58    as=0.58    pd=4.58   ps=4.58

* cross-coupled pair, narrow and long so the input pair wins by ten times or more
xcur_latn   en_iref_n  en_iref    vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcur_lat    en_iref    en_iref_n  vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=8    ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* off pull-down, about 1/50 of the vng unit
xcur_pulln  en_iref    vng        vss        vss   sky130_fd_pr__nfet_g5v0d10v5  w=2     l=20   ad=0.58    as=0.58    pd=4.58   ps=4.58

* off pull-up, about 1/12 of the vpg unit, three long devices in series
xcur_pullpa cur_pull1  vpg        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcur_pullpb cur_pull2  vpg        cur_pull1  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42
xcur_pullpc en_iref_n  vpg        cur_pull2  vdda  sky130_fd_pr__pfet_g5v0d10v5  w=0.42  l=20   ad=0.1218  as=0.1218  pd=1.42   ps=1.42

* power-up preset, holds en_iref low on a vdda ramp with no bias yet
xpre_cur_en   en_iref   vss        sky130_fd_pr__cap_mim_m3_1  w=6  l=6
xpre_cur_enb  en_iref_n vdda       sky130_fd_pr__cap_mim_m3_1  w=6  l=6

* ----------------------------------------------------------------------------
* Replica of I0
* ----------------------------------------------------------------------------
* The replica is switched only at its drain, to keep switches off vpg and vpc.
* With the transmission gate open, rep_out floats up to vdda and the unit,
* left with no drain voltage, draws no current.

* core unit, long L for Vt matching
xrep_unita  rep_mida   vpg        vdda       vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5     l=20   ad=1.45    as=1.45    pd=10.58  ps=10.58
xrep_unitb  rep_midb   vpg        rep_mida   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5     l=20   ad=1.45    as=1.45    pd=10.58  ps=10.58
xrep_unitc  rep_cas    vpg        rep_midb   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=5     l=20   ad=1.45    as=1.45    pd=10.58  ps=10.58

* cascode, wide and short for a low VSG
xrep_cas    rep_out    vpc        rep_cas    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=10    l=1    ad=2.9     as=2.9     pd=20.58  ps=20.58

* ----------------------------------------------------------------------------
* Transmission gates
* ----------------------------------------------------------------------------

* long L to cut leakage at 125 C, Ron near 20 kohm
xvbe_tgn    test       en_vbe     vbe        vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58
xvbe_tgp    test       en_vbe_n   vbe        vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

* long L to cut leakage onto the 1.2 Mohm node
xref_tgn    test       en_vref    vref_raw   vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58
xref_tgp    test       en_vref_n  vref_raw   vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

* carries up to 0.5 uA at ff_hot, drop below 10 mV
xcur_tgn    test       en_iref    rep_out    vss   sky130_fd_pr__nfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58
xcur_tgp    test       en_iref_n  rep_out    vdda  sky130_fd_pr__pfet_g5v0d10v5  w=1     l=2    ad=0.29    as=0.29    pd=2.58   ps=2.58

* ----------------------------------------------------------------------------
* Wire load estimate
* ----------------------------------------------------------------------------

cw_vbe_inb   sel_vbe_n   vss  2f
cw_vbe_en    en_vbe      vss  3f
cw_vbe_enb   en_vbe_n    vss  3f
cw_vbe_pull1 vbe_pull1   vss  1f
cw_vbe_pull2 vbe_pull2   vss  1f
cw_ref_inb   sel_vref_n  vss  2f
cw_ref_en    en_vref     vss  3f
cw_ref_enb   en_vref_n   vss  3f
cw_ref_pull1 ref_pull1   vss  1f
cw_ref_pull2 ref_pull2   vss  1f
cw_cur_inb   sel_iref_n  vss  2f
cw_cur_en    en_iref     vss  3f
cw_cur_enb   en_iref_n   vss  3f
cw_cur_pull1 cur_pull1   vss  1f
cw_cur_pull2 cur_pull2   vss  1f
cw_rep_mida  rep_mida    vss  2f
cw_rep_midb  rep_midb    vss  2f
cw_rep_cas   rep_cas     vss  2f
cw_rep_out   rep_out     vss  2f
cw_sel_vbe   sel_vbe     vss  3f
cw_sel_vref  sel_vref    vss  3f
cw_sel_iref  sel_iref    vss  3f
cw_vbe       vbe         vss  3f
cw_vref_raw  vref_raw    vss  3f
cw_test      test        vss  10f

.ends pufref_testmux
