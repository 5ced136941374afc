* ============================================================================
* op_settled.inc  Operating point by a DC solve from gmin stepping
* ============================================================================
* The bench sets vref_settled from its ramp transient, makes each pwl supply
* flat at its settled value, and compares the solve with that VREF after
* this file. Every later op, ac or noise run repeats the same solve.

* The small-signal values come from a converged DC solve and not from the
* end state of a transient operating point. That end state moved the 1 kHz
* supply rejection by up to 1.1 dB with its time step, where this solve
* matched a 1 kHz transient within 0.05 dB. At 3.6 V and -40 C a transient
* operating point also stopped with "timestep too small", or left the
* resistor chains' inner nodes near 4e8 V. The optran flags skip the plain
* Newton start and source stepping.
optran 1 1 0 0.5u 200u 0
op
wrnodev settled_op.ic
