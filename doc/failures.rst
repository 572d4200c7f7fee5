=========================
hubshunt design failures
=========================

Each note below records a failure met while the first transistor cut was
brought up, repaired and drawn, with its cause and the fix that is now in the
netlist or the layout. Unless a note says otherwise, the failure was seen in
``signoff sim`` or ``signoff run`` on ``signoff/hubshunt.toml``, on the
schematic for sections 1 to 6 and on the extracted layout for section 7.

1. Current reference
====================

1.1 Same-gate self-cascode has no operating point
-------------------------------------------------

The first reference gated the degeneration device xn3 from NBIAS, the gate of
the weak-inversion pair. In weak inversion that loop has a gain of exactly one
at every current, so it either collapsed to picoamperes or ran away to
microamperes with NBIAS near the rail, depending on sizes. The fix gates xn3
from the diode stack xn4 in a third branch (the usual resistorless form), with
S3/S4 = 2 so that the loop gain at low current is 1.5.

1.2 PMOS mirror at L = 0.25 broke the loop
------------------------------------------

pfet_01v8 at L = 0.25 carries 1.9 times more subthreshold current at
VDS = 1.5 V than at 0.3 V. The mirror ratio between the diode branch and the
other branches then followed the supply, and the loop settled at a fraction of
a nanoampere. L = 0.5 gives 1.22 times and is used for every mirror. At L = 1
the PMOS threshold is near 0.9 V at ss, -40 C, which does not fit a 1 V rail.

1.3 Kit bins that abort the run
-------------------------------

nfet_01v8 at W = 0.42, L = 20 and pfet_01v8 at W = 0.42, L = 8 have a negative
Pclm in the ss bin, and ngspice stops with a fatal error. The long devices use
W = 0.5 (NMOS) and avoid narrow long PMOS.

1.4 Start-up lost on the sag, then dead-locked, then too hard
-------------------------------------------------------------

A start-up node coupled to the rail was pulled back down when a wake sagged the
rail, and the reference stayed dead at 1.02 V with the clamp latched on. A
kicker into NBIAS alone dead-locked, because xn3 was still off and the pair had
no path. The kicker now pulls PBIAS down, which starts all three branches, and
is switched by kickb, which only a PBIAS mirror can pull up. A short kicker
(L = 1) drove PBIAS to 0.5 V during an HBM edge, so the hold timer ended the
pulse within nanoseconds at ff_hot. An L = 4 kicker still left the reference
overdriven for tens of nanoseconds (section 6). The kicker is now two W = 0.5,
L = 20 units in series.

1.5 Slow settling under mismatch
--------------------------------

In 40 mismatch samples of a wake at ss_cold, 1.62 V, the reference took 8.2 us
to 26.0 us to settle within 10 mV. nres, the gate of the xn3 and xn4 stacks, is
the slow node of the loop. It carried 60 um2 of gate, and near its operating
point the loop gain multiplies its time constant, so its tail lasted tens of
microseconds in low-current samples. A kick that ended earlier or later only
moved the worst sample between corners. xp3 now feeds twice the reference
current into an xn4 stack of half the length, which keeps the operating point
and gives nres two thirds of the gate area and twice the drive. The 40 samples
now settle in 6.5 us to 16.3 us at 1.62 V and in 5.4 us to 11.6 us at 1.98 V.
Four times the current in that branch settled faster still (12.2 us at worst)
but raised the standby current at tt to 198 nA, and halving xp1 and xp2 to save
gate area made the worst sample worse (19.4 us) through mirror mismatch.

1.6 Kick overdrive ended the hold early under a larger pulse
------------------------------------------------------------

Under a 2.0 A pulse at tt, ss_hot and ff_hot the kick stayed on for about
0.3 us, because xpsense, a quarter mirror, charged kickb slowly. The reference
ran overdriven (PBIAS 0.34 V below a 1.0 V rail at ss_hot), clk charged, trig
fell at 0.28 us and the pull-up charged hold within 0.1 us. The latch reset
with 170 mA still flowing and the rail climbed to 19.6 V. The detector cannot
fire again in this state, because clk sits at the clamped rail of about 1 V,
above the first inverter's trip point, so a hold that outlasts the pulse is the
only remedy. xpsense is now half of xp1, which ends the kick sooner, and the
pull-up xpup carries half the reference current. Both 2.0 A and 2.67 A pulses
are now held through 1.5 us at every corner.

1.7 Full-ratio kick sense weakened a second start
-------------------------------------------------

With xpsense equal to xp1, a second wake 2 us after the rail was discharged
found kickb at 0.79 V at ss_cold, 1.62 V, left there by residual charge and by
coupling through the larger drain. The kick was too weak, the reference
restarted low and settled only after 52 us. Half the ratio settles the same
case in 10.0 us.

