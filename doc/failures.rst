=========================
Pufref design failures
=========================

Each failure met while the circuit was brought up and its leaves drawn is
listed below with its cause and its fix. Figures up to section 4.1 are from
``signoff sim`` runs of the bench named, on the schematic. Later figures up
to section 10 are from the same kind of run with the core extracted, and
those of section 11 with five leaves extracted, or from the run named,
which ``doc/design_review.rst`` or the datasheet's section 9 defines.

1 Start-up
==========

1.1 Core held by its own start-up
---------------------------------

The first start-up pulled its kick node up with a PMOS stack whose gate sat
on vss. The stack carried 310 nA at tt instead of the 10 nA intended, and the
1:4 release could not pull kick down. The core settled with kick at 0.72 V,
vpc at 0.1 V and VREF_RAW at 2.96 V (probe bench, tt). The pull-up gate now
sits on vnc, which is 0 V before start and near 1.04 V once the core runs,
the stack is ten devices long and the release is 1:8.

1.2 VREF overshoot to 2.06 V
----------------------------

With the injector gates driven to the full supply, the kick drew several
microamperes, and the large vpg capacitance let the core run far above its
current for about 20 us. VREF rose to 2.06 V at tt and 1.85 V at ss_cold
during start-up (startup bench, vref_peak), which would stress 1.8 V loads
on the reference. A diode on kick now makes the injectors a 1:10 mirror of
the pull-up. With the final core the peak is 1.209 V at tt, 1.256 V at
ss_cold and 1.206 V at ff_hot, and start-up takes 47 to 55 us.

1.3 Start-up current above its budget
-------------------------------------

Once the core runs, the start-up still draws its sense copy and the pull-up
current that the release sinks, 83 nA at tt against the 50 nA budgeted. The
figure comes from a scratch transient, not a committed bench, that saved the
drain currents of the sense and pull-up devices (29 to 72 nA in the pull-up
over the three corners). A weaker pull-up, which also sets the kick, has not
been tried. The supply current is 3.99 uA at tt against the 8 uA limit.

2 Core and bias
===============

2.1 vpg overdrive guard missed at ss_cold
-----------------------------------------

With a mirror unit of two series w=5 l=20 devices, the vpg overdrive was
0.195 V at ss_cold against the guard's 0.2 V, so every ss_cold bench refused
to print (idd bench). The unit became three series devices (W/L of 0.083),
which gives 0.25 V at ss_cold and lowered the mismatch sigma. The buffer
copies, test-mux replica and cbias copies were resized with it. Before the
buffer copies were resized they drew 1.5 times their current, and the vdda
current at ff_hot reached 9.1 uA, outside the guard's window.

2.2 Mismatch sigma above the budget
-----------------------------------

The 30-seed sigma read 8.3 to 10.4 mV with 100 um2 on the R1 side of the NMOS
pair. The budget is 8.5 mV, and a 30-seed sigma spreads by about 13 %. The
pair was doubled to 200 and 600 um2, and the sigma reads 7.4 mV (mismatch
bench, tt).

3 Benches
=========

3.1 Sink compliance read through the load drop
----------------------------------------------

The compliance bench first took the sink current from the drop across the
10 kohm load. At ngspice's default relative tolerance the 1.5 V node is only
solved to about 1.5 mV, a quarter of the 5.7 mV drop at ss_cold, and the bench
read 2.9 % at tt and 4.0 % at ss_cold. The current is now read from 0 V
sources in series with each load, and every run uses reltol=1e-4. The same
sinks read 0.35 % and 1.24 %.

3.2 Replica current compared with the resistor's B source
---------------------------------------------------------

The top bench first took the core branch current from the B source of the
first R1 segment. That current is reported without the restored temperature
coefficient, so the readback error read 16 % at ss_cold and 25 % at ff_hot. The
bench now adds the drain currents of the R1-side NMOS devices, and the error
is below 0.7 % at every corner.

3.3 AC operating point at 0 V
-----------------------------

The operating point of the pm and psrr benches used the value of the supply
ramp at time 0, so the core was computed with no supply. The core check
refused the point. The supply sources now carry a DC value, and the operating
point is held to the settled VREF of the ramp transient within 1 mV.

3.4 Time axis bound at definition
---------------------------------

ngspice resolves a vector named inside a ``define`` when the function is
defined. Functions defined before the first transient of the sequencing bench
found no time axis, and functions defined after one would read that plot.
The time axis is now an argument of every such function.

3.5 Pre-drive overlapping VBE mode
----------------------------------

