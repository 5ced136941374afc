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
.param t_frame_vref        = 414.5u
.param t_decode_vref       = 440u
.param t_sel_vref          = 442u
.param t_read_vref         = 1442u
.param t_frame_normal1     = 1462u
.param t_decode_normal1    = 1487.5u
.param t_sel_normal1       = 1489.5u
.param t_read_normal1      = 1537.5u
.param t_vbe_pre_on        = 1537.5u
.param t_vbe_pre_off       = 1557.5u
.param t_frame_vbe         = 1562u
.param t_decode_vbe        = 1587.5u
.param t_sel_vbe           = 1589.5u
.param t_read_vbe          = 1789.5u
.param t_frame_normal2     = 1809.5u
.param t_decode_normal2    = 1835u
.param t_sel_normal2       = 1837u
.param t_relay_on_b        = 1840u
.param t_relay_off_b       = 1860u
.param t_frame_vref_short  = 1864.5u
.param t_read_normal2      = 1890u
.param t_decode_vref_short = 1890u
.param t_sel_vref_short    = 1892u
.param t_read_vref_short   = 2092u
.param t_frame_normal3     = 2112u
.param t_decode_normal3    = 2137.5u
.param t_sel_normal3       = 2139.5u
.param t_frame_iref        = 2163u
.param t_force_on          = 2187.5u
.param t_read_normal3      = 2188.5u
.param t_decode_iref       = 2188.5u
.param t_sel_iref          = 2190.5u
.param t_read_iref         = 2290.5u
.param t_rst0              = 2310.5u
.param t_force_off         = 2320.5u
.param t_read_reset        = 2490.5u
.param t_stop              = 2500.5u

