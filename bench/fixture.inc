* ============================================================================
* fixture.inc  Supplies, pin loads and Pufref under test
* ============================================================================

.csparam xhigh_tc1 = {xhigh_tc1}
.param t_ramp0 = 10u
.param t_ramp  = 10u
.csparam t_ramp0 = {t_ramp0}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The sources carry no dc value, so an operating point ahead of a transient
* is taken at the ramp's 0 V start and not at full supply. Benches still
* start their transients with uic.
vdda_src  vdda_s  0  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})  ac 1
rdda      vdda_s  vdda  10
vddl_src  vddl_s  0  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vddl})
rddl      vddl_s  vddl  10

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
xdut  vdda vddl 0 vref ibias0 ibias1 ibias2 ibias3 test sel_vbe sel_vref sel_iref  pufref
cref  vref  0  10p

* ----------------------------------------------------------------------------
* PMOS threshold reference
* ----------------------------------------------------------------------------
vth_src   vth_s  0  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
.include bench/vth_ref.inc
