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
     - Key found in a sliding window, now 26 bits with the trailer of P2
       and kept on a decode, reset released with tm_sck low
     - top bench runs modes 1, 2 and 3 without reset between; logic bench
       cases (back-to-back frames, lost and extra edges, reset at every bit,
       clock stopped mid-frame and in the gap), logic_failures row in S2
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
are listed in the table below. Run S1 is the ``make test`` of that version,
with the core extracted.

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
     - every bench of run S1; ``make mismatch-300`` (datasheet section 3.5);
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

4 Review of the drawn core
==========================

The landed design with its core drawn was run again at further corners and
tester loads. The findings, their fixes and the runs that cover them are
listed in the table below. Run S2 is the clean-clone CI run of datasheet
section 9, and X2 the crossings run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C5
     - At sf, 3.0 V, -40 C with high passives, start-up took 91.8 us from
       the ramp and 106.3 us from a dead start, over the 100 us row
     - serious
     - The buffer was never the long part. Every injector is now a copy of
       the kick diode, the release waits for a sense copy of 1/24 unit, and
       the buffer, cascode bias and test path put 1,300 um2 less gate on
       vpg. The dead-start bench now starts from an operating point held at
       the zero-current state
     - startup_margin and dead_start_margin rows (80 us) at every corner in
       S2; startup, dead and seq at every crossing in X2
   * - C6
     - The test path drew 0.87 uA in mode 0 at tt, 22 % over the block's
       4 uA budget
     - serious
     - One always-on replica of I0 serves both channels. Out of current mode
       it is steered into a pnp like Q3, whose emitter the VBE channel reads
       at half of Q3's current, (kT/q) ln 2 below Q3's VBE. The local bias
       runs at an eighth of its old current. A half-unit replica was not
       used, because its six-device stack read 3.2 % low by body effect
     - idd_testmux_ua of the top bench (0.268 uA at tt in S2); readback
       and mode-change rows at every corner
   * - C7
     - 5 nA of test-pin leakage took the VREF_RAW readback to 7.2 mV
     - moderate
     - The leakage bench steps a leakage on the pin in each mode and gives
       each readback's budget, stated in the datasheet
     - leak_vref, leak_vbe and leak_iref rows at every corner
   * - C8
     - With vddl 1 ms late the largest transmission-gate drive read 0.499 V
       at ff, 3.6 V, -40 C
     - moderate
     - Larger presets on the VBE, current and VREF_RAW gates, and a local
       bias that keeps the pulls' currents. The drive is at most 0.29 V
     - seq_vddl_late_gate row in S2; seq at every crossing in X2, the
       fast cold corner added
   * - C9
     - The test-mode shift reads 0.93 to 1.87 mV against the 0.5 mV
       stretch row
     - minor
     - Three attempts (failures note, section 9) show no fix within the
       budgets. The row stays printed as unmet
     - test_shift stretch row; ``signoff/pending``

5 Review of the model and logic plan
====================================

The plan for the model and the controller was reviewed before they were
built. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A VBE-plus-PTAT model misses the transistors by about 2.2 mV at
       ss_cold and -40 C, and a supply term about 3.3 V counts the fits'
       own supply twice
     - serious
     - VREF, VBE and VREF_RAW in the form a + b T + c T ln(T/T0) from three
       temperatures, with the supply term about the fits' supply
     - model_vref row at every corner, 34 points, in S2
   * - P2
     - With the key alone, single lost or extra tm_sck edges turn mode 1
       into mode 2 and mode 2 into mode 3
     - serious
     - A fixed 01 trailer after the trim bits. An enumeration of every
       single slip at every bit of all 256 mode and trim words found no
       wrong decode, where the complement of mode and trim gave 4,590
     - logic_failures row in S2
   * - P3
     - A replica powered only in its mode forms its channel through vpg, a
       77 mV step
     - serious
     - The replica stays on and is steered (C6)
     - vbe_entry, iref_entry and iref_exit rows in S2
   * - P4
     - A clock stopped in the gap raised the pending select on the next
       frame's second edge
     - moderate
     - A gap edge with tm_sdi at 0 drops the pending select, and the tester
       holds tm_sdi high in the gap
     - logic bench cases with the clock stopped in the gap
   * - P5
     - Sinks modelled as I0 times a ratio miss by 15 % at the extreme
       corners, and no sink slip could move a model figure
     - moderate
     - Each sink from its own run at three temperatures, pin at 1.5 V
     - model_sink_error row; model_ibias rows; planted fault
       sinks_unit_on_neighbour
   * - P6
     - A supply path with one zero passes unity near 0.5 MHz
     - moderate
     - A zero and a pole fitted to DC, 1 kHz and 100 kHz of one AC run
     - model bench figures psrr_1k_error_db and psrr_100k_error_db in S2

