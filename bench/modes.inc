* ============================================================================
* modes.inc  Selects set by the bench, tester with its 1.0 V force
* ============================================================================

.csparam vddl   = {vddl}
.csparam t_ramp = {t_ramp}

* ----------------------------------------------------------------------------
* Selects through kit buffers on vddl
* ----------------------------------------------------------------------------
* Each buffer input is low until the bench alters its source to follow the
* vddl ramp, which holds that select high from power-up.
vsel_vbe   sel_vbe_in   0  pwl(0 0 1 0)
vsel_vref  sel_vref_in  0  pwl(0 0 1 0)
vsel_iref  sel_iref_in  0  pwl(0 0 1 0)
xselb0  sel_vbe_in   0  0  vddl  vddl  sel_vbe   sky130_fd_sc_hd__buf_1
xselb1  sel_vref_in  0  0  vddl  vddl  sel_vref  sky130_fd_sc_hd__buf_1
xselb2  sel_iref_in  0  0  vddl  vddl  sel_iref  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Tester on the test pin
* ----------------------------------------------------------------------------
* 1 Gohm and 50 pF behind 100 ohm. The force follows the supply ramp to
* 1.0 V, and the bench closes it in current mode by altering rforce to 1 ohm.
* vmeter reads the current out of the pin.
vmeter  test   tmeter 0
rtest   tmeter tpin   100
rprobe  tpin   0      1g
cprobe  tpin   0      50p
rforce  tpin   force  1e12
vforce  force  0      pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} 1.0)
