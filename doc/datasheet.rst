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
a replica of I0 to the test pin.

The core and output branch, the leaf pufref_core, are drawn in Magic and
extracted. Every figure marked "extracted core" comes from a simulation in
which pufref_core is the extracted layout and the start-up, cascode bias,
buffer, sinks and test multiplexer are schematics with junction areas and
estimated wire loads. The runs are named in section 7. The corners are tt
(3.3 V, 27 C), ss_cold (ss, high resistance and capacitance, 3.0 V, -40 C)
and ff_hot (ff, low resistance and capacitance, 3.6 V, 125 C).

2 Pins
======

The pins of the block are listed in the table below.

==============  =========  ====================  ==========================================
Pin             Direction  Range                 Function
==============  =========  ====================  ==========================================
vdda            supply     3.0 to 3.6 V          analog supply
vddl            supply     0, or 1.62 to 1.98 V  supply of the controller and select inputs
vss             ground     0 V                   ground and substrate tie
vref            output     1.2 V                 buffered reference, 10 pF load
ibias0..3       output     0.5 to 2.5 V          PTAT current sinks, 1 uA at 27 C
test            analog     0 to vdda             test pin, open in normal mode
sel_vbe         input      vddl                  routes VBE to test
sel_vref        input      vddl                  routes VREF_RAW to test
sel_iref        input      vddl                  routes the replica of I0 to test
==============  =========  ====================  ==========================================

The selects are driven by the test-mode controller pufref_tmctl, which runs
from vddl and takes tm_sck, tm_sdi and tm_rst_n from the tester.

3 Electrical characteristics
============================

3.1 Main figures
----------------

The characteristics below are the results of run S1 on the extracted core.
The typical value is at tt, and the minimum and maximum are taken over the
three corners unless the condition names one corner. signoff's own table
marks these rows "met on the schematic", because the other five blocks are
not drawn yet.

==============================  =======  =======  =======  ======  ==========================
Parameter                       Min      Typ      Max      Unit    Condition
==============================  =======  =======  =======  ======  ==========================
VREF                            1205.7   1208.9   1208.9   mV      lowest at ff_hot
Temperature coefficient                  11.8     50       ppm/C   box method, -40 to 125 C, tt
VREF sigma                               7.06     12       mV      30 fixed seeds, tt
Supply current                           4.88     8        uA      tt, bias outputs excluded
PSRR at 1 kHz                   47.6     50.3     52.4     dB      10 pF on vref
Supply gain at DC                        2.37     2.58     mV/V    3.0 to 3.6 V, settled
Start-up to 1 %                          58.0     62.8     us      10 us supply ramp
Buffer phase margin             71.1     76.5     81.6     deg     10 pF on vref
Bias sink current               0.573    1.007    1.972    uA      pin at 1.5 V
Bias sink change                         0.35     0.57     %       pin 0.5 to 2.5 V
VBE readback error                       0.04     0.065    mV      1 Gohm and 50 pF tester
VREF_RAW readback error                  1.40     1.90     mV      1 Gohm and 50 pF tester
Replica readback error                   0.39     0.69     %       pin forced to 1.0 V
VREF shift in test mode                  1.37     1.87     mV      stretch limit 0.5 mV, unmet
VREF excursion on a mode change                   0.40     %       tester rules of section 4.3
==============================  =======  =======  =======  ======  ==========================

The VREF_RAW node has an output resistance near 1.2 Mohm, so the 1 Gohm
tester moves it by 1 to 2 mV. The buffered VREF follows it, which is why the
shift in test mode misses its 0.5 mV stretch limit. The supply current at
ff_hot is 9.4 uA (run N1), as every branch is PTAT and the resistors are
low.

3.2 Noise
---------

The output noise at the vref pin was taken by ``.noise`` on the extracted
core, at a DC operating point held to the settled supply ramp. The kit's
res_xhigh_po body is a B source with no noise of its own, so the bench adds
a noise current of 4kT/R across each body. The figures are listed in the
table below (run N1, section 7).

========  ==================  ====================  ======================
Corner    Spot at 1 kHz       0.1 to 10 Hz          10 Hz to 100 kHz
========  ==================  ====================  ======================
tt        1743 nV/rtHz        101.2 uV rms          189.5 uV rms
ss_cold   1955 nV/rtHz        116.9 uV rms          199.5 uV rms
ff_hot    1510 nV/rtHz        84.2 uV rms           175.3 uV rms
========  ==================  ====================  ======================

3.3 Mismatch over 300 seeds
---------------------------

``make mismatch-300`` runs the mismatch bench at tt with 300 fixed seeds,
ten times the 30 that CI runs, each a ramp transient from zero (run M1). No
sample was voided or failed its checks, and every node of every sample lay
within the rails. The results are listed in the table below.

=======================  ====================
Quantity                 Value
=======================  ====================
Samples                  300
Voided or failed         0
Mean VREF                1209.28 mV
Sigma of VREF            6.47 mV
Lowest and highest VREF  1191.89, 1228.59 mV
=======================  ====================

The sigma meets the specification's 12 mV, and the 30 seeds of run S1 read
7.06 mV.

3.4 Crossings
-------------

