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

Every figure in this datasheet comes from run R1, ``signoff run
signoff/pufref.toml`` on 2026-12-25, on the schematic netlist with junction
areas and estimated wire loads. No layout has been drawn or extracted yet.
The corners are tt (3.3 V, 27 C), ss_cold (ss, high resistance and
capacitance, 3.0 V, -40 C) and ff_hot (ff, low resistance and capacitance,
3.6 V, 125 C).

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

The characteristics below are the results of run R1. The minimum and maximum
are taken over the three corners unless the condition names one corner.

==============================  =======  =======  =======  ======  ==========================
Parameter                       Min      Typ      Max      Unit    Condition
==============================  =======  =======  =======  ======  ==========================
VREF                            1205.7   1208.9   1208.9   mV      lowest at ff_hot
Temperature coefficient                  11.8     50       ppm/C   box method, -40 to 125 C, tt
VREF sigma                               7.4      12       mV      30 fixed seeds, tt
Supply current                           3.99     8        uA      tt, bias outputs excluded
PSRR at 1 kHz                   49.3     52.0              dB      10 pF on vref
Start-up to 1 %                          47.2     55.5     us      10 us supply ramp
Buffer phase margin             70.8     76.3              deg     10 pF on vref
Buffer unity-gain frequency     84       119      184      kHz     10 pF on vref
Bias sink current               0.573    1.007    1.972    uA      pin at 1.5 V
Bias sink change                         0.35     0.59     %       pin 0.5 to 2.5 V
VBE readback error                       0.04     0.07     mV      1 Gohm and 50 pF tester
VREF_RAW readback error                  1.40     1.90     mV      1 Gohm and 50 pF tester
Replica readback error                   0.37     0.66     %       pin forced to 1.0 V
VREF shift in test mode                  1.37     1.87     mV      stretch limit 0.5 mV, unmet
==============================  =======  =======  =======  ======  ==========================

The VREF_RAW node has an output resistance near 1.2 Mohm, so the 1 Gohm
tester moves it by 1 to 2 mV. The buffered VREF follows it, which is why the
shift in test mode misses its 0.5 mV stretch limit.

4 Operation
===========

4.1 Start-up
------------

The zero-current state of the core is a valid solution. The start-up copies
the core current through its own vpc cascode into a sense diode, and while no
current arrives it pulls vpg and vpc down. Its kick is a 1:10 mirror of a
weak pull-up whose gate is on vnc, so it is strong only while the core is
off. VREF reaches 1 % of its final value within 55.5 us of the start of a
10 us ramp at every corner, and within 54 us from a dead start with the
supplies already up.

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

The modes are listed in the table below.

======  ============  ========================================================
Mode    Select        Test pin
======  ============  ========================================================
0       none          open
1       sel_vbe       VBE of the output diode, read after 0.2 ms
2       sel_vref      VREF_RAW, pre-driven to 1.2 V, read after 1 ms
3       sel_iref      replica of I0, with the pin forced to 1.0 V
other   none          open
======  ============  ========================================================

4.4 Power sequencing
--------------------

Each level shifter is pulled weakly to its off side from vdda-domain biases,
so the test pin stays open when vddl is absent, late or lost. In run R1 the
largest gate drive was 0.41 V with vddl 1 ms late (ff_hot), below the 0.5 V
project limit, and VREF moved by less than 0.02 mV while vddl was lost for
1 ms. VREF recovered within 67 us of a brown-out to 1.0 V, and settled
before the end of a 10 ms supply ramp.

5 Typical curves
================

The curves below were drawn by ``doc/make_plots.py`` from the run folders of
run R1.

.. image:: vref_temperature.png

.. image:: startup.png

.. image:: psrr.png

6 Verification status
=====================

Run R1 ended in SIGNOFF OPEN. Every row of the specification that has a bench
is met on the schematic at each of its corners, except the stretch row on the
test-mode shift. The real-number model, the controller's logic bench, its
reset test and flow, the drawn and extracted core, and the crossings of slow
and cold with fast and hot at low supply have not been run. They are listed
in ``signoff/pending``.
