=========================================
Pufref 1.2 V reference with PTAT sinks
=========================================

1 Description
=============

Pufref is a bandgap reference for always-on sensor interfaces on SKY130. A
self-biased delta-VBE cell with pnp devices at 1:8 area and a 3:1 PMOS mirror
sets the PTAT current I0 = VT ln 24 / R1, about 0.25 uA at 27 C. A copy of
2 I0 through R2 into a diode-connected pnp gives VREF_RAW = VBE + (2 R2/R1)
VT ln 24, and a two-stage Miller buffer drives it onto the vref pin. Four
cascoded sinks deliver 4 I0 each. A serial test mode routes VBE, VREF_RAW or
a replica of I0 to the test pin. A real-number SystemVerilog model stands in
for the block in chip-level simulations.

The six analog leaves (core and output branch, start-up, cascode bias,
buffer, sinks and test multiplexer) are drawn in Magic and extracted. Every
figure marked "extracted" comes from a simulation in which these six leaves
are extracted layouts. The nets between leaves carry estimated wire loads
until the reference assembly is drawn, and the select buffers in front of
the test multiplexer are the kit's transistor netlists. Figures marked
"five leaves" come from earlier runs in which the test multiplexer was its
schematic and the start-up was the earlier design of section 4.1, and
figures marked "extracted core" from runs in which only pufref_core was
extracted. Figures
marked "model" come from the real-number model. The runs are named in
section 9. The corners are tt (3.3 V, 27 C), ss_cold (ss, high resistance
and capacitance, 3.0 V, -40 C) and ff_hot (ff, low resistance and
capacitance, 3.6 V, 125 C).

2 Pins
======

The pins of the block are listed in the table below.

==============  =========  ====================  ==========================================
Pin             Direction  Range                 Function
==============  =========  ====================  ==========================================
vdda            supply     3.0 to 3.6 V          analog supply
vddl            supply     0, or 1.62 to 1.98 V  supply of the controller and select inputs
vss             ground     0 V                   ground and substrate tie
vref            output     1.2 V                 buffered reference, 1 to 21 pF load
ibias0..3       output     0.5 to 2.5 V          PTAT current sinks, 1 uA at 27 C
test            analog     0 to vdda             test pin, open in normal mode
sel_vbe         input      vddl                  routes VBE to test
sel_vref        input      vddl                  routes VREF_RAW to test
sel_iref        input      vddl                  routes the replica of I0 to test
==============  =========  ====================  ==========================================

The selects are driven by the test-mode controller pufref_tmctl of section
5, which runs from vddl and takes tm_sck, tm_sdi and tm_rst_n from the
tester.

3 Electrical characteristics
============================

3.1 Main figures
----------------

The characteristics below are the results of run S4 with the six leaves
extracted. The typical value is at tt, and the minimum and maximum are taken
over the three corners unless the condition names one corner. signoff's own
table marks these rows "met on the schematic", because the kit's select
buffers are simulated from its transistor netlist and have no layout here.

===============================  =======  =======  =======  ======  ==================================
Parameter                        Min      Typ      Max      Unit    Condition
===============================  =======  =======  =======  ======  ==================================
VREF                             1205.7   1208.9   1208.9   mV      lowest at ff_hot
Temperature coefficient                   12.0     50       ppm/C   box method, -40 to 125 C, tt
TC over mismatch                          15.4     23.8     ppm/C   five leaves, 30 seeds, tt, run T1
VREF sigma                                6.56     12       mV      300 fixed seeds, tt, run M5
Supply current                            4.12     8        uA      tt, bias outputs excluded
PSRR at 1 kHz                    46.2     48.9     51.3     dB      10 pF on vref
Supply gain at DC                         2.38     2.61     mV/V    3.0 to 3.6 V, settled
Output resistance at DC          128      145      165      ohm     vref, 1 Hz
Load sourced from vref           0.65     1.0      1.9      uA      VREF within 1 mV
Load sunk into vref              40       80       135      uA      VREF within 1 mV
Start-up to 1 %                  54.6     56.5     58.2     us      10 us supply ramp
Start-up overshoot                        0.16     0.16     mV      10 us supply ramp
Dead-start overshoot                      52.9     67.7     mV      from the dead state of section 4.1
Buffer phase margin              69.0     74.4     80.1     deg     10 pF on vref
Bias sink current                0.573    1.007    1.972    uA      pin at 1.5 V
Bias sink change                          0.49     0.82     %       pin 0.5 to 2.5 V
VBE readback error                        0.28     0.36     mV      1 Gohm and 50 pF tester
VREF_RAW readback error                   1.40     1.90     mV      1 Gohm and 50 pF tester
Replica readback error                    0.39     0.68     %       pin forced to 1.0 V
VREF shift in test mode                   1.37     1.87     mV      stretch limit 0.5 mV, unmet
VREF excursion on a mode change                    0.47     %       tester rules of section 4.3
===============================  =======  =======  =======  ======  ==================================