The shortest bench of each block was run once at seven crossings of
process, supply, temperature and passives outside the three sign-off
corners (run X1). Every row holds at every crossing except the stretch row
on the test-mode shift, which reads 0.93 to 1.87 mV as at the sign-off
corners. The slowest start-up is 78.6 us at ff, 3.0 V and 125 C with high
passives, and the lowest Early voltage of the R1-side NMOS is 67.0 V at ss,
3.6 V and -40 C with low passives. At 3.6 V and -40 C VREF overshoots to
1.384 V during start-up before it settles. ``doc/crossings.rst`` gives every
figure.

4 Operation
===========

4.1 Start-up
------------

The zero-current state of the core is a valid solution. The start-up copies
the core current through its own vpc cascode into a sense diode, and while no
current arrives it pulls vpg and vpc down. Its kick is a 1:10 mirror of a
weak pull-up whose gate is on vnc, so it is strong only while the core is
off. In run S1, VREF reaches 1 % of its final value within 62.8 us of the
start of a 10 us ramp at every corner, and within 58.0 us from a dead start
with the supplies already up.

4.2 Bias outputs
----------------

Each sink is four units of the reference diode in the cascode bias block,
with an NMOS cascode biased from vnc. The current is PTAT, 0.57 times the
27 C value at ss_cold and 1.96 times at ff_hot.

4.3 Test mode
-------------

The controller shifts tm_sdi into a 24-bit window on each rising edge of
tm_sck. When the top 16 bits equal 16'h5A3C, the next 4 bits select the mode,
the last 4 are kept for trim, and the window is cleared. Every select drops
on the decoding edge and the new one rises two edges later, so the tester
gives at least three edges after each frame. tm_rst_n low returns to normal
mode at once, without a clock.

VBE mode reads an always-on replica diode, fed by two core units through
cascodes like the output branch's, so the pin's charge never reaches the
core. The replica of I0 is always on and is steered into a dummy NMOS diode
near 1.0 V outside current mode. The VREF_RAW gate is driven by
current-starved inverters, which open it over 18 to 48 us and close it in
4 to 9 us, so its channel charge leaves into the pin and not onto the
1.2 Mohm VREF_RAW node.

The modes and the tester's duties are listed in the table below. The top
bench keeps every spacing at its tightest allowed value.

======  ============  ===================================  ==============================================
Mode    Select        Test pin                             Tester
======  ============  ===================================  ==============================================
0       none          open                                 no pin action within 5 us of entering mode 0
1       sel_vbe       VBE of the replica diode             read after 0.2 ms
2       sel_vref      VREF_RAW                             pre-drive in mode 0, read after 1 ms, then
                                                           50 us quiet
3       sel_iref      replica of I0                        force 1.0 V from 1 us before the decoding
                                                           edge until 10 us after the exit, read after
                                                           0.1 ms
other   none          open                                 none
======  ============  ===================================  ==============================================

Mode 2 needs a pre-drive. In mode 0 the tester connects the pin through a
relay to a source set to VREF, as read on the vref pin, within 4 mV, for
20 us, and opens the relay at most 30 us before the decoding edge of the
mode 2 frame. The 1 Gohm load then lets the 50 pF pin droop by less than
0.8 mV. After the frame that leaves mode 2, the tester leaves the pin alone
and sends no mode other than 0 for 50 us, because the closing gate still
conducts. With these rules VREF stays within 0.40 % of its settled value
from each decoding edge, and from the reset, to the next reading, on
entering and leaving every mode at every corner (run S1).

4.4 Power sequencing
--------------------

Each level shifter is pulled weakly to its off side from a local bias in the
vdda domain, so the test pin stays open when vddl is absent, late or lost.
In run S1 the largest gate drive was 0.39 V with vddl 1 ms late (tt), below
the 0.5 V project limit, and VREF moved by less than 0.001 mV while vddl was
lost for 1 ms. VREF recovered within 71.7 us of a brown-out to 1.0 V, and
settled 7.9 ms into a 10 ms supply ramp.

5 Typical curves
================

The curves below were drawn by ``doc/make_plots.py`` from the run folders of
run S1, on the extracted core.

.. image:: vref_temperature.png

.. image:: startup.png

.. image:: psrr.png

6 Layout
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
with the start-up and cascode bias on the schematic, reads 1208.9 mV at tt,
1207.1 mV at ss_cold and 1205.7 mV at ff_hot (run S1, core bench).

7 Verification status
=====================

The runs named in this datasheet are listed in the table below.

====  ========================================================================  ==============
Run   Command                                                                   Netlist
====  ========================================================================  ==============
S1    ``.ci/run``, which runs ``make test``, from a clean clone with an empty   extracted core
      HOME, at commit 4cd49b8
N1    ``signoff sim signoff/pufref.toml noise --corner C`` at commit 4b854b7    extracted core
M1    ``make mismatch-300`` at commit c957090, 438 s on two cores               extracted core
X1    ``make crossings`` at commit f08e6bf, and its supply bench at c139172     extracted core
====  ========================================================================  ==============

Run S1 ended in SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the
whole circuit. Every binding row of the specification that has a bench is
met on the extracted core at each of its corners, and so are the project
rows on power sequencing, the supply sweep and the mode changes. The
stretch row on the test-mode shift is unmet. The real-number model, the
controller's logic bench, its reset test and flow, and the planted model
and logic faults have not been built. They are listed in
``signoff/pending``.
