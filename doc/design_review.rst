======================
Pufref design review
======================

1 Findings
==========

The plan was reviewed before design work by reviewers who had only the
specification, the locked limits and the plan. Their findings, the fixes
carried into the schematic and the run that covers each are listed in the
table below. The runs are the benches of ``signoff/pufref.toml`` at tt,
ss_cold and ff_hot on the schematic, and the pytest tests in ``tests/``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - Mismatch budget recomputed at 11.2 mV with the pair's gain of 7.0 and a
       0.58 V gain on the output copy
     - serious
     - Pair of 200 and 600 um2, mirror unit of 300 um2 near 0.4 V overdrive;
       sigma reads 7.4 mV
     - vref_sigma row, mismatch bench, 30 seeds
   * - N2
     - The R1-side NMOS drain follows vdda, so its Early voltage sets PSRR
     - moderate
     - Pair at L = 10 um. A replica of the pair at the core's bias reads an
       Early voltage of 68 V at ss_cold, 98 V at tt and 138 V at ff_hot,
       lowest at the cold corner and not at ff_hot
     - n2_early_voltage and n2_vref_supply_gain rows, supply bench, at every
       corner; psrr row
   * - N3
     - The 1 Gohm tester on the 1.2 Mohm VREF_RAW node moves it by 1.4 to
       1.9 mV and needs 0.4 to 0.6 ms to settle
     - moderate
     - Output branch kept at 0.5 uA, pre-drive to 1.2 V, 1 ms dwell; the
       test_shift stretch row is printed unmet
     - readback_vref and test_shift rows, top bench
   * - N4
     - The replica charges a 1 Gohm tester to vdda and reads 99 % low
     - moderate
     - The tester forces 1.0 V through 100 ohm in current mode
     - readback_iref row, top bench
   * - N5
     - A GBW window of 100 to 200 kHz cannot hold over corners
     - moderate
     - GBW of 119 kHz at tt, 84 kHz at ss_cold and 184 kHz at ff_hot
     - pm and startup rows at every corner
   * - L1
     - With vddl absent every level shifter settles by mismatch and may
       close two gates
     - serious
     - Weak pull of each shifter to its off side from vdda-domain biases;
       the benches drive the selects through kit buffers on vddl
     - seq bench: vddl absent, late and lost in VREF_RAW mode
   * - L2
     - A start-up that senses vpg reads "started" with the cascodes off and
       leaves I0 at zero
     - serious
     - The start-up senses current through its own vpc cascode and pulls vpc
       low while it injects
     - startup row; seq bench (10 ms ramp, brown-out); dead bench; planted
       fault startup_inject_on_sense
   * - L3
     - A dead reference passes idd, psrr and startup
     - serious
     - Every bench checks VREF, vdda current and vpg overdrive before it
       prints, and AC runs are held to the settled ramp transient
     - every bench; the planted start-up fault fails the startup row
   * - L4
     - Fixed 24-bit framing refuses every frame after the first, and a lost
       or extra edge does the same
     - serious
     - Key found in a sliding 24-bit window, window cleared on decoding,
       reset released with tm_sck low
     - top bench runs modes 1, 2 and 3 without reset between. The logic
       bench cases (back-to-back frames, lost and extra edges, reset at every
       bit, clock stopped mid-frame and in the gap) come with the logic bench
   * - L5
     - Mode 2 closes onto a pin at 0 V, 0.65 V or 1.0 V and pulls VREF_RAW
     - moderate
     - Pre-drive to 1.2 V from 1 us after the decoding edge, 1 ms dwell,
       mode 2 never entered while the tester forces 1.0 V
     - top bench sequence; readback_vref row
   * - B1
     - Second stage at 1 uA into 10 pF leaves 42 to 50 deg at ff_hot
     - serious
     - Second stage of 5 units in weak inversion, cascoded load from vpc,
       Rz at 1.28 times (1 + CL/Cc)/gm2 because the first-stage capacitance
       lowers the second pole
     - pm row at every corner (70.8 deg worst); psrr row
   * - B2
     - Sinks sized at ss_cold fall into triode at 2 uA and 125 C
     - serious
     - Sinks of W/L 20 sized at ff_hot, vnc from a long diode
     - bias0 to bias3 rows at every corner (0.59 % worst)
   * - B3
     - Large mirror units slow start-up past the limit
     - serious
     - Cascodes wide and short, start-up kick limited by a mirror of its
       pull-up; start-up reads 47 to 55 us
     - vref_sigma and startup rows
   * - B4
     - The pnp choice sets the mismatch and the TC
     - moderate
     - pnp_05v5_W3p40L3p40 for Q1, Q2 and Q3
     - tc, vref_typ and vref_sigma rows
   * - B5
     - The restored TC used the nominal tc1 at every corner
     - moderate
     - The corners carry xhigh_tc1, which every bench restores through
       ``bench/restore_top.inc``
     - tests/test_restore_tc.py compares the restored body with the kit's
       formula at -40, 27 and 125 C for each corner

2 Review of the first cut
=========================