The TC over mismatch comes from ``make tc-spread`` (run T1, five leaves)
and the load limits from the load bench (run L1, five leaves, section 3.3).
The output resistance is the psrr bench's figure in run S4. The VREF_RAW node has an
output resistance of 1.16 Mohm at tt and 1.57 Mohm at ss_cold, so the 1 Gohm
tester moves it by 1 to 2 mV. The buffered VREF follows it, which is why the
shift in test mode misses its 0.5 mV stretch limit. Three attempts to meet
that limit are recorded in ``doc/failures.rst``, section 9. None fits the
current budgets.

3.2 Supply current by block
---------------------------

The vdda current of each leaf is the sum of the currents of its devices on
vdda, read by the top bench in normal mode after start-up (run S4). The
plan's budgets at 27 C and tt are given beside them in the table below.
Every branch is PTAT, so the currents scale with the corner.

===================  ======  ======  =======  ======  ==============================
Block                Budget  tt      ss_cold  ff_hot  Note
===================  ======  ======  =======  ======  ==============================
Core and output      1.50    1.509   0.859    2.956   4 I0 in the core, 2 I0 out
Start-up             0.05    0.047   0.027    0.072   sense copy and pull-up
Cascode bias         0.75    0.763   0.461    1.432   I0 copy for the sinks' diode
Buffer               1.50    1.530   0.991    2.722   2 % over its budget
Test multiplexer     0.30    0.268   0.152    0.526   replica of I0 and local bias
Total                4.10    4.119   2.490    7.709   uA
===================  ======  ======  =======  ======  ==============================

The buffer draws 2 % over its 1.5 uA budget at tt, because its tail and
load units are short stacks whose ratio to the core unit is not exact. Over
the crossings of section 3.6 the largest supply current is 7.67 uA, at ff,
3.0 V and 125 C with low passives (run X3, five leaves). At ff_hot, a
sign-off corner, it is 7.71 uA. The specification's 8 uA holds at typical.

3.3 Output and load
-------------------

The buffer's closed-loop output resistance at 1 Hz is 145 ohm at tt, 165 ohm
at ss_cold and 128 ohm at ff_hot (psrr bench, run S4). Its phase margin
stays at 55 degrees or more at every corner for a load from 1 pF to 21 pF
on vref. The binding corner is ff_hot, which reads 55.5 degrees at 21 pF
and 54.6 degrees at 22 pF. The phase margin against the load is listed in
the table below (run P2, five leaves).

========  =====  =====  =====  =====  =====  =====  =====  =====  =====
Corner    1 pF   5 pF   10 pF  15 pF  21 pF  22 pF  27 pF  33 pF  47 pF
========  =====  =====  =====  =====  =====  =====  =====  =====  =====
tt        89.8   82.5   74.4   67.5   61.0   60.0   55.9   51.8   44.8
ss_cold   94.4   87.8   80.1   73.4   66.9   65.9   61.7   57.4   50.1
ff_hot    85.7   77.7   69.0   62.0   55.5   54.6   50.5   46.6   40.1
========  =====  =====  =====  =====  =====  =====  =====  =====  =====

The output stage sinks through ten NMOS units driven by the second stage,
but sources only what its five PTAT source units carry, about five times
I0, which is least at ss_cold. A DC load on vref must stay within the
limits in the table below, which hold VREF within 1 mV of its unloaded
value (load bench, run L1, five leaves). Each load is held for 60 us in one transient
from the settled state, in steps of 50 nA when sourcing and 5 uA when
sinking. Beyond the source limit VREF falls away.

========  ==============  ==============  ============================
Corner    Sourced, 1 mV   Sunk, 1 mV      VREF change at 1 mA sunk
========  ==============  ==============  ============================
tt        1.00 uA         80 uA           +3.26 mV
ss_cold   0.65 uA         135 uA          +2.55 mV
ff_hot    1.90 uA         40 uA           +5.19 mV
========  ==============  ==============  ============================

A resistive divider or a leaky net on vref must draw less than 0.65 uA.
The output stage is kept as drawn, so more sourced current, which would
cost supply current in the source units, is not offered.

3.4 Noise
---------

The output noise at the vref pin was taken by ``.noise`` with five leaves
extracted (the test multiplexer, which holds no resistor, on its schematic), at a DC operating point held to the settled supply ramp. The
kit's res_xhigh_po body is a B source with no noise of its own, so the bench
adds a noise current of 4kT/R across each body of the core and of the
buffer's Rz. The figures are listed in the table below (run N3).

