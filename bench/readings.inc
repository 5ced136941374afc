* ============================================================================
* readings.inc  Window mean and the VBE channel's offset
* ============================================================================

* mean of the 5 us before a reading; the time axis is passed in, because
* ngspice binds a vector named in a define at once
define window_mean(vector, t, at) mean(vector * (t ge (at - 5u)) * (t le at)) / mean((t ge (at - 5u)) * (t le at))

* The VBE channel's pnp carries half of Q3's current, so the tester adds
* (kT/q) ln 2 at the die temperature to its reading.
let vt_ln2 = 8.617333e-5 * ($temp + 273.15) * ln(2)