6 Review of the smaller test multiplexer
========================================

The multiplexer of C6 was reviewed before it was taken into the whole
circuit, from the specification, the plan and its netlist alone. The
reviewer simulated parts of it on the kit with ideal stand-ins for the
core. The findings are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - VBE mode entered with the pin at 0 V reads 193 mV low after 0.2 ms
       at -40 C, as the replica charges 50 pF with I0 alone
     - serious
     - The tester pre-drives the pin to 1.0 V or more before mode 1. The top
       bench pre-drives to exactly 1.0 V
     - readback_vbe row at every corner in S2
   * - R2
     - A 1.0 V force started at the decoding edge that leaves mode 2 pulls
       VREF_RAW by 16 % through the closing gate
     - serious
     - Already a tester rule (M1): no pin action and no mode but 0 for 50 us
       after mode 2. The reviewer had not seen the mode table
     - iref_entry row; the top bench starts the force at the end of the
       quiet time
   * - R3
     - A pre-drive to a fixed 1.2 V moves VREF by 1.2 % on a die whose
       VREF_RAW is 15 mV off
     - moderate
     - Already a tester rule (M2): the pre-drive level is VREF read on the
       vref pin, within 4 mV
     - vref_entry row, pre-drive 4 mV low
   * - R4
     - During a flip the replica's drain reaches 2.8 V at 3.0 V and -40 C
       and its cascode leaves saturation, against the netlist's comment
     - minor
     - Comment corrected. The kick is about 6 fC on vpg
     - iref_entry and iref_exit rows (0.002 % at most in S2)
   * - R5
     - With vddl lost in VBE mode at ss_cold the VBE gate stays closed for
       about 200 us
     - minor
     - No change. The datasheet states that the VBE and current gates open
       within 0.3 ms of losing vddl
     - datasheet section 4.4

The same review found these to hold: a standing current of 0.266 uA at tt,
the (kT/q) ln 2 offset of the VBE reading within 0.15 mV from -40 to 125 C,
the replica current within 1.2 %, the level shifters at 1.62 V on vddl,
the mux open with vddl absent on a supply ramp, break-before-make on every
change, the VREF_RAW gate's closing time of 3.0 to 8.1 us, leakage onto
VREF_RAW at 125 C, and the local bias start-up.

7 Review of the model, logic and flow
=====================================

The documents, the lock and the datasheet's figures were read again once the
model, the controller and its flow had landed. The findings are listed in
the table below. Run S3 is the clean-clone CI run of datasheet section 9,
T1 the TC spread and L1 the load bench.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C10
     - ``doc/failures.rst`` held two merge markers, lone lines of seven
       "=" before sections 7 and 10. Each turned its heading into an
       overline that docutils drops, so both sections left the outline,
       and section 6's subsections were numbered 10.1 to 10.5
     - moderate
     - Markers removed and every subsection numbered after its own
       section. Every section number that the documents cite was checked
       against the outline
     - the outline of each document in ``doc/`` as docutils reads it
   * - C11
     - The stretch row on the test-mode shift had three recorded attempts
       and an analysis, but the lock did not say so
     - minor
     - The locked row carries out_of_reach with the three attempts, and the
       project copies the lock
     - test_shift row of the lock; ``signoff/pending``
   * - C12
     - The TC plot's title was cut at the right edge
     - minor
     - Shorter titles at a smaller size on every plot
     - ``doc/vref_temperature.png`` from S3
   * - C13
     - The datasheet gave only the nominal box TC (11.2 ppm/C at tt).
       Over 30 fixed mismatch seeds the same bench read a median of
       14.0 ppm/C and a largest of 30.1 ppm/C
     - moderate
     - ``make tc-spread`` runs the tc bench on the 30 seeds outside CI, and
       the datasheet gives the median and the largest beside the nominal
       figure
     - T1: median 15.4 ppm/C, largest 23.8 ppm/C, no seed voided
       (datasheet section 3.1)
   * - C14
     - The datasheet gave no DC load limit for vref. The output stage
       sources only what its PTAT source units carry, and at ss_cold VREF
       fell away at 0.75 uA drawn
     - moderate
     - The load bench holds each load step in one transient from the
       settled state and gives the largest current within 1 mV at each
       corner. The output stage is not changed, so no current is spent on
       it
     - L1: 0.65 uA sourced and 135 uA sunk at ss_cold (datasheet
       section 3.3)

