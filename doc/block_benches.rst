==========================
hubshunt block testbenches
==========================

1. Design
=========

hubshunt is a 1.8 V power-rail ESD clamp on the SKY130 process. A subthreshold
current reference (``hubshunt_bias``) biases a modified-RC edge detector
(``hubshunt_detector``). The detector output TRIG sets a latch with a hold timer
(``hubshunt_delay``), whose output ONB drives three inverters
(``hubshunt_driver``) into the gate of a 3000 um NMOS array (``hubshunt_array``).
This page covers the second-generation detector and latch, which are built to
fire on a powered rail as well as on a dead one.

In normal operation clk sits at the rail. On a fast rail edge the 100 fF MOS
capacitor xcap holds clk back, and the sense node rises once the rail stands
two device thresholds above clk, an NMOS diode from the rail (xnedge) in series
with a PMOS whose gate is clk (xpsense), against a mirror of the reference. This
edge threshold is counted from clk and not from VSS, so it holds whatever the
rail was before the edge. An NMOS-strong buffer turns sense into TRIG, and clk
then slews back to the rail through the subthreshold PMOS xpres. While the latch
is reset, a pull-up of two long PMOS gated by ONCOPY (a copy of ON) also lifts
clk at about a microampere, so clk returns to the rail after a powered release
even while the reference recovers.

TRIG alone does not set the latch. A rail-level detector gates the set stack
(xnset over xnenable) and the set assist. It is a chain of three NMOS diodes,
switched by a PMOS whose gate is clk, so it draws current only while the rail
stands above clk. Its current is mirrored against a long PMOS pull-up, and the
output inverter feeds back through xnhyst, so the level rises regeneratively at
its onset on a rising rail and drops at a lower rail on a falling one.

The hold is timed from a sample of the reference. While the latch is reset and
no edge is present, the node nhold follows NBIAS through two switches, and about
75 fF keeps the sample once an edge or the set opens them. After TRIG falls, a
local copy of the reference (xnsink into the diode xphdiode) biases xpup at
about a fourteenth of the reference current, which charges the hold node until
xnreset flips the latch back. TRIG and the level both clear the hold node, the
second while the rail rings above the level. If the latch is ever set before a
sample is taken, only the small backstop xnbackup ends the hold.

The block figures are read against the following aims, taken from section 6 of
*hubshunt design review* and from the sign-off limits.

===========================  ==========================================
Figure                       Aim
===========================  ==========================================
Edge threshold               at least 0.85 V at ff_hot, at most 2 V at
                             ss_cold
Level detector onset         above 2.35 V, so a wake to 2.35 V sets
                             nothing
Set rail on the HBM edge     2.8 V or less (a margin row, pending)
Hold                         1 us to 10 us at any rail from 0.8 V to
                             1.98 V
Standby current              250 nA or less at tt
===========================  ==========================================

Every block has its own ngspice testbench in ``benches/blocks/``, in which the
block is loaded by the neighbouring blocks it sees in the clamp. Each testbench
prints a few figures, and the unit of a figure is part of its name. These are
schematic block runs outside sign-off. Every measured figure in sections 4 to
9 comes from one run of ``BLOCKS_JOBS=2 benches/blocks/run.sh all`` on the
second-generation netlists, except where another run is named, and the
crossings of section 10 come from single runs of the same runner. They run in
ngspice's HSPICE-compatible mode, as sign-off does, but with the full model
library of each process rather than sign-off's corner files.

2. Corners
==========

A corner combines a process section of the model library, a temperature and a
supply, as listed below.

=============  =======  ===========  ======
Corner         Process  Temperature  Supply
=============  =======  ===========  ======
tt             tt       27 C         1.8 V
ss_cold        ss       -40 C        1.62 V
ss_hot         ss       85 C         1.62 V
ff_cold        ff       -40 C        1.98 V
ff_hot         ff       85 C         1.98 V
ss_cold_0v9    ss       -40 C        0.9 V
ss_cold_1v98   ss       -40 C        1.98 V
ff_hot_1v62    ff       85 C         1.62 V
=============  =======  ===========  ======

The corner ss_cold_0v9 is the sagged-rail case. The last two are the crossings
that the specification's ranges allow, and ``run.sh all`` does not run them.

3. Running the testbenches
==========================