2. Detector
===========

The first detector let clk follow an HBM edge, so TRIG never rose and the rail
reached 17 V. An NMOS gate capacitor sits in depletion below its threshold and
gives little capacitance there, and the 20 um resistor PMOS coupled clk to the
rail through its drain. The capacitor is now a PMOS in accumulation with its
n-well on VSS, and the resistor pair is 4 um wide.

On the extracted layout the clamp did not fire at tt and ff_hot, and the rail
reached 35 V. All nodes start at 0 V in an HBM event, and rbias, the gate of
the resistor PMOS xpres, lagged the rail by 1.1 V at a 3.3 V rail, so xpres
conducted hard and clk reached 0.77 V. The NMOS-strong first inverter (trip
point 0.73 V to 0.79 V) then let trig fall 1 ns before the set stack, whose
level is now near 3 V, could set the latch. The schematic had passed with clk
at 0.58 V. The first inverter is now balanced (NMOS w = 1, PMOS w = 2), with a
trip point near 0.95 V. The NMOS-strong inverter was chosen so that a latch set
by a wake would not set again when the rail recovered from its sag. A wake no
longer sets the latch, so that case is gone. The extracted HBM peak rail is now
3.52 V to 4.03 V. A PMOS capacitor from the rail to rbias (w = 8, l = 1) also
made the trigger fire at four corners but not at ff_hot, and was not kept.

3. Latch
========

3.1 No regeneration under the clamp's own feedback
--------------------------------------------------

With a low threshold in inverter a, ONB settled at 0.6 V to 1 V while the set
stack fought the clamp, which pulled the rail down to the level where the
stack just conducts. The latch never flipped and the clamp let go as soon as
TRIG fell. The latch inverters were resized so that the latch flips before the
first driver stage turns on.

3.2 Latch powered up set on a slow ramp
---------------------------------------

Below a rail of about 0.4 V every device is in subthreshold, and the state of
the latch is set by leakage. The latch came up set at tt, then at ss_hot, and
in 17 of 40 mismatch samples at ff_hot, and the gate followed the rail to
0.4 V to 0.8 V. The fixes are these: xpb leaks far more than xpa, xnb
is weaker than xna, the set stack is long (L = 0.5) so that it leaks less than
xpb, on carries an accumulation capacitor, hold is kept at the rail by the
leakage of xpleak so that xnreset holds the latch reset, and clk follows a
slow ramp through the leakage of a short PMOS before the reference runs. All
40 samples at ff_hot now peak below 0.2 V.

3.3 Shared enable diode
-----------------------

Clearing hold through the enable diode of the set stack lifted that diode's
node by a volt during an HBM edge at ff_hot, so the latch did not set. The
clear path is now a single NMOS to VSS.

3.4 Latch held half set at a wake
---------------------------------

At a 1.98 V wake the set stack and the ONB pull-up balanced. At ss_cold ONB sat
at 0.39 V to 0.48 V for 0.85 us while the array, fully on, held the rail at
1.15 V and drew 414 mA, and the release came from clk charging, not from the
hold timer. ONB spent 855 ns between 20 % and 80 % of the rail there, and 119 ns
to 280 ns at other corners and at 1.62 V. The regenerating path (xpa, the node
on with xpon, xnb) is weak on purpose, for the reset power-up, so a set assist
was added: a P-strong copy inverter of ONB drives xnpull, in series with xnarm
on trig, from ONB to VSS.

The first assist, with a balanced inverter and the first set stack, decided at
1.98 V but left ONB at 70 % of the rail for 190 ns to 280 ns at 1.62 V wakes at
tt, ss_hot and ff_hot, because the set level (ONB at 80 % of the rail from
1.50 V to 1.68 V) lay between the two supplies. A latch that sets at a wake
needs a full hold at the sagged rail, and a reference that is not overdriven
gave 24.6 us of release at ss_cold, 1.98 V. The first cut had met the release
row only because the kick overdrove the hold to 80 ns. The set level is
therefore now above the highest supply. A third enable diode raised it beyond
3 V, and the HBM peak rail to 6.8 V, so the set stack was narrowed instead
(W = 16 to W = 3). ONB now stays above 80 % of the rail up to 2.20 V to 2.33 V,
the assist completes the set at 2.61 V to 2.84 V, and a wake never sets the
latch. A wider assist PMOS (w = 8) moved the completion down from 2.87 V to
3.14 V and the HBM peak rail from 4.05 V to 3.76 V.

4. Driver
=========

