* Written by bench/make_tester.py. Edit that script, not this file.
* ============================================================================
* tester.inc  Tester drive and co-simulated test-mode controller
* ============================================================================

* ----------------------------------------------------------------------------
* Event times
* ----------------------------------------------------------------------------
* Times on the tester pins mark the start of a 5 ns edge.
.param t_rst1              = 60u
.param t_read0             = 380u
.param t_relay_on_a        = 390u
.param t_relay_off_a       = 410u
.param t_frame_vref        = 416.5u
.param t_decode_vref       = 440u
.param t_sel_vref          = 442u
.param t_read_vref         = 1442u
.param t_frame_normal1     = 1462u
.param t_decode_normal1    = 1485.5u
.param t_sel_normal1       = 1487.5u
.param t_frame_vbe         = 1512u
.param t_read_normal1      = 1535.5u
.param t_decode_vbe        = 1535.5u
.param t_sel_vbe           = 1537.5u
.param t_read_vbe          = 1737.5u
.param t_frame_normal2     = 1757.5u
.param t_decode_normal2    = 1781u
.param t_sel_normal2       = 1783u
.param t_read_normal2      = 1983u
.param t_relay_on_b        = 1993u
.param t_relay_off_b       = 2013u
.param t_frame_vref_short  = 2019.5u
.param t_decode_vref_short = 2043u
.param t_sel_vref_short    = 2045u
.param t_read_vref_short   = 2245u
.param t_frame_normal3     = 2265u
.param t_decode_normal3    = 2288.5u
.param t_sel_normal3       = 2290.5u
.param t_frame_iref        = 2316u
.param t_force_on          = 2338.5u
.param t_read_normal3      = 2339.5u
.param t_decode_iref       = 2339.5u
.param t_sel_iref          = 2341.5u
.param t_read_iref         = 2441.5u
.param t_rst0              = 2461.5u
.param t_force_off         = 2471.5u
.param t_read_reset        = 2641.5u
.param t_stop              = 2651.5u

