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
latch.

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
=====  ==========================  =======  =====  ======  =========  ======  =========

2 Run
=====

Every figure below comes from one run of ``make crossings`` on commit
f08e6bf. The target builds the controller library, draws and
extracts the core, remakes the restore, noise and probe lists, and then ran
``signoff sim bench/crossings.toml core startup dead compliance pm psrr idd
top -j 2``. The target has since added the supply bench of section 3.8. The configuration bench/crossings.toml holds the crossings and
the benches and no row. Its pufref_core cell is the extracted layout, the
netlist that signoff extracts with Magic from build/layout/pufref_core.gds
with parasitic capacitance and no resistance. The other blocks are the
schematics with junction areas and estimated wire loads, and the controller
runs as Verilator code through d_cosim in the top bench. Each run's log and
deck are kept in build/crossings/spec.

The benches and the blocks that they cover are listed in the table below.

==========  ======================================  ===========================================================
Bench       Block                                   Run
==========  ======================================  ===========================================================
core        drawn core, start-up, cascode bias      10 us supply ramp, 200 us, VREF_RAW of the core
startup     start-up in the whole circuit           10 us supply ramp, 210 us, VREF within 1 %
dead        start-up in the whole circuit           supplies up, vpg and vpc at vdda, 300 us, VREF within 1 %
compliance  cascode bias and sinks                  sink pins held at 1.5 V, then swept from 0.5 to 2.5 V
pm          buffer                                  loop gain by Tian probe with 10 pF, at the settled state
psrr        whole circuit                           vdda to vref at 1 kHz with 10 pF, at the settled state
idd         whole circuit                           vdda current in normal mode, bias outputs excluded
top         test mux, level shifters, controller    normal mode, the three test modes, reset
==========  ======================================  ===========================================================

Every bench checks that the core is on before it prints a figure (VREF
within 1150 to 1250 mV, vdda current within a factor of 3 of its PTAT value
at the crossing, vpg at least 0.2 V past the PMOS threshold). The check
passed in all 56 runs. The pm and psrr benches take their operating point
from a DC solve that must agree with the settled ramp transient, and
measure/settled.py found every node within the rails and VREF within
0.01 mV of the transient at each crossing.

3 Results
=========

The limits are those of the specification's rows in
signoff/pufref.limits.toml, of the project's rows in signoff/pufref.toml
(seq_dead_start and the six test-mode excursions) and of the drawn core's
row in signoff/pufref_core.limits.toml (core_vref_raw). A figure with no row
is printed for reading only.

3.1 Drawn core
--------------

The core bench's figures are listed in the table below.

===========  =============  ====  ======  ======  ======  ======  ======  ======  ======  ============  ======
Figure       Row            Unit  C1      C2      C3      C4      C5      C6      C7      Limit         Result
===========  =============  ====  ======  ======  ======  ======  ======  ======  ======  ============  ======
vref_raw_mv  core_vref_raw  mV    1207.1  1204.3  1207.5  1206.8  1207.5  1205.8  1207.7  1150 to 1250  met
vraw_end     -              V     1.2071  1.2043  1.2075  1.2068  1.2075  1.2058  1.2077  -             no row
idd_avg      -              uA    -1.345  -4.520  -1.886  -3.486  -1.886  -3.914  -1.623  -             no row
===========  =============  ====  ======  ======  ======  ======  ======  ======  ======  ============  ======

3.2 Start-up
------------

The startup bench's figures are listed in the table below.

==========  =======  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======
Figure      Row      Unit  C1      C2      C3      C4      C5      C6      C7      Limit    Result
==========  =======  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======
startup_us  startup  us    49.9    76.0    50.3    78.6    50.3    78.2    53.1    max 100  met
vref_peak   -        V     1.2071  1.2044  1.3843  1.2068  1.3836  1.2058  1.3479  -        no row
vref_final  -        V     1.2071  1.2044  1.2075  1.2068  1.2075  1.2058  1.2077  -        no row
idd_avg     -        uA    -2.832  -9.311  -3.901  -7.197  -3.901  -8.054  -3.353  -        no row
tran_nodes  -        -     209     209     209     209     209     209     209     -        no row
==========  =======  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======

The dead-start bench's figures are listed in the table below.

=============  ==============  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======
Figure         Row             Unit  C1      C2      C3      C4      C5      C6      C7      Limit    Result
=============  ==============  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======
dead_start_us  seq_dead_start  us    47.3    73.9    49.0    76.2    49.3    75.8    51.8    max 100  met
vref_final     -               V     1.2071  1.2044  1.2075  1.2068  1.2075  1.2058  1.2077  -        no row
=============  ==============  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======

3.3 Bias sinks
--------------

The compliance bench's figures are listed in the table below. The four sinks
read the same, because the corners carry no mismatch.

