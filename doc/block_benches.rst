==========================
hubshunt block testbenches
==========================

1. Design
=========

hubshunt is a 1.8 V power-rail ESD clamp on the SKY130 process. A subthreshold
current reference (``hubshunt_bias``) biases an RC edge detector
(``hubshunt_detector``). The detector output TRIG sets a latch with a hold timer
(``hubshunt_delay``), whose output ONB drives three inverters
(``hubshunt_driver``) into the gate of a 3000 um NMOS array (``hubshunt_array``).
The set level of the latch lies above the highest supply, so only an edge that
lifts the rail beyond about 2.3 V sets it.

Every block has its own ngspice testbench in ``benches/blocks/``, in which the
block is loaded by the neighbouring blocks it sees in the clamp. Each testbench
prints a few figures, and the unit of a figure is part of its name. These are
schematic block runs outside sign-off. Every number on this page was produced by
``benches/blocks/run.sh all``, except the crossings of section 10. They run in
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
HSPICE-compatible mode. It copies the deck and the cells it includes, runs
``ngspice -b`` and keeps the log as ``ngspice.log``. Only the figure lines (``name = value``) are printed. The
runner exits non-zero when ngspice fails, when the log holds an error or a
failed measurement, or when a figure is missing.

``benches/blocks/run.sh all`` runs every block at its corners, three
simulations at a time, and prints one table per block.

Every deck uses Gear integration, because the trapezoidal rule rings on the
capacitor currents of these circuits. The transients start from zero on every
node and bring the supply up by a ramp, so no DC operating point of a latch is
solved. The two DC sweeps (array and inverter copy) contain no latch.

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
reference current into the xn4 stack. At 0.9 V the reference settles after
35.9 us, longer than the detector testbench's 40 us settling allows for.

6. Detector
===========

The detector runs with its bias block, with the delay block as TRIG load and
with the wiring capacitance of the drawn clamp on the nets between them (nbias
39 fF, pbias 37 fF to VSS and 24 fF to the rail, trig 19 fF, onb 22 fF, gate
605 fF, the totals of the extracted netlist). The supply ramps to the corner supply in
20 us, stays there until 40 us and then steps up by 0.5 V in 10 ns.

``clk_slew_v_per_us`` is the slope of ``xdet.clk`` between 20 % and 80 % of its
recovery from its minimum to the new rail. The minimum is taken from the start
of the step. ``trig_high_us`` is the time TRIG spends above half the rail in the
30 us after the step. ``inverter_trip_v`` is the input level at which a copy of
the first inverter (NMOS w = 1, PMOS w = 2, both l = 0.15) crosses half of a
fixed 1.98 V rail in a DC sweep. The detector gave the following figures.

===================  ======  =======  ======  =======  ======  ===========
Figure               tt      ss_cold  ss_hot  ff_cold  ff_hot  ss_cold_0v9
===================  ======  =======  ======  =======  ======  ===========
clk_slew_v_per_us    3.448   2.696    2.927   3.692    4.180   1.333
trig_high_us         0       0        0       0        0       0.9866
inverter_trip_v      0.9451  0.9078   0.9749  0.9108   0.9791  0.9078
===================  ======  =======  ======  =======  ======  ===========

At the five corners clk never fell below the level it held before the step,
and TRIG peaked below 1 mV. TRIG therefore never crossed half the rail, and
``trig_high_us`` reads 0. At ss_cold_0v9 the reference had not settled by
40 us, so clk sat at 0.18 V with TRIG high before the step, and clk charged
only after the step. The 1.4 V rail of that step is far below the set level
of the latch. The trip point is near 0.95 V, because the first inverter is now
balanced (section 2 of *hubshunt design failures*).

7. Delay
========

The delay block runs with its bias block and with the driver and the array as
ONB load, plus the wiring capacitance of the drawn clamp given in section 6. The supply ramps to the corner supply in 20 us. A TRIG at the corner
supply is below the set level, so the latch is set as in an HBM event: at 40 us
the rail and TRIG rise to 4 V in 5 ns and stay there for 200 ns, the rail
returns to the corner supply in 50 ns, and TRIG, driven through 1 kohm, falls
at 40.5 us. The hold is then timed at the corner supply.

