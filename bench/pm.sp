* pm.sp  Reference buffer loop gain with 10 pF by Tian probe, body TC restored

.include bench/circuit.inc

.csparam xhigh_tc1 = {xhigh_tc1}
.param t_ramp0 = 10u
.param t_ramp  = 10u

vdda_src  vdda_s  0  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
rdda      vdda_s  vdda  10
* the reference with the buffer's inverting input brought out, so the
* probe can sit between vref and inn
xdut      vdda  0  vref  inn  vpg  vpc  vnc  vng  vref_raw  vbe
+         ibias0  ibias1  ibias2  ibias3  pufref_reference
.include bench/loads.inc
.param cload = 10p
cref      vref  0  {cload}

* Both probe sources are 0 at DC, so the operating point is the closed loop's.
vprobe    inn   vref  dc 0  ac 1
iprobe    0     vref  dc 0  ac 0

vth_src   vth_s  0  pwl(0 0 {t_ramp0} 0 {t_ramp0 + t_ramp} {vdd})
.include bench/vth_ref.inc

.control
set num_threads=1
.include bench/restore_loop.inc

* ----------------------------------------------------------------------------
* Settled state from the supply ramp
* ----------------------------------------------------------------------------
tran 0.5u 200u 0 2u uic
meas tran vref_end avg v(vref) from=190u to=200u
meas tran idd_avg avg i(vdda_src) from=190u to=200u
let check_vref  = vref_end
let check_idd   = -idd_avg
let check_index = length(time) - 1
set check_vpg = vpg
set check_vpc = vpc
set check_vng = vng
.include bench/core_check.inc
wrnodev settled_tran.ic
set vref_settled = "$&vref_end"

* ----------------------------------------------------------------------------
* Operating point for the AC runs, by a DC solve held to the settled state
* ----------------------------------------------------------------------------
let vdda_flat = v(vdda_s)[check_index]
alter @vdda_src[pwl] = [ 0 $&vdda_flat 1 $&vdda_flat ]
alter @vth_src[pwl]  = [ 0 $&vdda_flat 1 $&vdda_flat ]
.include bench/op_settled.inc
let op_shift = abs(v(vref) - $vref_settled)
if op_shift gt 1m
  echo "operating point differs from the settled transient by $&op_shift V"
  unset core_good
end

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
* voltage injection
ac dec 40 10 10meg
let vout_v   = v(vref)
let iprobe_v = vprobe#branch

* current injection
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 10meg
let vout_i   = v(vref)
let iprobe_i = vprobe#branch
let vout_v   = ac1.vout_v
let iprobe_v = ac1.iprobe_v

* Tian's combination of the two injections
let tv       = -vout_v / (vout_v + 1)
let ti       = -(1 + iprobe_i) / iprobe_i
let loop     = (tv * ti - 1) / (tv + ti + 2)
let loop_db  = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac gbw_hz when loop_db=0 cross=1
meas ac phase_at_gbw find loop_deg at=gbw_hz

if $?core_good
  let pm_deg  = 180 + phase_at_gbw
  let gbw_khz = gbw_hz / 1e3
  echo "pm_deg = $&pm_deg"
  echo "gbw_khz = $&gbw_khz"
end
.endc
.end