========  ==================  ====================  ======================
Corner    Spot at 1 kHz       0.1 to 10 Hz          10 Hz to 100 kHz
========  ==================  ====================  ======================
tt        1745 nV/rtHz        101.2 uV rms          204.1 uV rms
ss_cold   1957 nV/rtHz        116.8 uV rms          212.8 uV rms
ff_hot    1512 nV/rtHz        84.2 uV rms           190.9 uV rms
========  ==================  ====================  ======================

Each of Rz's four bodies adds 4.24 uV rms from 10 Hz to 100 kHz at tt, and
its two dummies none, as read from the bench's per-device noise summaries
in a scratch copy (run N3R).

3.5 Mismatch over 300 seeds
---------------------------

``make mismatch-300`` runs the mismatch bench at tt with 300 fixed seeds,
ten times the 30 that CI runs, each a ramp transient from zero. The results
with the six leaves extracted (run M5), with five leaves extracted (run M3)
and with only the core extracted (run M2) are listed in the table below.

=======================  ====================  ====================  ====================
Quantity                 M5, extracted         M3, five leaves       M2, extracted core
=======================  ====================  ====================  ====================
Samples                  300                   300                   300
Voided or failed         0                     0                     0
Mean VREF                1208.45 mV            1209.47 mV            1209.40 mV
Sigma of VREF            6.56 mV               6.58 mV               6.49 mV
Lowest and highest VREF  1191.15, 1228.35 mV   1187.12, 1227.15 mV   1193.30, 1228.46 mV
=======================  ====================  ====================  ====================

The sigma meets the specification's 12 mV. CI's 30 seeds are the first 30
of these 300, and they read 6.75 mV in run S4. The other nine sets of 30 in
run M5 read from 5.67 to 7.01 mV, so a 30-seed sigma spreads by about 1 mV
either way about the 300-seed figure. The seeds draw the devices in netlist
order, so a leaf that gains or loses devices gives every later device other
draws. The first 30 seeds read 8.87 mV with the earlier start-up (run M4,
the same 300 seeds with six leaves extracted before the start-up changed,
6.58 mV over 300).

3.6 Crossings
-------------

The shortest bench of each block was run once at ten crossings of process,
supply, temperature and passives outside the three sign-off corners, the
skewed sf and fs corners among them (run X3, five leaves, before the
start-up of section 4.1 and the drawn test multiplexer; not run again). Every
row holds at every crossing except the stretch row on the test-mode shift,
which reads 0.93 to 1.87 mV as at the sign-off corners. The slowest
start-up is 60.9 us at ss, 3.0 V and -40 C with high passives, and the
slowest dead start 39.0 us at the same crossing. The lowest Early voltage
of the R1-side NMOS is 65.3 V at sf, 3.0 V and -40 C, the lowest phase
margin 68.5 degrees at fs, 3.6 V and 125 C, and the lowest PSRR 45.9 dB at
sf.
``doc/crossings.rst`` gives every figure.

4 Operation
===========

4.1 Start-up
------------

The zero-current state of the core is a valid solution. The start-up copies
the core current through its own vpc cascode into a sense diode, and while
no current arrives its injectors, copies of the kick diode, pull vpg, vpc
and vnc down. The kick is set by a weak pull-up whose gate is on vnc, so it
is strong only while the core is off, and the release, sixteen copies of
the sense diode, takes the kick away once the sense reads a sixteenth of the
pull-up's current. Five injectors on vpg and four on vpc pull no further
than it takes to open the core's mirror and cascodes, and the core's own
loop finishes the pull, so vpg passes its settled value by 20 mV at most.
The injector on vnc holds vnc low until the release, because a ramp couples
vnc up through the pull-up's gates. Once the core runs, the start-up draws
47 nA at tt.

The time to 1 % of the final value and the overshoot above it are listed in
the table below (run S4, extracted). The dead start begins with the supplies
up, vpg and vpc at vdda, vng and the start-up's kick node at 0 V, and every
other node at the operating point that these hold. Both overshoots are held
to 120 mV by project rows.

========  ================  ================  ================  ================
Corner    Ramp, time to 1 %  Ramp overshoot   Dead, time to 1 %  Dead overshoot
========  ================  ================  ================  ================
tt        56.5 us           0.16 mV           25.3 us           52.9 mV
ss_cold   58.2 us           0.12 mV           32.7 us           67.7 mV
ff_hot    54.6 us           0.00 mV           37.0 us           0.00 mV
========  ================  ================  ================  ================