At a rail of 0.3 V to 0.4 V a balanced three-stage chain has little gain and
left the gate near half the rail, 0.29 V at ss_hot. The stages are skewed
towards a low gate (N-strong first stage, P-strong second, 60 um NMOS last).

At ff, 85 C, 1.98 V the standby current was 5.66 uA, of which the driver drew
5.19 uA, because pfet_01v8 at L = 0.15 leaks 32.6 nA/um there and the off last
stage was 120 um wide. Every driver PMOS, and the new assist PMOS, is now
L = 0.18, and the last stage is 156 um wide to keep the turn-on. The standby
current at ff_hot is 531 nA, of which the driver draws 25 nA.

5. Simulation
=============

5.1 Trapezoidal ringing
-----------------------

At the large steps of the quiet stretches, the trapezoidal rule rang on the
decoupling current and the ammeter showed plus and minus 0.4 mA at the end of a
wake, which failed the release measure. Every simulation uses Gear
integration (``[spice] options`` in the configuration).

5.2 Stalled runs above the model range
--------------------------------------

When the clamp does not fire, the rail reaches 15 V to 20 V, and ngspice either
stalls or stops with a time step too small. A planted fault that removed most of
the array failed this way at two corners and was no catch. Each bench now has a
time limit, and the planted fault is a driver width slip that completes at
every corner.

5.3 Debug runs outside sign-off
-------------------------------

sign-off runs ngspice with its own start-up file, which sets ``ngbehavior=hsa``.
A sample that peaked at 0.57 V in sign-off peaked at 0.20 V in a plain ngspice
run of the same deck. Debug runs use sign-off's start-up file through
``SPICE_USERINIT_DIR``.

5.4 HBM peak rail set by the time step
--------------------------------------

Two copies of the same netlist, differing only in the order of devices and a
rounded junction area, gave a peak rail of 3.38 V and 3.84 V at tt. The latch
sets within a fraction of a nanosecond on the rising pulse, and at the 1 ns
maximum step the default truncation tolerance placed that set differently. A
10 ps maximum step gives 3.86 V. The HBM testbenches now set ``trtol=1``, which
gives 3.86 V for both copies at the cost of 0.3 s a run. The first cut rerun
this way peaks at 3.42 V to 3.73 V, which agrees with its recorded figures.

5.5 Latch flip inside one time step
-----------------------------------

With a set stack of W = 4 the latch set at 0.2 us of a 1.62 V wake at ff_cold,
inside one 6 ns step, when clk rose and trig fell. At a maximum step of 30 ns or
10 ns it did not set. The wider margin of the present set level removes the
flip, and a rerun of every wake at a 10 ns maximum step agrees with the
testbench's 100 ns within 0.1 us.

5.6 Block testbenches in a different mode
-----------------------------------------

In ngspice's default mode the block testbench put the array's leakage at ff_hot
at 7.8 nA, against 263 nA in the HSPICE-compatible mode that sign-off uses, and
the standby shares did not add up to the sign-off figure. The block runner now
writes a ``.spiceinit`` with ``ngbehavior=hsa`` in each run folder, and the
block standby testbench gives 531.6 nA at ff_hot against 530.7 nA in sign-off.

5.7 Planted fault no longer caught
----------------------------------

With the faster set, the planted driver fault at w = 1.95 (15.6 um) left the
least HBM share at 94.2 % on the schematic, above the 90 % row. On the
extracted layout, with 605 fF of gate wiring, the same slip in schematic and
layout alike gives 86.4 % at ss_hot and fails at three corners, so the fault
is again a tenth of the last stage's width (section 7.3).

6. Budgets of the plan still missed
===================================

These figures miss a budget of the plan but no limit of the specification. The
rows they feed are met. The TRIG-to-gate budget, missed by the first cut
(1.13 ns to 1.35 ns), is now met at 0.59 ns to 0.80 ns on the extracted
layout.

===============================  ==============  ==================  =============================================
Budget                           Plan            Now                 Run
===============================  ==============  ==================  =============================================
Rail at which the latch sets     1.5 V or less   2.99 V to 3.27 V    ``signoff sim ... hbm``, every corner,
                                                                     extracted
Latch hold after TRIG falls      0.8 to 8 us     27.6 us (tt),       ``benches/blocks/run.sh all``, delay block,
                                                 94.6 us (ss_cold),  extracted wiring loads
                                                 none in 160 us
                                                 at 0.9 V
Reference start-up at 0.9 V      2 us            35.9 us (ss_cold)   ``benches/blocks/run.sh bias ss_cold_0v9``
Reference current spread         2.5 times       2.52 times          ``benches/blocks/run.sh all``
Detector resistor pair area      10 um2          2 um2               netlist
Standby current at tt            56 nA           136 nA              ``signoff run``, standby row, extracted
Set enable level                 about 1.2 V     2.26 V to 2.33 V    ``benches/blocks/run.sh all``, delay block
===============================  ==============  ==================  =============================================

