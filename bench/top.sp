* top.sp  Pufref with its test-mode controller, normal and test modes, body TC restored

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/loads.inc
.include bench/tester.inc

* ----------------------------------------------------------------------------
* Tester on the test pin
* ----------------------------------------------------------------------------
* 1 Gohm and 50 pF behind 100 ohm in the voltage modes. Relays add the
* 1.2 V pre-drive ahead of VREF_RAW mode and the 1.0 V force of current mode.
rtest     test    tpin    100
rprobe    tpin    0       1g
cprobe    tpin    0       50p
spre      tpin    pre     relay_pre    0  relay
vpre      pre     0       1.2
spforce   tpin    force   relay_force  0  relay
vforce    force   0       1.0
vrelay_pre    relay_pre    0  pwl(0 0 {t_pre0} 0 {t_pre0 + 1u} 1 {t_pre1} 1 {t_pre1 + 1u} 0)
vrelay_force  relay_force  0  pwl(0 0 {t_force0} 0 {t_force0 + 1u} 1 {t_force1} 1 {t_force1 + 1u} 0)
.model relay sw vt=0.5 vh=0.1 ron=1 roff=1e12

.csparam t_read0 = {t_read0}
.csparam t_read1 = {t_read1}
.csparam t_read2 = {t_read2}
.csparam t_read3 = {t_read3}
.csparam t_read4 = {t_read4}
.csparam t_stop  = {t_stop}

.control
set num_threads=1
save v(vref) v(vdda) v(vddl) v(test) v(vth_s) v(vthp) v(xdut.vpg) v(xdut.vbe) v(xdut.vref_raw)
+ v(sel_vbe) v(sel_vref) v(sel_iref) i(vdda_src) i(vforce) i(vload0) i(vload1) i(vload2) i(vload3)
+ @m.xdut.xcore.xnr1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xnr2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xcore.xnr3.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xnr4.msky130_fd_pr__nfet_g5v0d10v5[id]
.include bench/restore_top.inc

tran 0.2u $&t_stop 0 2u

* readings, each the mean of the 5 us before its time; the time axis is
* passed in, because ngspice binds a vector named in a define at once
define window_mean(vector, t, at) mean(vector * (t ge (at - 5u)) * (t le at)) / mean((t ge (at - 5u)) * (t le at))
let vref0      = window_mean(v(vref), time, t_read0)
let idd0       = -window_mean(i(vdda_src), time, t_read0)
let vbe0       = window_mean(v(xdut.vbe), time, t_read0)
let vraw0      = window_mean(v(xdut.vref_raw), time, t_read0)
let ib0        = window_mean(-i(vload0), time, t_read0)
let ib1        = window_mean(-i(vload1), time, t_read0)
let ib2        = window_mean(-i(vload2), time, t_read0)
let ib3        = window_mean(-i(vload3), time, t_read0)
let test1      = window_mean(v(test), time, t_read1)
let vref1      = window_mean(v(vref), time, t_read1)
let test2      = window_mean(v(test), time, t_read2)
let vref2      = window_mean(v(vref), time, t_read2)
let iforce3    = window_mean(i(vforce), time, t_read3)
* core branch current, the four R1-side NMOS drain currents; the body
* current of a res_xhigh_po B source reads without its restored TC
let icore_all  = @m.xdut.xcore.xnr1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xnr2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ + @m.xdut.xcore.xnr3.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xcore.xnr4.msky130_fd_pr__nfet_g5v0d10v5[id]
let icore3     = window_mean(icore_all, time, t_read3)
let vref3      = window_mean(v(vref), time, t_read3)
let vref4      = window_mean(v(vref), time, t_read4)
let selects4   = window_mean(v(sel_vbe) + v(sel_vref) + v(sel_iref), time, t_read4)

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
  let readback_vbe_mv   = abs(test1 - vbe0) * 1000
  let readback_vref_mv  = abs(test2 - vraw0) * 1000
  let readback_iref_pct = abs(iforce3 / icore3 - 1) * 100
  let shifts            = vector(3)
  let shifts[0] = abs(vref1 - vref0)
  let shifts[1] = abs(vref2 - vref0)
  let shifts[2] = abs(vref3 - vref0)
  let vref_shift_mv     = vecmax(shifts) * 1000
  let vref_reset_mv     = vref4 * 1000
  echo "vref_mv = $&vref_mv"
  echo "ibias_low_ua = $&ibias_low_ua"
  echo "ibias_high_ua = $&ibias_high_ua"
  echo "readback_vbe_mv = $&readback_vbe_mv"
  echo "readback_vref_mv = $&readback_vref_mv"
  echo "readback_iref_pct = $&readback_iref_pct"
  echo "vref_shift_mv = $&vref_shift_mv"
  echo "vref_reset_mv = $&vref_reset_mv"
  echo "selects_after_reset_v = $&selects4"
end
.endc
.end
