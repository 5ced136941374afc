* ============================================================================
* pufref.sp  Pufref top level, leaves wired only
* ============================================================================

.subckt pufref vdda vddl vss vref ibias0 ibias1 ibias2 ibias3 test
+ sel_vbe sel_vref sel_iref

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
xstartup  vdda vss vpg vpc vnc                  pufref_startup
xcore     vdda vss vpg vpc vref_raw vbe         pufref_core
xcbias    vdda vss vpg vpc vnc vng              pufref_cbias
xbuffer   vdda vss vpg vpc vref_raw vref vref   pufref_buffer

* ----------------------------------------------------------------------------
* Bias outputs
* ----------------------------------------------------------------------------
xsinks    vss vnc vng ibias0 ibias1 ibias2 ibias3  pufref_sinks

* ----------------------------------------------------------------------------
* Test port
* ----------------------------------------------------------------------------
xtestmux  vdda vss vddl vpg vpc vng vbe vref_raw test
+         sel_vbe sel_vref sel_iref             pufref_testmux

.ends pufref