The set level is above the highest supply on purpose (section 3.4), so a wake
never sets the latch and the release does not wait for the hold. The HBM peak
rail pays for it, 3.28 V to 3.76 V against 3.40 V to 3.70 V in the first cut.
The hold is long for the same reason. It only has to outlast an HBM pulse, and
the pull-up was halved so that it does so at 2.67 A (section 1.6).

Earlier, with the set level below the supply, a try with a weaker ONB pull-up
raised the HBM peak rail at ff_hot to 4.14 V and let the planted fault stall at
ff_hot. Doubling the first detector inverter, which had let trig lag the rail
during an HBM edge, brought the set rail from 2.41 V to 2.74 V down to 2.13 V
to 2.30 V and the worst peak rail from 3.94 V to 3.70 V.

The hold was 15.8 us at ss_cold and 94 us at a 0.9 V rail with a pull-up of
half the reference current. Doubling the pull-up (xpup w = 40) with the
L = 4 kicker raised the HBM peak rail at tt to 19.5 V. The kicker drove PBIAS
far below its operating point during an HBM edge and left the reference
overdriven for tens of nanoseconds, so trig fell about 30 ns to 35 ns after
the edge and the hold pull-up carried microamperes. The latch reset between
70 ns and 100 ns. With the kicker weakened to two long units in series, the
doubled pull-up holds the clamp on through the whole 1.5 us HBM run at every
corner, and so does a pull-up doubled once more (w = 80, tried in a scratch
copy with ``signoff sim ... hbm`` at every corner). The cost was a slower
start-up: bias_startup reached 14.5 us, where it had been 12.4 us. The repairs
of sections 1.5 and 1.6 replaced this pull-up and kick.

Under the model's extrapolation, a rail that rises past about 4 V within a few
nanoseconds pulls clk up through the detector's L = 0.5 PMOS and lets the
latch reset. The clamp as built keeps the rail below 3.76 V at 1.33 A and
4.11 V at 2.67 A, and the latch held at every corner, so this was seen only
with the array cut to 300 um.

7. Layout and extraction
========================

7.1 First cut released early on the RC-extracted layout
-------------------------------------------------------

With the first cut's control strip merged into the layout, the analog
configuration (RC extraction) gave a peak rail of 11.6 V at ss_hot under the
1.33 A pulse. trig fell at 0.25 us, the hold pull-up ran on an overdriven
reference and the latch reset at 0.47 us with 70 mA flowing, the failure of
section 1.6 at the nominal pulse. The repairs of section 1.6 removed it, and
the drawn clamp now peaks at 3.65 V to 4.13 V there.

7.2 Hold lengthened by the PBIAS wiring
---------------------------------------

With the extracted wiring loads in the delay block testbench, the hold after a
4 V event grew from 11.8 us to 27.6 us at tt and from 28.3 us to 94.6 us at
ss_cold, and at a 0.9 V rail the latch did not reset within 160 us. With 61 fF
from PBIAS to ground alone, it did not reset within 160 us even at tt. When the
rail falls back from 4 V, the wiring holds PBIAS up, every PMOS mirror turns
off and the reference recovers through its slow node nres. This is not
mended. The hold only ends an ESD event on a powered rail, because a wake no
longer sets the latch and an unpowered event ends with the rail at VSS.

7.3 Driver fault shorted the rails in the layout
------------------------------------------------

The planted driver fault first cut the last stage from 30 to 3 fingers in the
layout table. The strip wiring is drawn to fixed trunk positions, so the
shorter device left a VDD trunk over VSS metal, and extraction stopped with VDD
and VSS shorted, which is a crash and no catch. The fault now narrows the
fingers (0.52 um for 5.2 um), and the strip's height check now stops the script
only when the strip is taller than the rail buses reach.

7.4 Overlapping via cuts
------------------------

Large via3 areas left to Magic gave cut arrays that overlapped where tiles
abut, and KLayout reported some 16,000 via3.1 and via3.2 errors on the first
array. Every via is now drawn as an array of single cuts.

7.5 rewake_long stalled at 85 C
-------------------------------

On the extracted netlist the 10 ms run stalled at steps of a few nanoseconds
from about 4 ms into the off time at ss_hot and ff_hot, with every node within
millivolts of VSS, and four runs timed out after 5 minutes. The deck now sets a
100 uV voltage tolerance, which leaves the ss_cold figures as they were, and
its fine step is kept to the first 5 us and the measured window.

