* top.sp  Pufref with its test-mode controller, normal and test modes, body TC restored

.include bench/circuit.inc
.include bench/fixture.inc
.include bench/loads.inc
.include bench/tester.inc

* ----------------------------------------------------------------------------
* Tester on the test pin
* ----------------------------------------------------------------------------
* 1 Gohm and 50 pF behind 100 ohm. Relays add the VREF_RAW pre-drive, made
* in mode 0 and released before the mode 2 frame, and the 1.0 V force of
* current mode.
rtest     test    tpin    100
rprobe    tpin    0       1g
cprobe    tpin    0       50p
spre      tpin    pre     relay_pre    0  relay
spforce   tpin    force   relay_force  0  relay
vforce    force   0       1.0
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

* The pre-drive level is VREF as held from the first normal reading, moved
* by the largest error the tester rules allow. The error is taken negative,
* the side to which the 1 Gohm load already pulls VREF_RAW.
.param predrive_error = -4m
evref_copy   vref_copy  0          vref       0  1
strack       vref_copy  vref_held  track      0  relay
chold        vref_held  0          1n
epre_level   pre_level  0          vref_held  0  1
vpre_error   pre        pre_level  dc {predrive_error}

.csparam t_read0             = {t_read0}
.csparam t_decode_vref       = {t_decode_vref}
.csparam t_read_vref         = {t_read_vref}
.csparam t_decode_normal1    = {t_decode_normal1}
.csparam t_read_normal1      = {t_read_normal1}
.csparam t_decode_vbe        = {t_decode_vbe}
.csparam t_read_vbe          = {t_read_vbe}
.csparam t_decode_normal2    = {t_decode_normal2}
.csparam t_read_normal2      = {t_read_normal2}
.csparam t_decode_vref_short = {t_decode_vref_short}
.csparam t_read_vref_short   = {t_read_vref_short}
.csparam t_decode_normal3    = {t_decode_normal3}
.csparam t_read_normal3      = {t_read_normal3}
.csparam t_decode_iref       = {t_decode_iref}
.csparam t_read_iref         = {t_read_iref}
.csparam t_rst0              = {t_rst0}
.csparam t_read_reset        = {t_read_reset}
.csparam t_stop              = {t_stop}

.control
set num_threads=1
save v(vref) v(vdda) v(vddl) v(test) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vpc) v(xdut.vng) v(xdut.vnc)
+ v(xdut.vbe) v(xdut.vref_raw) v(xdut.xtestmux.rep_out) v(xdut.xtestmux.vbe_copy)
+ v(xdut.xtestmux.en_vbe) v(xdut.xtestmux.en_vref) v(xdut.xtestmux.en_vref_n) v(xdut.xtestmux.en_iref)
+ v(sel_vbe) v(sel_vref) v(sel_iref) i(vdda_src) i(vforce) i(vload0) i(vload1) i(vload2) i(vload3)
.include bench/probe_save.inc
.include bench/restore_top.inc

* Start from zero and reach the state through the supply ramp: the
* operating point of the res_xhigh_po chains can be false.
tran 0.2u $&t_stop 0 2u uic

* core branch current, the four R1-side NMOS drain currents of the drawn
* core; the body current of a res_xhigh_po B source reads without its
* restored TC
.include bench/probe_core.inc
.include bench/probe_supply.inc

* waveforms around the mode changes, for inspection
wrdata top_waves.csv v(vref) v(test) v(xdut.vref_raw) v(xdut.vpg) v(xdut.vpc) v(xdut.vng)
+ v(xdut.xtestmux.en_vref) v(xdut.xtestmux.en_vref_n) v(xdut.xtestmux.en_vbe) v(xdut.xtestmux.en_iref)
+ v(xdut.xtestmux.rep_out) v(xdut.xtestmux.vbe_copy) v(sel_vbe) v(sel_vref) v(sel_iref) i(vdda_src)
+ v(xdut.vbe) i(vforce) icore_all

* readings, each the mean of the 5 us before its time
.include bench/readings.inc
let vref0      = window_mean(v(vref), time, t_read0)
let idd0       = -window_mean(i(vdda_src), time, t_read0)
let idd0_core     = window_mean(idd_core_all, time, t_read0)
let idd0_startup  = window_mean(idd_startup_all, time, t_read0)
let idd0_cbias    = window_mean(idd_cbias_all, time, t_read0)
let idd0_buffer   = window_mean(idd_buffer_all, time, t_read0)
let idd0_testmux  = window_mean(idd_testmux_all, time, t_read0)
let vbe0       = window_mean(v(xdut.vbe), time, t_read0)
let vraw0      = window_mean(v(xdut.vref_raw), time, t_read0)
let ib0        = window_mean(-i(vload0), time, t_read0)
let ib1        = window_mean(-i(vload1), time, t_read0)
let ib2        = window_mean(-i(vload2), time, t_read0)
let ib3        = window_mean(-i(vload3), time, t_read0)
let test_vref  = window_mean(v(test), time, t_read_vref)
let vref_vref  = window_mean(v(vref), time, t_read_vref)
let test_vbe   = window_mean(v(test), time, t_read_vbe)
let vref_vbe   = window_mean(v(vref), time, t_read_vbe)
let iforce     = window_mean(i(vforce), time, t_read_iref)
let icore      = window_mean(icore_all, time, t_read_iref)
let vref_iref  = window_mean(v(vref), time, t_read_iref)
let vref_reset = window_mean(v(vref), time, t_read_reset)
let selects    = window_mean(v(sel_vbe) + v(sel_vref) + v(sel_iref), time, t_read_reset)