The first tester schedule started the 1.2 V pre-drive of the test pin before
the VREF_RAW frame was decoded, while the VBE gate was still closed. The
pre-drive now starts 1 us after the decoding edge of the VREF_RAW frame, once
sel_vbe has fallen, and the 1.0 V force of current mode starts 1 us after the
decoding edge of its frame. Both were later moved into mode 0, before the
frame (section 4.4).

3.6 AC operating point at 3.6 V and -40 C
-----------------------------------------

The AC benches first took their operating point from a transient with a
ramped source factor. At ss and tt with 3.6 V and -40 C it stopped with
"timestep too small", and at ss with low passives it left the resistor
chains' inner nodes near 3.6e8 V, which the settled-state check refused
(psrr bench, ``make crossings``). Without the ramp the transient ran, but
its end state moved the 1 kHz rejection between 46.5 and 47.5 dB with the
time step. A converged DC solve gave 47.58 and 49.89 dB where a 1 kHz supply
sine in a transient at reltol 1e-6 gave 47.54 and 49.86 dB. Gmin stepping
alone met a body out of range for ^ at ss, 3.6 V, -40 C with vddl at
1.62 V. The operating point is now a Newton start followed by gmin
stepping, with ngspice's transient fallback cut to 10 ns so that a failed
solve fails the run, and it is still held to the settled ramp.

3.7 Sink current ringing in the compliance bench
------------------------------------------------

With trapezoidal integration and 1 us steps the sink current alternated by
about 0.5 % from one step to the next while the pin was held at 1.5 V. The
reference reading is one point, so the figure followed the phase of the
ringing, and it read 0.339 % or 0.513 % at the same crossing with vddl
changed. The bench now integrates with gear, and the ringing is 0.0015 %.

4 Test mux
==========

4.1 Shifter held on after vddl is lost
--------------------------------------

A weak pull-down on the shifter output alone cannot release a shifter that is
latched on when vddl disappears, because nothing then holds the other latch
node low. A weak pull-up on the complementary node, biased from vpg, was
added. The gate drive falls below 40 uV within 0.5 ms of losing vddl in
VREF_RAW mode (seq bench).

4.2 Mode changes kicked VREF
----------------------------

The first multiplexer switched the core's VBE node onto the test pin and
switched the replica of I0 at its drain. Entering VBE mode dumped the 50 pF
pin at 0 V onto VBE, and VREF fell from 1.209 V to 0.64 V for about 70 us at
tt. Entering current mode moved VREF by +30 mV and leaving it by -31 mV,
because the replica's drain step reached vpg and vpc through the gate
capacitance of its units. VBE is now read from an always-on replica diode,
the replica of I0 is steered into a dummy load near 1.0 V, and every device
that switches takes its gate from a local bias off vng. The largest VREF
excursion of a VBE or current mode change is now below 0.002 % (top bench,
run S1).

4.3 Charge of the VREF_RAW gate
-------------------------------

A transmission gate switched in one step onto the 1.2 Mohm VREF_RAW node
leaves its channel charge there, where it decays slowly. The gate pair is
now driven by current-starved inverters that open it over 18 to 48 us, so
the charge leaves through the conducting channel into the pin's 50 pF. The
gate first closed as slowly as it opened. The review of the multiplexer
(design review M1) found that a tester forcing the pin for current mode a
few microseconds after leaving mode 2 would reach VREF_RAW through the
closing gate and move VREF by 17 % or more. The sink of each driver is now
three times its source, so the gate closes in 4.2 to 9.1 us, and the tester
keeps the pin quiet for 50 us after mode 2.

4.4 Pre-drive error
-------------------

A pre-drive of the pin to a fixed 1.2 V lands its difference from the
actual VREF_RAW on the 1.2 Mohm node when the gate opens. The tester now
pre-drives the pin in mode 0 to VREF as read on the vref pin within 4 mV,
and the top bench applies the full 4 mV error on the side to which the
1 Gohm load already pulls. VREF then moves by 0.40 % at most on entry
(ss_cold, run S1).

5 Drawn core
============

5.1 Restore lists on the extracted core
---------------------------------------

The lists that restore the body TC of the res_xhigh_po resistors named the
schematic's instances, which the extracted core does not have. It names its
devices after the drawing and nests each body one level deeper. The
restore, body noise and probe lists are now written from the extracted
netlist by ``make lists``, which every simulation target runs after the
extraction, and ``tests/test_make_restore.py`` checks them on a schematic
and on an extracted netlist.

5.2 Core branch current probe
-----------------------------

