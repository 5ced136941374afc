* ============================================================================
* restore_loop.inc  Body TC restore under the reference without the test port
* ============================================================================
* ngspice drops the kit's tc1 and tc2 of every res_xhigh_po body. tc1 comes
* from the corner parameter xhigh_tc1 through .csparam.
.include bench/lists_check.inc
foreach body $restore_loop
  alter @{$body}[tc1] = xhigh_tc1
  alter @{$body}[tc2] = 2.7e-6
end
