* body_noise.inc  written by bench/make_body_noise.py, do not edit
* from build/extracted/pufref_core.spice, build/extracted/pufref_startup.spice, build/extracted/pufref_cbias.spice, build/extracted/pufref_buffer.spice, build/extracted/pufref_sinks.spice
fbody0  xdut.xreference.xcore.x2.x0.t1  xdut.xreference.xcore.x2.x0.t2  vbody0  1
vbody0  nbody0  0  0
rbody0  nbody0  0  1meg
fbody1  xdut.xreference.xcore.x4.x0.t1  xdut.xreference.xcore.x4.x0.t2  vbody1  1
vbody1  nbody1  0  0
rbody1  nbody1  0  1meg
fbody2  xdut.xreference.xcore.x6.x0.t1  xdut.xreference.xcore.x6.x0.t2  vbody2  1
vbody2  nbody2  0  0
rbody2  nbody2  0  1meg
fbody3  xdut.xreference.xcore.x9.x0.t1  xdut.xreference.xcore.x9.x0.t2  vbody3  1
vbody3  nbody3  0  0
rbody3  nbody3  0  1meg
fbody4  xdut.xreference.xcore.x25.x0.t1  xdut.xreference.xcore.x25.x0.t2  vbody4  1
vbody4  nbody4  0  0
rbody4  nbody4  0  1meg
fbody5  xdut.xreference.xcore.x26.x0.t1  xdut.xreference.xcore.x26.x0.t2  vbody5  1
vbody5  nbody5  0  0
rbody5  nbody5  0  1meg
fbody6  xdut.xreference.xcore.x31.x0.t1  xdut.xreference.xcore.x31.x0.t2  vbody6  1
vbody6  nbody6  0  0
rbody6  nbody6  0  1meg
fbody7  xdut.xreference.xcore.x34.x0.t1  xdut.xreference.xcore.x34.x0.t2  vbody7  1
vbody7  nbody7  0  0
rbody7  nbody7  0  1meg
fbody8  xdut.xreference.xcore.x35.x0.t1  xdut.xreference.xcore.x35.x0.t2  vbody8  1
vbody8  nbody8  0  0
rbody8  nbody8  0  1meg
fbody9  xdut.xreference.xcore.x41.x0.t1  xdut.xreference.xcore.x41.x0.t2  vbody9  1
vbody9  nbody9  0  0
rbody9  nbody9  0  1meg
fbody10  xdut.xreference.xcore.x42.x0.t1  xdut.xreference.xcore.x42.x0.t2  vbody10  1
vbody10  nbody10  0  0
rbody10  nbody10  0  1meg
fbody11  xdut.xreference.xcore.x43.x0.t1  xdut.xreference.xcore.x43.x0.t2  vbody11  1
vbody11  nbody11  0  0
rbody11  nbody11  0  1meg
fbody12  xdut.xreference.xcore.x44.x0.t1  xdut.xreference.xcore.x44.x0.t2  vbody12  1
vbody12  nbody12  0  0
rbody12  nbody12  0  1meg
fbody13  xdut.xreference.xcore.x48.x0.t1  xdut.xreference.xcore.x48.x0.t2  vbody13  1
vbody13  nbody13  0  0
rbody13  nbody13  0  1meg
fbody14  xdut.xreference.xcore.x49.x0.t1  xdut.xreference.xcore.x49.x0.t2  vbody14  1
vbody14  nbody14  0  0
rbody14  nbody14  0  1meg
fbody15  xdut.xreference.xcore.x50.x0.t1  xdut.xreference.xcore.x50.x0.t2  vbody15  1
vbody15  nbody15  0  0
rbody15  nbody15  0  1meg
fbody16  xdut.xreference.xcore.x56.x0.t1  xdut.xreference.xcore.x56.x0.t2  vbody16  1
vbody16  nbody16  0  0
rbody16  nbody16  0  1meg
fbody17  xdut.xreference.xcore.x57.x0.t1  xdut.xreference.xcore.x57.x0.t2  vbody17  1
vbody17  nbody17  0  0
rbody17  nbody17  0  1meg
fbody18  xdut.xreference.xcore.x58.x0.t1  xdut.xreference.xcore.x58.x0.t2  vbody18  1
vbody18  nbody18  0  0
rbody18  nbody18  0  1meg
fbody19  xdut.xreference.xcore.x64.x0.t1  xdut.xreference.xcore.x64.x0.t2  vbody19  1
vbody19  nbody19  0  0
rbody19  nbody19  0  1meg
fbody20  xdut.xreference.xcore.x65.x0.t1  xdut.xreference.xcore.x65.x0.t2  vbody20  1
vbody20  nbody20  0  0
rbody20  nbody20  0  1meg
fbody21  xdut.xreference.xcore.x74.x0.t1  xdut.xreference.xcore.x74.x0.t2  vbody21  1
vbody21  nbody21  0  0
rbody21  nbody21  0  1meg
fbody22  xdut.xreference.xcore.x79.x0.t1  xdut.xreference.xcore.x79.x0.t2  vbody22  1
vbody22  nbody22  0  0
rbody22  nbody22  0  1meg
fbody23  xdut.xreference.xcore.x80.x0.t1  xdut.xreference.xcore.x80.x0.t2  vbody23  1
vbody23  nbody23  0  0
rbody23  nbody23  0  1meg
fbody24  xdut.xreference.xcore.x84.x0.t1  xdut.xreference.xcore.x84.x0.t2  vbody24  1
vbody24  nbody24  0  0
rbody24  nbody24  0  1meg
fbody25  xdut.xreference.xcore.x86.x0.t1  xdut.xreference.xcore.x86.x0.t2  vbody25  1
vbody25  nbody25  0  0
rbody25  nbody25  0  1meg
fbody26  xdut.xreference.xcore.x97.x0.t1  xdut.xreference.xcore.x97.x0.t2  vbody26  1
vbody26  nbody26  0  0
rbody26  nbody26  0  1meg
fbody27  xdut.xreference.xcore.x99.x0.t1  xdut.xreference.xcore.x99.x0.t2  vbody27  1
vbody27  nbody27  0  0
rbody27  nbody27  0  1meg
fbody28  xdut.xreference.xcore.x100.x0.t1  xdut.xreference.xcore.x100.x0.t2  vbody28  1
vbody28  nbody28  0  0
rbody28  nbody28  0  1meg
fbody29  xdut.xreference.xcore.x104.x0.t1  xdut.xreference.xcore.x104.x0.t2  vbody29  1
vbody29  nbody29  0  0
rbody29  nbody29  0  1meg
fbody30  xdut.xreference.xcore.x105.x0.t1  xdut.xreference.xcore.x105.x0.t2  vbody30  1
vbody30  nbody30  0  0
rbody30  nbody30  0  1meg
fbody31  xdut.xreference.xcore.x106.x0.t1  xdut.xreference.xcore.x106.x0.t2  vbody31  1
vbody31  nbody31  0  0
rbody31  nbody31  0  1meg
fbody32  xdut.xreference.xcore.x110.x0.t1  xdut.xreference.xcore.x110.x0.t2  vbody32  1
vbody32  nbody32  0  0
rbody32  nbody32  0  1meg
fbody33  xdut.xreference.xcore.x114.x0.t1  xdut.xreference.xcore.x114.x0.t2  vbody33  1
vbody33  nbody33  0  0
rbody33  nbody33  0  1meg
fbody34  xdut.xreference.xbuffer.x7.x0.t1  xdut.xreference.xbuffer.x7.x0.t2  vbody34  1
vbody34  nbody34  0  0
rbody34  nbody34  0  1meg
fbody35  xdut.xreference.xbuffer.x11.x0.t1  xdut.xreference.xbuffer.x11.x0.t2  vbody35  1
vbody35  nbody35  0  0
rbody35  nbody35  0  1meg
fbody36  xdut.xreference.xbuffer.x39.x0.t1  xdut.xreference.xbuffer.x39.x0.t2  vbody36  1
vbody36  nbody36  0  0
rbody36  nbody36  0  1meg
fbody37  xdut.xreference.xbuffer.x43.x0.t1  xdut.xreference.xbuffer.x43.x0.t2  vbody37  1
vbody37  nbody37  0  0
rbody37  nbody37  0  1meg
fbody38  xdut.xreference.xbuffer.x46.x0.t1  xdut.xreference.xbuffer.x46.x0.t2  vbody38  1
vbody38  nbody38  0  0
rbody38  nbody38  0  1meg
fbody39  xdut.xreference.xbuffer.x52.x0.t1  xdut.xreference.xbuffer.x52.x0.t2  vbody39  1
vbody39  nbody39  0  0
rbody39  nbody39  0  1meg