7.6 No trigger on a powered rail
--------------------------------

An HBM pulse into a rail already powered at 1.8 V through the 2 ohm header
(extracted netlist at tt, a scratch testbench) did not set the latch. clk sits
at the rail, so the first inverter's NMOS stays on, and the supply's path
through the header held the rail at 4.1 V. This is not mended. The
specification's ESD rows are unpowered, and a powered event is limited here by
the testbench's ideal supply, not by the clamp.


8. Model
========

8.1 Single driver lag turned the array on early
-----------------------------------------------

The first model drove the gate through one first-order lag, matched at the
delay from ONB to half gate. Its gate rose at once after the set, while the
transistor driver waits about 0.4 ns and then rises within 0.3 ns, so the
model clamp took the current early and read 3.56 V against 3.83 V at tt (7.0 %
low). Each driver inverter is now a threshold that switches at half the rail,
followed by a lag, and the fit matches the gate at 10 % and 50 % of the rail.
The model then read 1.2 % to 2.1 % high at every corner.

8.2 Dead-rail reset released the model in the pulse's tail
----------------------------------------------------------

The model reset its latch below a 0.6 V rail, so that it powers up reset. At
ff_hot the pulse's tail took the rail below 0.6 V at 0.6 us, the model clamp
let go, and the remaining current charged the decoupling to 4.89 V at 0.9 us
(29 % error). The transistor latch held down to 0.33 V and beyond. The level is
now 0.2 V.

8.3 Driver current in the array I-V
-----------------------------------

The array's block run forces the gate with a source and holds ONB at the rail.
Where the gate lay above the rail, the last driver PMOS conducted backwards into
VDD (-1.6 A at a 5 V gate and a 0 V rail), and the fit reached a worst error of
240 %. Those points are left out, and so are gates above 3 V and currents below
10 mA, which an HBM event does not reach. At -40 C the current rose steeply above
a 4 V rail, so the I-V gained mobility loss and an impact-ionisation term. The
worst point error is now 7 % to 11 %.

8.4 Hold slope read in the recovery from a dip
----------------------------------------------

The hold slope was first measured after a rail pulse to 4 V had set the latch.
As the rail fell back, xphold pulled hold to -0.37 V, and the window then read
its slow recovery (0.016 V/us at tt) rather than the pull-up (0.22 V/us). The
slope is now taken after a trig pulse with the rail steady. The dip itself is
not modelled, so where the rail is held up after an event the model's on-time
is expected to be shorter than the transistors' (*hubshunt datasheet*,
section 9).

8.5 Off current extrapolated from the on state
----------------------------------------------

The array fit covers 10 mA and more, and its tail at a grounded gate gave the
model 2.9 uA of standby at ff_hot against 0.6 uA on the transistors, and 11 uA
at 1.62 V with the fitted DIBL. The model's current after a wake then never fell
below 10 uA at ff_hot, 1.62 V, and its release read as none. The model now takes
the on-state current's value at a grounded gate off and adds an off current of
its own, a power of the rail fitted to the grounded-gate sweep (508 nA at 1.8 V
at ff_hot, 149 nA at tt).


9. Second generation on the schematic
=====================================

The notes below come from the second-generation detector, set stack and hold
while they were brought up, before the redrawn strip was signed off.
Unless a note says otherwise, the figures are from ``signoff sim`` on a copy
of ``signoff/hubshunt.toml`` without the layout key (the schematic), or from a
scratch deck that runs the level detector alone with trig on the rail, clk at
VSS, a 1 V/us ramp to 4 V (the static onset) and a 1 V/ns ramp to 7 V (the
dynamic level), at ff_hot, ff_cold, tt, ss_hot and ss_cold.

9.1 Bias diode lifted clk on a powered edge
-------------------------------------------

With the clk-gated trigger, a 2.67 A edge into the powered rail did not raise
trig. The diode xpdiode charged rbias through its own gate capacitance, xpres
mirrored that charging current (about 34 uA), and clk followed the rail within
0.5 V. A PMOS capacitor from the rail to rbias (w = 8, l = 1) now moves rbias
with the edge, so xpres carries only its bias current.

9.2 Long NMOS bins above a 2 V rail
-----------------------------------

A level detector built from long NMOS with their gates at the rail drove its
drain 7 V to 12 V above a 2 V rail in ngspice. The bins W = 0.5 L = 20,
W = 0.5 and 1 L = 8, W = 1 L = 4 and W = 0.5 L = 10 all do it, while W = 0.42
L = 4 behaves. pfet_01v8 at W = 0.5 and 1, L = 20 failed its operating point
at ss. The detector now uses short devices only.