==============  =====  ====  ======  ======  ======  ======  ======  ======  ======  =====  ======
Figure          Row    Unit  C1      C2      C3      C4      C5      C6      C7      Limit  Result
==============  =====  ====  ======  ======  ======  ======  ======  ======  ======  =====  ======
ibias0_err_pct  bias0  %     0.566   0.331   0.435   0.335   0.435   0.336   0.487   max 2  met
ibias1_err_pct  bias1  %     0.566   0.331   0.435   0.335   0.435   0.336   0.487   max 2  met
ibias2_err_pct  bias2  %     0.566   0.331   0.435   0.335   0.435   0.336   0.487   max 2  met
ibias3_err_pct  bias3  %     0.566   0.331   0.435   0.335   0.435   0.336   0.487   max 2  met
vref_hold       -      V     1.2071  1.2044  1.2075  1.2068  1.2075  1.2058  1.2077  -      no row
idd_avg         -      uA    -2.832  -9.311  -3.901  -7.197  -3.901  -8.054  -3.353  -      no row
tran_nodes      -      -     210     210     210     210     210     210     210     -      no row
==============  =====  ====  ======  ======  ======  ======  ======  ======  ======  =====  ======

3.4 Buffer
----------

The pm bench's figures are listed in the table below.

================  ===  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure            Row  Unit  C1      C2      C3      C4      C5      C6      C7      Limit   Result
================  ===  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======
pm_deg            pm   deg   81.6    71.1    73.1    79.5    73.1    75.5    77.7    min 55  met
phase_at_gbw      -    deg   -98.4   -109.0  -106.8  -100.5  -106.8  -104.5  -102.3  -       no row
gbw_khz           -    kHz   83.6    182.7   134.0   118.1   134.0   144.0   105.6   -       no row
gbw_hz            -    Hz    83643   182730  134000  118100  134000  144000  105580  -       no row
vref_end          -    V     1.2071  1.2044  1.2075  1.2068  1.2075  1.2058  1.2077  -       no row
idd_avg           -    uA    -2.331  -7.565  -3.210  -5.855  -3.210  -6.552  -2.762  -       no row
op_vref_shift_mv  -    mV    0.00    0.00    0.00    0.00    0.00    0.00    0.00    -       no row
op_node_shift_mv  -    mV    0.01    0.02    0.01    0.02    0.01    0.07    0.01    -       no row
op_nodes          -    -     159     159     159     159     159     159     159     -       no row
================  ===  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.5 Supply rejection
--------------------

The psrr bench's figures are listed in the table below.

================  ====  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure            Row   Unit  C1      C2      C3      C4      C5      C6      C7      Limit   Result
================  ====  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======
psrr_db           psrr  dB    47.6    50.1    50.6    50.1    50.6    49.9    49.9    min 40  met
vref_end          -     V     1.2071  1.2044  1.2075  1.2068  1.2075  1.2058  1.2077  -       no row
idd_avg           -     uA    -2.832  -9.311  -3.901  -7.197  -3.901  -8.054  -3.353  -       no row
op_vref_shift_mv  -     mV    0.00    0.01    0.00    0.01    0.00    0.00    0.00    -       no row
op_node_shift_mv  -     mV    0.02    0.01    0.06    0.01    0.03    0.01    0.01    -       no row
op_nodes          -     -     209     209     209     209     209     209     209     -       no row
================  ====  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.6 Supply current
------------------

The idd bench's figures are listed in the table below. The specification
sets the supply current at typical, 3.3 V and 27 C only, so no row holds it
at a crossing.

==========  ===  ====  ======  ======  ======  ======  ======  ======  ======  ===========  ===========
Figure      Row  Unit  C1      C2      C3      C4      C5      C6      C7      Limit        Result
==========  ===  ====  ======  ======  ======  ======  ======  ======  ======  ===========  ===========
idd_ua      idd  uA    2.83    9.31    3.90    7.20    3.90    8.05    3.35    max 8 at tt  no row here
idd_avg     -    uA    -2.832  -9.311  -3.901  -7.197  -3.901  -8.054  -3.353  -            no row
vref_end    -    V     1.2071  1.2044  1.2075  1.2068  1.2075  1.2058  1.2077  -            no row
tran_nodes  -    -     209     209     209     209     209     209     209     -            no row
==========  ===  ====  ======  ======  ======  ======  ======  ======  ======  ===========  ===========

3.7 Whole circuit and test modes
--------------------------------

The top bench's figures are listed in the table below.