The peaks are marked on the start-up curves of section 7. What remains of
the dead-start overshoot is the buffer recovering from its slew. At ff,
3.6 V and -40 C, which is no sign-off corner, the pull is about three times
stronger against the core's current, and a scratch run with the test
multiplexer on its schematic read 256.6 mV from a dead start and 57.7 mV on
the ramp, against 483.6 mV and 106.9 mV before the change (run U1). Loads
on vref must therefore stand 1.47 V during start-up. The earlier start-up
reached 36.1 us on the ramp at tt, and from a dead start overshot by
280.7 mV at tt and 167.3 mV at ss_cold (run S3, five leaves).

4.2 Bias outputs
----------------

Each sink is four units of the sinks' reference diode, which carries a
copy of I0 from the cascode bias, with an NMOS cascode biased from vnc. The current is PTAT, 0.57 times the
27 C value at ss_cold and 1.96 times at ff_hot.

4.3 Test mode
-------------

The controller of section 5 decodes a frame from the tester and raises one
select. Every select drops on the decoding edge and the new one rises two
tm_sck edges later.

One always-on replica of I0, cascoded like the core, serves both the VBE and
the current channel. Outside current mode it is steered through a switch
into a pnp like Q3, whose emitter the VBE channel reads. That pnp carries
I0, half of Q3's current, so the VBE reading lies (kT/q) ln 2 below Q3's
VBE, 17.9 mV at 27 C, and the tester adds that term at the die temperature.
In current mode the replica is steered to the pin, and the reading is I0
itself. No replica is switched on or off, so no device on vpg or vpc forms
or loses its channel on a mode change. The VREF_RAW gate is driven by
current-starved inverters, which open it slowly and close it in 9.6 to
20.6 us (run S4), so its channel charge leaves into the pin and not onto the
1.2 Mohm VREF_RAW node.

The modes and the tester's duties are listed in the table below. The top
bench keeps every spacing at its tightest allowed value.

======  ============  ===================================  ==============================================
Mode    Select        Test pin                             Tester
======  ============  ===================================  ==============================================
0       none          open                                 no pin action within 5 us of entering mode 0
1       sel_vbe       VBE of the replica pnp, Q3's VBE     pin at 1.0 V or more on entry, read after
                      less (kT/q) ln 2                     0.2 ms
2       sel_vref      VREF_RAW                             pre-drive in mode 0, read after 1 ms, then
                                                           50 us quiet
3       sel_iref      I0                                   force 1.0 V from 1 us before the decoding
                                                           edge until 10 us after the exit, read after
                                                           0.1 ms
other   none          open                                 none
======  ============  ===================================  ==============================================

Mode 1 needs the pin at 1.0 V or more, because the replica charges a pin
left below VBE with I0 alone, which takes 0.27 ms for 50 pF at ss_cold. A
pin left by mode 2 meets this, and otherwise the tester pre-drives it in
mode 0 through 100 ohm and releases it at most 30 us before the decoding
edge, as the top bench does at exactly 1.0 V. Mode 2 needs a pre-drive in
mode 0 through a relay, to VREF as read on the vref pin within 4 mV, for
20 us, released at most 30 us before the decoding edge of the mode 2
frame. After the frame that leaves mode 2, the tester leaves the pin alone
and sends no mode other than 0 for 50 us, because the closing gate still
conducts. With these rules VREF stays within 0.5 % of its settled value
from each decoding edge, and from the reset, to the next reading, on
entering and leaving every mode at every corner, and 0.47 % at ss_cold (run
S4).

Leakage on the test pin, from the tester or the board, moves each reading.
The leakage of either sign that takes each readback from its value without
leakage to the specification's row is listed in the table below (leakage
bench, run S4). VREF_RAW, at 1.2 to 1.6 Mohm, sets the tightest budget.

========  =====================  =====================  =====================
Corner    VREF_RAW, 3 mV         VBE, 3 mV              I0, 3 %
========  =====================  =====================  =====================
tt        1.38 nA                23.3 nA                6.58 nA
ss_cold   0.58 nA                17.3 nA                3.32 nA
ff_hot    2.57 nA                31.6 nA                13.9 nA
========  =====================  =====================  =====================

A pin and tester that together leak less than 0.5 nA keep every readback
within its row at every corner.

4.4 Power sequencing
--------------------

Each level shifter is pulled weakly to its off side from a local bias in the
vdda domain, so the test pin stays open when vddl is absent, late or lost.
The local bias runs at 8 nA and is within 1 % of its final value 0.24 ms
after the start of a 10 us supply ramp at ss_cold (run B1), so a test mode
is entered no earlier than 0.5 ms after power-up. Until the local bias
reaches the pulls, about 100 us after a ramp, the closing gates are held
low by their presets alone. In run S4 the largest gate drive with vddl 1 ms
late was 0.38 V at tt, 0.30 V at ss_cold and 0.46 V at ff_hot, against the
0.5 V project limit, and it is set by the drawn test multiplexer's coupling
(the schematic read 0.24 V at tt). VREF moved by less than 0.01 mV while
vddl was lost for 1 ms, recovered within 52.2 us of a brown-out to 1.0 V,
and settled 7.9 ms into a 10 ms supply ramp. With vddl lost in mode 2, the
NMOS half of the VREF_RAW gate turns off first, and its PMOS half stays on
until the latch flips on its weak pulls, which takes longer than 20 us at
every corner. With vddl lost in mode 1 or 3, the weak pulls open the VBE or
current gate within 0.3 ms at ss_cold.