9.3 Ungated diode chain drew standby current
--------------------------------------------

A chain of three NMOS diodes from the rail drew 1 uA to 2 uA at 1.98 V,
ff_hot, against the 250 nA standby limit. Gating the chain by trig serialised
the delays, and the latch set at a 3.8 V to 4.4 V rail. The chain is now
switched by a PMOS whose gate is clk, so it runs only while the rail stands
above clk.

9.4 Long diode chain too slow on the HBM edge
---------------------------------------------

A chain of L = 8 diodes had a static onset of 2.53 V to 2.96 V, but on the
1 V/ns edge the level rose only at 4.9 V to 5.5 V, and the full clamp peaked
at 6.36 V at tt under the 1.33 A pulse. At L = 0.5 the level rose at 3.5 V to
3.85 V. The gap between the two comes from the gate load of the mirror node
and the swing of the comparator node, and shorter devices shrink it.

9.5 Level detector fooled on a wake edge
----------------------------------------

Without the PMOS capacitor from the rail to the comparator node, the level
rose at a 1 V to 1.5 V rail on fast edges, because the long pull-up cannot
hold that node while the rail is low. A pull-up of L = 2 failed the same way at
ff_hot. Capacitors to VSS slowed the dynamic level instead.

9.6 Spread of the level over corners
------------------------------------

The level is a stack of device thresholds against a weak pull-up, so it spreads
by a ratio of about 1.2 to 1.3 from ff_hot to ss_cold. With short devices
(L = 0.15) it lies at 2.38 V to 2.99 V static and 2.72 V to 3.28 V dynamic. The
static onset must stay above 2.35 V at ff_hot with mismatch, so the dynamic
level at ss_cold stays above the 2.8 V goal. A strong-inversion variant had a
spread of only 1.06 but a dynamic level of 4.1 V to 4.3 V.

9.7 NBIAS coupled up on a powered edge
--------------------------------------

The clamp did not fire on a powered 1.33 A pulse at ss_cold and ff_cold,
1.62 V (0.8 mA and 1.6 mA at its peak). The reference's NBIAS was coupled up
by 0.2 V on the edge (0.517 V to 0.717 V at ss_cold), which made the edge
detector's sink and the rbias mirror about a hundred times stronger, held
sense down and lifted clk. The detector now takes its bias through a local
filter, a long NMOS with its gate on the rail (W = 0.42, L = 4) and a PMOS
capacitor of about 200 fF.

9.8 clk lifted by its own pull-ups
----------------------------------

With the 26 fF MOS capacitor, xpres (through the lag of rbias), the reset
pull-up and the junctions lifted clk by 0.5 V to 0.6 V during the 2.67 A
powered edge at ss_cold, and trig never rose. The capacitor is now about
100 fF (W = 4, L = 3), and the rbias follower is L = 2, so clk rises 0.17 V to
0.25 V on that edge.

9.9 Trials on the edge threshold
--------------------------------

A sense PMOS with its n-well on its own source took 0.15 V off the threshold,
but clk pumped the floating well above the rail after a wake and held trig
high for about 300 ns. A sink four times as wide raised the threshold at
ff_hot by 0.17 V but added enough capacitance on sense to cost 0.1 V of
powered peak rail. A PMOS diode in place of the NMOS diode spread the
threshold from 0.84 V (ff_hot) to 1.65 V (ss_cold) at a 2 V rail. A reset
pull-up narrowed to 0.42 um left trig high for 200 ns after a wake. All four
were dropped.

9.10 Latch set in one time step of the wake testbench
-----------------------------------------------------

At ff_cold (1.98 V and 2.35 V) the latch set in a single time step of the wake
testbench, whose maximum step is 100 ns, when trig fell quickly while the level
was low. The same run with a 1 ns step never set. The second trigger stage's
pull-down is now weak (W = 0.42, L = 2), so trig falls in about 0.7 ns. Such
flips also came and went with unrelated edits while the reference started at
ff_cold, 1.62 V, and a reset pull-up on the hold node that is open while ON is
high removed most of them.

9.11 Static onset too low under mismatch
----------------------------------------

With the level detector's pull-up at L = 1, the static onset was 2.38 V at
ff_hot, and 11 of 40 mismatch samples set the latch on a wake to 2.35 V. At
L = 0.5 the onset is 2.61 V and no sample sets, at a cost of about 0.2 V of
set rail under the HBM pulse.

9.12 Early release of a powered fire
------------------------------------

