* ============================================================================
* op_settled.inc  Operating point by a transient from zero
* ============================================================================
* optran makes every later op, ac or noise run take its operating point from
* a transient that starts at zero, and never from a Newton solve, which can
* settle on the res_xhigh_po false state. optran holds time at 0, so the
* bench first makes each pwl supply flat at its settled value. Its source
* factor is a raised cosine that falls back to 0 at twice the ramp time, so
* the ramp time equals the run time and the factor ends at 1.
optran 0 0 0 0.5u 200u 200u
op
wrnodev settled_op.ic