4.5 Mission mode
----------------

In the application no tester is connected, and the die holds tm_rst_n low,
for example through a pull-down at the pad. The controller then keeps every
select low without a clock, the test pin stays open, and the test
multiplexer draws only its standing 0.27 uA at tt.

5 Test-mode controller
======================

5.1 Ports
---------

The controller pufref_tmctl runs from vddl on sky130_fd_sc_hd. Its ports are
listed in the table below.

===========================  =========  ================================================
Port                         Direction  Function
===========================  =========  ================================================
tm_sck                       input      tester clock, 10 MHz at most
tm_sdi                       input      serial data, sampled on the rising tm_sck edge
tm_rst_n                     input      active low, asynchronous, normal mode when low
sel_vbe, sel_vref, sel_iref  output     selects of section 4.3, from flip-flops
===========================  =========  ================================================

5.2 Frame
---------

A frame is 26 bits, sent most significant bit first. The controller looks
for it in a sliding window on every rising tm_sck edge, so frames align
themselves and the edges between frames are harmless. Its fields are listed
in the table below.

========  ======  =====================================
Bits      Field   Value
========  ======  =====================================
25 to 10  key     16'h5A3C
9 to 6    mode    0 to 3, other values give normal mode
5 to 2    trim    0, kept for a later trim
1 to 0    check   2'b01
========  ======  =====================================

The fixed 01 trailer makes sure that no single lost or extra tm_sck edge
anywhere in a frame decodes as another valid mode or trim. A frame shifted
by one edge ends in 00, or in 11 against the high tm_sdi of the gap. Mode 1
is sent as 0101 1010 0011 1100 0001 0000 01.

5.3 Timing
----------

The tester's timing is listed in the table below.

=====================================  ========================================
Rule                                   Value
=====================================  ========================================
tm_sck period                          100 ns or more
tm_sdi change                          while tm_sck is low, at most 10 ns after
                                       its falling edge
Gap after a frame                      3 edges or more, tm_sdi high
New select                             rises on the 2nd edge after the decoding
                                       edge
tm_rst_n release                       while tm_sck is low
=====================================  ========================================

A gap edge that carries tm_sdi at 0 drops the pending select, so a clock
that stops in the gap and resumes with a new frame, whose key starts with a
0, never raises the old mode. tm_rst_n low clears every select at once,
without a clock.

5.4 Implementation
------------------

The stock OpenROAD flow takes the controller to a routed layout on
sky130hd (run S4, flow bench). It has 133 cells, 50 of them tap cells and 33
flip-flops among the rest, in 1,277.5 um2 of cells on a 67.8 by 67.8 um die.
The four trim flip-flops are removed by synthesis, as nothing reads them
yet. With a 5 % derate and each Liberty loaded alone, the worst slacks are
listed in the table below. The slow Liberty is ss, 1.60 V, 100 C and the
fast one ff, 1.95 V, -40 C, the kit's nearest views. The selects go to level
shifters and are false paths.

========  ============  ===========
Liberty   Setup slack   Hold slack
========  ============  ===========
slow      37.11 ns      0.56 ns
fast      38.73 ns      0.10 ns
========  ============  ===========

The flow reports no routing, DRC or antenna violation. The logic bench runs
13,781 cases and 1,184,235 checks around the real-number model with no
failure: every mode and its reading, back-to-back frames, every single lost
or extra edge at every bit of all 256 mode and trim words, reset at every
bit, the clock stopped mid-frame and in the gap, every unused mode, and
break-before-make on every change. The reset test finds no unknown output
on the RTL or on its gates from Yosys, with the clock running and stopped.

6 Real-number model
===================

6.1 Ports
---------

The model rtl/pufref_model.sv runs in Icarus 13. Its ports are listed in the
table below.

===========================  =========  ======  ======  ===============================================
Port                         Direction  Type    Unit    Function
===========================  =========  ======  ======  ===============================================
vdda                         input      real    V       analog supply
temp_c                       input      real    C       die temperature
sel_vbe, sel_vref, sel_iref  input      logic           test-mode selects
vref                         output     real    V       buffered reference
ibias0..3                    output     real    A       sink currents, pin at 1.5 V
test_value                   output     real    V, A    VBE or VREF_RAW in V, I0 in A at 1.0 V, 0 when
                                                        open, -1 when no single select is high
