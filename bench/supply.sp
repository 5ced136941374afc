* supply.sp  R1-side NMOS Early voltage and VREF supply gain, body TC restored

.include bench/circuit.inc
.include bench/loads.inc
.include bench/idle.inc

.csparam xhigh_tc1 = {xhigh_tc1}

* ----------------------------------------------------------------------------
* Supplies, ramp to the corner's vdd, then 0.1 V steps from 3.0 to 3.6 V
* ----------------------------------------------------------------------------
* The core starts at the corner's own supply. Each step rises in 1 us and
* settles for 120 us, so every point is a settled state of the ramp
* transient.
.param t_settle = 300u
.param t_step   = 120u
.csparam t_settle = {t_settle}
.csparam t_step   = {t_step}
vdda_src  vdda_s  0  pwl(0 0 10u 0 20u {vdd}
+                        {t_settle}              {vdd}  {t_settle + 1u}              3.0
+                        {t_settle + 1 * t_step} 3.0    {t_settle + 1 * t_step + 1u} 3.1
+                        {t_settle + 2 * t_step} 3.1    {t_settle + 2 * t_step + 1u} 3.2
+                        {t_settle + 3 * t_step} 3.2    {t_settle + 3 * t_step + 1u} 3.3
+                        {t_settle + 4 * t_step} 3.3    {t_settle + 4 * t_step + 1u} 3.4
+                        {t_settle + 5 * t_step} 3.4    {t_settle + 5 * t_step + 1u} 3.5
+                        {t_settle + 6 * t_step} 3.5    {t_settle + 6 * t_step + 1u} 3.6)
rdda      vdda_s  vdda  10
vddl_src  vddl_s  0  pwl(0 0 10u 0 20u {vddl})
rddl      vddl_s  vddl  10

* ----------------------------------------------------------------------------
* Block under test
* ----------------------------------------------------------------------------
xdut  vdda vddl 0 vref ibias0 ibias1 ibias2 ibias3 test sel_vbe sel_vref sel_iref  pufref
cref  vref  0  10p

* The threshold reference follows vdda through a copy of its source, so
* the guard compares like with like at every step.
evth_src  vth_s  0  vdda  0  1
.include bench/vth_ref.inc

* ----------------------------------------------------------------------------
* Replica of the R1-side NMOS at the core's operating point
* ----------------------------------------------------------------------------
* Four copies of xnr1..4 have gate, source and drain held by followers of the
* core's nb, r1t and vpg, and four more sit 10 mV higher in drain voltage.
* Their difference is dID/dVDS at each settled point, which the core's own
* devices can't give without a probe inside the block. The followers draw
* no current from the core.
egate     rgate     0       xdut.xreference.xcore.nb   0  1
esource   rsource   0       xdut.xreference.xcore.r1t  0  1
edrain    rdrain    0       xdut.vpg        0  1
vdrainup  rdrainup  rdrain  10m
vid0      rdrain    rd0     0
vid1      rdrainup  rd1     0

* same size as xnr1..4, at the core's drain voltage
xrep0a  rd0  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xrep0b  rd0  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xrep0c  rd0  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xrep0d  rd0  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58

* same size as xnr1..4, 10 mV above the core's drain voltage
xrep1a  rd1  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xrep1b  rd1  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xrep1c  rd1  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58
xrep1d  rd1  rgate  rsource  0  sky130_fd_pr__nfet_g5v0d10v5  w=5  l=10  ad=1.45  as=1.45  pd=10.58  ps=10.58

.control
set num_threads=1
save v(vref) v(vdda) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) i(vdda_src) i(vid0) i(vid1)
.include bench/restore_top.inc

let t_stop = t_settle + 7 * t_step
tran 0.5u $&t_stop 0 1u uic
wrnodev settled_tran.ic

* ----------------------------------------------------------------------------
* Settled points, 3.0 to 3.6 V
* ----------------------------------------------------------------------------
let early_v   = 1e6
let vref_low  = 0
let vref_high = 0
let vdda_low  = 0
let vdda_high = 0
set supply_good
let step = 0
while step le 6
  let t_end = t_settle + (step + 1) * t_step - 1u
  if step = 6
    let t_end = t_stop
  end
  let t_begin  = t_end - 5u
  let t_before = t_end - 25u
  let t_after  = t_end - 20u
  meas tran id_low  avg i(vid0)    from=$&t_begin  to=$&t_end
  meas tran id_high avg i(vid1)    from=$&t_begin  to=$&t_end
  meas tran vref_at avg v(vref)    from=$&t_begin  to=$&t_end
  meas tran vref_ago avg v(vref)   from=$&t_before to=$&t_after
  meas tran vdda_at avg v(vdda)    from=$&t_begin  to=$&t_end
  meas tran idd_at  avg i(vdda_src) from=$&t_begin to=$&t_end

  * guard at the end of the step
  let check_index = floor(mean(time le t_end) * length(time) + 0.5) - 1
  let check_vref  = vref_at
  let check_idd   = -idd_at
  .include bench/core_check.inc
  if core_on = 0
    unset supply_good
  end

  * a point still moving by 0.1 mV in 20 us is not settled
  let drift = abs(vref_at - vref_ago)
  if drift gt 0.1m
    echo "supply step $&step not settled: VREF moved $&drift V in 20 us"
    unset supply_good
  end

  let early_at = id_low * 10m / (id_high - id_low)
  echo "supply step $&step: vdda $&vdda_at V, vref $&vref_at V, drain current $&id_low A, Early voltage $&early_at V"
  if early_at lt early_v
    let early_v = early_at
  end
  if step = 0
    let vref_low = vref_at
    let vdda_low = vdda_at
  end
  if step = 6
    let vref_high = vref_at
    let vdda_high = vdda_at
  end
  let step = step + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let vref_gain_mv_per_v = (vref_high - vref_low) / (vdda_high - vdda_low) * 1000
if $?supply_good
  echo "early_v = $&early_v"
  echo "vref_gain_mv_per_v = $&vref_gain_mv_per_v"
else
  echo "supply sweep failed: no figure is printed"
end
.endc
.end