A powered 1.33 A pulse fired the clamp, which let go after 0.17 us. The array
pulled the rail from 4.0 V to 2.07 V about 1 ns after the set, so trig fell
while ON had reached only 0.43 V, because the long gates of the reset pull-up
loaded it, and xpb pulled ONB back. PBIAS also lags the rail by 0.7 V to 0.8 V
on every fast edge, so the hold pull-up ran at hundreds of times its current,
and the rail's ringing back to 3.56 V lifted hold through its capacitor from
-0.33 V to 1.14 V in 2 ns. A copy inverter of ON now drives the reset pull-up,
the hold current comes from a sample of NBIAS taken before the event, and an
NMOS gated by the level clears hold while the rail rings above the level.

9.13 Trials on the hold
-----------------------

A hold capacitor to VSS let the latch come up set at a wake with no sample
taken, a permanent crowbar. PMOS switches sampling PBIAS stayed off at ss_cold
through body effect. A chain of long NMOS gated by the rail coupled each edge
into NBIAS by 0.1 V to 0.3 V, and the clamp never fired. A minimum edge sensor
leaked above its pull-down at ff_hot and crowbarred its inverter (1546 nA of
standby). A 600 fF sample capacitor slowed the reference start to 48.7 us at
ss_cold, and a 300 fF capacitor from PBIAS to the rail, which cured the stall
after a sag, slowed the kick and set the latch at a 1.98 V wake at ss_cold.
The hold at a 0.8 V rail is still 20.5 us at ss_cold, where the sample mirror
needs about 0.83 V of gate drive.

9.14 Level coupled to the rail in the drawn strip
-------------------------------------------------

On the first drawing of the second-generation strip, the extracted netlist set
the latch on a 10 ns wake to 2.35 V at ff_hot (gate 1.18 V) and under the HBM
pulse at a 1.57 V rail at ff_hot. The wiring gave the level node 4.6 fF to VDD
against 3.1 fF to VSS, and lvb 9.9 fF to VSS, so on a dead-rail edge the level
followed the rail at about 45 % and half opened the set stack. A PMOS capacitor
of about 25 fF from the level to VSS keeps it low, and the wake to 2.35 V now
sets nothing at any corner.

9.15 Set assist armed from VSS
------------------------------

The second latch that speeds the set, armed by trig alone, had its NMOS
(xnarm) returned to VSS. On the extracted strip a 10 ns wake to 2.35 V raised
trig for a moment and the assist set the clamp with the level detector still
low. The assist now returns through xnenable, so it acts only above the level,
and the 2.35 V wake sets nothing at any corner.

9.16 ONB following a dead-rail edge
-----------------------------------

On a wake from a dead rail, ONB rose with the rail at about half its height
through the latch's own capacitances, and the HBM bench read a bogus set rail
of 0.27 V, the instant ONB first crossed half the rail. A PMOS capacitor from
the rail to ONB (xponbcap, its n-well on ONB) holds ONB with the rail, so the
set rail is read where the latch really flips.

9.17 Hold sample slowing the reference start
--------------------------------------------

The sampled NBIAS hold put its 150 fF sample capacitor on NBIAS while the
reference started, and at ss_cold with a 1.62 V rail the reference took 26 us
to start. The sample PMOS capacitor (xpncap) went from L = 4 to L = 2, about
75 fF, and the start is 3.5 us.

9.18 First subcircuit definition wins in a hand rerun
-----------------------------------------------------

A hand rerun of a bench's run.sp, with an edited subcircuit pasted in line,
kept the old behaviour: run.sp includes cells.spice before the lines below
it, and ngspice keeps the first definition of a subcircuit name. Trials are
now made on a copy of the netlist in spice/ and rerun through ``signoff sim``.
This is a trap of the bench flow, not of the circuit, and cost no figure.

10. Second generation on the extracted netlist
==============================================

The notes below come from ``signoff run signoff/hubshunt.toml`` on the
redrawn strip (extracted netlist, capacitance only) and from
``benches/blocks/run.sh all`` on the second-generation blocks.

10.1 Clamp blind on a powered edge at ss_cold
---------------------------------------------

