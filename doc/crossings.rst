=========================
Pufref crossings
=========================

1 Crossings
===========

Sign-off holds Pufref at three corners, tt (3.3 V, 27 C), ss_cold (ss, 3.0 V,
-40 C, resistance and capacitance high) and ff_hot (ff, 3.6 V, 125 C,
resistance and capacitance low). The crossings are the other combinations that
the specification's ranges allow and that stress a block in another way: slow
process with a cold die at either supply, fast process with a hot die at the
low supply, and the passives set against the transistors. Each block's
shortest bench runs once at each crossing, outside CI.

The crossings are listed in the table below. The poly resistor's restored
temperature coefficient xhigh_tc1 follows the crossing's sheet resistance by
the kit's rule tc1 = -1.47e-3 - 5e-7 rs, with rs of 2300, 2000 and 1700 ohm
for resistance high, typical and low. C1 is the ss_cold corner itself. C5
differs from C3 only in vddl, which sits at the low end of its range against
the high vdda, the level shifters' weakest drive against their strongest
latch. C8 and C9 skew the process, slow PMOS against fast NMOS and the
reverse, and C8 gave the slowest start-up of the earlier design. C10 gave
the largest transmission-gate drive with vddl late.

=====  ==========================  =======  =====  ======  =========  ======  =========
Label  Corner                      Process  vdda   Temp    Res, cap   vddl    xhigh_tc1
=====  ==========================  =======  =====  ======  =========  ======  =========
C1     ss_3v0_cold_passive_high    ss       3.0 V  -40 C   high       1.62 V  -2.62e-3
C2     ff_3v0_hot_passive_low      ff       3.0 V  125 C   low        1.62 V  -2.32e-3
C3     ss_3v6_cold_passive_low     ss       3.6 V  -40 C   low        1.98 V  -2.32e-3
C4     ff_3v0_hot_passive_high     ff       3.0 V  125 C   high       1.62 V  -2.62e-3
C5     ss_3v6_cold_vddl_low        ss       3.6 V  -40 C   low        1.62 V  -2.32e-3
C6     tt_3v0_hot                  tt       3.0 V  125 C   typical    1.62 V  -2.47e-3
C7     tt_3v6_cold                 tt       3.6 V  -40 C   typical    1.98 V  -2.47e-3
C8     sf_3v0_cold_passive_high    sf       3.0 V  -40 C   high       1.62 V  -2.62e-3
C9     fs_3v6_hot_passive_low      fs       3.6 V  125 C   low        1.98 V  -2.32e-3
C10    ff_3v6_cold_passive_low     ff       3.6 V  -40 C   low        1.98 V  -2.32e-3
=====  ==========================  =======  =====  ======  =========  ======  =========

2 Run
=====

Every figure below comes from run X3, on commit db3b0bc. It ran the
command of ``make crossings``, ``signoff sim bench/crossings.toml core
startup dead compliance pm psrr idd top seq supply``, with -j 8 in place of
the target's -j 2, in the clean clone of the datasheet's run S3 after its
builds. The configuration bench/crossings.toml holds the crossings and the
benches and no row. Its core, start-up, cascode bias, buffer and sinks are
the extracted layouts, the netlists that signoff extracts with Magic from
build/layout with parasitic capacitance and no resistance. The test
multiplexer is the schematic with junction areas and estimated wire loads,
the nets between leaves carry estimated wire loads, and the controller runs
as Verilator code through d_cosim in the top bench. Each run's log and deck
are kept in build/crossings/spec.

The benches and the blocks that they cover are listed in the table below.

==========  ======================================  ===========================================================
Bench       Block                                   Run
==========  ======================================  ===========================================================
core        drawn core, start-up, bias, sinks       10 us supply ramp, 200 us, VREF_RAW of the core
startup     start-up in the whole circuit           10 us supply ramp, 210 us, VREF within 1 %
dead        start-up in the whole circuit           supplies up, vpg and vpc at vdda, 300 us, VREF within 1 %
compliance  cascode bias and sinks                  sink pins held at 1.5 V, then swept from 0.5 to 2.5 V
pm          buffer                                  loop gain by Tian probe with 10 pF, at the settled state
psrr        whole circuit                           vdda to vref at 1 kHz with 10 pF, at the settled state
idd         whole circuit                           vdda current in normal mode, bias outputs excluded
top         test mux, level shifters, controller    normal mode, the three test modes, reset
seq         test mux and start-up                   vddl absent, late and lost, 10 ms ramp, brown-out
supply      core                                    settled points from 3.0 to 3.6 V
==========  ======================================  ===========================================================

Every bench checks that the core is on before it prints a figure (VREF
within 1150 to 1250 mV, vdda current within a factor of 3 of its PTAT value
at the crossing, vpg at least 0.2 V past the PMOS threshold, vpg - vpc and
vng within a factor of 2 of their designed values). The check passed in
all 100 runs. The pm and psrr benches take their operating
point from a DC solve that must agree with the settled ramp transient
within 1 mV on VREF, and measure/settled.py found every node within the
rails.

3 Results
=========

The limits are those of the specification's rows in
signoff/pufref.limits.toml, of the project's rows in signoff/pufref.toml
and of the drawn core's row in signoff/pufref_core.limits.toml
(core_vref_raw). A figure with no row is printed for reading only. The
tables were written by ``doc/make_crossings.py`` from the run folders.

.. include:: crossings_tables.rst

4 Findings
==========

Every row is met at every crossing, except the stretch row test_shift,
which is unmet here as at the sign-off corners. The points below are what
the crossings show beyond the rows.

- Start-up from the ramp takes at most 60.9 us (C1) and from a dead start
  at most 39.0 us (C1), within the project's 80 us margin rows at every
  crossing. The skewed corner C8, which took 91.8 us in the first design,
  takes 58.2 us.
- At 3.6 V and -40 C VREF overshoots during start-up, to 1309 mV on the
  ramp and 1682 mV from a dead start with low passives (C10). With only the
  core extracted (run X2 at commit 8bc0671) these peaks were 1381 and
  1511 mV. At 3.0 V the ramp's peak is the final value. No row holds the
  peak.
- The Early voltage of the R1-side NMOS is lowest at the skewed cold corner,
  65.3 V (C8), and highest hot.
- The vdda current is PTAT and reaches 7.67 uA at ff, 3.0 V and 125 C with
  low passives (C2). The specification's 8 uA holds at typical only.
- The largest transmission-gate drive with vddl 1 ms late is 0.29 V (C3,
  C5), 0.21 V below the project's 0.5 V limit.
- The phase margin is lowest at fs, 3.6 V and 125 C (C9), 68.5 degrees, and
  the PSRR at sf, 3.0 V and -40 C (C8), 45.9 dB.
- The VREF_RAW gate takes up to 20.6 us to close (C8), within the 50 us
  quiet time after mode 2.
- The test-mode shift of 0.93 to 1.87 mV is set by the 1 Gohm tester load on
  the 1.2 Mohm VREF_RAW node, as at the sign-off corners.

5 Not run
=========

The following were not run at the crossings.

- The noise bench, whose figures are not rows, and the leakage bench.
- The tc and mismatch benches, whose rows hold at typical only, and the
  model bench, whose rows are met at the three sign-off corners with a
  margin of 1.6 mV on 2 mV. The controller's logic bench, reset test and
  flow have no analog corner.