8 Review of the drawn-leaves plan
=================================

The plan to draw the start-up, cascode bias, buffer and sinks was reviewed
before the netlists changed. The findings are listed in the table below.
Run K1 is the core deck without the sinks, in a scratch copy.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - With the sinks' reference diode in pufref_sinks, the loop-gain and
       core decks, which wired their own leaves, had no diode on vng. vng
       charged to vdda, vpc fell and every low-voltage cascode left
       saturation, while VREF_RAW moved by 1 to 3 mV and the supply current
       stayed inside the core-on window
     - serious
     - No deck wires leaves by hand. circuit/pufref.sp has an inner level,
       pufref_reference, with the buffer's inverting input as a port, used
       by pufref and by the loop-gain deck, and the core deck instantiates
       the sinks with their loads. The core-on check refuses a run whose
       vpg - vpc or vng lies outside its window at the corner
     - K1, refused at every corner (vpg - vpc 1.846 V and vng 3.300 V at
       tt, with VREF_RAW at 1210.81 mV); every bench of S3 prints both
       inside their windows
   * - D2
     - The cascode bias's row was the settled VREF, which an LVS-clean
       leaf cannot move. What drawing changes is the capacitance on vpc,
       vng and vnc, which only a transient sees
     - moderate
     - Row locked as the start-up with the drawn cascode bias extracted,
       and the dead start added at 80 us as a project row of its
       configuration
     - cbias_startup and cbias_dead_start rows in S3
   * - D3
     - Removing each drawn leaf's wire-load estimates also dropped those of
       the nets between leaves, which no extraction covers until the top
       is drawn
     - moderate
     - The estimates of vpg, vpc, vnc, vng, vref_raw, vbe, vref, inn and
       the four sink outputs are in the inner level of circuit/pufref.sp
     - every row of ``signoff/pufref.toml`` in S3, five leaves extracted
   * - D4
     - A sinks layout fault that moves a drain onto a neighbour of the same
       sink changes nothing that LVS can see
     - minor
     - The fault puts the drain of sink 0's end unit on sink 2's net, where
       no sink 2 unit stands beside it
     - sinks_drain_on_other_sink, caught by LVS in S3
   * - D5
     - Rz at 65 um is no multiple of the core's 15 um resistor unit
     - minor
     - Rz drawn as four of the core's units in series, 189 kohm, 1.18 times
       the nulling value. The schematic follows the drawn length
     - LVS of the drawn buffer; buffer_pm and pm rows in S3

9 Review of the drawn leaves
============================

