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
startup_us    startup  max 100  us    57.91   52.23   41.24   52.62   41.21   56.14   44.54   55.61   38.59   40.17
vref_peak_mv  -        -        mV    1207.2  1204.6  1341.2  1207.1  1340.9  1206.0  1351.1  1203.9  1207.0  1381.0
============  =======  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.3 Dead start
--------------

The dead bench's figures are listed in the table below.

=============  ==============  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
Figure         Row             Limit    Unit  C1      C2      C3      C4      C5      C6      C7      C8      C9      C10
=============  ==============  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======
dead_start_us  seq_dead_start  max 100  us    32.64   28.78   30.30   21.38   30.29   29.49   33.63   31.48   21.64   29.83
vref_peak_mv   -               -        mV    1247.4  1204.6  1434.2  1207.1  1434.2  1206.0  1462.4  1228.0  1331.1  1510.6
=============  ==============  =======  ====  ======  ======  ======  ======  ======  ======  ======  ======  ======  ======

3.4 Bias sinks
--------------

The compliance bench's figures are listed in the table below.

==============  =====  =====  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure          Row    Limit  Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
==============  =====  =====  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
ibias0_err_pct  bias0  max 2  %     0.561  0.299  0.428  0.315  0.428  0.305  0.483  0.512  0.284  0.412
ibias1_err_pct  bias1  max 2  %     0.561  0.299  0.428  0.315  0.428  0.305  0.483  0.512  0.284  0.412
ibias2_err_pct  bias2  max 2  %     0.561  0.299  0.428  0.315  0.428  0.305  0.483  0.512  0.284  0.412
ibias3_err_pct  bias3  max 2  %     0.561  0.299  0.428  0.315  0.428  0.305  0.483  0.512  0.284  0.412
==============  =====  =====  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.5 Buffer
----------

The pm bench's figures are listed in the table below.

=======  ===  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure   Row  Limit   Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
=======  ===  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
pm_deg   pm   min 55  deg   81.60  69.82  72.63  78.16  72.63  73.75  77.94  82.49  69.26  73.61
gbw_khz  -    -       kHz   84.01  161.4  128.6  105.9  128.6  123.4  107.7  89.63  152.9  140.3
=======  ===  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.6 Supply rejection and output resistance
------------------------------------------

The psrr bench's figures are listed in the table below.

=============  ====  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure         Row   Limit   Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
=============  ====  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
psrr_db        psrr  min 40  dB    47.32  49.93  50.35  49.83  50.35  49.70  49.59  47.18  52.24  50.50
vref_zout_ohm  -     -       ohm   165.1  128.0  125.7  165.9  125.7  150.9  139.9  156.6  130.0  116.6
=============  ====  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====

3.7 Supply current
------------------

The idd bench's figures are listed in the table below.

======  ===  =====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
Figure  Row  Limit  Unit  C1    C2    C3    C4    C5    C6    C7    C8    C9    C10
======  ===  =====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
idd_ua  -    -      uA    2.49  7.67  3.35  5.97  3.35  6.58  2.93  2.55  7.55  3.47
======  ===  =====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

3.8 Whole circuit and test modes
--------------------------------

The top bench's figures are listed in the table below.