``benches/blocks/run.sh BLOCK CORNER`` simulates one block at one corner in
``build/blocks/BLOCK.CORNER/``, or under ``$BLOCKS_OUT`` where that is set. The
runner writes ``header.spice`` there with the model library, the temperature
and the ``vdd`` parameter, and a ``.spiceinit`` that selects the
HSPICE-compatible mode and skips the model check, as sign-off does. It copies
the deck and the cells it includes, runs ``ngspice -b`` and keeps the log as
``ngspice.log``. Only the figure lines (``name = value``) are printed. The
runner exits non-zero when ngspice fails, when the log holds an error or a
failed measurement, or when a figure is missing.

``benches/blocks/run.sh all`` runs every block at its corners, three
simulations at a time unless ``BLOCKS_JOBS`` says otherwise, and prints one
table per block, with a dash for a missing figure.

Every deck uses Gear integration, because the trapezoidal rule rings on the
capacitor currents of these circuits. The transients start from zero on every
node and bring the supply up by a ramp, so no DC operating point of a latch is
solved. The array's DC sweep contains no latch.

The detector, delay and standby testbenches add the wiring capacitance of the
drawn clamp, the totals of its extracted netlist, to the nets between the
blocks. They are listed below, and the driver testbench uses the ONB and gate
entries.

======  ===================================
Net     Wiring capacitance
======  ===================================
nbias   56 fF
pbias   42 fF to VSS and 26 fF to the rail
clk     18 fF to VSS and 7 fF to the rail
trig    11 fF
onb     56 fF
on      19 fF
oncopy  22 fF
gate    604 fF
======  ===================================

4. Clamp array
==============

The array gate is tied to the rail, as in an HBM event, and the rail is swept by
DC from 0 V to 5 V in 5 mV steps. The differential resistance is the inverse of
dI/dV, interpolated at 1.33 A. The array gave the following figures.

=========================  =======  =======  ===========
Figure                     tt       ss_hot   ss_cold_0v9
=========================  =======  =======  ===========
array_current_at_vdd_a     1.519    1.027    0.08425
array_current_at_0v9_a     0.1393   0.1121   0.08425
array_rdiff_ohm            0.6230   0.7192   0.5836
=========================  =======  =======  ===========

At ss_cold_0v9 the current at the supply and the current at 0.9 V are the same
point.

5. Bias
=======

The reference is loaded by one NMOS mirror (w = 4, l = 2.5) on NBIAS and one
PMOS mirror (w = 40, l = 0.5) on PBIAS, each into a 0 V ammeter. The supply rises
from 0 V to the corner supply in 10 ns, and the run lasts 40 us. The currents are
read at 40 us, and ``supply_na`` includes the two load mirrors.
``startup_us`` is the time from the start of the supply edge to the last entry
of the NBIAS mirror current into a band of 10 % around its value at 40 us. The
reference gave the following figures.

==============  =====  =======  ======  =======  ======  ===========
Figure          tt     ss_cold  ss_hot  ff_cold  ff_hot  ss_cold_0v9
==============  =====  =======  ======  =======  ======  ===========
iref_na         30.27  18.34    27.86   30.68    46.24   8.245
ipbias_na       26.27  16.21    25.05   25.35    39.68   8.097
startup_us      12.56  17.51    13.39   12.66    9.070   35.94
supply_na       150.9  92.60    143.4   146.2    231.6   45.65
==============  =====  =======  ======  =======  ======  ===========

The reference draws its current in four branches, because xp3 feeds twice the
reference current into the xn4 stack. At 0.9 V the reference settles only after
35.9 us, which the detector and delay testbenches do not wait for (sections 6
and 7).

6. Detector
===========

The detector runs with its bias block and with the delay block as TRIG and
ONCOPY load. The supply ramps to the corner supply in 20 us, stays there until
40 us and then steps up by 2.5 V in 10 ns.

``clk_slew_v_per_us`` is the slope of clk between 20 % and 80 % of its recovery
from its minimum to the new rail, with the minimum taken from the start of the
step. ``trig_high_ns`` is the time TRIG spends above half the rail in the 30 us
after the step, integrated so that a TRIG that never rises reads 0. A TRIG still
high at the end of the run is an error.

