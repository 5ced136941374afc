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
.param t_frame_vbe         = 1512u
.param t_read_normal1      = 1537.5u
.param t_decode_vbe        = 1537.5u
.param t_sel_vbe           = 1539.5u
.param t_read_vbe          = 1739.5u
.param t_frame_normal2     = 1759.5u
.param t_decode_normal2    = 1785u
.param t_sel_normal2       = 1787u
.param t_relay_on_b        = 1790u
.param t_relay_off_b       = 1810u
.param t_frame_vref_short  = 1814.5u
.param t_read_normal2      = 1840u
.param t_decode_vref_short = 1840u
.param t_sel_vref_short    = 1842u
.param t_read_vref_short   = 2042u
.param t_frame_normal3     = 2062u
.param t_decode_normal3    = 2087.5u
.param t_sel_normal3       = 2089.5u
.param t_frame_iref        = 2113u
.param t_force_on          = 2137.5u
.param t_read_normal3      = 2138.5u
.param t_decode_iref       = 2138.5u
.param t_sel_iref          = 2140.5u
.param t_read_iref         = 2240.5u
.param t_rst0              = 2260.5u
.param t_force_off         = 2270.5u
.param t_read_reset        = 2440.5u
.param t_stop              = 2450.5u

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
+  1491.005u      0     1512.5u      0   1512.505u {vddl}       1513u {vddl}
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
+  1539.005u      0     1539.5u      0   1539.505u {vddl}       1540u {vddl}
+  1540.005u      0     1540.5u      0   1540.505u {vddl}       1541u {vddl}
+  1541.005u      0       1760u      0   1760.005u {vddl}     1760.5u {vddl}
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
+  1784.505u      0       1785u      0   1785.005u {vddl}     1785.5u {vddl}
+  1785.505u      0       1786u      0   1786.005u {vddl}     1786.5u {vddl}
+  1786.505u      0       1787u      0   1787.005u {vddl}     1787.5u {vddl}
+  1787.505u      0       1788u      0   1788.005u {vddl}     1788.5u {vddl}
+  1788.505u      0       1815u      0   1815.005u {vddl}     1815.5u {vddl}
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
+  1838.505u      0       1839u      0   1839.005u {vddl}     1839.5u {vddl}
+  1839.505u      0       1840u      0   1840.005u {vddl}     1840.5u {vddl}
+  1840.505u      0       1841u      0   1841.005u {vddl}     1841.5u {vddl}
+  1841.505u      0       1842u      0   1842.005u {vddl}     1842.5u {vddl}
+  1842.505u      0       1843u      0   1843.005u {vddl}     1843.5u {vddl}
+  1843.505u      0     2062.5u      0   2062.505u {vddl}       2063u {vddl}
+  2063.005u      0     2063.5u      0   2063.505u {vddl}       2064u {vddl}
+  2064.005u      0     2064.5u      0   2064.505u {vddl}       2065u {vddl}
+  2065.005u      0     2065.5u      0   2065.505u {vddl}       2066u {vddl}
+  2066.005u      0     2066.5u      0   2066.505u {vddl}       2067u {vddl}
+  2067.005u      0     2067.5u      0   2067.505u {vddl}       2068u {vddl}
+  2068.005u      0     2068.5u      0   2068.505u {vddl}       2069u {vddl}
+  2069.005u      0     2069.5u      0   2069.505u {vddl}       2070u {vddl}
+  2070.005u      0     2070.5u      0   2070.505u {vddl}       2071u {vddl}
+  2071.005u      0     2071.5u      0   2071.505u {vddl}       2072u {vddl}
+  2072.005u      0     2072.5u      0   2072.505u {vddl}       2073u {vddl}
+  2073.005u      0     2073.5u      0   2073.505u {vddl}       2074u {vddl}
+  2074.005u      0     2074.5u      0   2074.505u {vddl}       2075u {vddl}
+  2075.005u      0     2075.5u      0   2075.505u {vddl}       2076u {vddl}
+  2076.005u      0     2076.5u      0   2076.505u {vddl}       2077u {vddl}
+  2077.005u      0     2077.5u      0   2077.505u {vddl}       2078u {vddl}
+  2078.005u      0     2078.5u      0   2078.505u {vddl}       2079u {vddl}
+  2079.005u      0     2079.5u      0   2079.505u {vddl}       2080u {vddl}
+  2080.005u      0     2080.5u      0   2080.505u {vddl}       2081u {vddl}
+  2081.005u      0     2081.5u      0   2081.505u {vddl}       2082u {vddl}
+  2082.005u      0     2082.5u      0   2082.505u {vddl}       2083u {vddl}
+  2083.005u      0     2083.5u      0   2083.505u {vddl}       2084u {vddl}
+  2084.005u      0     2084.5u      0   2084.505u {vddl}       2085u {vddl}
+  2085.005u      0     2085.5u      0   2085.505u {vddl}       2086u {vddl}
+  2086.005u      0     2086.5u      0   2086.505u {vddl}       2087u {vddl}
+  2087.005u      0     2087.5u      0   2087.505u {vddl}       2088u {vddl}
+  2088.005u      0     2088.5u      0   2088.505u {vddl}       2089u {vddl}
+  2089.005u      0     2089.5u      0   2089.505u {vddl}       2090u {vddl}
+  2090.005u      0     2090.5u      0   2090.505u {vddl}       2091u {vddl}
+  2091.005u      0     2113.5u      0   2113.505u {vddl}       2114u {vddl}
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
+  2141.005u      0     2141.5u      0   2141.505u {vddl}       2142u {vddl}
+  2142.005u      0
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
+  1491.005u      0       1513u      0   1513.005u {vddl}       1514u {vddl}
+  1514.005u      0       1515u      0   1515.005u {vddl}       1517u {vddl}
+  1517.005u      0       1518u      0   1518.005u {vddl}       1519u {vddl}
+  1519.005u      0       1522u      0   1522.005u {vddl}       1526u {vddl}
+  1526.005u      0       1531u      0   1531.005u {vddl}       1532u {vddl}
+  1532.005u      0       1537u      0   1537.005u {vddl}       1541u {vddl}
+  1541.005u      0     1760.5u      0   1760.505u {vddl}     1761.5u {vddl}
+  1761.505u      0     1762.5u      0   1762.505u {vddl}     1764.5u {vddl}
+  1764.505u      0     1765.5u      0   1765.505u {vddl}     1766.5u {vddl}
+  1766.505u      0     1769.5u      0   1769.505u {vddl}     1773.5u {vddl}
+  1773.505u      0     1784.5u      0   1784.505u {vddl}     1788.5u {vddl}
+  1788.505u      0     1815.5u      0   1815.505u {vddl}     1816.5u {vddl}
+  1816.505u      0     1817.5u      0   1817.505u {vddl}     1819.5u {vddl}
+  1819.505u      0     1820.5u      0   1820.505u {vddl}     1821.5u {vddl}
+  1821.505u      0     1824.5u      0   1824.505u {vddl}     1828.5u {vddl}
+  1828.505u      0     1832.5u      0   1832.505u {vddl}     1833.5u {vddl}
+  1833.505u      0     1839.5u      0   1839.505u {vddl}     1843.5u {vddl}
+  1843.505u      0       2063u      0   2063.005u {vddl}       2064u {vddl}
+  2064.005u      0       2065u      0   2065.005u {vddl}       2067u {vddl}
+  2067.005u      0       2068u      0   2068.005u {vddl}       2069u {vddl}
+  2069.005u      0       2072u      0   2072.005u {vddl}       2076u {vddl}
+  2076.005u      0       2087u      0   2087.005u {vddl}       2091u {vddl}
+  2091.005u      0       2114u      0   2114.005u {vddl}       2115u {vddl}
+  2115.005u      0       2116u      0   2116.005u {vddl}       2118u {vddl}
+  2118.005u      0       2119u      0   2119.005u {vddl}       2120u {vddl}
+  2120.005u      0       2123u      0   2123.005u {vddl}       2127u {vddl}
+  2127.005u      0       2131u      0   2131.005u {vddl}       2133u {vddl}
+  2133.005u      0       2138u      0   2138.005u {vddl}       2142u {vddl}
+  2142.005u      0
+ )

vtm_rst_n  tm_rst_n_drive  0  pwl(
+         0u      0         60u      0     60.005u {vddl}     2260.5u {vddl}
+  2260.505u      0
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
+   410.005u      0       1790u      0   1790.005u      1       1810u      1
+  1810.005u      0
+ )

vrelay_force  relay_force  0  pwl(
+         0u      0     2137.5u      0   2137.505u      1     2270.5u      1
+  2270.505u      0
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
