.. Written by doc/make_crossings.py from build/crossings/spec. Edit that script, not this file.

3.1 Drawn core
--------------

The core bench's figures are listed in the table below.

===========  =============  ============  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure       Row            Limit         Unit  C1      C2      C3      C4      C5      C6      C7      C8      C9      C10
===========  =============  ============  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
vref_raw_mv  core_vref_raw  1150 to 1250  mV    1207.2  1204.6  1207.6  1207.1  1207.6  1206.0  1207.9  1204.0  1206.9  1206.9
===========  =============  ============  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.2 Start-up from a 10 us ramp
------------------------------

The startup bench's figures are listed in the table below.

============  =======  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure        Row      Limit    Unit  C1      C2      C3      C4      C5      C6      C7      C8      C9      C10
============  =======  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
startup_us    startup  max 100  us    60.89   52.82   40.17   52.38   40.21   57.06   44.40   58.20   38.41   40.11
vref_peak_mv  -        -        mV    1207.2  1204.5  1270.8  1207.0  1271.0  1206.0  1295.2  1203.9  1206.9  1309.2
============  =======  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.3 Dead start
--------------

The dead bench's figures are listed in the table below.

=============  ==============  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure         Row             Limit    Unit  C1      C2      C3      C4      C5      C6      C7      C8      C9      C10
=============  ==============  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
dead_start_us  seq_dead_start  max 100  us    39.01   16.26   34.22   27.44   34.22   17.70   36.11   38.90   28.41   32.03
vref_peak_mv   -               -        mV    1374.5  1207.9  1589.0  1257.6  1589.0  1229.1  1645.4  1368.1  1413.0  1681.8
=============  ==============  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.4 Bias sinks
--------------

The compliance bench's figures are listed in the table below.

==============  =====  =====  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure          Row    Limit  Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
==============  =====  =====  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
ibias0_err_pct  bias0  max 2  %     0.811  0.381  0.604  0.423  0.604  0.400  0.692  0.756  0.368  0.593
ibias1_err_pct  bias1  max 2  %     0.773  0.370  0.576  0.408  0.576  0.386  0.659  0.718  0.356  0.566
ibias2_err_pct  bias2  max 2  %     0.772  0.369  0.576  0.407  0.576  0.386  0.659  0.717  0.356  0.565
ibias3_err_pct  bias3  max 2  %     0.787  0.374  0.587  0.414  0.587  0.392  0.672  0.732  0.361  0.576
==============  =====  =====  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.5 Buffer
----------

The pm bench's figures are listed in the table below.

=======  ===  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure   Row  Limit   Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
=======  ===  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
pm_deg   pm   min 55  deg   80.06  69.03  71.70  76.81  71.70  72.72  76.63  80.90  68.53  72.59
gbw_khz  -    -       kHz   79.52  152.6  121.2  100.8  121.2  117.2  101.6  84.65  144.8  131.9
=======  ===  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.6 Supply rejection and output resistance
------------------------------------------

The psrr bench's figures are listed in the table below.

=============  ====  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure         Row   Limit   Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
=============  ====  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
psrr_db        psrr  min 40  dB    45.96  49.24  48.93  48.77  48.93  48.85  47.98  45.88  51.12  49.06
vref_zout_ohm  -     -       ohm   164.6  128.0  125.5  165.9  125.5  150.9  139.6  156.0  130.0  116.4
=============  ====  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.7 Supply current
------------------

The idd bench's figures are listed in the table below.

======  ===  =====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Figure  Row  Limit  Unit  C1    C2    C3    C4    C5    C6    C7    C8    C9    C10
======  ===  =====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
idd_ua  -    -      uA    2.49  7.67  3.35  5.98  3.35  6.58  2.94  2.55  7.55  3.48
======  ===  =====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

3.8 Whole circuit and test modes
--------------------------------

The top bench's figures are listed in the table below.

