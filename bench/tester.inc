* Written by bench/make_tester.py. Edit that script, not this file.
* ============================================================================
* tester.inc  Tester drive and co-simulated test-mode controller
* ============================================================================

* ----------------------------------------------------------------------------
* Event times
* ----------------------------------------------------------------------------
* Times on the tester pins mark the start of a 5 ns edge.
.param t_rst1    = 60u
.param t_read0   = 380u
.param t_frame1  = 400u
.param t_decode1 = 423.5u
.param t_sel1    = 425.5u
.param t_read1   = 625.5u
.param t_frame2  = 645.5u
.param t_decode2 = 669u
.param t_pre0    = 670u
.param t_sel2    = 671u
.param t_pre1    = 676u
.param t_read2   = 1671u
.param t_frame3  = 1691u
.param t_decode3 = 1714.5u
.param t_force0  = 1715.5u
.param t_sel3    = 1716.5u
.param t_read3   = 1816.5u
.param t_force1  = 1826.5u
.param t_rst0    = 1836.5u
.param t_read4   = 2016.5u
.param t_stop    = 2026.5u

* ----------------------------------------------------------------------------
* Tester clock, data and reset at vddl
* ----------------------------------------------------------------------------
vtm_sck  tm_sck_drive  0  pwl(
+         0u      0      400.5u      0    400.505u {vddl}        401u {vddl}
+   401.005u      0      401.5u      0    401.505u {vddl}        402u {vddl}
+   402.005u      0      402.5u      0    402.505u {vddl}        403u {vddl}
+   403.005u      0      403.5u      0    403.505u {vddl}        404u {vddl}
+   404.005u      0      404.5u      0    404.505u {vddl}        405u {vddl}
+   405.005u      0      405.5u      0    405.505u {vddl}        406u {vddl}
+   406.005u      0      406.5u      0    406.505u {vddl}        407u {vddl}
+   407.005u      0      407.5u      0    407.505u {vddl}        408u {vddl}
+   408.005u      0      408.5u      0    408.505u {vddl}        409u {vddl}
+   409.005u      0      409.5u      0    409.505u {vddl}        410u {vddl}
+   410.005u      0      410.5u      0    410.505u {vddl}        411u {vddl}
+   411.005u      0      411.5u      0    411.505u {vddl}        412u {vddl}
+   412.005u      0      412.5u      0    412.505u {vddl}        413u {vddl}
+   413.005u      0      413.5u      0    413.505u {vddl}        414u {vddl}
+   414.005u      0      414.5u      0    414.505u {vddl}        415u {vddl}
+   415.005u      0      415.5u      0    415.505u {vddl}        416u {vddl}
+   416.005u      0      416.5u      0    416.505u {vddl}        417u {vddl}
+   417.005u      0      417.5u      0    417.505u {vddl}        418u {vddl}
+   418.005u      0      418.5u      0    418.505u {vddl}        419u {vddl}
+   419.005u      0      419.5u      0    419.505u {vddl}        420u {vddl}
+   420.005u      0      420.5u      0    420.505u {vddl}        421u {vddl}
+   421.005u      0      421.5u      0    421.505u {vddl}        422u {vddl}
+   422.005u      0      422.5u      0    422.505u {vddl}        423u {vddl}
+   423.005u      0      423.5u      0    423.505u {vddl}        424u {vddl}
+   424.005u      0      424.5u      0    424.505u {vddl}        425u {vddl}
+   425.005u      0      425.5u      0    425.505u {vddl}        426u {vddl}
+   426.005u      0      426.5u      0    426.505u {vddl}        427u {vddl}
+   427.005u      0        646u      0    646.005u {vddl}      646.5u {vddl}
+   646.505u      0        647u      0    647.005u {vddl}      647.5u {vddl}
+   647.505u      0        648u      0    648.005u {vddl}      648.5u {vddl}
+   648.505u      0        649u      0    649.005u {vddl}      649.5u {vddl}
+   649.505u      0        650u      0    650.005u {vddl}      650.5u {vddl}
+   650.505u      0        651u      0    651.005u {vddl}      651.5u {vddl}
+   651.505u      0        652u      0    652.005u {vddl}      652.5u {vddl}
+   652.505u      0        653u      0    653.005u {vddl}      653.5u {vddl}
+   653.505u      0        654u      0    654.005u {vddl}      654.5u {vddl}
+   654.505u      0        655u      0    655.005u {vddl}      655.5u {vddl}
+   655.505u      0        656u      0    656.005u {vddl}      656.5u {vddl}
+   656.505u      0        657u      0    657.005u {vddl}      657.5u {vddl}
+   657.505u      0        658u      0    658.005u {vddl}      658.5u {vddl}
+   658.505u      0        659u      0    659.005u {vddl}      659.5u {vddl}
+   659.505u      0        660u      0    660.005u {vddl}      660.5u {vddl}
+   660.505u      0        661u      0    661.005u {vddl}      661.5u {vddl}
+   661.505u      0        662u      0    662.005u {vddl}      662.5u {vddl}
+   662.505u      0        663u      0    663.005u {vddl}      663.5u {vddl}
+   663.505u      0        664u      0    664.005u {vddl}      664.5u {vddl}
+   664.505u      0        665u      0    665.005u {vddl}      665.5u {vddl}
+   665.505u      0        666u      0    666.005u {vddl}      666.5u {vddl}
+   666.505u      0        667u      0    667.005u {vddl}      667.5u {vddl}
+   667.505u      0        668u      0    668.005u {vddl}      668.5u {vddl}
+   668.505u      0        669u      0    669.005u {vddl}      669.5u {vddl}
+   669.505u      0        670u      0    670.005u {vddl}      670.5u {vddl}
+   670.505u      0        671u      0    671.005u {vddl}      671.5u {vddl}
+   671.505u      0        672u      0    672.005u {vddl}      672.5u {vddl}
+   672.505u      0     1691.5u      0   1691.505u {vddl}       1692u {vddl}
+  1692.005u      0     1692.5u      0   1692.505u {vddl}       1693u {vddl}
+  1693.005u      0     1693.5u      0   1693.505u {vddl}       1694u {vddl}
+  1694.005u      0     1694.5u      0   1694.505u {vddl}       1695u {vddl}
+  1695.005u      0     1695.5u      0   1695.505u {vddl}       1696u {vddl}
+  1696.005u      0     1696.5u      0   1696.505u {vddl}       1697u {vddl}
+  1697.005u      0     1697.5u      0   1697.505u {vddl}       1698u {vddl}
+  1698.005u      0     1698.5u      0   1698.505u {vddl}       1699u {vddl}
+  1699.005u      0     1699.5u      0   1699.505u {vddl}       1700u {vddl}
+  1700.005u      0     1700.5u      0   1700.505u {vddl}       1701u {vddl}
+  1701.005u      0     1701.5u      0   1701.505u {vddl}       1702u {vddl}
+  1702.005u      0     1702.5u      0   1702.505u {vddl}       1703u {vddl}
+  1703.005u      0     1703.5u      0   1703.505u {vddl}       1704u {vddl}
+  1704.005u      0     1704.5u      0   1704.505u {vddl}       1705u {vddl}
+  1705.005u      0     1705.5u      0   1705.505u {vddl}       1706u {vddl}
+  1706.005u      0     1706.5u      0   1706.505u {vddl}       1707u {vddl}
+  1707.005u      0     1707.5u      0   1707.505u {vddl}       1708u {vddl}
+  1708.005u      0     1708.5u      0   1708.505u {vddl}       1709u {vddl}
+  1709.005u      0     1709.5u      0   1709.505u {vddl}       1710u {vddl}
+  1710.005u      0     1710.5u      0   1710.505u {vddl}       1711u {vddl}
+  1711.005u      0     1711.5u      0   1711.505u {vddl}       1712u {vddl}
+  1712.005u      0     1712.5u      0   1712.505u {vddl}       1713u {vddl}
+  1713.005u      0     1713.5u      0   1713.505u {vddl}       1714u {vddl}
+  1714.005u      0     1714.5u      0   1714.505u {vddl}       1715u {vddl}
+  1715.005u      0     1715.5u      0   1715.505u {vddl}       1716u {vddl}
+  1716.005u      0     1716.5u      0   1716.505u {vddl}       1717u {vddl}
+  1717.005u      0     1717.5u      0   1717.505u {vddl}       1718u {vddl}
+  1718.005u      0
+ )