The landing with five leaves drawn was run again from a clean clone, and its
benches at eight further corners and over 300 seeds. The findings are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - From a dead start the kick pulled vpg to 1.69 V against a settled
       1.85 V for 7 to 8 us, VREF_RAW peaked at 1.74 V, and VREF overshot by
       281 mV at tt and by up to 475 mV at ff, 3.6 V, -40 C
     - serious
     - Project rows hold both overshoots to 120 mV at the three corners.
       The start-up pulls with five injectors on vpg and four on vpc, holds
       vnc low until its 1:16 release, and lets the core's loop finish the
       pull, so vpg passes its settled value by 20 mV at most. Three earlier
       attempts are in the failures note, section 12.4. At ff, 3.6 V,
       -40 C, no sign-off corner, the dead start still overshoots by
       257 mV (run U1), stated in the datasheet
     - startup_overshoot and dead_overshoot rows in S4 (0.16 and 67.7 mV at
       worst); start-up plot with the peaks marked
   * - E2
     - The README called every whole-circuit row extracted, while the test
       multiplexer was still its schematic and the routes between leaves
       are estimates
     - minor
     - The README's table names each row's view as signoff prints it. All
       six leaves are now extracted, the routes between them keep their
       estimates until the reference is drawn, and the kit's select
       buffers are its transistor netlist, which signoff prints as "on the
       schematic"
     - README results of S4
   * - E3
     - CI's 30 seeds read a sigma of 8.87 mV against 6.58 mV over 300
       seeds, and the datasheet gave the 30-seed figure as the circuit's
     - minor
     - The datasheet gives the 300-seed sigma of run M4 and says that CI's
       30 seeds are the first 30 of those 300. The other nine sets of 30
       read 5.22 to 6.95 mV
     - datasheet section 3.5, run M4
   * - E4
     - The start-up and sinks scripts had not been read against their
       schematics line by line, and the failures of the session that drew
       them were not recorded
     - minor
     - Both scripts read against their schematics. The sinks script draws
       its schematic, with two matching weaknesses and one unshielded gate
       line listed in the failures note, section 12.3. The start-up script
       was redrawn with the new start-up and read in full
     - doc/failures.rst, section 12
   * - E5
     - vref sources only 0.65 to 0.7 uA DC at the slow cold corners before
       VREF falls
     - beyond
     - Left as documented in the datasheet's load table. A larger output
       source costs current in every mode
     - datasheet section 3.3, load bench run L1

10 Review of the hard-macro plan
================================

The plan for the test multiplexer's layout, the reference assembly, the top
and the macro was reviewed before any of them was drawn. H1 and H3 apply to
the test multiplexer and are listed in the table below. H2, H4 and H5 come
with the reference assembly, the top and the macro.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 30 21

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - H1
     - The generated lists were made for one view. A run of another set of
       drawn cells would alter resistors that it lacks, read probes that it
       lacks, or, for a node, create a floating one and print figures for
       a circuit whose resistors lost their TC
     - serious
     - Each configuration names its view in its ``[spice] init`` and hands
       its runs ``build/lists/VIEW/lists.inc``, which ``make lists`` writes
       from that configuration's own extraction. A list of another view
       stops the run with an error, and so does a name that the netlist
       lacks. ngspice runs a loop over an unset list no times without a
       word, so every bench include first checks that the lists are there
     - every configuration's rows in S4; scratch runs K2a, K2b and K3,
       all refused
   * - H3
     - One drawing repeated for the three channels of the test multiplexer
       would lose the interlocks, presets and slow driver in which they
       differ
     - serious
     - Only the shifter's common part is one drawing, placed three times.
       The interlocks, presets and the slow driver are drawn per channel
     - LVS of pufref_testmux in S4

Run K2a is the buffer's configuration named as the whole-circuit view and
handed its lists: the loop-gain bench at tt stopped on "no such device"
at the first of the extracted core's 34 resistor bodies (68 errors in
all), since that run simulates the core on its schematic. Run K2b kept the buffer's view and was handed
the whole-circuit lists: it stopped on the lists' view check. Run K3 gave
the whole-circuit noise bench the body-noise list of the buffer's view,
relabelled to pass the view check: 30 of its 36 noise sources named
nodes of the schematic core, which the extracted core lacks, and the run stopped with
its transient unable to start. All three were scratch copies run through
``signoff sim`` at tt.

11 Findings left open
=====================

C9 is open. The stretch row on the test-mode shift is printed unmet, with
the three attempts of the failures note, section 9. E5 is left as
documented. H2, H4 and H5 come with the reference assembly, the top and
the macro. Every other finding is covered by a row of run S2, S3 or S4, by
the scratch runs K1, K2a, K2b and K3, or by the runs of ``make crossings``,
``make mismatch-300``, ``make tc-spread`` and the load bench, which CI does
not make. Sections 1 to 6 name S2, the CI run with only the core drawn,
sections 7 and 8 name S3, with five leaves drawn, and sections 9 and 10
name S4, with the six leaves drawn.
