* ============================================================================
* idle.inc  Selects held low and the tester idle
* ============================================================================

* ----------------------------------------------------------------------------
* Selects held low by kit buffers on vddl
* ----------------------------------------------------------------------------
xselb0  0  0  0  vddl  vddl  sel_vbe   sky130_fd_sc_hd__buf_1
xselb1  0  0  0  vddl  vddl  sel_vref  sky130_fd_sc_hd__buf_1
xselb2  0  0  0  vddl  vddl  sel_iref  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Tester idle on the test pin
* ----------------------------------------------------------------------------
rtest   test   tpin  100
rprobe  tpin   0     1g
cprobe  tpin   0     50p
