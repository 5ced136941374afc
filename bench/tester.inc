* Written by bench/make_tester.py. Edit that script, not this file.
* ============================================================================
* tester.inc  Tester drive and co-simulated test-mode controller
* ============================================================================

* ----------------------------------------------------------------------------
* Event times
* ----------------------------------------------------------------------------
* Times on the tester pins mark the start of a 5 ns edge.
.param t_rst1           = 60u
.param t_read0          = 380u
.param t_frame_vbe      = 400u
.param t_decode_vbe     = 423.5u
.param t_sel_vbe        = 425.5u
.param t_read_vbe       = 625.5u
.param t_frame_normal1  = 645.5u
.param t_decode_normal1 = 669u
.param t_sel_normal1    = 671u
.param t_read_normal1   = 871u
.param t_frame_vref     = 891u
.param t_decode_vref    = 914.5u
.param t_pre0           = 915.5u
.param t_sel_vref       = 916.5u
.param t_pre1           = 921.5u
.param t_read_vref      = 1916.5u
.param t_frame_normal2  = 1936.5u
.param t_decode_normal2 = 1960u
.param t_sel_normal2    = 1962u
.param t_read_normal2   = 2162u
.param t_frame_iref     = 2182u
.param t_decode_iref    = 2205.5u
.param t_force0         = 2206.5u
.param t_sel_iref       = 2207.5u
.param t_read_iref      = 2307.5u
.param t_rst0           = 2327.5u
.param t_force1         = 2337.5u
.param t_read_reset     = 2507.5u
.param t_stop           = 2517.5u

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
+   672.505u      0      891.5u      0    891.505u {vddl}        892u {vddl}
+   892.005u      0      892.5u      0    892.505u {vddl}        893u {vddl}
+   893.005u      0      893.5u      0    893.505u {vddl}        894u {vddl}
+   894.005u      0      894.5u      0    894.505u {vddl}        895u {vddl}
+   895.005u      0      895.5u      0    895.505u {vddl}        896u {vddl}
+   896.005u      0      896.5u      0    896.505u {vddl}        897u {vddl}
+   897.005u      0      897.5u      0    897.505u {vddl}        898u {vddl}
+   898.005u      0      898.5u      0    898.505u {vddl}        899u {vddl}
+   899.005u      0      899.5u      0    899.505u {vddl}        900u {vddl}
+   900.005u      0      900.5u      0    900.505u {vddl}        901u {vddl}
+   901.005u      0      901.5u      0    901.505u {vddl}        902u {vddl}
+   902.005u      0      902.5u      0    902.505u {vddl}        903u {vddl}
+   903.005u      0      903.5u      0    903.505u {vddl}        904u {vddl}
+   904.005u      0      904.5u      0    904.505u {vddl}        905u {vddl}
+   905.005u      0      905.5u      0    905.505u {vddl}        906u {vddl}
+   906.005u      0      906.5u      0    906.505u {vddl}        907u {vddl}
+   907.005u      0      907.5u      0    907.505u {vddl}        908u {vddl}
+   908.005u      0      908.5u      0    908.505u {vddl}        909u {vddl}
+   909.005u      0      909.5u      0    909.505u {vddl}        910u {vddl}
+   910.005u      0      910.5u      0    910.505u {vddl}        911u {vddl}
+   911.005u      0      911.5u      0    911.505u {vddl}        912u {vddl}
+   912.005u      0      912.5u      0    912.505u {vddl}        913u {vddl}
+   913.005u      0      913.5u      0    913.505u {vddl}        914u {vddl}
+   914.005u      0      914.5u      0    914.505u {vddl}        915u {vddl}
+   915.005u      0      915.5u      0    915.505u {vddl}        916u {vddl}
+   916.005u      0      916.5u      0    916.505u {vddl}        917u {vddl}
+   917.005u      0      917.5u      0    917.505u {vddl}        918u {vddl}
+   918.005u      0       1937u      0   1937.005u {vddl}     1937.5u {vddl}
+  1937.505u      0       1938u      0   1938.005u {vddl}     1938.5u {vddl}
+  1938.505u      0       1939u      0   1939.005u {vddl}     1939.5u {vddl}
+  1939.505u      0       1940u      0   1940.005u {vddl}     1940.5u {vddl}
+  1940.505u      0       1941u      0   1941.005u {vddl}     1941.5u {vddl}
+  1941.505u      0       1942u      0   1942.005u {vddl}     1942.5u {vddl}
+  1942.505u      0       1943u      0   1943.005u {vddl}     1943.5u {vddl}
+  1943.505u      0       1944u      0   1944.005u {vddl}     1944.5u {vddl}
+  1944.505u      0       1945u      0   1945.005u {vddl}     1945.5u {vddl}
+  1945.505u      0       1946u      0   1946.005u {vddl}     1946.5u {vddl}
+  1946.505u      0       1947u      0   1947.005u {vddl}     1947.5u {vddl}
+  1947.505u      0       1948u      0   1948.005u {vddl}     1948.5u {vddl}
+  1948.505u      0       1949u      0   1949.005u {vddl}     1949.5u {vddl}
+  1949.505u      0       1950u      0   1950.005u {vddl}     1950.5u {vddl}
+  1950.505u      0       1951u      0   1951.005u {vddl}     1951.5u {vddl}
+  1951.505u      0       1952u      0   1952.005u {vddl}     1952.5u {vddl}
+  1952.505u      0       1953u      0   1953.005u {vddl}     1953.5u {vddl}
+  1953.505u      0       1954u      0   1954.005u {vddl}     1954.5u {vddl}
+  1954.505u      0       1955u      0   1955.005u {vddl}     1955.5u {vddl}
+  1955.505u      0       1956u      0   1956.005u {vddl}     1956.5u {vddl}
+  1956.505u      0       1957u      0   1957.005u {vddl}     1957.5u {vddl}
+  1957.505u      0       1958u      0   1958.005u {vddl}     1958.5u {vddl}
+  1958.505u      0       1959u      0   1959.005u {vddl}     1959.5u {vddl}
+  1959.505u      0       1960u      0   1960.005u {vddl}     1960.5u {vddl}
+  1960.505u      0       1961u      0   1961.005u {vddl}     1961.5u {vddl}
+  1961.505u      0       1962u      0   1962.005u {vddl}     1962.5u {vddl}
+  1962.505u      0       1963u      0   1963.005u {vddl}     1963.5u {vddl}
+  1963.505u      0     2182.5u      0   2182.505u {vddl}       2183u {vddl}
+  2183.005u      0     2183.5u      0   2183.505u {vddl}       2184u {vddl}
+  2184.005u      0     2184.5u      0   2184.505u {vddl}       2185u {vddl}
+  2185.005u      0     2185.5u      0   2185.505u {vddl}       2186u {vddl}
+  2186.005u      0     2186.5u      0   2186.505u {vddl}       2187u {vddl}
+  2187.005u      0     2187.5u      0   2187.505u {vddl}       2188u {vddl}
+  2188.005u      0     2188.5u      0   2188.505u {vddl}       2189u {vddl}
+  2189.005u      0     2189.5u      0   2189.505u {vddl}       2190u {vddl}
+  2190.005u      0     2190.5u      0   2190.505u {vddl}       2191u {vddl}
+  2191.005u      0     2191.5u      0   2191.505u {vddl}       2192u {vddl}
+  2192.005u      0     2192.5u      0   2192.505u {vddl}       2193u {vddl}
+  2193.005u      0     2193.5u      0   2193.505u {vddl}       2194u {vddl}
+  2194.005u      0     2194.5u      0   2194.505u {vddl}       2195u {vddl}
+  2195.005u      0     2195.5u      0   2195.505u {vddl}       2196u {vddl}
+  2196.005u      0     2196.5u      0   2196.505u {vddl}       2197u {vddl}
+  2197.005u      0     2197.5u      0   2197.505u {vddl}       2198u {vddl}
+  2198.005u      0     2198.5u      0   2198.505u {vddl}       2199u {vddl}
+  2199.005u      0     2199.5u      0   2199.505u {vddl}       2200u {vddl}
+  2200.005u      0     2200.5u      0   2200.505u {vddl}       2201u {vddl}
+  2201.005u      0     2201.5u      0   2201.505u {vddl}       2202u {vddl}
+  2202.005u      0     2202.5u      0   2202.505u {vddl}       2203u {vddl}
+  2203.005u      0     2203.5u      0   2203.505u {vddl}       2204u {vddl}
+  2204.005u      0     2204.5u      0   2204.505u {vddl}       2205u {vddl}
+  2205.005u      0     2205.5u      0   2205.505u {vddl}       2206u {vddl}
+  2206.005u      0     2206.5u      0   2206.505u {vddl}       2207u {vddl}
+  2207.005u      0     2207.5u      0   2207.505u {vddl}       2208u {vddl}
+  2208.005u      0     2208.5u      0   2208.505u {vddl}       2209u {vddl}
+  2209.005u      0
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
+   659.505u      0        892u      0    892.005u {vddl}        893u {vddl}
+   893.005u      0        894u      0    894.005u {vddl}        896u {vddl}
+   896.005u      0        897u      0    897.005u {vddl}        898u {vddl}
+   898.005u      0        901u      0    901.005u {vddl}        905u {vddl}
+   905.005u      0        909u      0    909.005u {vddl}        910u {vddl}
+   910.005u      0     1937.5u      0   1937.505u {vddl}     1938.5u {vddl}
+  1938.505u      0     1939.5u      0   1939.505u {vddl}     1941.5u {vddl}
+  1941.505u      0     1942.5u      0   1942.505u {vddl}     1943.5u {vddl}
+  1943.505u      0     1946.5u      0   1946.505u {vddl}     1950.5u {vddl}
+  1950.505u      0       2183u      0   2183.005u {vddl}       2184u {vddl}
+  2184.005u      0       2185u      0   2185.005u {vddl}       2187u {vddl}
+  2187.005u      0       2188u      0   2188.005u {vddl}       2189u {vddl}
+  2189.005u      0       2192u      0   2192.005u {vddl}       2196u {vddl}
+  2196.005u      0       2200u      0   2200.005u {vddl}       2202u {vddl}
+  2202.005u      0
+ )

vtm_rst_n  tm_rst_n_drive  0  pwl(
+         0u      0         60u      0     60.005u {vddl}     2327.5u {vddl}
+  2327.505u      0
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
