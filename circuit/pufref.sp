* ============================================================================
* pufref.sp  Pufref top level, leaves wired only
* ============================================================================

* ----------------------------------------------------------------------------
* Reference and bias outputs
* ----------------------------------------------------------------------------
* The buffer's inverting input is a port, so a loop-gain bench can open the
* loop between vref and inn with the same wiring.
.subckt pufref_reference vdda vss vref inn vpg vpc vnc vng vref_raw vbe
+ ibias0 ibias1 ibias2 ibias3

xstartup  vdda vss vpg vpc vnc                   pufref_startup
xcore     vdda vss vpg vpc vref_raw vbe          pufref_core
xcbias    vdda vss vpg vpc vnc vng               pufref_cbias
xbuffer   vdda vss vpg vpc vref_raw inn vref     pufref_buffer
xsinks    vss vnc vng ibias0 ibias1 ibias2 ibias3  pufref_sinks

* Routes between the leaves have no extraction until the top cell is
* drawn, so their loads are estimated here.
cw_vpg       vpg       vss  20f
cw_vpc       vpc       vss  15f
cw_vnc       vnc       vss  50f
cw_vng       vng       vss  55f
cw_vref_raw  vref_raw  vss  2f
cw_vbe       vbe       vss  5f
cw_vref      vref      vss  5f
cw_inn       inn       vss  2f
cw_ibias0    ibias0    vss  20f
cw_ibias1    ibias1    vss  20f
cw_ibias2    ibias2    vss  20f
cw_ibias3    ibias3    vss  20f

.ends pufref_reference

* ----------------------------------------------------------------------------
* Pufref
* ----------------------------------------------------------------------------
.subckt pufref vdda vddl vss vref ibias0 ibias1 ibias2 ibias3 test
+ sel_vbe sel_vref sel_iref

xreference  vdda vss vref vref vpg vpc vnc vng vref_raw vbe
+           ibias0 ibias1 ibias2 ibias3             pufref_reference

* test port
xtestmux    vdda vss vddl vpg vpc vng vbe vref_raw test
+           sel_vbe sel_vref sel_iref               pufref_testmux

.ends pufref
