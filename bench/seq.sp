* seq.sp  Pufref power sequencing and start-up cases, body TC restored

.include bench/circuit.inc
.include bench/loads.inc

.csparam xhigh_tc1 = {xhigh_tc1}
.csparam vdd       = {vdd}
.csparam vddl      = {vddl}

* ----------------------------------------------------------------------------
* Supplies and select drive, reshaped case by case
* ----------------------------------------------------------------------------
vdda_src  vdda_s  0  pwl(0 0 10u 0 20u {vdd})
rdda      vdda_s  vdda  10
vddl_src  vddl_s  0  pwl(0 0 10u 0 20u {vddl})
rddl      vddl_s  vddl  10
vsel_src  sel_in  0  0

* The VREF_RAW select follows sel_in through a kit buffer on vddl, so it
* falls when vddl is lost, as the controller's would.
xselb0  0       0  0  vddl  vddl  sel_vbe   sky130_fd_sc_hd__buf_1
xselb1  sel_in  0  0  vddl  vddl  sel_vref  sky130_fd_sc_hd__buf_1
xselb2  0       0  0  vddl  vddl  sel_iref  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Block under test and tester idle
* ----------------------------------------------------------------------------
xdut    vdda vddl 0 vref ibias0 ibias1 ibias2 ibias3 test sel_vbe sel_vref sel_iref  pufref
cref    vref  0  10p
rtest   test  tpin  100
rprobe  tpin  0  1g
cprobe  tpin  0  50p

vth_src   vth_s  0  pwl(0 0 10u 0 20u {vdd})
.include bench/vth_ref.inc

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) i(vdda_src)
+ v(xdut.xtestmux.en_vbe) v(xdut.xtestmux.en_vref) v(xdut.xtestmux.en_iref)
.include bench/restore_top.inc
* ngspice binds a vector named in a define when it is defined, so the time
* axis is passed in, not named
define tail_mean(vector, t, at) mean(vector * (t ge at)) / mean(t ge at)
define tail_max(vector, t, at) vecmax(vector * (t ge at))
define last_outside(vector, t, final) vecmax(t * (abs(vector - final) gt (0.01 * final)))

* vddl absent for 1 ms while vdda is up
alter @vddl_src[pwl] = [ 0 0 10u 0 20u $&vddl 300u $&vddl 301u 0 1.3m 0 1.301m $&vddl ]
tran 0.5u 1.6m 0 2u uic
let gate_from       = 500u
.include bench/seq_gates.inc
let vref_final      = tail_mean(v(vref), time, 1.55m)
let absent_gate_v   = gate_drive
let absent_vref_mv  = tail_max(abs(v(vref) - vref_final), time, 300u) * 1000
.include bench/seq_check.inc
set absent_gate_v   = "$&absent_gate_v"
set absent_vref_mv  = "$&absent_vref_mv"

* vddl 1 ms late
alter @vddl_src[pwl] = [ 0 0 1.01m 0 1.02m $&vddl ]
tran 0.5u 1.3m 0 2u uic
let gate_from       = 0
.include bench/seq_gates.inc
let vref_final      = tail_mean(v(vref), time, 1.25m)
let late_gate_v     = gate_drive
let late_startup_us = (last_outside(v(vref), time, vref_final) - 10u) * 1e6
.include bench/seq_check.inc
set late_gate_v     = "$&late_gate_v"
set late_startup_us = "$&late_startup_us"

* vddl lost in VREF_RAW mode
alter @vddl_src[pwl] = [ 0 0 10u 0 20u $&vddl 500u $&vddl 501u 0 ]
alter @vsel_src[pwl] = [ 0 0 10u 0 20u $&vddl ]
tran 0.5u 1.1m 0 2u uic
let gate_from       = 1m
.include bench/seq_gates.inc
let lost_gate_v     = gate_drive
.include bench/seq_check.inc
set lost_gate_v     = "$&lost_gate_v"
alter @vsel_src[pwl] = [ 0 0 1 0 ]
alter @vddl_src[pwl] = [ 0 0 10u 0 20u $&vddl ]

* 10 ms vdda ramp
alter @vdda_src[pwl] = [ 0 0 10u 0 10.01m $&vdd ]
alter @vth_src[pwl]  = [ 0 0 10u 0 10.01m $&vdd ]
tran 2u 10.3m 0 5u uic
let vref_final      = tail_mean(v(vref), time, 10.25m)
let slow_ramp_ms    = (last_outside(v(vref), time, vref_final) - 10u) * 1e3
.include bench/seq_check.inc
set slow_ramp_ms    = "$&slow_ramp_ms"

* brown-out to 1.0 V
alter @vdda_src[pwl] = [ 0 0 10u 0 20u $&vdd 300u $&vdd 310u 1.0 410u 1.0 420u $&vdd ]
alter @vth_src[pwl]  = [ 0 0 10u 0 20u $&vdd ]
tran 0.5u 700u 0 1u uic
let vref_final      = tail_mean(v(vref), time, 650u)
let brownout_us     = (last_outside(v(vref), time, vref_final) - 410u) * 1e6
.include bench/seq_check.inc
set brownout_us     = "$&brownout_us"

if $?seq_failed
  echo "core check failed in at least one case: no figure is printed"
else
  echo "absent_gate_v = $absent_gate_v"
  echo "absent_vref_mv = $absent_vref_mv"
  echo "late_gate_v = $late_gate_v"
  echo "late_startup_us = $late_startup_us"
  echo "lost_gate_v = $lost_gate_v"
  echo "slow_ramp_ms = $slow_ramp_ms"
  echo "brownout_us = $brownout_us"
end
.endc
.end