The top bench read the core branch current from the drain currents of the
schematic's R1-side NMOS devices, which the extracted core does not have.
``bench/make_probes.py`` now finds those devices in the extracted netlist and
writes the save and sum lines that the top bench includes.

5.3 Core bench guard
--------------------

The core bench first refused a core drawing outside 1 to 8 uA for its three
blocks. The healthy current is 1.34 uA at ss_cold, only 1.3 times the lower
bound. The window is now derived like the whole circuit's, a factor of 3
either side of the three blocks' 2.36 uA at tt scaled to the corner.

5.4 Supply sweep not settled on the extracted core
--------------------------------------------------

The supply bench waited 150 us after the ramp and 60 us after each 0.1 V
step. On the extracted core VREF still moved by 0.15 to 0.21 mV in 20 us at
the first point (tt and ff_hot) and at every step at ss_cold, and the bench
refused to print. The core now settles for 300 us and each step for 120 us.
The bench also swept the supply without using the corner's own vdd, and now
starts the core at that supply before it steps from 3.0 to 3.6 V.

6 Real-number model
===================


6.1 Supply rejection read once a step
-------------------------------------

The model bench first drove its 1 kHz sine on vdda in 400 steps a period
and read VREF once in each step. The supply path's zero answers every step
of such a staircase with a spike that decays within the pole's time
constant, so a reading in the middle of the step missed it. With a trial
zero at 300 Hz and pole at 300 kHz the model read 46.8 dB where its own
response gives 41.7 dB. The sine now moves in steps no longer than the
model's timer step. The model then read 0.4 dB high, because its outputs
hold between updates, which delays the low-pass share by half a step. The
timer step is now a hundredth of the supply path's time constant, and the
model reads its own response within 0.02 dB (model bench, tt, ss_cold and
ff_hot).

6.2 Start-up moved by the supply ramp
-------------------------------------

The model reset its supply path to vdda when the supply passed the start-up
threshold, while the 10 us ramp was still rising. The path's zero then added
millivolts to VREF during the settle, and the model's start-up read 57.81 us
against the transistors' 58.05 us at tt. The supply path now rests at vdda
until the settle begins, and the start-up error is 0.01 to 0.05 us.

6.3 VBE reading not settled at ss_cold
--------------------------------------

The fit reads VBE on the test pin, which charges its 50 pF from 0 V with the
replica's current. At ss_cold and -40 C the pin still moved by 9.2 mV in
20 us at 200 us, and the model bench refused the point. That mode now runs
for 400 us.

6.4 Readings below the measure's resolution
-------------------------------------------

ngspice's meas keeps seven digits, and an echo six. The current-mode reading
was first taken as the drop across the tester's 100 ohm at 1.0 V, about
25 uV, which seven digits resolve to 4 %. A 0 V source in series with the
test pin now reads the current. The supply points are written with wrdata,
because an echo rounds VREF to 10 uV, 1 % of the supply gain.

6.5 Model defaults not found by Icarus
--------------------------------------

Icarus looks for an included file in the working folder and the -I folders,
not beside the file that includes it. The model's include of its typical
parameters failed when the model was compiled from the project root without
-I rtl. The model now names rtl/pufref_model_tt.svh from the project root,
where every command starts.

7 Test path current
===================

7.1 Local bias slow to start
----------------------------

The first cut of the smaller test path kept each local bias diode at its old
width and made it eight times longer with four devices in series. The gate
area on vpm grew from 80 to 640 um2, which the 8 nA bias took about 250 us
to charge. Until then the level shifters' off pulls had no current, and with
vddl 1 ms late the transmission gates sat at 0.35 to 0.40 V (seq bench, ff,
3.6 V, -40 C with low passives). Each PMOS diode is now three w=3 l=20
devices in series, whose VSG at 8 nA lies within 11 mV of the old diode's at
62 nA over tt, ss_cold and ff_hot, and the presets of the VBE and current
gates grew from 6 by 6 to 8 by 8 um. The largest gate drive with vddl late
is now 0.29 V over the crossings.

7.2 Gate drivers weakened by narrow diodes
------------------------------------------

A second cut used single narrow diodes (w=1 l=20 PMOS, w=1 l=16 NMOS). Their
threshold shift lowered VSG by 58 to 68 mV against the old diode, so the
slow drivers of the VREF_RAW gate lost most of their current, and the gate
took 14.8 us to close at tt and 30.9 us at ss_cold (top bench), against 6.6
and 8.7 us before and the 50 us quiet time after mode 2. The diodes of 6.1
restored 10.1 and 13.9 us, with the VREF_RAW presets grown from 4 by 4 to 5
by 5 um to hold that gate under 0.3 V on a late vddl.