==================  =============  ============  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Figure              Row            Limit         Unit  C1       C2       C3       C4       C5       C6       C7       C8       C9       C10
==================  =============  ============  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
vref_mv             vref           1150 to 1250  mV    1207.2   1204.5   1207.6   1207.0   1207.6   1206.0   1207.9   1203.9   1206.9   1206.9
ibias_low_ua        ibias_low      min 0.5       uA    0.573    1.97     0.789    1.51     0.789    1.71     0.666    0.572    1.97     0.789
ibias_high_ua       ibias_high     max 2.5       uA    0.573    1.97     0.789    1.51     0.789    1.71     0.666    0.572    1.97     0.789
readback_vbe_mv     readback_vbe   max 3         mV    0.294    0.360    0.239    0.368    0.239    0.367    0.261    0.275    0.367    0.233
readback_vref_mv    readback_vref  max 3         mV    1.9      0.974    1.37     1.26     1.37     1.13     1.63     1.89     0.973    1.37
readback_iref_pct   readback_iref  max 3         %     0.670    0.164    0.477    0.213    0.477    0.192    0.564    0.672    0.162    0.475
vref_shift_mv       test_shift     max 0.5       mV    1.87     0.930    1.36     1.21     1.36     1.08     1.61     1.87     0.943    1.36
vbe_entry_pct       vbe_entry      max 1         %     1.8e-04  1.3e-03  1.6e-04  1.6e-03  1.6e-04  8.4e-04  1.8e-04  2.1e-04  2.4e-04  1.9e-04
vbe_exit_pct        vbe_exit       max 1         %     7.3e-05  1.2e-03  1.2e-04  1.6e-03  6.9e-05  8.2e-04  1.3e-04  9.9e-05  2.1e-04  1.5e-04
vref_entry_pct      vref_entry     max 1         %     0.431    0.356    0.406    0.370    0.406    0.362    0.421    0.444    0.354    0.411
vref_exit_pct       vref_exit      max 1         %     0.182    0.106    0.133    0.115    0.133    0.114    0.154    0.184    0.120    0.127
iref_entry_pct      iref_entry     max 1         %     1.3e-03  1.3e-03  9.9e-04  1.7e-03  1.0e-03  8.3e-04  1.4e-03  1.2e-03  5.3e-04  1.3e-03
iref_exit_pct       iref_exit      max 1         %     1.2e-03  1.7e-03  4.8e-04  2.2e-03  5.2e-04  1.1e-03  4.7e-04  1.0e-03  8.6e-04  4.9e-04
idd_testmux_ua      -              -             uA    0.153    0.525    0.210    0.403    0.210    0.456    0.176    0.149    0.534    0.208
vref_gate_close_us  -              -             us    13.95    6.97     8.84     10.58    8.85     7.95     12.22    20.55    6.16     11.05
==================  =============  ============  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

3.9 Power sequencing
--------------------

The seq bench's figures are listed in the table below.

===============  =====================  ========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Figure           Row                    Limit     Unit  C1       C2       C3       C4       C5       C6       C7       C8       C9       C10
===============  =====================  ========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
absent_gate_v    seq_vddl_absent_gate   max 0.5   V     5.5e-03  4.3e-03  6.6e-03  2.5e-03  6.7e-03  4.9e-03  4.9e-03  4.7e-03  3.7e-03  3.3e-03
absent_vref_mv   seq_vddl_absent_vref   max 3     mV    5.4e-05  5.5e-04  4.8e-05  7.1e-04  7.5e-05  2.5e-04  6.0e-05  8.3e-03  4.6e-05  4.0e-05
late_gate_v      seq_vddl_late_gate     max 0.5   V     0.212    0.184    0.290    0.145    0.290    0.169    0.252    0.208    0.223    0.287
late_startup_us  seq_vddl_late_startup  max 100   us    60.11    52.34    38.52    51.86    38.52    56.68    42.89    56.81    38.26    39.82
lost_gate_v      seq_vddl_lost_gate     max 0.5   V     6.0e-05  2.7e-05  5.6e-05  3.2e-05  5.6e-05  3.1e-05  5.9e-05  4.8e-05  3.6e-05  4.8e-05
slow_ramp_ms     seq_slow_ramp          max 10.1  ms    7.89     7.45     6.75     7.12     6.75     7.41     6.55     8.01     6.16     6.51
brownout_us      seq_brownout           max 100   us    45.86    54.18    36.89    58.29    36.61    56.44    45.72    40.01    51.38    39.44
===============  =====================  ========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

3.10 Supply sweep
-----------------

The supply bench's figures are listed in the table below.

==================  ===================  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure              Row                  Limit   Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
==================  ===================  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
early_v             n2_early_voltage     min 50  V     68.83  138.2  67.05  144.8  67.05  137.0  71.17  65.29  144.7  73.60
vref_gain_mv_per_v  n2_vref_supply_gain  max 10  mV/V  2.67   2.33   2.59   2.29   2.59   2.33   2.58   2.74   2.26   2.49
==================  ===================  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
