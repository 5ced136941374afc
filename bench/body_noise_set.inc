* body_noise_set.inc  written by bench/make_body_noise.py, do not edit
* from build/extracted/pufref_core.spice, build/extracted/pufref_startup.spice, build/extracted/pufref_cbias.spice, build/extracted/pufref_buffer.spice, build/extracted/pufref_sinks.spice
* kit body: rs (l - 0.0592) / (w - 0.056 + 2 polycd), TC about 27 C
let body_tc = 1 + xhigh_tc1 * ($temp - 27) + 2.7e-6 * ($temp - 27)^2
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody0 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody1 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody2 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody3 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody4 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody5 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody6 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody7 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody8 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody9 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody10 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody11 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody12 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody13 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody14 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody15 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody16 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody17 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody18 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody19 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody20 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody21 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody22 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody23 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody24 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody25 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody26 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody27 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody28 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody29 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody30 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody31 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody32 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody33 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody34 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody35 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody36 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody37 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody38 = $&body_ohm
let body_ohm = body_rs * 14.9408 / (0.6340 + 2 * body_polycd) * body_tc
alter rbody39 = $&body_ohm