* ----------------------------------------------------------------------------
* Tester clock, data and reset at vddl
* ----------------------------------------------------------------------------
vtm_sck  tm_sck_drive  0  pwl(
+         0u      0        415u      0    415.005u {vddl}      415.5u {vddl}
+   415.505u      0        416u      0    416.005u {vddl}      416.5u {vddl}
+   416.505u      0        417u      0    417.005u {vddl}      417.5u {vddl}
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
+  1489.005u      0     1489.5u      0   1489.505u {vddl}       1490u {vddl}
+  1490.005u      0     1490.5u      0   1490.505u {vddl}       1491u {vddl}
+  1491.005u      0     1562.5u      0   1562.505u {vddl}       1563u {vddl}
+  1563.005u      0     1563.5u      0   1563.505u {vddl}       1564u {vddl}
+  1564.005u      0     1564.5u      0   1564.505u {vddl}       1565u {vddl}
+  1565.005u      0     1565.5u      0   1565.505u {vddl}       1566u {vddl}
+  1566.005u      0     1566.5u      0   1566.505u {vddl}       1567u {vddl}
+  1567.005u      0     1567.5u      0   1567.505u {vddl}       1568u {vddl}
+  1568.005u      0     1568.5u      0   1568.505u {vddl}       1569u {vddl}
+  1569.005u      0     1569.5u      0   1569.505u {vddl}       1570u {vddl}
+  1570.005u      0     1570.5u      0   1570.505u {vddl}       1571u {vddl}
+  1571.005u      0     1571.5u      0   1571.505u {vddl}       1572u {vddl}
+  1572.005u      0     1572.5u      0   1572.505u {vddl}       1573u {vddl}
+  1573.005u      0     1573.5u      0   1573.505u {vddl}       1574u {vddl}
+  1574.005u      0     1574.5u      0   1574.505u {vddl}       1575u {vddl}
+  1575.005u      0     1575.5u      0   1575.505u {vddl}       1576u {vddl}
+  1576.005u      0     1576.5u      0   1576.505u {vddl}       1577u {vddl}
+  1577.005u      0     1577.5u      0   1577.505u {vddl}       1578u {vddl}
+  1578.005u      0     1578.5u      0   1578.505u {vddl}       1579u {vddl}
+  1579.005u      0     1579.5u      0   1579.505u {vddl}       1580u {vddl}
+  1580.005u      0     1580.5u      0   1580.505u {vddl}       1581u {vddl}
+  1581.005u      0     1581.5u      0   1581.505u {vddl}       1582u {vddl}
+  1582.005u      0     1582.5u      0   1582.505u {vddl}       1583u {vddl}
+  1583.005u      0     1583.5u      0   1583.505u {vddl}       1584u {vddl}
+  1584.005u      0     1584.5u      0   1584.505u {vddl}       1585u {vddl}
+  1585.005u      0     1585.5u      0   1585.505u {vddl}       1586u {vddl}
+  1586.005u      0     1586.5u      0   1586.505u {vddl}       1587u {vddl}
+  1587.005u      0     1587.5u      0   1587.505u {vddl}       1588u {vddl}
+  1588.005u      0     1588.5u      0   1588.505u {vddl}       1589u {vddl}
+  1589.005u      0     1589.5u      0   1589.505u {vddl}       1590u {vddl}
+  1590.005u      0     1590.5u      0   1590.505u {vddl}       1591u {vddl}
+  1591.005u      0       1810u      0   1810.005u {vddl}     1810.5u {vddl}
+  1810.505u      0       1811u      0   1811.005u {vddl}     1811.5u {vddl}
+  1811.505u      0       1812u      0   1812.005u {vddl}     1812.5u {vddl}
+  1812.505u      0       1813u      0   1813.005u {vddl}     1813.5u {vddl}
+  1813.505u      0       1814u      0   1814.005u {vddl}     1814.5u {vddl}
+  1814.505u      0       1815u      0   1815.005u {vddl}     1815.5u {vddl}
+  1815.505u      0       1816u      0   1816.005u {vddl}     1816.5u {vddl}
+  1816.505u      0       1817u      0   1817.005u {vddl}     1817.5u {vddl}
+  1817.505u      0       1818u      0   1818.005u {vddl}     1818.5u {vddl}
+  1818.505u      0       1819u      0   1819.005u {vddl}     1819.5u {vddl}
+  1819.505u      0       1820u      0   1820.005u {vddl}     1820.5u {vddl}
+  1820.505u      0       1821u      0   1821.005u {vddl}     1821.5u {vddl}
+  1821.505u      0       1822u      0   1822.005u {vddl}     1822.5u {vddl}
+  1822.505u      0       1823u      0   1823.005u {vddl}     1823.5u {vddl}
+  1823.505u      0       1824u      0   1824.005u {vddl}     1824.5u {vddl}
+  1824.505u      0       1825u      0   1825.005u {vddl}     1825.5u {vddl}
+  1825.505u      0       1826u      0   1826.005u {vddl}     1826.5u {vddl}
+  1826.505u      0       1827u      0   1827.005u {vddl}     1827.5u {vddl}
+  1827.505u      0       1828u      0   1828.005u {vddl}     1828.5u {vddl}
+  1828.505u      0       1829u      0   1829.005u {vddl}     1829.5u {vddl}
+  1829.505u      0       1830u      0   1830.005u {vddl}     1830.5u {vddl}
+  1830.505u      0       1831u      0   1831.005u {vddl}     1831.5u {vddl}
+  1831.505u      0       1832u      0   1832.005u {vddl}     1832.5u {vddl}
+  1832.505u      0       1833u      0   1833.005u {vddl}     1833.5u {vddl}
+  1833.505u      0       1834u      0   1834.005u {vddl}     1834.5u {vddl}
+  1834.505u      0       1835u      0   1835.005u {vddl}     1835.5u {vddl}
+  1835.505u      0       1836u      0   1836.005u {vddl}     1836.5u {vddl}
+  1836.505u      0       1837u      0   1837.005u {vddl}     1837.5u {vddl}
+  1837.505u      0       1838u      0   1838.005u {vddl}     1838.5u {vddl}
+  1838.505u      0       1865u      0   1865.005u {vddl}     1865.5u {vddl}
+  1865.505u      0       1866u      0   1866.005u {vddl}     1866.5u {vddl}
+  1866.505u      0       1867u      0   1867.005u {vddl}     1867.5u {vddl}
+  1867.505u      0       1868u      0   1868.005u {vddl}     1868.5u {vddl}
+  1868.505u      0       1869u      0   1869.005u {vddl}     1869.5u {vddl}
+  1869.505u      0       1870u      0   1870.005u {vddl}     1870.5u {vddl}
+  1870.505u      0       1871u      0   1871.005u {vddl}     1871.5u {vddl}
+  1871.505u      0       1872u      0   1872.005u {vddl}     1872.5u {vddl}
+  1872.505u      0       1873u      0   1873.005u {vddl}     1873.5u {vddl}
+  1873.505u      0       1874u      0   1874.005u {vddl}     1874.5u {vddl}
+  1874.505u      0       1875u      0   1875.005u {vddl}     1875.5u {vddl}
+  1875.505u      0       1876u      0   1876.005u {vddl}     1876.5u {vddl}
+  1876.505u      0       1877u      0   1877.005u {vddl}     1877.5u {vddl}
+  1877.505u      0       1878u      0   1878.005u {vddl}     1878.5u {vddl}
+  1878.505u      0       1879u      0   1879.005u {vddl}     1879.5u {vddl}
+  1879.505u      0       1880u      0   1880.005u {vddl}     1880.5u {vddl}
+  1880.505u      0       1881u      0   1881.005u {vddl}     1881.5u {vddl}
+  1881.505u      0       1882u      0   1882.005u {vddl}     1882.5u {vddl}
+  1882.505u      0       1883u      0   1883.005u {vddl}     1883.5u {vddl}
+  1883.505u      0       1884u      0   1884.005u {vddl}     1884.5u {vddl}
+  1884.505u      0       1885u      0   1885.005u {vddl}     1885.5u {vddl}
+  1885.505u      0       1886u      0   1886.005u {vddl}     1886.5u {vddl}
+  1886.505u      0       1887u      0   1887.005u {vddl}     1887.5u {vddl}
+  1887.505u      0       1888u      0   1888.005u {vddl}     1888.5u {vddl}
+  1888.505u      0       1889u      0   1889.005u {vddl}     1889.5u {vddl}
+  1889.505u      0       1890u      0   1890.005u {vddl}     1890.5u {vddl}
+  1890.505u      0       1891u      0   1891.005u {vddl}     1891.5u {vddl}
+  1891.505u      0       1892u      0   1892.005u {vddl}     1892.5u {vddl}
+  1892.505u      0       1893u      0   1893.005u {vddl}     1893.5u {vddl}
+  1893.505u      0     2112.5u      0   2112.505u {vddl}       2113u {vddl}
+  2113.005u      0     2113.5u      0   2113.505u {vddl}       2114u {vddl}
+  2114.005u      0     2114.5u      0   2114.505u {vddl}       2115u {vddl}
+  2115.005u      0     2115.5u      0   2115.505u {vddl}       2116u {vddl}
+  2116.005u      0     2116.5u      0   2116.505u {vddl}       2117u {vddl}
+  2117.005u      0     2117.5u      0   2117.505u {vddl}       2118u {vddl}
+  2118.005u      0     2118.5u      0   2118.505u {vddl}       2119u {vddl}
+  2119.005u      0     2119.5u      0   2119.505u {vddl}       2120u {vddl}
+  2120.005u      0     2120.5u      0   2120.505u {vddl}       2121u {vddl}
+  2121.005u      0     2121.5u      0   2121.505u {vddl}       2122u {vddl}
+  2122.005u      0     2122.5u      0   2122.505u {vddl}       2123u {vddl}
+  2123.005u      0     2123.5u      0   2123.505u {vddl}       2124u {vddl}
+  2124.005u      0     2124.5u      0   2124.505u {vddl}       2125u {vddl}
+  2125.005u      0     2125.5u      0   2125.505u {vddl}       2126u {vddl}
+  2126.005u      0     2126.5u      0   2126.505u {vddl}       2127u {vddl}
+  2127.005u      0     2127.5u      0   2127.505u {vddl}       2128u {vddl}
+  2128.005u      0     2128.5u      0   2128.505u {vddl}       2129u {vddl}
+  2129.005u      0     2129.5u      0   2129.505u {vddl}       2130u {vddl}
+  2130.005u      0     2130.5u      0   2130.505u {vddl}       2131u {vddl}
+  2131.005u      0     2131.5u      0   2131.505u {vddl}       2132u {vddl}
+  2132.005u      0     2132.5u      0   2132.505u {vddl}       2133u {vddl}
+  2133.005u      0     2133.5u      0   2133.505u {vddl}       2134u {vddl}
+  2134.005u      0     2134.5u      0   2134.505u {vddl}       2135u {vddl}
+  2135.005u      0     2135.5u      0   2135.505u {vddl}       2136u {vddl}
+  2136.005u      0     2136.5u      0   2136.505u {vddl}       2137u {vddl}
+  2137.005u      0     2137.5u      0   2137.505u {vddl}       2138u {vddl}
+  2138.005u      0     2138.5u      0   2138.505u {vddl}       2139u {vddl}
+  2139.005u      0     2139.5u      0   2139.505u {vddl}       2140u {vddl}
+  2140.005u      0     2140.5u      0   2140.505u {vddl}       2141u {vddl}
+  2141.005u      0     2163.5u      0   2163.505u {vddl}       2164u {vddl}
+  2164.005u      0     2164.5u      0   2164.505u {vddl}       2165u {vddl}
+  2165.005u      0     2165.5u      0   2165.505u {vddl}       2166u {vddl}
+  2166.005u      0     2166.5u      0   2166.505u {vddl}       2167u {vddl}
+  2167.005u      0     2167.5u      0   2167.505u {vddl}       2168u {vddl}
+  2168.005u      0     2168.5u      0   2168.505u {vddl}       2169u {vddl}
+  2169.005u      0     2169.5u      0   2169.505u {vddl}       2170u {vddl}
+  2170.005u      0     2170.5u      0   2170.505u {vddl}       2171u {vddl}
+  2171.005u      0     2171.5u      0   2171.505u {vddl}       2172u {vddl}
+  2172.005u      0     2172.5u      0   2172.505u {vddl}       2173u {vddl}
+  2173.005u      0     2173.5u      0   2173.505u {vddl}       2174u {vddl}
+  2174.005u      0     2174.5u      0   2174.505u {vddl}       2175u {vddl}
+  2175.005u      0     2175.5u      0   2175.505u {vddl}       2176u {vddl}
+  2176.005u      0     2176.5u      0   2176.505u {vddl}       2177u {vddl}
+  2177.005u      0     2177.5u      0   2177.505u {vddl}       2178u {vddl}
+  2178.005u      0     2178.5u      0   2178.505u {vddl}       2179u {vddl}
+  2179.005u      0     2179.5u      0   2179.505u {vddl}       2180u {vddl}
+  2180.005u      0     2180.5u      0   2180.505u {vddl}       2181u {vddl}
+  2181.005u      0     2181.5u      0   2181.505u {vddl}       2182u {vddl}
+  2182.005u      0     2182.5u      0   2182.505u {vddl}       2183u {vddl}
+  2183.005u      0     2183.5u      0   2183.505u {vddl}       2184u {vddl}
+  2184.005u      0     2184.5u      0   2184.505u {vddl}       2185u {vddl}
+  2185.005u      0     2185.5u      0   2185.505u {vddl}       2186u {vddl}
+  2186.005u      0     2186.5u      0   2186.505u {vddl}       2187u {vddl}
+  2187.005u      0     2187.5u      0   2187.505u {vddl}       2188u {vddl}
+  2188.005u      0     2188.5u      0   2188.505u {vddl}       2189u {vddl}
+  2189.005u      0     2189.5u      0   2189.505u {vddl}       2190u {vddl}
+  2190.005u      0     2190.5u      0   2190.505u {vddl}       2191u {vddl}
+  2191.005u      0     2191.5u      0   2191.505u {vddl}       2192u {vddl}
+  2192.005u      0
+ )