test_is_current              output     logic           1 in current mode
test_routed                  output     logic           1 while exactly one select is high
ready                        output     logic           VREF within 1 % of its settled value
===========================  =========  ======  ======  ===============================================

6.2 Equations
-------------

With T = temp_c + 273.15 K, T0 = 300.15 K and dT = T - T0, the model
computes the following.

- VREF, VBE on the test pin and VREF_RAW each follow the bandgap's form
  V(T) = A + B T + C T ln(T/T0).
- I0 on the test pin and each sink follow I(T) = I27 (T/T0) / (1 + TC1 dT
  + TC2 dT^2), the PTAT current through the poly resistor.
- The supply path is SUPPLY_GAIN (1 + s/wz) / (1 + s/wp) on vdda, made as
  k vdda + (1 - k) LP(vdda) with k = fp/fz and a first-order low pass at
  fp, so it never gains more than unity.
- The start-up envelope s(t) is 0 until vdda has passed START_SUPPLY for
  START_DELAY, then 1 - exp(-t/START_TAU).
- vref = s(t) (V_VREF(T) + SUPPLY_GAIN (vs - VFIT)), where vs is the
  filtered supply, and each sink and the test pin carry s(t) and no supply
  term.

Every parameter is fitted at the corner's supply VFIT from the model
bench's own runs: VREF, VREF_RAW and the sinks at -40, 27 and 125 C in
mode 0, VBE in mode 1 and I0 in mode 3 at the same temperatures, the supply
gain from settled points at 3.0 and 3.6 V, the zero and pole from the 1 kHz
and 100 kHz points of the PSRR run, and the start-up delay and time constant
from the 50 % and 1 % times of the 10 us ramp.

6.3 Parameters and agreement
----------------------------

The parameters at each corner are listed in the table below (run S4, model
bench). The tt set is the model's default, written into
``rtl/pufref_model_tt.svh`` by ``rtl/make_model_defaults.py`` from run MD2.
The sinks agree to the digits shown at each corner, so sink 0 is shown.

================  =============  =============  =============  ======
Parameter         tt             ss_cold        ff_hot         Unit
================  =============  =============  =============  ======
VFIT              3.3            3.0            3.6            V
VREF_A            1.149564       1.156582       1.143775       V
VREF_B            1.978305e-04   1.747756e-04   2.160767e-04   V/K
VREF_C            -1.936816e-04  -1.689308e-04  -2.140658e-04  V/K
SUPPLY_GAIN       2.3817e-03     2.6050e-03     2.2900e-03     V/V
SUPPLY_ZERO_HZ    884            622            1562           Hz
SUPPLY_POLE_HZ    17341          11475          28348          Hz
START_SUPPLY      2.282          2.374          2.234          V
START_DELAY_US    20.22          29.15          17.11          us
START_TAU_US      6.38           4.58           6.80           us
VBE_A             1.131168       1.135095       1.127353       V
VBE_B             -1.625126e-03  -1.636731e-03  -1.614187e-03  V/K
VBE_C             -2.595325e-04  -2.436254e-04  -2.748791e-04  V/K
VREF_RAW_A        1.149843       1.156808       1.144107       V
VREF_RAW_B        1.968200e-04   1.738593e-04   2.149722e-04   V/K
VREF_RAW_C        -1.928547e-04  -1.681769e-04  -2.131658e-04  V/K
IREF_27C          251.60         218.64         296.10         nA
IREF_TC1          -2.4624e-03    -2.6087e-03    -2.3184e-03    1/K
IREF_TC2          2.4925e-06     2.4614e-06     2.5389e-06     1/K2
IBIAS_27C         1.006746       0.874885       1.184826       uA
IBIAS_TC1         -2.4615e-03    -2.6086e-03    -2.3154e-03    1/K
IBIAS_TC2         2.4790e-06     2.4569e-06     2.5032e-06     1/K2
================  =============  =============  =============  ======

The model's agreement with the extracted circuit is listed in the table
below (run S4). The VREF error is the largest of the 34 points from -40 to
125 C, and the other figures are at the corner's own temperature.

==========================  ==========  ==========  ==========  ===========
Figure                      tt          ss_cold     ff_hot      Limit
==========================  ==========  ==========  ==========  ===========
VREF error, 34 points       0.281 mV    0.306 mV    0.249 mV    2 mV
TC, model                   12.11       9.55        14.60       ppm/C
TC error                    0.06        0.12        0.01        ppm/C
Start-up error              0.020       0.014       0.009       us
PSRR error at 1 kHz         -0.008      -0.004      -0.007      dB
PSRR error at 100 kHz       -0.009      -0.005      -0.015      dB
Sink error over the sweep   0.016 %     0.014 %     0.013 %     1 %
==========================  ==========  ==========  ==========  ===========