* ----------------------------------------------------------------------------
* Tester clock, data and reset at vddl
* ----------------------------------------------------------------------------
vtm_sck  tm_sck_drive  0  pwl(
+         0u      0        417u      0    417.005u {vddl}      417.5u {vddl}
+   417.505u      0        418u      0    418.005u {vddl}      418.5u {vddl}
+   418.505u      0        419u      0    419.005u {vddl}      419.5u {vddl}
+   419.505u      0        420u      0    420.005u {vddl}      420.5u {vddl}
+   420.505u      0        421u      0    421.005u {vddl}      421.5u {vddl}
+   421.505u      0        422u      0    422.005u {vddl}      422.5u {vddl}
+   422.505u      0        423u      0    423.005u {vddl}      423.5u {vddl}
+   423.505u      0        424u      0    424.005u {vddl}      424.5u {vddl}
+   424.505u      0        425u      0    425.005u {vddl}      425.5u {vddl}
+   425.505u      0        426u      0    426.005u {vddl}      426.5u {vddl}
+   426.505u      0        427u      0    427.005u {vddl}      427.5u {vddl}
+   427.505u      0        428u      0    428.005u {vddl}      428.5u {vddl}
+   428.505u      0        429u      0    429.005u {vddl}      429.5u {vddl}
+   429.505u      0        430u      0    430.005u {vddl}      430.5u {vddl}
+   430.505u      0        431u      0    431.005u {vddl}      431.5u {vddl}
+   431.505u      0        432u      0    432.005u {vddl}      432.5u {vddl}
+   432.505u      0        433u      0    433.005u {vddl}      433.5u {vddl}
+   433.505u      0        434u      0    434.005u {vddl}      434.5u {vddl}
+   434.505u      0        435u      0    435.005u {vddl}      435.5u {vddl}
+   435.505u      0        436u      0    436.005u {vddl}      436.5u {vddl}
+   436.505u      0        437u      0    437.005u {vddl}      437.5u {vddl}
+   437.505u      0        438u      0    438.005u {vddl}      438.5u {vddl}
+   438.505u      0        439u      0    439.005u {vddl}      439.5u {vddl}
+   439.505u      0        440u      0    440.005u {vddl}      440.5u {vddl}
+   440.505u      0        441u      0    441.005u {vddl}      441.5u {vddl}
+   441.505u      0        442u      0    442.005u {vddl}      442.5u {vddl}
+   442.505u      0        443u      0    443.005u {vddl}      443.5u {vddl}
+   443.505u      0     1462.5u      0   1462.505u {vddl}       1463u {vddl}
+  1463.005u      0     1463.5u      0   1463.505u {vddl}       1464u {vddl}
+  1464.005u      0     1464.5u      0   1464.505u {vddl}       1465u {vddl}
+  1465.005u      0     1465.5u      0   1465.505u {vddl}       1466u {vddl}
+  1466.005u      0     1466.5u      0   1466.505u {vddl}       1467u {vddl}
+  1467.005u      0     1467.5u      0   1467.505u {vddl}       1468u {vddl}
+  1468.005u      0     1468.5u      0   1468.505u {vddl}       1469u {vddl}
+  1469.005u      0     1469.5u      0   1469.505u {vddl}       1470u {vddl}
+  1470.005u      0     1470.5u      0   1470.505u {vddl}       1471u {vddl}
+  1471.005u      0     1471.5u      0   1471.505u {vddl}       1472u {vddl}
+  1472.005u      0     1472.5u      0   1472.505u {vddl}       1473u {vddl}
+  1473.005u      0     1473.5u      0   1473.505u {vddl}       1474u {vddl}
+  1474.005u      0     1474.5u      0   1474.505u {vddl}       1475u {vddl}
+  1475.005u      0     1475.5u      0   1475.505u {vddl}       1476u {vddl}
+  1476.005u      0     1476.5u      0   1476.505u {vddl}       1477u {vddl}
+  1477.005u      0     1477.5u      0   1477.505u {vddl}       1478u {vddl}
+  1478.005u      0     1478.5u      0   1478.505u {vddl}       1479u {vddl}
+  1479.005u      0     1479.5u      0   1479.505u {vddl}       1480u {vddl}
+  1480.005u      0     1480.5u      0   1480.505u {vddl}       1481u {vddl}
+  1481.005u      0     1481.5u      0   1481.505u {vddl}       1482u {vddl}
+  1482.005u      0     1482.5u      0   1482.505u {vddl}       1483u {vddl}
+  1483.005u      0     1483.5u      0   1483.505u {vddl}       1484u {vddl}
+  1484.005u      0     1484.5u      0   1484.505u {vddl}       1485u {vddl}
+  1485.005u      0     1485.5u      0   1485.505u {vddl}       1486u {vddl}
+  1486.005u      0     1486.5u      0   1486.505u {vddl}       1487u {vddl}
+  1487.005u      0     1487.5u      0   1487.505u {vddl}       1488u {vddl}
+  1488.005u      0     1488.5u      0   1488.505u {vddl}       1489u {vddl}
+  1489.005u      0     1512.5u      0   1512.505u {vddl}       1513u {vddl}
+  1513.005u      0     1513.5u      0   1513.505u {vddl}       1514u {vddl}
+  1514.005u      0     1514.5u      0   1514.505u {vddl}       1515u {vddl}
+  1515.005u      0     1515.5u      0   1515.505u {vddl}       1516u {vddl}
+  1516.005u      0     1516.5u      0   1516.505u {vddl}       1517u {vddl}
+  1517.005u      0     1517.5u      0   1517.505u {vddl}       1518u {vddl}
+  1518.005u      0     1518.5u      0   1518.505u {vddl}       1519u {vddl}
+  1519.005u      0     1519.5u      0   1519.505u {vddl}       1520u {vddl}
+  1520.005u      0     1520.5u      0   1520.505u {vddl}       1521u {vddl}
+  1521.005u      0     1521.5u      0   1521.505u {vddl}       1522u {vddl}
+  1522.005u      0     1522.5u      0   1522.505u {vddl}       1523u {vddl}
+  1523.005u      0     1523.5u      0   1523.505u {vddl}       1524u {vddl}
+  1524.005u      0     1524.5u      0   1524.505u {vddl}       1525u {vddl}
+  1525.005u      0     1525.5u      0   1525.505u {vddl}       1526u {vddl}
+  1526.005u      0     1526.5u      0   1526.505u {vddl}       1527u {vddl}
+  1527.005u      0     1527.5u      0   1527.505u {vddl}       1528u {vddl}
+  1528.005u      0     1528.5u      0   1528.505u {vddl}       1529u {vddl}
+  1529.005u      0     1529.5u      0   1529.505u {vddl}       1530u {vddl}
+  1530.005u      0     1530.5u      0   1530.505u {vddl}       1531u {vddl}
+  1531.005u      0     1531.5u      0   1531.505u {vddl}       1532u {vddl}
+  1532.005u      0     1532.5u      0   1532.505u {vddl}       1533u {vddl}
+  1533.005u      0     1533.5u      0   1533.505u {vddl}       1534u {vddl}
+  1534.005u      0     1534.5u      0   1534.505u {vddl}       1535u {vddl}
+  1535.005u      0     1535.5u      0   1535.505u {vddl}       1536u {vddl}
+  1536.005u      0     1536.5u      0   1536.505u {vddl}       1537u {vddl}
+  1537.005u      0     1537.5u      0   1537.505u {vddl}       1538u {vddl}
+  1538.005u      0     1538.5u      0   1538.505u {vddl}       1539u {vddl}
+  1539.005u      0       1758u      0   1758.005u {vddl}     1758.5u {vddl}
+  1758.505u      0       1759u      0   1759.005u {vddl}     1759.5u {vddl}
+  1759.505u      0       1760u      0   1760.005u {vddl}     1760.5u {vddl}
+  1760.505u      0       1761u      0   1761.005u {vddl}     1761.5u {vddl}
+  1761.505u      0       1762u      0   1762.005u {vddl}     1762.5u {vddl}
+  1762.505u      0       1763u      0   1763.005u {vddl}     1763.5u {vddl}
+  1763.505u      0       1764u      0   1764.005u {vddl}     1764.5u {vddl}
+  1764.505u      0       1765u      0   1765.005u {vddl}     1765.5u {vddl}
+  1765.505u      0       1766u      0   1766.005u {vddl}     1766.5u {vddl}
+  1766.505u      0       1767u      0   1767.005u {vddl}     1767.5u {vddl}
+  1767.505u      0       1768u      0   1768.005u {vddl}     1768.5u {vddl}
+  1768.505u      0       1769u      0   1769.005u {vddl}     1769.5u {vddl}
+  1769.505u      0       1770u      0   1770.005u {vddl}     1770.5u {vddl}
+  1770.505u      0       1771u      0   1771.005u {vddl}     1771.5u {vddl}
+  1771.505u      0       1772u      0   1772.005u {vddl}     1772.5u {vddl}
+  1772.505u      0       1773u      0   1773.005u {vddl}     1773.5u {vddl}
+  1773.505u      0       1774u      0   1774.005u {vddl}     1774.5u {vddl}
+  1774.505u      0       1775u      0   1775.005u {vddl}     1775.5u {vddl}
+  1775.505u      0       1776u      0   1776.005u {vddl}     1776.5u {vddl}
+  1776.505u      0       1777u      0   1777.005u {vddl}     1777.5u {vddl}
+  1777.505u      0       1778u      0   1778.005u {vddl}     1778.5u {vddl}
+  1778.505u      0       1779u      0   1779.005u {vddl}     1779.5u {vddl}
+  1779.505u      0       1780u      0   1780.005u {vddl}     1780.5u {vddl}
+  1780.505u      0       1781u      0   1781.005u {vddl}     1781.5u {vddl}
+  1781.505u      0       1782u      0   1782.005u {vddl}     1782.5u {vddl}
+  1782.505u      0       1783u      0   1783.005u {vddl}     1783.5u {vddl}
+  1783.505u      0       1784u      0   1784.005u {vddl}     1784.5u {vddl}
+  1784.505u      0       2020u      0   2020.005u {vddl}     2020.5u {vddl}
+  2020.505u      0       2021u      0   2021.005u {vddl}     2021.5u {vddl}
+  2021.505u      0       2022u      0   2022.005u {vddl}     2022.5u {vddl}
+  2022.505u      0       2023u      0   2023.005u {vddl}     2023.5u {vddl}
+  2023.505u      0       2024u      0   2024.005u {vddl}     2024.5u {vddl}
+  2024.505u      0       2025u      0   2025.005u {vddl}     2025.5u {vddl}
+  2025.505u      0       2026u      0   2026.005u {vddl}     2026.5u {vddl}
+  2026.505u      0       2027u      0   2027.005u {vddl}     2027.5u {vddl}
+  2027.505u      0       2028u      0   2028.005u {vddl}     2028.5u {vddl}
+  2028.505u      0       2029u      0   2029.005u {vddl}     2029.5u {vddl}
+  2029.505u      0       2030u      0   2030.005u {vddl}     2030.5u {vddl}
+  2030.505u      0       2031u      0   2031.005u {vddl}     2031.5u {vddl}
+  2031.505u      0       2032u      0   2032.005u {vddl}     2032.5u {vddl}
+  2032.505u      0       2033u      0   2033.005u {vddl}     2033.5u {vddl}
+  2033.505u      0       2034u      0   2034.005u {vddl}     2034.5u {vddl}
+  2034.505u      0       2035u      0   2035.005u {vddl}     2035.5u {vddl}
+  2035.505u      0       2036u      0   2036.005u {vddl}     2036.5u {vddl}
+  2036.505u      0       2037u      0   2037.005u {vddl}     2037.5u {vddl}
+  2037.505u      0       2038u      0   2038.005u {vddl}     2038.5u {vddl}
+  2038.505u      0       2039u      0   2039.005u {vddl}     2039.5u {vddl}
+  2039.505u      0       2040u      0   2040.005u {vddl}     2040.5u {vddl}
+  2040.505u      0       2041u      0   2041.005u {vddl}     2041.5u {vddl}
+  2041.505u      0       2042u      0   2042.005u {vddl}     2042.5u {vddl}
+  2042.505u      0       2043u      0   2043.005u {vddl}     2043.5u {vddl}
+  2043.505u      0       2044u      0   2044.005u {vddl}     2044.5u {vddl}
+  2044.505u      0       2045u      0   2045.005u {vddl}     2045.5u {vddl}
+  2045.505u      0       2046u      0   2046.005u {vddl}     2046.5u {vddl}
+  2046.505u      0     2265.5u      0   2265.505u {vddl}       2266u {vddl}
+  2266.005u      0     2266.5u      0   2266.505u {vddl}       2267u {vddl}
+  2267.005u      0     2267.5u      0   2267.505u {vddl}       2268u {vddl}
+  2268.005u      0     2268.5u      0   2268.505u {vddl}       2269u {vddl}
+  2269.005u      0     2269.5u      0   2269.505u {vddl}       2270u {vddl}
+  2270.005u      0     2270.5u      0   2270.505u {vddl}       2271u {vddl}
+  2271.005u      0     2271.5u      0   2271.505u {vddl}       2272u {vddl}
+  2272.005u      0     2272.5u      0   2272.505u {vddl}       2273u {vddl}
+  2273.005u      0     2273.5u      0   2273.505u {vddl}       2274u {vddl}
+  2274.005u      0     2274.5u      0   2274.505u {vddl}       2275u {vddl}
+  2275.005u      0     2275.5u      0   2275.505u {vddl}       2276u {vddl}
+  2276.005u      0     2276.5u      0   2276.505u {vddl}       2277u {vddl}
+  2277.005u      0     2277.5u      0   2277.505u {vddl}       2278u {vddl}
+  2278.005u      0     2278.5u      0   2278.505u {vddl}       2279u {vddl}
+  2279.005u      0     2279.5u      0   2279.505u {vddl}       2280u {vddl}
+  2280.005u      0     2280.5u      0   2280.505u {vddl}       2281u {vddl}
+  2281.005u      0     2281.5u      0   2281.505u {vddl}       2282u {vddl}
+  2282.005u      0     2282.5u      0   2282.505u {vddl}       2283u {vddl}
+  2283.005u      0     2283.5u      0   2283.505u {vddl}       2284u {vddl}
+  2284.005u      0     2284.5u      0   2284.505u {vddl}       2285u {vddl}
+  2285.005u      0     2285.5u      0   2285.505u {vddl}       2286u {vddl}
+  2286.005u      0     2286.5u      0   2286.505u {vddl}       2287u {vddl}
+  2287.005u      0     2287.5u      0   2287.505u {vddl}       2288u {vddl}
+  2288.005u      0     2288.5u      0   2288.505u {vddl}       2289u {vddl}
+  2289.005u      0     2289.5u      0   2289.505u {vddl}       2290u {vddl}
+  2290.005u      0     2290.5u      0   2290.505u {vddl}       2291u {vddl}
+  2291.005u      0     2291.5u      0   2291.505u {vddl}       2292u {vddl}
+  2292.005u      0     2316.5u      0   2316.505u {vddl}       2317u {vddl}
+  2317.005u      0     2317.5u      0   2317.505u {vddl}       2318u {vddl}
+  2318.005u      0     2318.5u      0   2318.505u {vddl}       2319u {vddl}
+  2319.005u      0     2319.5u      0   2319.505u {vddl}       2320u {vddl}
+  2320.005u      0     2320.5u      0   2320.505u {vddl}       2321u {vddl}
+  2321.005u      0     2321.5u      0   2321.505u {vddl}       2322u {vddl}
+  2322.005u      0     2322.5u      0   2322.505u {vddl}       2323u {vddl}
+  2323.005u      0     2323.5u      0   2323.505u {vddl}       2324u {vddl}
+  2324.005u      0     2324.5u      0   2324.505u {vddl}       2325u {vddl}
+  2325.005u      0     2325.5u      0   2325.505u {vddl}       2326u {vddl}
+  2326.005u      0     2326.5u      0   2326.505u {vddl}       2327u {vddl}
+  2327.005u      0     2327.5u      0   2327.505u {vddl}       2328u {vddl}
+  2328.005u      0     2328.5u      0   2328.505u {vddl}       2329u {vddl}
+  2329.005u      0     2329.5u      0   2329.505u {vddl}       2330u {vddl}
+  2330.005u      0     2330.5u      0   2330.505u {vddl}       2331u {vddl}
+  2331.005u      0     2331.5u      0   2331.505u {vddl}       2332u {vddl}
+  2332.005u      0     2332.5u      0   2332.505u {vddl}       2333u {vddl}
+  2333.005u      0     2333.5u      0   2333.505u {vddl}       2334u {vddl}
+  2334.005u      0     2334.5u      0   2334.505u {vddl}       2335u {vddl}
+  2335.005u      0     2335.5u      0   2335.505u {vddl}       2336u {vddl}
+  2336.005u      0     2336.5u      0   2336.505u {vddl}       2337u {vddl}
+  2337.005u      0     2337.5u      0   2337.505u {vddl}       2338u {vddl}
+  2338.005u      0     2338.5u      0   2338.505u {vddl}       2339u {vddl}
+  2339.005u      0     2339.5u      0   2339.505u {vddl}       2340u {vddl}
+  2340.005u      0     2340.5u      0   2340.505u {vddl}       2341u {vddl}
+  2341.005u      0     2341.5u      0   2341.505u {vddl}       2342u {vddl}
+  2342.005u      0     2342.5u      0   2342.505u {vddl}       2343u {vddl}
+  2343.005u      0
+ )