vtm_sdi  tm_sdi_drive  0  pwl(
+         0u      0        401u      0    401.005u {vddl}        402u {vddl}
+   402.005u      0        403u      0    403.005u {vddl}        405u {vddl}
+   405.005u      0        406u      0    406.005u {vddl}        407u {vddl}
+   407.005u      0        410u      0    410.005u {vddl}        414u {vddl}
+   414.005u      0        419u      0    419.005u {vddl}        420u {vddl}
+   420.005u      0      646.5u      0    646.505u {vddl}      647.5u {vddl}
+   647.505u      0      648.5u      0    648.505u {vddl}      650.5u {vddl}
+   650.505u      0      651.5u      0    651.505u {vddl}      652.5u {vddl}
+   652.505u      0      655.5u      0    655.505u {vddl}      659.5u {vddl}
+   659.505u      0      663.5u      0    663.505u {vddl}      664.5u {vddl}
+   664.505u      0       1692u      0   1692.005u {vddl}       1693u {vddl}
+  1693.005u      0       1694u      0   1694.005u {vddl}       1696u {vddl}
+  1696.005u      0       1697u      0   1697.005u {vddl}       1698u {vddl}
+  1698.005u      0       1701u      0   1701.005u {vddl}       1705u {vddl}
+  1705.005u      0       1709u      0   1709.005u {vddl}       1711u {vddl}
+  1711.005u      0
+ )

