* ============================================================================
* core_check.inc  Core-on guard before any figure is printed
* ============================================================================
* The bench sets check_vref (V), check_idd (A) and check_index, the point of
* the current plot to judge, or -1 for an operating point. A core left in its
* zero-current state fails here and prints no figure.
if check_index < 0
  let check_vsg  = v(vdda) - v(xdut.vpg)
  let check_vth  = v(vth_s) - v(vthp)
else
  let check_vsg  = v(vdda)[check_index] - v(xdut.vpg)[check_index]
  let check_vth  = v(vth_s)[check_index] - v(vthp)[check_index]
end
unset core_good
let core_vref_ok = (check_vref ge 1.15) * (check_vref le 1.25)
let core_idd_ok  = (check_idd ge 2e-6) * (check_idd le 8e-6)
let core_vpg_ok  = (check_vsg - check_vth) ge 0.2
let core_on      = core_vref_ok * core_idd_ok * core_vpg_ok
echo "core check: vref $&check_vref V, idd $&check_idd A, vpg overdrive $&check_vsg - $&check_vth V"
if core_on = 1
  set core_good
else
  echo "core check failed: the core is not on, no figure is printed"
end