vtm_sdi  tm_sdi_drive  0  pwl(
+         0u      0      417.5u      0    417.505u {vddl}      418.5u {vddl}
+   418.505u      0      419.5u      0    419.505u {vddl}      421.5u {vddl}
+   421.505u      0      422.5u      0    422.505u {vddl}      423.5u {vddl}
+   423.505u      0      426.5u      0    426.505u {vddl}      430.5u {vddl}
+   430.505u      0      434.5u      0    434.505u {vddl}      435.5u {vddl}
+   435.505u      0       1463u      0   1463.005u {vddl}       1464u {vddl}
+  1464.005u      0       1465u      0   1465.005u {vddl}       1467u {vddl}
+  1467.005u      0       1468u      0   1468.005u {vddl}       1469u {vddl}
+  1469.005u      0       1472u      0   1472.005u {vddl}       1476u {vddl}
+  1476.005u      0       1513u      0   1513.005u {vddl}       1514u {vddl}
+  1514.005u      0       1515u      0   1515.005u {vddl}       1517u {vddl}
+  1517.005u      0       1518u      0   1518.005u {vddl}       1519u {vddl}
+  1519.005u      0       1522u      0   1522.005u {vddl}       1526u {vddl}
+  1526.005u      0       1531u      0   1531.005u {vddl}       1532u {vddl}
+  1532.005u      0     1758.5u      0   1758.505u {vddl}     1759.5u {vddl}
+  1759.505u      0     1760.5u      0   1760.505u {vddl}     1762.5u {vddl}
+  1762.505u      0     1763.5u      0   1763.505u {vddl}     1764.5u {vddl}
+  1764.505u      0     1767.5u      0   1767.505u {vddl}     1771.5u {vddl}
+  1771.505u      0     2020.5u      0   2020.505u {vddl}     2021.5u {vddl}
+  2021.505u      0     2022.5u      0   2022.505u {vddl}     2024.5u {vddl}
+  2024.505u      0     2025.5u      0   2025.505u {vddl}     2026.5u {vddl}
+  2026.505u      0     2029.5u      0   2029.505u {vddl}     2033.5u {vddl}
+  2033.505u      0     2037.5u      0   2037.505u {vddl}     2038.5u {vddl}
+  2038.505u      0       2266u      0   2266.005u {vddl}       2267u {vddl}
+  2267.005u      0       2268u      0   2268.005u {vddl}       2270u {vddl}
+  2270.005u      0       2271u      0   2271.005u {vddl}       2272u {vddl}
+  2272.005u      0       2275u      0   2275.005u {vddl}       2279u {vddl}
+  2279.005u      0       2317u      0   2317.005u {vddl}       2318u {vddl}
+  2318.005u      0       2319u      0   2319.005u {vddl}       2321u {vddl}
+  2321.005u      0       2322u      0   2322.005u {vddl}       2323u {vddl}
+  2323.005u      0       2326u      0   2326.005u {vddl}       2330u {vddl}
+  2330.005u      0       2334u      0   2334.005u {vddl}       2336u {vddl}
+  2336.005u      0
+ )

vtm_rst_n  tm_rst_n_drive  0  pwl(
+         0u      0         60u      0     60.005u {vddl}     2461.5u {vddl}
+  2461.505u      0
+ )

* tester output resistance
rtm_sck    tm_sck_drive    tm_sck    100
rtm_sdi    tm_sdi_drive    tm_sdi    100
rtm_rst_n  tm_rst_n_drive  tm_rst_n  100

* ----------------------------------------------------------------------------
* Test pin relays and track-and-hold, 0 to 1 V control
* ----------------------------------------------------------------------------
vrelay_pre  relay_pre  0  pwl(
+         0u      0        390u      0    390.005u      1        410u      1
+   410.005u      0       1993u      0   1993.005u      1       2013u      1
+  2013.005u      0
+ )

vrelay_force  relay_force  0  pwl(
+         0u      0     2338.5u      0   2338.505u      1     2471.5u      1
+  2471.505u      0
+ )

vtrack  track  0  pwl(
+         0u      0        375u      0    375.005u      1        380u      1
+   380.005u      0
+ )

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