On the extracted strip the clamp carries only 2.8 mA and 3.0 mA at its peak
under the 1.33 A powered pulse at ss_cold (1.62 V and 1.98 V), while the
schematic gives 3.58 A. clk climbs 0.69 V by the rail peak of 4.23 V, against
0.32 V on the schematic, so trig never rises and the header alone holds the
rail. The extracted wiring couples about 13 fF into nlocal (from VDD, level and
the driver), and xnfilter follows NBIAS up by 0.30 V, so nlocal rises 0.26 V.
xnmirror then pulls rbias down, xpres lifts clk, and xnsink holds sense down.
Three fixes were tried on the extracted netlist. Doubling the filter
capacitor xnfcap fired the clamp but slowed the reference start to 38.8 us at
ss_cold. Halving xnsink fired it at 1.62 V only. Doubling xcap to about
200 fF (W = 8, L = 3) fired it at every corner (2.73 A to 3.98 A), but clk
then lagged the 100 us power-up ramp, and 2 of the 40 mismatch samples at
ff_hot set the clamp there (gate 0.78 V and 0.82 V against the
specification's 0.3 V). xcap stays at 100 fF and the row stays in
``signoff/pending``.

Folded into two fingers of 4 um, the larger xcap also widened its region and
reshuffled the met2 tracks, which took the chain to chain2 coupling from
4.9 fF to 0.9 fF and raised the 2 A HBM peak rail at ss_cold from 4.40 V to
4.94 V. The dynamic level thus leans on that wiring capacitance, and any change
of the strip must recheck the 2 A run at ss_cold.

10.2 Set level highest at ss_cold
---------------------------------

The level detector is a stack of three NMOS thresholds, so its onset spreads
from 2.62 V at ff_hot to 3.28 V at ss_cold in the delay block testbench. Under
the 1.33 A pulse the extracted clamp sets at a 2.24 V rail at ff_hot but at
3.85 V at ss_cold, and the peak rail there is 4.58 V, against 4.03 V at the
worst corner of the first generation. Every locked row is still met. The
dynamic level and the peak margin rows stay in ``signoff/pending``, and a
level referred to a reference voltage instead of a threshold stack is the
remaining way down.

10.3 Set device fault no longer caught
--------------------------------------

The planted fault that draws xnset at 0.7 um for 3 um raised the first
generation's peak rail above 5 V at four corners. In the second generation
the level detector, not the ratio of xnset against xpb, decides the set, and
the narrow device only delays the flip, so the peak rail rises by 0.04 V to
0.11 V (3.07 V to 4.64 V) and no row fails. The fault is kept as a listed miss
in ``signoff/pending``, and the level-bypass fault covers the new set path.

10.4 Hold at a sagged rail
--------------------------

At a 0.8 V rail the hold is 39.3 us at ss_cold and 15.9 us at ff_cold in the
delay testbench, against the window of 1 us to 10 us. The sample is taken
(nhold at 0.58 V), but the diode xphdiode cannot carry it at 0.8 V, so hbias
falls to VSS, and xpup must then charge a hold node that the 3.2 V fall of
the rail pulled to -0.44 V. At ss_cold with a 0.9 V supply the event came at
40 us, before the reference had started, so no sample was taken and only the
backstop xnbackup ends the hold, which had lifted the node to -0.28 V by
100 us. The reference and hold stay pending.

10.5 Model set fit against a rate-dependent level
-------------------------------------------------

The model bench fitted a set level and a latch delay from two edges, which
makes the set rail rise with the edge rate. On the extracted second generation
the faster edge sets lower (2.850 V at 1.333 A against 3.448 V at 0.667 A at
tt), because lvb falls behind a fast edge and the level inverter lifts level
partway, which opens the set stack below the static onset. The bench failed
with a fit error at every corner. Where the faster edge sets lower, the set
level is now fitted to that edge alone, the 1.333 A pulse of the agreement
row, and the report prints the model's set rail at both edges. The fit of the
edge threshold also refused a threshold that falls with clk, which it does at
ff_cold (-0.066 V/V) and ff_hot (-0.043 V/V). Such a slope is now accepted
down to -0.25 V/V.

At ff_hot the bench's slow run, five clamps on one deck with pulse trains that
force breakpoints over the fast edges, did not finish within its 30-minute
time-out in the release run, and its memory grew by about 0.5 GB a minute.
With the clamp on the sagged 1.1 V rail split out, the other four still ran
for more than 20 minutes, while each of them alone ended in about half a
minute. Each clamp of the slow run now has a deck of its own, and the bench
ends at ff_hot in about 7 minutes. Its figure there, 5.18 %, misses the
5 % limit: the model sets at the transistors' 2.229 V, but its peak rail reads
0.15 V low. In the CI run's records at ff_hot the model's rail peaks at
4.658 ns and the transistors' at 4.773 ns, so the model's array turns on about
0.1 ns early. The lifted fit holds set_time at its 10 ps floor, while on the
transistors ONB, pulled by a partly lifted level, still takes a fraction of a
nanosecond to fall after it crosses half the rail. Fitting set_time from the
delay between that crossing and the gate is the next attempt.

10.6 RC runs past their time-out under load
-------------------------------------------

The analog configuration's HBM runs on the RC netlist take about 15 minutes a
corner on an idle core. While a models run shared the machine all three ran
past the 20-minute time-out and the run failed. The time-out is now
30 minutes, and CI runs the two configurations side by side.
