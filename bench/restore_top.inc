* ============================================================================
* restore_top.inc  Body TC restore under the whole circuit
* ============================================================================
* ngspice drops the kit's tc1 and tc2 of every res_xhigh_po body. tc1 comes
* from the corner parameter xhigh_tc1 through .csparam.
.include bench/lists_check.inc
foreach body $restore_top
  alter @{$body}[tc1] = xhigh_tc1
  alter @{$body}[tc2] = 2.7e-6
end