vtm_sdi  tm_sdi_drive  0  pwl(
+         0u      0      415.5u      0    415.505u {vddl}      416.5u {vddl}
+   416.505u      0      417.5u      0    417.505u {vddl}      419.5u {vddl}
+   419.505u      0      420.5u      0    420.505u {vddl}      421.5u {vddl}
+   421.505u      0      424.5u      0    424.505u {vddl}      428.5u {vddl}
+   428.505u      0      432.5u      0    432.505u {vddl}      433.5u {vddl}
+   433.505u      0      439.5u      0    439.505u {vddl}      443.5u {vddl}
+   443.505u      0       1463u      0   1463.005u {vddl}       1464u {vddl}
+  1464.005u      0       1465u      0   1465.005u {vddl}       1467u {vddl}
+  1467.005u      0       1468u      0   1468.005u {vddl}       1469u {vddl}
+  1469.005u      0       1472u      0   1472.005u {vddl}       1476u {vddl}
+  1476.005u      0       1487u      0   1487.005u {vddl}       1491u {vddl}
+  1491.005u      0       1563u      0   1563.005u {vddl}       1564u {vddl}
+  1564.005u      0       1565u      0   1565.005u {vddl}       1567u {vddl}
+  1567.005u      0       1568u      0   1568.005u {vddl}       1569u {vddl}
+  1569.005u      0       1572u      0   1572.005u {vddl}       1576u {vddl}
+  1576.005u      0       1581u      0   1581.005u {vddl}       1582u {vddl}
+  1582.005u      0       1587u      0   1587.005u {vddl}       1591u {vddl}
+  1591.005u      0     1810.5u      0   1810.505u {vddl}     1811.5u {vddl}
+  1811.505u      0     1812.5u      0   1812.505u {vddl}     1814.5u {vddl}
+  1814.505u      0     1815.5u      0   1815.505u {vddl}     1816.5u {vddl}
+  1816.505u      0     1819.5u      0   1819.505u {vddl}     1823.5u {vddl}
+  1823.505u      0     1834.5u      0   1834.505u {vddl}     1838.5u {vddl}
+  1838.505u      0     1865.5u      0   1865.505u {vddl}     1866.5u {vddl}
+  1866.505u      0     1867.5u      0   1867.505u {vddl}     1869.5u {vddl}
+  1869.505u      0     1870.5u      0   1870.505u {vddl}     1871.5u {vddl}
+  1871.505u      0     1874.5u      0   1874.505u {vddl}     1878.5u {vddl}
+  1878.505u      0     1882.5u      0   1882.505u {vddl}     1883.5u {vddl}
+  1883.505u      0     1889.5u      0   1889.505u {vddl}     1893.5u {vddl}
+  1893.505u      0       2113u      0   2113.005u {vddl}       2114u {vddl}
+  2114.005u      0       2115u      0   2115.005u {vddl}       2117u {vddl}
+  2117.005u      0       2118u      0   2118.005u {vddl}       2119u {vddl}
+  2119.005u      0       2122u      0   2122.005u {vddl}       2126u {vddl}
+  2126.005u      0       2137u      0   2137.005u {vddl}       2141u {vddl}
+  2141.005u      0       2164u      0   2164.005u {vddl}       2165u {vddl}
+  2165.005u      0       2166u      0   2166.005u {vddl}       2168u {vddl}
+  2168.005u      0       2169u      0   2169.005u {vddl}       2170u {vddl}
+  2170.005u      0       2173u      0   2173.005u {vddl}       2177u {vddl}
+  2177.005u      0       2181u      0   2181.005u {vddl}       2183u {vddl}
+  2183.005u      0       2188u      0   2188.005u {vddl}       2192u {vddl}
+  2192.005u      0
+ )

vtm_rst_n  tm_rst_n_drive  0  pwl(
+         0u      0         60u      0     60.005u {vddl}     2310.5u {vddl}
+  2310.505u      0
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
+   410.005u      0       1840u      0   1840.005u      1       1860u      1
+  1860.005u      0
+ )

vrelay_force  relay_force  0  pwl(
+         0u      0     1537.5u      0   1537.505u      1     1557.5u      1
+  1557.505u      0     2187.5u      0   2187.505u      1     2320.5u      1
+  2320.505u      0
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