The model has no start-up overshoot, so it does not show the peaks of
section 4.1.

7 Typical curves
================

The curves below were drawn by ``doc/make_plots.py`` from the run folders of
run S4, with the six leaves extracted. The start-up curves mark each
corner's peak.

.. image:: vref_temperature.png

.. image:: startup.png

.. image:: psrr.png

8 Layout
========

The drawn core is shown below. From left to right along the bottom are the
NMOS pair (12 : 4, four mirrored rows with dummies), the R1 and R2 array (34
units of one resistor, R1 interdigitated among R2, two dummies at each end)
and the pnp array (Q1 at the centre of the eight Q2, a ring of dummies, Q3
in a corner of the ring). The PMOS mirror and its cascodes (1 : 3 : 2) run
along the top in a common-centroid row between dummy columns. Guard rings
surround the pnp array and the NMOS pair. The picture is drawn by
``doc/plot_layout.py`` from the GDS that ``make layout`` writes.

.. image:: core_layout.png

The core takes 192.4 by 71.1 um (13,686 um2). It has no DRC error in
KLayout or Magic and matches its schematic in LVS. Its unbuffered reference,
with the other leaves on the schematic, reads 1208.9 mV at tt, 1207.1 mV
at ss_cold and 1205.7 mV at ff_hot (run S4, core bench).

The start-up, cascode bias, buffer, sinks and test multiplexer are drawn
below, from left to right at one scale, by the same script from the GDS files of ``make
layout``. Each is drawn from the kit's device generators by its own Magic
script, with its wells tied inside, one substrate tie on vss and every port
labelled on metal3 or metal2 at its left edge. The sinks' 16 units and their
reference unit lie in one row of 17 in the order 0 1 2 3 0 1 2 3 R 3 2 1 0
3 2 1 0, so every sink shares the reference unit's centroid, with a dummy
at each end and the cascodes in a second row in the same order. The
buffer's input pair is one row of ten fingers, D A A B B B B A A D, in
common centroid with dummies, its mirror load a matched A B B A group, and
its Miller capacitor has its metal3 bottom plate on out. Rz is four of the
core's 15 um resistor units in series (189 kohm) between two dummies. The
start-up folds its PMOS stacks into three columns of eight rows, the
16-device pull-up up one column and down the next, with the injectors
beside the kick diode. The cascode bias stacks its vng source, a copy of
the core's mirror unit, over the vpc diodes.

The test multiplexer has one column for each channel, VBE, VREF_RAW and
current. The part of the level shifter that the three channels share
(input inverter in a vddl well of its own, input pair, latch and pulls) is
one drawing placed three times, and the interlocks, the presets and the
VREF_RAW channel's slow driver are drawn for each channel as the schematic
has them. Its PMOS well runs across the top with the local bias, the slow
driver, the latches, the pull-ups and the I0 replica in rows, the replica
in the core's orientation and at the top, away from every switching net.
The NMOS band runs along the bottom with the presets and reservoirs over it,
each MIM with its metal3 bottom plate on vss or vdda. The transmission
gates stand at the left edge, the side that faces the reference, with the
VREF_RAW lane outermost. VREF_RAW enters on one metal2 line 6.1 um long
between vss lines on both sides, and no track reaches that lane. The three
nets that close the gates run as the lowest tracks, clear of every net that
rises with vdda, because nothing but their presets holds them until the
local bias is up (``doc/failures.rst``, section 12.6). The VBE replica pnp
is drawn like Q3 in the bottom-left corner, its emitter 4.95 um from the
left and bottom edges. Its distance to Q3 is set when the top cell places
the leaf, and is not known yet. The vbe port is a labelled metal3 pin of
its own, because the VBE channel reads the replica.

.. image:: leaves_layout.png

Each leaf has no DRC error in KLayout or Magic, matches its schematic in
LVS, and meets its own row in its configuration, where it is extracted and
the other leaves are on the schematic. Their sizes, areas and rows are
listed in the table below (run S4, areas as signoff gives them).

==============  ================  ========  =======  ===========================  ========  ========  ========
Leaf            Size              Area      Budget   Row                          tt        ss_cold   ff_hot
==============  ================  ========  =======  ===========================  ========  ========  ========
pufref_startup  69.3 x 30.9 um    2,160     4,000    start-up, at most 100 us     51.2      50.9      51.3
pufref_cbias    25.3 x 55.7 um    1,408     3,000    start-up, at most 100 us     50.6      49.6      51.0
pufref_buffer   95.4 x 61.0 um    5,816     7,000    phase margin, at least 55    74.2      79.9      68.8
pufref_sinks    84.4 x 25.7 um    2,170     4,000    compliance, at most 2 %      0.49      0.81      0.38
pufref_testmux  85.9 x 45.0 um    3,863     5,000    VREF_RAW readback, 3 mV      1.40      1.90      0.96
==============  ================  ========  =======  ===========================  ========  ========  ========