* Largest VREF excursion in % from a decoding or reset edge to the next
* reading. Every one is taken against the first normal reading, so a
* residue of an earlier mode can't hide in its reference.
define excursion_pct(vector, t, settled, from, to) vecmax(abs(vector / settled - 1) * (t ge from) * (t le to)) * 100
let vref_entry_a   = excursion_pct(v(vref), time, vref0, t_decode_vref, t_read_vref)
let vref_entry_b   = excursion_pct(v(vref), time, vref0, t_decode_vref_short, t_read_vref_short)
let vref_exit_a    = excursion_pct(v(vref), time, vref0, t_decode_normal1, t_read_normal1)
let vref_exit_b    = excursion_pct(v(vref), time, vref0, t_decode_normal3, t_read_normal3)
let vbe_entry_pct  = excursion_pct(v(vref), time, vref0, t_decode_vbe, t_read_vbe)
let vbe_exit_pct   = excursion_pct(v(vref), time, vref0, t_decode_normal2, t_read_normal2)
let iref_entry_pct = excursion_pct(v(vref), time, vref0, t_decode_iref, t_read_iref)
let iref_exit_pct  = excursion_pct(v(vref), time, vref0, t_rst0, t_read_reset)
let vref_entry_pct = (vref_entry_a ge vref_entry_b) * vref_entry_a + (vref_entry_a lt vref_entry_b) * vref_entry_b
let vref_exit_pct  = (vref_exit_a ge vref_exit_b) * vref_exit_a + (vref_exit_a lt vref_exit_b) * vref_exit_b

* Closing time of the VREF_RAW gate, from the decoding edge until its NMOS
* gate is below 0.5 V and its PMOS gate 0.5 V or less under VREF_RAW, so
* off for any pin level from 0 V to VREF_RAW. The quiet time after mode 2
* is set from the longer of the two exits.
define first_us(closed, t, from, to) (vecmin(t + (((t lt from) + (t gt to) + (1 - closed)) gt 0)) - from) * 1e6
let closed   = (v(xdut.xtestmux.en_vref) lt 0.5) * (v(xdut.xtestmux.en_vref_n) gt (v(xdut.vref_raw) - 0.5))
let close_a  = first_us(closed, time, t_decode_normal1, t_read_normal1)
let close_b  = first_us(closed, time, t_decode_normal3, t_read_normal3)
let vref_gate_close_us = (close_a ge close_b) * close_a + (close_a lt close_b) * close_b

let check_vref  = vref0
let check_idd   = idd0
let check_index = 0
while time[check_index] lt t_read0
  let check_index = check_index + 1
end
.include bench/core_check.inc

if $?core_good
  let vref_mv           = vref0 * 1000
  let ibias_all         = vector(4)
  let ibias_all[0] = ib0
  let ibias_all[1] = ib1
  let ibias_all[2] = ib2
  let ibias_all[3] = ib3
  let ibias_low_ua      = vecmin(ibias_all) * 1e6
  let ibias_high_ua     = vecmax(ibias_all) * 1e6
  let readback_vbe_mv   = abs(test_vbe + vt_ln2 - vbe0) * 1000
  let readback_vref_mv  = abs(test_vref - vraw0) * 1000
  let readback_iref_pct = abs(iforce / icore - 1) * 100
  let shifts            = vector(3)
  let shifts[0] = abs(vref_vbe - vref0)
  let shifts[1] = abs(vref_vref - vref0)
  let shifts[2] = abs(vref_iref - vref0)
  let vref_shift_mv     = vecmax(shifts) * 1000
  let vref_reset_mv     = vref_reset * 1000
  let idd_ua            = idd0 * 1e6
  let idd_core_ua       = idd0_core * 1e6
  let idd_startup_ua    = idd0_startup * 1e6
  let idd_cbias_ua      = idd0_cbias * 1e6
  let idd_buffer_ua     = idd0_buffer * 1e6
  let idd_testmux_ua    = idd0_testmux * 1e6
  echo "vref_mv = $&vref_mv"
  echo "ibias_low_ua = $&ibias_low_ua"
  echo "ibias_high_ua = $&ibias_high_ua"
  echo "readback_vbe_mv = $&readback_vbe_mv"
  echo "readback_vref_mv = $&readback_vref_mv"
  echo "readback_iref_pct = $&readback_iref_pct"
  echo "vref_shift_mv = $&vref_shift_mv"
  echo "vref_reset_mv = $&vref_reset_mv"
  echo "selects_after_reset_v = $&selects"
  echo "idd_ua = $&idd_ua"
  echo "idd_core_ua = $&idd_core_ua"
  echo "idd_startup_ua = $&idd_startup_ua"
  echo "idd_cbias_ua = $&idd_cbias_ua"
  echo "idd_buffer_ua = $&idd_buffer_ua"
  echo "idd_testmux_ua = $&idd_testmux_ua"
  echo "vbe_entry_pct = $&vbe_entry_pct"
  echo "vbe_exit_pct = $&vbe_exit_pct"
  echo "vref_entry_pct = $&vref_entry_pct"
  echo "vref_exit_pct = $&vref_exit_pct"
  echo "iref_entry_pct = $&iref_entry_pct"
  echo "iref_exit_pct = $&iref_exit_pct"
  echo "vref_gate_close_us = $&vref_gate_close_us"
end
.endc
.end
