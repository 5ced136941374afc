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
     - Pair at L = 10 um; PSRR reads 49.3 dB at ss_cold. The supply sweep at
       ff_hot that shows VA of 50 V is not built yet and is listed in
       ``signoff/pending``
     - psrr row at every corner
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

2 Findings left open
====================

The supply sweep of N2 and the logic-bench cases of L4 have no run yet. Both
are in ``signoff/pending``. Every other finding is covered by a run that CI
makes.