``edge_threshold_v`` comes from a second circuit in the same deck. A source
holds clk at the corner supply, as xcap does on a fast edge, while the rail
climbs from the supply to 2.5 V above it at 0.1 V/us, slowly against the
reference current on sense. The figure is the rail minus clk at which TRIG
rises through half the rail. The detector gave the following figures.

===================  ======  =======  ======  =======  ======  ===========
Figure               tt      ss_cold  ss_hot  ff_cold  ff_hot  ss_cold_0v9
===================  ======  =======  ======  =======  ======  ===========
clk_slew_v_per_us    12.63   18.86    15.68   26.26    16.25   3.757
trig_high_ns         15.81   5.985    22.31   7.340    30.58   295.4
edge_threshold_v     1.371   1.762    1.300   1.446    1.019   1.678
===================  ======  =======  ======  =======  ======  ===========

At the five corners at their supplies clk never fell below the supply during
the step, so its recovery starts there, and TRIG was high for 6 ns to 31 ns.
The edge threshold meets its aim at both ends, at 1.019 V at ff_hot and
1.762 V at ss_cold. At ss_cold_0v9 the reference had not started by 40 us, so
clk sat at 0.14 V before the step. The step then left the rail 3.26 V above
clk, and TRIG stayed high for 295 ns while clk charged at 3.8 V/us.

7. Delay
========

The delay block runs with its bias block, its detector and the driver and the
array as ONB load. The supply ramps to the corner supply in 20 us. At 40 us the
rail rises to 4 V in 5 ns and stays there for 200 ns, so the detector raises
TRIG as in an HBM event, and the rail then returns to the corner supply in
50 ns, where the hold is timed.

``set_delay_ns`` runs from TRIG rising through half the rail to ONB falling
through half the rail. ``hold_us`` runs from TRIG falling through half the rail
to ONB rising back through half the rail. TRIG falls 5 ns to 25 ns after its
rise, while the rail is still at 4 V, so the hold includes the rest of the
200 ns plateau. ``hold_0v8_us`` is the same hold in a second circuit of the
deck, in which the rail returns from 4 V to 0.8 V, the sag of a powered fire at
ff_hot, 1.98 V. A latch that is not set during the event, or still set at
100 us, is an error and gives no hold.

The level detector is measured in a third circuit, with TRIG on the rail and clk
at VSS, where xcap holds it on a wake edge, so the diode chain runs throughout.
The rail is ramped from 0 V to 4 V at 1 V/us and back down to 1 V at the same
rate. ``level_onset_v`` is the rail at which the level rises through half the
rail, searched from a 1 V rail because the level follows the first few tenths
of a volt of the rail by coupling. ``level_fall_v`` is the rail at which it
falls back through half the rail. The delay block gave the following figures.

================  =======  =======  =======  =======  =======  ===========
Figure            tt       ss_cold  ss_hot   ff_cold  ff_hot   ss_cold_0v9
================  =======  =======  =======  =======  =======  ===========
set_delay_ns      0.05255  0.05520  0.07494  0.03636  0.05885  1.657
hold_us           2.394    2.972    2.983    1.772    1.772    none
hold_0v8_us       2.345    39.26    2.128    15.87    1.485    none
level_onset_v     2.899    3.278    2.926    2.876    2.616    3.278
level_fall_v      2.806    3.150    2.834    2.771    2.554    3.150
================  =======  =======  =======  =======  =======  ===========

TRIG crosses half the rail near the top of the 5 ns edge, where the level is
already high, so ONB follows within 0.04 ns to 0.08 ns at the supplies. The
hold at the corner supply lies within the 1 us to 10 us window at all five
corners.

The hold at a 0.8 V rail misses the window at the two cold corners, with
39.26 us at ss_cold and 15.87 us at ff_cold. At ss_cold the sample is taken
(nhold 0.58 V), but with 0.8 V of VSG the diode xphdiode cannot carry the
sampled current. hbias falls to VSS, and xpup runs at the current that a VSG of
the whole 0.8 V rail gives it at ss_cold. The 3.2 V fall of the rail has also
pulled the hold node to -0.44 V through xphold, and xpup needs about 39 us to
bring it up to the threshold of xnreset. The powered release of the sign-off
testbenches, with its own rail waveform, gave 20.5 us at ss_cold (section 9.13
of *hubshunt design failures*), which misses the window as well.