``set_delay_ns`` runs from TRIG rising through half the rail to ONB falling
through half the rail. ``hold_us`` runs from TRIG falling through half the rail
to ONB rising back through half the rail. The two levels come from a second
circuit in the same deck, with TRIG tied to the rail and the rail ramped to
1 V in 1 us and on to 4 V at 5 us, starting from zero on every node.
``onb80_rail_v`` is the rail at which ONB first falls below 80 % of the rail,
up to which the latch is decided reset, and ``enable_rail_v`` the rail at which
it falls below half the rail. ONB starts below both while every device is off,
so the falls are taken after ONB has first risen above half the rail. The delay
block gave the following figures.

================  ======  =======  ======  ===========
Figure            tt      ss_cold  ff_hot  ss_cold_0v9
================  ======  =======  ======  ===========
set_delay_ns      2.017   1.740    1.415   2.383
hold_us           27.58   94.59    5.238   none
onb80_rail_v      2.290   2.260    2.328   2.260
enable_rail_v     2.795   2.759    2.749   2.759
================  ======  =======  ======  ===========

The level circuit has its own ramp and does not use the corner supply, so
ss_cold and ss_cold_0v9 give the same levels. Below ``onb80_rail_v`` the set
stack alone dents ONB, and the assist completes the set within a few tens of
millivolts below ``enable_rail_v``. The hold is long after this event, because
the rail's return from 4 V to the supply pulls PBIAS through its wiring and the
reference takes tens of microseconds to recover. With 2 fF on PBIAS the hold
was 11.8 us at tt and 28.3 us at ss_cold. At ss_cold_0v9 the latch did not
reset within the 160 us after TRIG fell, so ``hold_us`` has no value there and
the runner reports the missing figure. The hold only ends a powered event, since
a wake does not set the latch and an unpowered HBM event ends with the rail at
VSS.

8. Driver
=========

The driver drives the array, with 605 fF of gate wiring and 22 fF on ONB.
The supply ramps to the corner supply in 10 us, and ONB, driven through 1 kohm,
falls with a 100 ps edge at 20 us. ``onb_to_gate_ns`` runs from ONB falling
through half the rail to GATE rising through 90 % of the rail. The driver gave
the following figures.

================  ======  =======  ======  ===========
Figure            tt      ss_cold  ss_hot  ss_cold_0v9
================  ======  =======  ======  ===========
onb_to_gate_ns    1.028   1.487    1.358   349.7
================  ======  =======  ======  ===========

Every driver PMOS is L = 0.18, which costs turn-on at the 0.9 V rail (129 ns
with L = 0.15). A wake no longer sags the rail, because it never sets the
latch.

9. Standby
==========

The whole clamp is built from its blocks, each with its own 0 V ammeter at its
VDD pin, and with the wiring capacitance of section 6. The supply ramps to the corner
supply in 100 us through 2 ohm with 500 pF, as in the sign-off standby
testbench, and each current is averaged from 250 us to 300 us. The blocks drew
the following currents, in nA.

=====================  =====  ======
Figure                 tt     ff_hot
=====================  =====  ======
standby_bias_na        93.89  145.5
standby_detector_na    27.57  139.8
standby_delay_na       0.017  1.430
standby_driver_na      0.063  25.28
standby_array_na       3.568  263.4
standby_total_na       125.1  575.4
=====================  =====  ======

The schematic sign-off standby row gives 125.1 nA and 573.7 nA, and the
extracted layout 136.0 nA and 594.9 nA. At
ff_hot the array leaks 88 pA/um in this mode, where ngspice's default mode
gives 2.6 pA/um.

10. Crossings
=============

Each block testbench was run once at the two crossings, with
``BLOCKS_OUT=DIR benches/blocks/run.sh BLOCK CORNER``. Every block worked, and
the figures were as follows.

=====================  ============  ===========
Figure                 ss_cold_1v98  ff_hot_1v62
=====================  ============  ===========
iref_na                26.63         34.64
startup_us             13.42         11.10
clk_slew_v_per_us      3.539         3.355
trig_high_us           0             0
set_delay_ns           1.886         2.088
hold_us                24.71         9.135
onb80_rail_v           2.260         2.328
onb_to_gate_ns         0.9840        1.042
array_rdiff_ohm        0.5836        0.6664
standby_total_na       101.5         392.6
=====================  ============  ===========

