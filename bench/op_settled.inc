* ============================================================================
* op_settled.inc  Operating point by a converged DC solve
* ============================================================================
* The bench sets vref_settled from its ramp transient, makes each pwl supply
* flat at its settled value, and compares the solve with that VREF after
* this file. Every later op, ac or noise run repeats the same solve.

* The small-signal values come from a converged DC solve and not from the
* end state of a transient operating point. That end state moved the 1 kHz
* supply rejection by up to 1.1 dB with its time step, where this solve
* matched a 1 kHz transient within 0.05 dB. At 3.6 V and -40 C a transient
* operating point also stopped with "timestep too small", or left the
* resistor chains' inner nodes near 4e8 V.
*
* The optran flags keep the Newton start and dynamic gmin stepping and leave
* out source stepping. Gmin stepping without the Newton start met a
* res_xhigh_po body out of range for ^ at ss, 3.6 V, -40 C with vddl at
* 1.62 V. ngspice's last resort, a transient operating point, is cut to
* 10 ns, so a failed solve fails the run and never hands a transient state
* to the AC runs.
optran 0 1 0 1n 10n 0
op
wrnodev settled_op.ic