==================  =============  ============  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Figure              Row            Limit         Unit  C1       C2       C3       C4       C5       C6       C7       C8       C9       C10
==================  =============  ============  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
vref_mv             vref           1150 to 1250  mV    1207.2   1204.6   1207.6   1207.1   1207.6   1206.0   1207.9   1203.9   1207.0   1206.9
ibias_low_ua        ibias_low      min 0.5       uA    0.573    1.97     0.789    1.51     0.789    1.71     0.666    0.572    1.97     0.789
ibias_high_ua       ibias_high     max 2.5       uA    0.573    1.97     0.789    1.51     0.789    1.71     0.666    0.572    1.97     0.789
readback_vbe_mv     readback_vbe   max 3         mV    0.294    0.360    0.239    0.368    0.239    0.367    0.261    0.275    0.367    0.233
readback_vref_mv    readback_vref  max 3         mV    1.9      0.974    1.37     1.26     1.37     1.13     1.63     1.89     0.973    1.37
readback_iref_pct   readback_iref  max 3         %     0.670    0.164    0.477    0.213    0.477    0.192    0.564    0.672    0.162    0.475
vref_shift_mv       test_shift     max 0.5       mV    1.87     0.930    1.36     1.21     1.36     1.08     1.61     1.87     0.943    1.36
vbe_entry_pct       vbe_entry      max 1         %     2.1e-04  1.2e-03  1.8e-04  1.6e-03  1.8e-04  8.2e-04  2.1e-04  2.6e-04  2.3e-04  2.0e-04
vbe_exit_pct        vbe_exit       max 1         %     7.1e-05  1.2e-03  1.1e-04  1.6e-03  6.6e-05  8.2e-04  1.3e-04  9.7e-05  2.2e-04  1.4e-04
vref_entry_pct      vref_entry     max 1         %     0.430    0.354    0.404    0.368    0.405    0.360    0.421    0.445    0.352    0.412
vref_exit_pct       vref_exit      max 1         %     0.183    0.108    0.134    0.115    0.134    0.115    0.154    0.184    0.122    0.127
iref_entry_pct      iref_entry     max 1         %     1.4e-03  1.3e-03  9.8e-04  1.8e-03  9.9e-04  8.6e-04  1.5e-03  1.4e-03  5.4e-04  1.5e-03
iref_exit_pct       iref_exit      max 1         %     1.9e-03  1.6e-03  7.4e-04  2.2e-03  8.1e-04  1.1e-03  6.1e-04  1.7e-03  8.8e-04  5.4e-04
idd_testmux_ua      -              -             uA    0.153    0.525    0.210    0.403    0.210    0.456    0.176    0.149    0.534    0.208
vref_gate_close_us  -              -             us    13.95    6.97     8.84     10.58    8.85     7.95     12.22    20.55    6.16     11.05
==================  =============  ============  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

3.9 Power sequencing
--------------------

The seq bench's figures are listed in the table below.

===============  =====================  ========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
Figure           Row                    Limit     Unit  C1       C2       C3       C4       C5       C6       C7       C8       C9       C10
===============  =====================  ========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
absent_gate_v    seq_vddl_absent_gate   max 0.5   V     5.5e-03  3.8e-03  6.6e-03  3.5e-03  6.7e-03  4.1e-03  5.0e-03  4.7e-03  4.9e-03  5.2e-03
absent_vref_mv   seq_vddl_absent_vref   max 3     mV    1.8e-05  5.5e-04  2.1e-05  7.1e-04  3.9e-05  2.5e-04  2.2e-05  8.2e-03  4.7e-05  8.4e-05
late_gate_v      seq_vddl_late_gate     max 0.5   V     0.212    0.185    0.291    0.147    0.291    0.168    0.253    0.208    0.222    0.286
late_startup_us  seq_vddl_late_startup  max 100   us    56.39    51.89    40.67    50.76    40.67    55.30    42.57    55.04    37.82    39.10
lost_gate_v      seq_vddl_lost_gate     max 0.5   V     6.0e-05  2.9e-05  5.6e-05  3.2e-05  5.6e-05  3.1e-05  5.9e-05  4.8e-05  3.6e-05  4.8e-05
slow_ramp_ms     seq_slow_ramp          max 10.1  ms    7.89     7.45     6.75     7.12     6.75     7.41     6.55     8.01     6.15     6.51
brownout_us      seq_brownout           max 100   us    46.15    54.39    37.66    58.13    36.80    56.29    46.35    39.92    49.88    34.00
===============  =====================  ========  ====  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

3.10 Supply sweep
-----------------

The supply bench's figures are listed in the table below.

==================  ===================  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
Figure              Row                  Limit   Unit  C1     C2     C3     C4     C5     C6     C7     C8     C9     C10
==================  ===================  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
early_v             n2_early_voltage     min 50  V     68.83  137.8  67.05  144.8  67.05  137.0  71.17  65.29  144.7  73.60
vref_gain_mv_per_v  n2_vref_supply_gain  max 10  mV/V  2.67   2.33   2.59   2.29   2.59   2.33   2.58   2.74   2.26   2.49
==================  ===================  ======  ====  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====