The whole first circuit was read again as netlists and waveforms at tt,
ss_cold and ff_hot. Its findings, their fixes and the runs that cover them
are listed in the table below. Run S1 is ``make test`` on the extracted core,
as described in section 7 of the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - A few mismatch draws at tt started their ramp transient from a false
       operating point of the res_xhigh_po bodies, with the R2 chain's inner
       nodes between -695 and +63 V and VREF at 3 mV, and kept it. Others,
       and the DC temperature sweep at a crossing, stopped with "out of range
       for ^" in a body
     - serious
     - Every transient starts from zero (``uic``) and reaches its state
       through the supply ramp. AC and noise runs take their operating point
       from a converged DC solve with the supplies held flat at their
       settled values, and it must lie within 1 mV of the settled ramp.
       ngspice's transient fallback is cut, so a failed solve fails the run.
       The TC curve is one settled ramp transient per temperature.
       ``measure/settled.py`` checks every saved node against the rails
     - every bench of run S1; ``make mismatch-300`` (datasheet section 3.3);
       ``make crossings`` (``doc/crossings.rst``)
   * - C2
     - Entering VBE mode took VREF from 1.209 V to 0.64 V for about 70 us.
       Entering current mode moved it by +30 mV and leaving it at reset by
       -31 mV
     - serious
     - VBE is read from an always-on replica diode at the output branch's
       current density, the replica of I0 is steered into a dummy load
       rather than switched, and the VREF_RAW gate ramps slowly. The tester
       rules of datasheet section 4.3 hold the rest
     - rows vbe_entry, vbe_exit, vref_entry, vref_exit, iref_entry and
       iref_exit of the top bench, at most 1 %. The largest in run S1 is
       0.40 % on entering VREF_RAW mode at ss_cold, with the pin pre-driven
       4 mV low
   * - C3
     - The core-on guard's vdda window of 2 to 8 uA sat 5 % above the
       healthy 7.62 uA at ff_hot
     - moderate
     - The window is now derived from the design at each corner and
       temperature. The expected current scales with absolute temperature
       and inversely with the R1 body at the corner's sheet resistance and
       restored TC, and the window is a factor of 3 each way. The core bench
       derives its window from its own three blocks in the same way
     - every bench of run S1 and of the crossings
   * - C4
     - The output noise was not stated, and the kit's B source makes no
       thermal noise for the resistor bodies
     - moderate
     - The noise bench adds a noise current of 4kT/R across every body, with
       R from the corner's sheet resistance, listed from the extracted core
       by ``bench/make_body_noise.py``
     - noise bench at tt, ss_cold and ff_hot (datasheet section 3.4)

3 Review of the test multiplexer
================================

The new test multiplexer was reviewed before its top bench was extended,
from the specification, the plan and the multiplexer's netlist alone. The
findings and their fixes are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - After mode 2 is left, the slow VREF_RAW gate still conducts for
       several microseconds. A tester that forces the pin for current mode
       in that time reaches VREF_RAW through the closing gate and moves VREF
       by 17 % or more
     - serious
     - The gate now closes three times faster than it opens (4.2 to 9.1 us
       in run S1). An interlock keeps the VBE and current gates off until
       the VREF_RAW gate is nearly off, but it cannot keep the tester's own
       drive off VREF_RAW. The tester therefore leaves the pin alone and
       sends no mode other than 0 for 50 us after leaving mode 2
     - top bench, which enters VBE mode and starts the 1.0 V force exactly
       50 us after leaving mode 2; vbe_entry and iref_entry rows
   * - M2
     - The pre-drive to 1.2 V from 1 us after the decoding edge, released
       at once, assumed a tester of unstated accuracy and speed. A pre-drive
       a few millivolts off the node lands on the 1.2 Mohm VREF_RAW node as
       the gate opens
     - moderate
     - The pin is pre-driven in mode 0 through a relay, to VREF as read on
       the vref pin within 4 mV, and released at most 30 us before the
       mode 2 decoding edge. The bench's tester uses the worst allowed
       level, 4 mV low, the side to which the 1 Gohm load already pulls
     - vref_entry row and readback_vref row
   * - M3
     - The core-on guard's fixed window sat close to the healthy current
       at ff_hot once the replicas were always on
     - minor
     - Closed with C3
     - every bench of run S1

The same review checked the following and found them to hold: every level
shifter at ss_cold with 1.62 V on vddl, the power-up presets on a vdda ramp
with no bias, the release of a latched shifter when vddl is lost, the
interlock on entry to mode 2, the gate leakage onto VREF_RAW (17 pA at
ff_hot), the headroom of the replicas and the readbacks at 3 sigma. It also
noted two effects that do no harm. During the 50 ns break of each flip the
replica's output swings between about 1.5 and 2.6 V while its cascode keeps
the units saturated. A pin left near 1 V by an earlier mode forward-biases
the VBE replica for about a microsecond on entry, and that current goes to
the substrate.

4 Findings left open
====================

The logic-bench cases of L4 have no run yet and are in ``signoff/pending``.
Every other finding is covered by a run that CI makes, or by the runs of
``make mismatch-300`` and ``make crossings``, which CI does not make.