vtm_rst_n  tm_rst_n_drive  0  pwl(
+         0u      0         60u      0     60.005u {vddl}     1836.5u {vddl}
+  1836.505u      0
+ )

* tester output resistance
rtm_sck    tm_sck_drive    tm_sck    100
rtm_sdi    tm_sdi_drive    tm_sdi    100
rtm_rst_n  tm_rst_n_drive  tm_rst_n  100

* ----------------------------------------------------------------------------
* Controller, co-simulated by Verilator
* ----------------------------------------------------------------------------
* XSPICE bridges and gates default to 1 ns, so every delay is set here.
* d_cosim lists each vector from its top bit down.
atm_in          [tm_rst_n tm_sdi tm_sck]  [tm_rst_n_d tm_sdi_d tm_sck_d]  tm_input
atm_controller  [tm_rst_n_d tm_sdi_d tm_sck_d]  [sel_iref_d sel_vref_d sel_vbe_d]  tm_controller
atm_out         [sel_iref_d sel_vref_d sel_vbe_d]  [sel_iref_in sel_vref_in sel_vbe_in]  tm_output

* input threshold at half vddl
.model tm_input       adc_bridge  in_low={0.5*vddl}  in_high={0.5*vddl}  rise_delay=1n  fall_delay=1n
+ rise_delay=0.2n  fall_delay=0.2n

* no delay of its own, the bridges and buffers make it
.model tm_controller  d_cosim  simulation="$ROOT/build/cosim/pufref_tmctl_cosim.so"
+ delay=0.5n

* 10 ns edges into the kit buffers
.model tm_output      dac_bridge  out_low=0  out_high={vddl}  out_undef={0.5*vddl}  t_rise=10n  t_fall=10n
+ t_rise=0.2n  t_fall=0.2n

* ----------------------------------------------------------------------------
* Select buffers, kit cells on vddl
* ----------------------------------------------------------------------------
xtm_buf_vbe   sel_vbe_in   0  0  vddl  vddl  sel_vbe   sky130_fd_sc_hd__buf_1
xtm_buf_vref  sel_vref_in  0  0  vddl  vddl  sel_vref  sky130_fd_sc_hd__buf_1
xtm_buf_iref  sel_iref_in  0  0  vddl  vddl  sel_iref  sky130_fd_sc_hd__buf_1