7.3 Forced pin current ringing in the leakage bench
---------------------------------------------------

The leakage bench first read 37 % per nA from the current readback at
ss_cold. The current in the 1.0 V force alternated between -20 and 300 nA
with trapezoidal steps, and stopped only when the leakage stepped on. The
bench now integrates with gear, as the compliance bench does, and reads
0.70 % per nA there.

8 Test-mode controller
======================

8.1 Check bits of the frame
---------------------------

With the key alone in front of the mode and trim, one lost or extra tm_sck
edge could decode as another mode, for example a mode 1 frame that lost one
of its first three mode edges as mode 2 (design review P2). The frame now
ends in a fixed 01 trailer. A shifted frame then ends in 00, or in 11
against the high tm_sdi of the gap, and is refused. The complement of the
mode and trim was also tried as the check. A scratch enumeration took every
single lost or extra edge at every bit of all 256 mode and trim words, after
a reset, after a decoded frame and after long runs of 1, with and without a
next frame (79,872 cases). The complement decoded a wrong word in 4,590 of
them, for example mode 0 with trim 1 read as trim 0 after an extra edge at
the 15th key bit, where the duplicated 0 and the shift turn the word and its
complement into another word and its complement. The trailer decoded none,
and the logic bench now repeats the enumeration on the RTL.

8.2 Frame lost after a stopped partial frame
--------------------------------------------