Areas are in um2, start-up times in us, phase margins in degrees and the
sinks' largest change over 0.5 to 2.5 V in %, readback errors in mV. The
cascode bias's configuration also holds its dead start to 80 us, which
reads 33.7, 35.7 and 37.0 us. The six drawn leaves take 29,103 um2 without
the reference assembly and the top.

9 Verification status
=====================

The runs named in this datasheet are listed in the table below.

====  ========================================================================  ==============
Run   Command                                                                   Netlist
====  ========================================================================  ==============
S4    ``.ci/run``, which runs ``make test``, from a clean clone with an empty   extracted
      HOME, at commit 011c934, 289 s wall on 8 cores
S5    the same at commit 94f419a, after the model defaults of MD2 and          extracted
      changes to scripts that left every GDS as it was, 278 s wall; its
      figures equal S4's in every configuration
M5    ``signoff sim signoff/pufref.toml mismatch --corner tt --samples 300``    extracted
      with -j 6 and the sample list of ``make mismatch-300``, at commit
      011c934
MD2   ``make model-defaults`` at commit 011c934, the same circuits as S4        extracted
M4    as M5, at commit 36ce0a8, before the start-up of section 4.1              extracted
U1    the dead and startup benches at ff, 3.6 V, -40 C with low passives, a     five leaves
      scratch configuration with the test multiplexer on its schematic, at
      commit 33e8a50 and before it
K2a,  the loop-gain bench at tt in scratch copies at commit b0f90bd: the        extracted,
K2b   buffer's configuration handed the whole circuit's lists, under the       buffer
      whole circuit's view name (K2a) and under its own (K2b)
K3    the noise bench at tt in a scratch copy at commit b0f90bd, with the       five leaves
      buffer view's body-noise list relabelled as the whole circuit's
S3    ``.ci/run``, which runs ``make test``, from a clean clone with an empty   five leaves
      HOME, at commit db3b0bc, 226 s wall on 8 cores
T1    ``make tc-spread`` at commit 3b79b18                                      five leaves
L1    ``signoff sim signoff/pufref.toml load --corner tt,ss_cold,ff_hot`` at    five leaves
      commit 8fed93d
N3    ``signoff sim signoff/pufref.toml noise --corner tt,ss_cold,ff_hot`` at   five leaves
      commit 3b79b18
N3R   the noise bench with ngspice's per-device noise summaries, a scratch      five leaves
      copy at commit 3b79b18, tt
P2    ``signoff sim signoff/pufref.toml pm --corner tt,ss_cold,ff_hot --at      five leaves
      cload=1p,5p,10p,15p,21p,22p,27p,33p,47p`` at commit d9f50ce
X3    the command of ``make crossings`` with -j 8, in the clean clone of S3     five leaves
      after its builds, at commit db3b0bc
K1    the core deck with the sinks removed, a scratch copy made with the        extracted core
      netlists of commit ff0e9ef, at tt, ss_cold and ff_hot
S2    ``.ci/run``, which runs ``make test``, from a clean clone with an empty   extracted core
      HOME, at commit 8bc0671
M3    the command of ``make mismatch-300`` with -j 8, and its sample list,      five leaves
      in a clean clone at commit 6bb53ad after its ``make test``
M2    ``make mismatch-300`` at commit 8bc0671                                   extracted core
X2    ``make crossings`` at commit 8bc0671                                      extracted core
B1    the idd bench extended to 1 ms with the local bias saved, a scratch       extracted core
      copy at commit 8bc0671, ss_cold
====  ========================================================================  ==============

Run S4 ended in SIGNOFF PASS for each of the six drawn leaves and for the
whole circuit with those leaves extracted. Every binding row of the
specification is met at each of its corners, and so are the model's
agreement, the controller's logic bench, reset test, flow and slack, each
leaf's own row, and the project rows on start-up overshoot, power
sequencing, start-up margin, the dead start of the drawn cascode bias, the
supply sweep, the mode changes and the test pin's leakage. The planted
faults in the start-up (drawing and schematic alike), the core's layout,
the sinks' layout, the test multiplexer's layout (each caught by LVS), the
sinks' units (a figure of the model) and the controller are each caught.
The stretch row on the test-mode shift is unmet and listed in
``signoff/pending`` with the reference assembly, the top and the macro,
which are not built yet. The load and noise benches hold no row, so S4 does
not run them, and runs L1 and N3 give their figures with five leaves. The
crossings, the TC spread and the load range were not run again with the
six leaves and the new start-up.