=====================  =============  ====  ======  ======  ======  ======  ======  ======  ======  ============  ==============
Figure                 Row            Unit  C1      C2      C3      C4      C5      C6      C7      Limit         Result
=====================  =============  ====  ======  ======  ======  ======  ======  ======  ======  ============  ==============
vref_mv                vref           mV    1207.1  1204.3  1207.5  1206.8  1207.5  1205.8  1207.7  1150 to 1250  met
ibias_low_ua           ibias_low      uA    0.573   1.968   0.789   1.512   0.789   1.705   0.666   min 0.5       met
ibias_high_ua          ibias_high     uA    0.573   1.968   0.789   1.512   0.789   1.705   0.666   max 2.5       met
readback_vbe_mv        readback_vbe   mV    0.065   0.024   0.046   0.029   0.046   0.028   0.053   max 3         met
readback_vref_mv       readback_vref  mV    1.90    0.97    1.37    1.26    1.37    1.13    1.63    max 3         met
readback_iref_pct      readback_iref  %     0.69    0.18    0.49    0.23    0.49    0.21    0.58    max 3         met
vref_shift_mv          test_shift     mV    1.87    0.93    1.36    1.21    1.36    1.08    1.61    max 0.5       unmet, stretch
vbe_entry_pct          vbe_entry      %     0.0003  0.0013  0.0003  0.0016  0.0003  0.0008  0.0004  max 1         met
vbe_exit_pct           vbe_exit       %     0.0002  0.0012  0.0002  0.0017  0.0001  0.0008  0.0002  max 1         met
vref_entry_pct         vref_entry     %     0.403   0.357   0.386   0.368   0.387   0.360   0.394   max 1         met
vref_exit_pct          vref_exit      %     0.177   0.116   0.127   0.117   0.127   0.118   0.150   max 1         met
iref_entry_pct         iref_entry     %     0.0006  0.0013  0.0006  0.0019  0.0006  0.0009  0.0007  max 1         met
iref_exit_pct          iref_exit      %     0.0014  0.0013  0.0008  0.0019  0.0009  0.0016  0.0006  max 1         met
vref_reset_mv          -              mV    1207.1  1204.4  1207.5  1206.8  1207.5  1205.8  1207.7  -             no row
selects_after_reset_v  -              uV    0.012   3.614   0.029   3.614   0.012   0.242   0.027   -             no row
vref_gate_close_us     -              us    9.1     4.7     5.8     7.1     5.8     5.9     8.1     -             no row
=====================  =============  ====  ======  ======  ======  ======  ======  ======  ======  ============  ==============

3.8 Supply sweep
----------------

The supply bench was added to the crossings after the run of section 2, once
it started the core at the crossing's own supply. Its figures come from
``signoff sim bench/crossings.toml supply -j 2`` on commit c139172, with the
core extracted as above, and are listed in the table below.

==================  ===================  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======
Figure              Row                  Unit  C1      C2      C3      C4      C5      C6      C7      Limit    Result
==================  ===================  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======
early_v             n2_early_voltage     V     68.5    137.8   67.0    144.2   67.0    137.0   71.2    min 50   met
vref_gain_mv_per_v  n2_vref_supply_gain  mV/V  2.58    2.28    2.54    2.21    2.54    2.28    2.51    max 10   met
==================  ===================  ====  ======  ======  ======  ======  ======  ======  ======  =======  ======

4 Findings
==========

Every row is met at every crossing, except the stretch row test_shift, which
is unmet here as at the sign-off corners. No block needed a change to its
circuit. The points below are what the crossings show beyond the rows.

- The Early voltage of the R1-side NMOS is lowest cold, 67.0 V with low
  passives at 3.6 V (C3, C5), and highest hot.
- At 3.6 V and -40 C, VREF overshoots during start-up to 1.384 V (C3, C5) and
  1.348 V (tt, C7), about 27 us after the start of the ramp, and is within
  1 % by 50 to 53 us. No row holds the peak. At 3.0 V the peak is the final
  value.
- Start-up is slowest at 3.0 V and 125 C, 76.0 to 78.6 us against the 100 us
  limit. VREF takes about 40 us there to climb its last 0.4 V.
- The vdda current is PTAT and reaches 8.05 uA at tt and 9.31 uA at ff with
  low passives at 3.0 V and 125 C. The specification's 8 uA holds at
  typical only.
- The test-mode shift of 0.93 to 1.87 mV is set by the 1 Gohm tester load on
  the 1.2 Mohm VREF_RAW node, as at the sign-off corners.
- vddl at 1.62 V against vdda at 3.6 V (C5) changes no figure of the top
  bench by more than 0.01 us or 0.001 % against C3.

5 Not run
=========

The following were not run at the crossings.

- The power-sequencing bench seq, the longest of the block's benches, and
  the noise bench. Their blocks are covered by startup, dead and top.
- The tc and mismatch benches, whose rows hold at typical only, and the
  real-number model, its bench and the controller's logic bench, reset test
  and flow, which are not built.