The controller cleared its window on each decode. A frame cut short by a
stopped clock can be completed by the head of the next frame, since the key
is followed by bits that the next key supplies (a partial frame of 24 bits
takes the next key's 01 as its trailer). That stale frame decoded, and the
cleared window then dropped the new frame, which never decoded. The logic
bench counted 144 misses in its stop_mid_frame case. The window is now kept
on a decode, so the new frame decodes on its own last edge. The stale decode
still drops the selects, and the 0 that follows it within two edges drops
its pending select, so the partial frame's mode never rises.

8.3 Hold buffers from the clock uncertainty
-------------------------------------------

The first constraints set a clock uncertainty of 0.5 ns for setup and hold
alike. The stock flow then found 32 endpoints with hold violations on the
shift register at the fast corner and inserted 66 hold buffers, 710 um2 of
the 1,938 um2 of cells. A single tester clock needs no hold margin for
jitter, so hold now takes 0.1 ns of uncertainty and the flow a hold margin
of 0.1 ns. No hold buffer is inserted, the cells take 1,277 um2 with 50 tap
cells, and the hold slack with the 5 % derate is 0.10 ns at the fast Liberty
and 0.56 ns at the slow one (flow bench).

9 Test-mode shift
=================

The stretch row on the VREF shift in test mode (0.5 mV) reads 1.37 mV at tt,
1.87 mV at ss_cold and 0.93 mV at ff_hot on the extracted core (top bench).
In VREF_RAW mode the tester's 1 Gohm draws about 1.2 nA from VREF_RAW, whose
output resistance is R2 plus Q3's 1/gm, 1.16 Mohm at tt and 1.57 Mohm at
ss_cold (leakage bench). The buffered VREF follows VREF_RAW. Three attempts
were simulated at tt, ss_cold and ff_hot with the top bench, each in a
scratch copy that was not kept. None meets the row within the block's
budgets, so the row stays printed as unmet.

9.1 Output branch at three times its current
--------------------------------------------

The output copy was raised from two to six units and R2 split into three
parallel chains of 23 units, so the branch carries 1.5 uA through a third
of the resistance (schematic core, ``--schematic``). The shift fell to
0.47 mV at tt, 0.64 mV at ss_cold and 0.32 mV at ff_hot, still over the
row at ss_cold. The supply current rose from 4.26 to 5.26 uA at tt, twice
the output branch's 0.5 uA budget, and VREF moved to 1237.7 mV, which would
need a new R2 ratio and a new layout of the core.

9.2 VREF_RAW read from a replica of the output branch
-----------------------------------------------------

A second output branch (two units, cascodes, 23 units of R2 and a pnp like
Q3), always on, fed the VREF_RAW gate in place of the core's node. The
shift fell below 0.001 mV at every corner and the VREF_RAW readback read
1.39, 1.90 and 0.97 mV against the core's node. The test path then drew
0.77 uA at tt against its 0.3 uA budget, and the pin reads a copy whose
mismatch to the real VREF_RAW is not part of the reading.

9.3 Compensation of the tester's load
-------------------------------------

A current of VREF_RAW over 1 Gohm, steered into VREF_RAW in mode 2, would
cancel the shift for that one tester. It was worked by hand and not
simulated. A PTAT source of 1.2 nA at tt gives 0.68 nA at ss_cold and
2.3 nA at ff_hot against the 1.2 nA the load draws at every corner, which
leaves +0.8 mV and -0.9 mV, and a tester of 10 Gohm would see a shift of
1.2 mV from the compensation alone. The shift would then depend on the
instrument, which a reference must not do.

10 Start-up at the skewed corners
=================================

Figures in this section are from ``signoff sim`` runs on the extracted
core. The previous circuit is that of commit 4079945, and the repaired one
that of commit d19f960. The crossings C1 to C7 are those of
``doc/crossings.rst``, C8 is sf, 3.0 V, -40 C with passives high and C9 is
fs, 3.6 V, 125 C with passives low.

10.1 Slow start-up at sf, 3.0 V and -40 C
-----------------------------------------

At C8 the previous circuit took 91.8 us from the start of the ramp (startup
bench) and 106.3 us from a dead start. The waveforms showed four parts. The
kick rose within 4 us of the ramp's end, and its injector, 0.37 uA there,
pulled vpg down from 2.96 V at 0.07 V/us. The injector was a wide device mirrored from
a narrow diode, and the ratio moved from 7 at sf to 13 at ss. The release
came at 43 us, once the sense read 30 % of its final current. The NMOS pair
of the core was not yet on, because its gate node nb was still charging
from the Q1-side mirror (0.57 V at 42 us), and after the release vpg drifted
up until the pair took over near 50 us with the core at 56 % of its
current.
The core then rose with a time constant near 14 us, set by about 3,800 um2
of gate on vpg against the diode's transconductance, and VREF_RAW came
within 1 % at 100 us. The buffer slewed at 0.033 V/us and met VREF_RAW at
70 us, so at every corner and crossing it added at most 2 us to the
start-up, and it was left without a slew boost.

Every injector is now a copy of the kick diode, 16 units on vpg and 8 on
vpc. The release is 1:10 from a sense copy of 1/24 of a unit with small
gates. The buffer's current sources and the vnc copy in the cascode bias
now have 71 um2 of gate on vpg where they had 750 um2, which brings the gate
load on vpg to about 3,100 um2 and the core's time constant to 11.5 us at
C8. The start-up now reads 66.8 us at C8 and at most 69.1 us at any corner
or crossing (C1, ss_cold), and the dead start at most 39.7 us (C6). The
crossings at 3.0 V and 125 C went from 76.0 to 78.6 us to 61.6 to 66.4 us.
The buffer now draws 1.53 uA at tt (1.63 uA before), as its units carry
about one core unit each. Its gain-bandwidth at tt went from 118 to
110 kHz and the lowest phase margin from 71.1 to 69.8 degrees (ff_hot).
The 1 kHz rejection fell by 0.24 to 0.26 dB at each corner. Scratch runs
put two thirds of it on the 16 narrow injectors on vpg, since one wide
injector of the same width gave back 0.16 dB. The output noise from 10 Hz
to 100 kHz rose by 3 to 4.5 % (196.6 uV rms at tt against 189.5), about
60 % of it from the smaller second-stage load and 40 % from the short vnc
copy. The spot noise at 1 kHz and the noise from 0.1 to 10 Hz did not
move.

10.2 Dead start begun above the supply
--------------------------------------

The dead bench set vpg and vpc to vdda and every other node to 0 V, and
started its transient with uic. The inner nodes of the mirror stacks then
rose to vdda in the first step and lifted vpg through the gate capacitance
to 4.79 V with vdda at 3.0 V (C8). The start-up first had to discharge the
extra 1.8 V, which no circuit can reach from the supply. The bench now
holds vpg and vpc at vdda and vng and the kick at 0 V in its operating
point, solves every other node with them, and starts the transient from
there without uic. It fails the run if vpg starts more than 10 mV from
vdda, and checks every node of its end state against the rails. With the
previous circuit the corrected bench reads 65.8 us at C8. With the repaired
circuit the previous bench reads at most 73.8 us (C1, ss_cold).

10.3 Start-up current above its budget
--------------------------------------

The current drawn once the core runs (section 1.3) was 82 nA at tt, the
sense copy 30 nA and the pull-up 53 nA. The sense copy is now 1/24 of a
unit and the pull-up sixteen devices long, so the start-up draws 47 nA at
tt, 27 nA at ss_cold and 72 nA at ff_hot. These figures come from a scratch
transient with a 0 V source in the supply of each block, not a committed
bench. The release can still sink 2 to 12 times the pull-up current once
the core runs.

10.4 VREF overshoot at 3.6 V and -40 C
--------------------------------------

At 3.6 V the pull-up, whose gate drive is vdda less vnc, and so the
injector, run about twice as strong as at 3.0 V. The sense copy, narrow
devices with a higher threshold than the core's units, turns on only once
vpg is near its final value, so the injector carries vpg 100 to 150 mV past
it before the kick falls. VREF_RAW rises to 1.5 to 1.67 V, the core then
relaxes from above with the same time constant, and the buffer meets it on
its way down. The startup and dead benches now print the peak of VREF as
vref_peak_mv and its excess over the final value as overshoot_mv. The peak
was 1384 mV at C3 and 1348 mV at C7, and is now 1328 mV and 1347 mV. No
row holds it. In scratch runs of an earlier sizing with 18, 20 and 22
injector units the start-up at 3.0 V and -40 C fell to 64, 56 and 41 us,
but the peak rose to 1394, 1428 and 1461 mV, so 16 units were kept and the
overshoot is not removed. A clean fix needs an injection that does not
grow with the supply.


11 Drawn leaves
===============

11.1 Cascode bias collapsed without the sinks
---------------------------------------------

Once the sinks' reference diode and its cascode moved from the cascode bias
into pufref_sinks, the core and loop-gain decks, which wired their own
leaves, had no diode on vng. vng charged to vdda through the cascode bias's
source, xnc1 pulled vpc down and every low-voltage cascode left saturation,
yet VREF_RAW moved by only 1 to 3 mV and the supply current stayed inside
the core-on window. The core deck run without the sinks (run K1) read
1210.81 mV at tt with vpg - vpc at 1.846 V and vng at 3.300 V. Both decks
now instantiate the leaves through the inner level of circuit/pufref.sp
with the sinks, and the core-on check also holds vpg - vpc and vng to a
window at the corner, which refused run K1 at every corner.

11.2 HVI of the end devices against the tap ring
------------------------------------------------

Magic reported "parent and child disagree" on the HVI layer when it wrote
the sinks, where the end dummies stood 1.0 um inside the ring, and the
cascode bias, where xnc1 did. The device's HVI and the ring's were cut
apart in a sliver narrower than the layer's rules. The end devices now
stand 1.6 um inside their rings. DRC of the written GDS had passed in both
cases.

11.3 Buffer's zero node open
----------------------------

The first drawn buffer failed LVS with zero open at the capacitor. Its
metal3 to metal4 via was painted 0.2 um square, below Magic's 0.32 um
contact size, so no cut reached the GDS. It is now painted 0.32 um square.

11.4 Buffer's cascode gates open
--------------------------------

The kit generator gives each finger of a multi-finger device its own gate
strap. Only one finger of xtailc and of xcas was contacted, so LVS found
their other fingers' gates floating. The straps are now bridged in metal1.

11.5 Notch at a metal3 riser
----------------------------

The vpc line in metal3 ended at the centre of its riser and left a notch
under the 0.3 um minimum width at the joint (met3.1). The line now runs
past the riser by half its width.

11.6 Loop-gain bench without a figure after Rz was redrawn
----------------------------------------------------------

Once Rz became four units in the schematic, the restore lists still named
the single device xrz, and the pm bench printed no figure at any corner.
The lists are generated from the extracted leaves by ``make lists``, which
now runs over all five drawn leaves, and were remade.

11.7 Every seed of the TC spread voided
---------------------------------------

The first ``make tc-spread`` listed all 30 seeds as voided. The list took
the tc bench's "core check" lines, which it prints at every temperature,
as the reason for a missing figure, but the box TC is printed by the
bench's post and not in its log. The list now reads a figure from the post
when the run itself has no error. The 30 runs themselves were sound.

11.8 Load limits read from a false operating point
--------------------------------------------------

The first load bench swept the vref load with ngspice's DC sweep after the
settled ramp. At ss_cold the sweep's own first point put VREF at 1.279 V
against the settled 1.207 V, so every shift was read from a false state and
gave a source limit of 0.925 uA. A slow load ramp in a transient was tried
next, but the buffer's recovery from the ramp's start held VREF 1 to 4 mV
off for hundreds of microseconds, and repeated operating points met the
res_xhigh_po body out of range for ^ in gmin stepping. The bench now holds
each load step for 60 us in one transient from the settled state and reads
the end of each step, and a step still moving by 0.1 mV in 20 us ends the
staircase. It reads 0.65 uA of sourced current at ss_cold.

11.9 TC point in the resistor's false state
-------------------------------------------

With the five leaves extracted, the tc bench at tt refused its 65 C point,
and the model bench's sweep the same point. The ramp transient at a 2 us
largest step fell into the res_xhigh_po false state: VBE near -14 MV and
the R2 chain's inner nodes near -1 MV, VREF at 2.75 V and 1.9 mA flowing
back into the supply. The same point at a 1 us step, at 0.5 us, or with
Gear integration settles at 1208.6 mV with 4.97 uA from vdda (scratch copies
of the bench through ``signoff sim``). Both temperature sweeps now take a
1 us largest step.

12 Test multiplexer drawn and start-up overshoot
=================================================

12.1 Enable tracks over vpg in the drawn test multiplexer
---------------------------------------------------------

The first drawing of the test multiplexer ran its metal3 enable tracks over
the I0 replica's row, and its vpg and vpc lines beside en_vref_n. The
extraction put about 20 fF from the en and latch nets onto vpg, and VREF
moved by 0.037 % on entering VBE mode and by 0.161 % on entering current
mode at tt, against 0.0019 % and 0.0012 % with the schematic. The PMOS
rows were reordered so that the tracks lie over gates on vpm only, the
replica went to the top of the well, and vpg and vpc leave on metal3 to the
left edge. vpg now couples 0.04 fF to any switching net, and both entries
read as on the schematic.

12.2 Smaller faults of the first test multiplexer drawing
---------------------------------------------------------

The sel_vbe pin line crossed the gate of xbias_n and put 0.67 fF on vng.
xbias_n moved to the lowest row, right of that line, which leaves 0.10 fF.
Each vddl well stood 0.37 um from its pull-down's HVI, and Magic reported
"parent and child disagree" on HVI when it wrote the cell. The pull-downs
moved down to 0.78 um. The drain of xbias_pd3 ended on a column gate line
that runs only between rows, and LVS found it open. It is now strapped to
the device's own top strap. The first cut also broke three rules: a MIM
top-plate pad closer than 1.2 um to its plate (capm.2b_a) and 1.34 um to
the MIM (capm.11), a via stack 0.13 um from a gate strap (met1.2), and two
via2 0.285 um apart on the vdda track (via2.2). Each was moved.

12.3 Sinks layout read against its schematic
---------------------------------------------

The sinks script was read line by line against circuit/pufref_sinks.sp and
the drawing helpers, and its GDS and extraction were inspected with KLayout.
Every device has its schematic size, every terminal lands on its schematic
net, the placed order is the plan's in both rows, the dummies are tied to
vss on every terminal, and there is one substrate tie. Three weaknesses that
LVS cannot see were found and left as they are.

- Each metal2 track stops at its last via, so the right end of each row
  has less metal2 over the channel (16.0 % of the unit channel on the left,
  3.2 % at the right end, 12.8 to 16.0 % averaged per sink).
- The vng track runs 47 um between the ib3 and ibias0 tracks without a
  shield, and couples 3.20 fF to ibias0 against 0.23 fF to each of the
  other outputs. A step on sink 0's output therefore reaches every sink
  through vng.
- Every unit source returns through one metal2 track fed from the left. A
  hand estimate puts each sink's mean source 2 to 7 uV below the reference
  unit's, 0.01 to 0.02 % of its current, far inside the 2 % row.

The plan's order cancels linear gradients only, and two comments of the
script did not say what the code draws. They were corrected without a change
to the GDS. The session that first drew the start-up and sinks ended
before its design failures were written down, and they are not known.

12.4 Start-up overshoot from a dead start
-----------------------------------------

From a dead start at tt, VREF peaked at 1489.8 mV, 280.7 mV over its final
value, and at 1683.6 mV at ff, 3.6 V and -40 C. The waveforms showed the
cause. The kick reached 0.88 V at 2 us and the 16 vpg injectors pulled about
1.1 uA, so vpg passed its settled 1.846 V at 5.8 us and went on to 1.675 V
at 7.5 us. The sense copy reads current only after it has crossed 120 um of
series channel, so its output stayed at zero until 5.5 us, and the kick fell
only between 7.0 and 8.0 us. By then the core's NMOS gate was overcharged
and VREF_RAW peaked at 1.73 V at 8.2 us, and vpg returned on the core's own
slow pole (1.83 V at 25 us). The low vpc followed the core's excess current
and was not the cause. Two vpc injectors instead of eight left the
overshoot at 288 mV. The drawn wiring on kick (17.5 fF) and sense (13 fF)
slowed the release further, 278 mV against 153 mV for the schematic without
it. Three changes were tried before the one that was kept, each on the
start-up's schematic with estimated wiring.

1. A sense stack of three units in place of six read 16 mV at tt, but drew
   30 nA, 62 nA in all against the start-up's 50 nA. A 24-unit pull-up to
   pay for it slowed the ramp start-up at ss_cold to 121 us.
2. Five vpg injectors alone stalled the ramp start-up at ss_cold at 97 us.
   The release came before nb and vng had charged, vpc rose above vpg and
   the cascodes choked the core. A release driven by vnc, or a pull-up fed
   from vpc, did not start at ss_cold at all, because vnc stays near 0.9 V
   after a ramp.
3. A copy of the injection subtracted from the sense raised the overshoot
   to 647 mV at tt, because the release then waits for the NMOS side while
   the whole injection runs on.

The start-up now has five injectors on vpg, four on vpc, a 1:16 release and
one injector on vnc. The vnc injector holds vnc low until the release, since
a ramp couples vnc up to about 1 V through the pull-up's gates and weakens
the pull-up for tens of microseconds. vpg now passes its settled value by
20 mV at most, and vpc stays within 0.3 V of its own while the kick is
high. The sense stack and the pull-up are unchanged, so the start-up still
draws 47 nA at tt. What remains of the dead-start overshoot is the buffer
recovering from its slew. The dead start reads 52.9 mV at tt and 67.7 mV at
ss_cold (run S4), and 256.6 mV at ff, 3.6 V and -40 C, which is no sign-off
corner.
The ramp start-up became slower at tt, 56.5 us against 36.1 us.

When the planted fault was applied to the redrawn script, an injector gate
drop that the fault moves onto the sense track lay under the pull-up's kick
drop, and the two shorted on metal2. The NMOS bank moved 1.5 um to the
right.

12.5 Start-up layout read against its schematic
------------------------------------------------

The redrawn start-up script was read line by line against its schematic,
and its extraction was read. All 51 devices match the schematic in size and
in the net of every terminal, the series stacks run in the order their
comments give, every PMOS sits in the one well tied to vdda, and the NMOS
bank's ring is the only substrate tie. Two weaknesses were found and left as
they are. The sense cascode stands at the right end of the well and the
release columns at the left end of the bank, so sense is a 58 um metal3
track with 16.8 fF of wiring, and it runs beside the vpg track for 47 um
with 3.6 fF between them. kick fans out to six columns and carries 26.5 fF
of wiring. Moving the release columns under the sense column would shorten
both. The comments on shared buses, two unused entries of the bus tables,
an unused return value and an unused global were also noted.

12.6 VREF_RAW gate lifted during power-up
-----------------------------------------

With the six leaves extracted, the start-up at tt read 132 us and VREF dipped
by 2.2 % at 130 us, while the seq bench's largest gate drive with vddl late
read 0.75 V against 0.5 V. The test multiplexer's local bias takes about
120 us to reach its sinks after a ramp, and until then nothing drives
en_vref. Its enable track lay over the well between en_vref_n and en_iref_n,
which rise with vdda, and the ramp lifted it to 0.6 V. When vnm rose,
en_vref_n was pulled up to vdda and took en_vref to 0.74 V, and the NMOS
gate of the VREF_RAW channel leaked the reference onto the test pin. The
schematic, without that coupling, held en_vref at 0.24 V. The en_vref track
first moved between en_vbe and en_iref, which their presets hold at vss,
and then under the well's edge, which left it at 0.47 V at tt and 0.49 V at
ff_hot, because its drop from the slow driver grew longer over the bias
rows. Its preset then grew from 5 x 5 to 6 x 6 um, which held it at 0.37 V
at tt and 0.39 V at ff_hot. The seq bench with vddl late then read 0.58 V at
ff_hot on en_iref, which had come to lie beside en_vref_n, since with vddl
absent the input inverters do not hold the gates either. The three closing
gates en_vref, en_vbe and en_iref now run as the three lowest tracks side by
side, under lat_vref, and the largest gate drive with vddl late reads
0.38 V at tt, 0.46 V at ff_hot and 0.30 V at ss_cold (run S4). The
same three as the highest tracks, which shortens their drops across the
well, read 0.52 V at ff_hot.
