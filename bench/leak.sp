* leak.sp  Test-pin leakage against each readback, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc

* ----------------------------------------------------------------------------
* Event times
* ----------------------------------------------------------------------------
.param t_read0     = 190u
.param t_vref_on   = 200u
.param t_vref_a    = 1200u
.param t_vref_b    = 1900u
.param t_vbe_on    = 2000u
.param t_vbe_a     = 2200u
.param t_vbe_b     = 2400u
.param t_force_on  = 2450u
.param t_iref_on   = 2500u
.param t_iref_a    = 2600u
.param t_iref_b    = 2700u
.param t_stop      = 2710u

* one step of pin leakage, sunk from the pin in each mode after its first reading
.param leak = 1n

.csparam t_read0  = {t_read0}
.csparam t_vref_a = {t_vref_a}
.csparam t_vref_b = {t_vref_b}
.csparam t_vbe_a  = {t_vbe_a}
.csparam t_vbe_b  = {t_vbe_b}
.csparam t_iref_a = {t_iref_a}
.csparam t_iref_b = {t_iref_b}
.csparam leak     = {leak}
.csparam t_stop   = {t_stop}

* ----------------------------------------------------------------------------
* Selects through kit buffers on vddl
* ----------------------------------------------------------------------------
vsel_vref  sel_vref_in  0  pwl(0 0 {t_vref_on} 0 {t_vref_on + 10n} {vddl} {t_vref_b} {vddl} {t_vref_b + 10n} 0)
vsel_vbe   sel_vbe_in   0  pwl(0 0 {t_vbe_on} 0 {t_vbe_on + 10n} {vddl} {t_vbe_b} {vddl} {t_vbe_b + 10n} 0)
vsel_iref  sel_iref_in  0  pwl(0 0 {t_iref_on} 0 {t_iref_on + 10n} {vddl})
xselb0  sel_vbe_in   0  0  vddl  vddl  sel_vbe   sky130_fd_sc_hd__buf_1
xselb1  sel_vref_in  0  0  vddl  vddl  sel_vref  sky130_fd_sc_hd__buf_1
xselb2  sel_iref_in  0  0  vddl  vddl  sel_iref  sky130_fd_sc_hd__buf_1

* ----------------------------------------------------------------------------
* Tester and leakage on the test pin
* ----------------------------------------------------------------------------
* 1 Gohm and 50 pF behind 100 ohm, and the 1.0 V force of current mode
rtest    test    tpin    100
rprobe   tpin    0       1g
cprobe   tpin    0       50p
spforce  tpin    force   relay_force  0  relay
vforce   force   0       1.0
vrelay   relay_force  0  pwl(0 0 {t_force_on} 0 {t_force_on + 5n} 1)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

ileak    tpin    0       pwl(0 0 {t_vref_a} 0 {t_vref_a + 1u} {leak} {t_vref_b} {leak} {t_vref_b + 1u} 0
+                            {t_vbe_a} 0 {t_vbe_a + 1u} {leak} {t_vbe_b} {leak} {t_vbe_b + 1u} 0
+                            {t_iref_a} 0 {t_iref_a + 1u} {leak})

.control
set num_threads=1
save v(vref) v(vdda) v(test) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) v(xdut.vbe) v(xdut.vref_raw)
+ i(vdda_src) i(vforce)
.include bench/probe_save.inc
.include bench/restore_top.inc

* Integrate with gear, because trapezoidal steps made the forced pin
* current ring through the relay.
option method=gear
tran 0.2u $&t_stop 0 2u uic
.include bench/probe_core.inc

* waveforms of the readings, for inspection
wrdata leak_waves.csv v(test) i(vforce) icore_all v(xdut.vref_raw) v(xdut.vbe) v(vref)

.include bench/readings.inc
let vref0   = window_mean(v(vref), time, t_read0)
let idd0    = -window_mean(i(vdda_src), time, t_read0)
let vbe0    = window_mean(v(xdut.vbe), time, t_read0)
let vraw0   = window_mean(v(xdut.vref_raw), time, t_read0)

* signed readback errors without and with the leakage
let vref_a  = (window_mean(v(test), time, t_vref_a) - vraw0) * 1000
let vref_b  = (window_mean(v(test), time, t_vref_b) - vraw0) * 1000
let vbe_a   = (window_mean(v(test), time, t_vbe_a) + vt_ln2 - vbe0) * 1000
let vbe_b   = (window_mean(v(test), time, t_vbe_b) + vt_ln2 - vbe0) * 1000
let iref_a  = (window_mean(i(vforce) / icore_all, time, t_iref_a) - 1) * 100
let iref_b  = (window_mean(i(vforce) / icore_all, time, t_iref_b) - 1) * 100

let check_vref  = vref0
let check_idd   = idd0
let check_index = 0
while time[check_index] lt t_read0
  let check_index = check_index + 1
end
.include bench/core_check.inc

* The budget is the leakage of either sign that takes each readback to the
* specification's row (3 mV, 3 mV, 3 %) from its error without leakage.
if $?core_good
  let leak_na              = leak * 1e9
  let vref_mv_per_na       = abs(vref_b - vref_a) / leak_na
  let vbe_mv_per_na        = abs(vbe_b - vbe_a) / leak_na
  let iref_pct_per_na      = abs(iref_b - iref_a) / leak_na
  let leak_budget_vref_na  = (3 - abs(vref_a)) / vref_mv_per_na
  let leak_budget_vbe_na   = (3 - abs(vbe_a)) / vbe_mv_per_na
  let leak_budget_iref_na  = (3 - abs(iref_a)) / iref_pct_per_na
  echo "vref_mv_per_na = $&vref_mv_per_na"
  echo "vbe_mv_per_na = $&vbe_mv_per_na"
  echo "iref_pct_per_na = $&iref_pct_per_na"
  echo "leak_budget_vref_na = $&leak_budget_vref_na"
  echo "leak_budget_vbe_na = $&leak_budget_vbe_na"
  echo "leak_budget_iref_na = $&leak_budget_iref_na"
end
.endc
.end