At ss_cold_0v9 the event set the latch (1.657 ns), but the latch was still set
at 100 us in both circuits, so ``hold_us`` and ``hold_0v8_us`` have no value and
the runner reported the two missing figures and failed. At 40 us the start-up
kick was still on (NBIAS 0.08 V), so no sample had been taken and nhold sat at
0.06 V. After the event the hold node sat at -0.44 V and had climbed only to
-0.28 V by 100 us on the backstop alone.

The level onset meets its aim at ff_hot (2.616 V, against 2.35 V), and the
hysteresis is 0.06 V to 0.13 V. The level circuit has its own ramp and does not
use the corner supply, so ss_cold and ss_cold_0v9 give the same levels. The
static onset at ss_cold, 3.278 V, already lies above the 2.8 V set rail aimed
for on the HBM edge, where the level rises later still.

8. Driver
=========

The driver drives the array, with the wiring capacitance on ONB and the gate.
The supply ramps to the corner supply in 10 us, and ONB, driven through 1 kohm,
falls with a 100 ps edge at 20 us. ``onb_to_gate_ns`` runs from ONB falling
through half the rail to GATE rising through 90 % of the rail. The driver gave
the following figures.

================  ======  =======  ======  ===========
Figure            tt      ss_cold  ss_hot  ss_cold_0v9
================  ======  =======  ======  ===========
onb_to_gate_ns    1.058   1.519    1.399   350.0
================  ======  =======  ======  ===========

Every driver PMOS is L = 0.18, which slows the turn-on at the 0.9 V rail.

9. Standby
==========

The whole clamp is built from its blocks, each with its own 0 V ammeter at its
VDD pin, and with the wiring capacitance of section 3. The supply ramps to the
corner supply in 100 us through 2 ohm with 500 pF, as in the sign-off standby
testbench, and each current is averaged from 250 us to 300 us. The blocks drew
the following currents, in nA.

=====================  =======  ======
Figure                 tt       ff_hot
=====================  =======  ======
standby_bias_na        93.87    145.5
standby_detector_na    27.15    44.18
standby_delay_na       30.39    162.6
standby_driver_na      0.06345  25.28
standby_array_na       3.568    263.4
standby_total_na       155.0    640.9
=====================  =======  ======

The total at tt meets the 250 nA limit. The delay block draws about one
reference current at tt, because its local copy of the reference (xnsink into
xphdiode) runs at all times. The figure at ff_hot is reported without a limit.

10. Crossings
=============

Each block testbench was run once at the two crossings, with
``benches/blocks/run.sh BLOCK CORNER``. The figures were as follows.

======================  ============  ===========
Figure                  ss_cold_1v98  ff_hot_1v62
======================  ============  ===========
array_current_at_vdd_a  1.804         1.267
array_current_at_0v9_a  0.08425       0.1972
array_rdiff_ohm         0.5836        0.6664
iref_na                 26.63         34.64
ipbias_na               22.76         30.88
startup_us              13.42         11.10
supply_na               128.4         179.7
clk_slew_v_per_us       48.54         9.464
trig_high_ns            1.817         46.74
edge_threshold_v        1.784         1.011
set_delay_ns            none          0.06236
hold_us                 none          2.112
hold_0v8_us             none          1.587
level_onset_v           3.278         2.616
level_fall_v            3.150         2.554
onb_to_gate_ns          1.020         1.074
standby_bias_na         78.58         113.8
standby_detector_na     22.72         32.81
standby_delay_na        24.72         92.81
standby_driver_na       0.06163       14.44
standby_array_na        0.1238        184.3
standby_total_na        126.2         438.2
======================  ============  ===========

At ss_cold_1v98 the 4 V event of the delay testbench does not set the latch,
so the delay block has no set delay and no holds there, and the runner failed.
The event leaves the rail only 2.02 V above a 1.98 V supply, clk is lifted from
1.98 V to 2.28 V during the 5 ns edge, and the rail at 4 V then stands 1.72 V
above clk, below the edge threshold of 1.784 V. Sense peaked at 0.57 V and
TRIG never rose, although the level rose at a 3.6 V rail. A powered event from
the top of the supply range at ss_cold therefore needs a rail above 4 V before
the clamp fires. Every other block worked at both crossings.
