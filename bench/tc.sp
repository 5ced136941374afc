* tc.sp  Pufref VREF over -40 to 125 C, res_xhigh_po body TC restored

.include circuit/pufref.sp
.include bench/fixture.inc
.include bench/loads.inc
.include bench/idle.inc

.control
set num_threads=1
.include bench/restore_top.inc

* every point of the sweep must hold the core on
dc temp -40 125 5
let check_vref = v(vref)
let check_idd  = -i(vdda_src)
let check_vsg  = v(vdda) - v(xdut.vpg)
let check_vth  = v(vth_s) - v(vthp)
let core_vref_ok = vecmin((check_vref ge 1.15) * (check_vref le 1.25))
let core_idd_ok  = vecmin((check_idd ge 2e-6) * (check_idd le 8e-6))
let core_vpg_ok  = vecmin((check_vsg - check_vth) ge 0.2)
let core_on      = core_vref_ok * core_idd_ok * core_vpg_ok
if core_on = 0
  echo "core check failed at some temperature: no data written"
  print check_vref check_idd check_vsg check_vth
else
  wrdata tc.csv v(vref)
end
.endc
.end
