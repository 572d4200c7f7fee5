=====================================
hubshunt 1.8 V rail ESD clamp
=====================================

1. Design
=========

hubshunt is a two-terminal ESD clamp between the 1.8 V rail (VDD) and ground
(VSS) of a gated SKY130 domain. It holds the rail at or below 5 V under a
1.33 A human-body-model pulse (2 kV through 1.5 kohm) into the unpowered
domain, stays off on slow power-up ramps at the tt, ss and ff corners and on
supply ripple, and releases on its own after a 10 ns wake of the domain
through its header switch. It uses only nfet_01v8 and pfet_01v8 and contains
no poly resistor or MIM capacitor.

.. code-block:: text

     VDD ─┬──────────────┬───────────────────┬─────────────────┬──────────────┬─────────
          │              │                   │                 │              │
      ┌───┴────┐  nbias ┌┴───────────┐ trig ┌┴───────────┐ onb┌┴───────┐ gate┌┴───────┐
      │  bias  ├──┬────►│ detector   ├─────►│   delay    ├───►│ driver ├────►│ array  │
      │        │  │     │ RC, edge   │ clk  │ level,     │    │ 3 inv  │     │3000 um │
      │        │  │     │ threshold  ├─────►│ latch,     │    │        │     │        │
      │        │  │     │            │◄─────┤ hold       │    │        │     │        │
      │        │  │     │            │oncopy│            │    │        │     │        │
      │        ├─┐│     └┬───────────┘      └▲──▲────┬───┘    └┬───────┘     └┬───────┘
      └───┬────┘ ││      │         nbias     │  │    │         │              │
          │      │└──────┼───────────────────┘  │    │         │              │
          │      └───────┼────── pbias ─────────┘    │         │              │
     VSS ─┴──────────────┴───────────────────────────┴─────────┴──────────────┴─────────

A large NMOS array (60 units of 10 fingers, 5 um by 0.15 um, 3000 um in all)
conducts the pulse. Its gate is driven by three tapered inverters from a
cross-coupled latch. The detector is a modified-RC network: a subthreshold
PMOS resistor, biased from a resistorless current reference, charges a
100 fF MOS capacitor (node clk), which sits at the rail in normal operation. A
fast rail edge leaves clk behind, and trig rises once the rail stands an NMOS
and a PMOS threshold above clk, whether the rail started from 0 V or from the
supply. The 0.6 V ripple step stays below that threshold at every corner.

trig sets the latch only through a set stack gated by a rail-level detector, a
chain of three NMOS diodes mirrored against a long PMOS pull-up with
hysteresis. The chain runs only while the rail stands above clk, so it draws
nothing at rest. Its static onset lies above 2.35 V at every corner, so no
wake of the domain sets the clamp, and on the HBM edge the level switches
within a fraction of a nanosecond. Once the set stack pulls ONB low, a set
assist completes the flip and the driver lifts the gate to the rail.

While the latch is reset the hold timer samples the reference's NBIAS on a
75 fF capacitor. An edge or the set opens the sample switches, and a mirror
of the sampled current charges the hold node once trig falls, until xnreset
flips the latch back. The hold therefore ends even when the reference stalls
at a sagged rail, though later than its 10 us aim at the cold corners
(section 9), and a fire with the supply on lets go within a few microseconds. A reset pull-up brings clk back to the rail while the latch is
reset.

2. Pins
=======

The clamp has two pins, each a bus at one edge of the cell, labelled on met3
beside the array and on met4 to the top.

=====  ======  ===========================================================
Pin    Type    Function
=====  ======  ===========================================================
VDD    supply  Protected rail, 1.8 V nominal (left bus)
VSS    ground  Domain ground and array source and body (right bus)
=====  ======  ===========================================================

3. Operating conditions
=======================

The characteristics of section 4 hold over the following conditions, which
are those of the specification and of the testbenches.

==================================  ========  ========  ========  ======
Condition                           Min       Typ       Max       Unit
==================================  ========  ========  ========  ======
Supply (VDD to VSS)                 1.62      1.8       1.98      V
Temperature                         -40       27        85        C
Domain decoupling on the rail                 500                 pF
Header resistance at a wake                   2                   ohm
Wake edge, 0 to supply                        10                  ns
Power-up ramp, 0 to supply          20                            us
HBM pulse into the unpowered rail             1.333     2.0       A
Supply ripple, PRBS9 at 500 Mb/s              0.6                 V pp
==================================  ========  ========  ========  ======

The HBM pulse rises linearly to its peak in 10 ns and decays with a 150 ns
time constant, with 1.5 kohm across the source, and drives the rail with its
500 pF. The 2.0 A pulse (3 kV) is held by the project's own rows, and so is a
2.67 A (4 kV) pulse into the domain powered at 1.98 V.

4. Electrical characteristics
=============================

Every figure in the table below comes from ``signoff run
signoff/hubshunt.toml --release`` (*hubshunt recorded runs*, section 14). The
source column says whether a figure was simulated on the netlist that Magic
extracts from the drawn layout (capacitance only), read from the drawn metal
by the rails bench, or compares the Verilog-A model with that extracted
netlist. Min and max are taken over the five corners, the supplies of each row
and its mismatch samples, and typ is the figure at tt and its own supply. The
limits are the specification's, except the rows that it only reports and the
project's own rows, which follow the locked rows.

.. include:: characteristics.rst

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). With resistance
extracted as well (``signoff run signoff/hubshunt_layout.toml``, which runs
tt, ss_hot and ff_cold), the HBM peak rail is 4.187 V at ff_cold. The model
row was not measured at ff_hot in the release run, and misses its limit there
(section 7.2).

Standby current at ff_hot (1.98 V, 85 C) is 668.7 nA. In the standby block
testbench at ff_hot the array's off-state leakage is 263.4 nA, the delay
block's 162.6 nA and the bias generator's 145.5 nA (*hubshunt block
testbenches*).

5. Typical curves
=================

Each plot names the run that made it in its footnote. ``make curves``
(``doc/curves.py``) reruns every one with ``signoff sim signoff/hubshunt.toml``
on the extracted netlist.

.. figure:: curve_hbm.png

   Rail and gate under the 1.33 A HBM pulse at tt and at ss_cold, the worst
   corner. The peak comes as the array turns on, shortly after the latch sets
   at a rail of 2.86 V at tt and 3.85 V at ss_cold.

.. figure:: curve_powered.png

   Rail and clamp current under a 2.67 A pulse into the domain powered at
   1.98 V through its 2 ohm header, at tt and ss_cold. The clamp fires and
   holds the rail at 4.50 V and 4.86 V, and lets go within a few microseconds
   with the supply on.

.. figure:: curve_wake.png

   Clamp current after a 10 ns wake to 1.62 V and 1.98 V at tt. The current
   falls below 10 uA within 0.4 us, and the latch does not set.

.. figure:: curve_ramp.png

   Rail and gate during the 100 us power-up to 1.98 V at ff_hot.

.. figure:: curve_ripple.png

   Rail and gate under 0.6 V peak-to-peak PRBS9 ripple at 500 Mb/s, ff_hot,
   with no decoupling.

.. figure:: curve_array_iv.png

   Array current against the rail with the gate forced, from the model
   bench's block run at tt (points), and the model's fitted I-V (lines).

.. figure:: curve_model.png

   The Verilog-A model against the extracted transistors under the 1.33 A
   HBM pulse at tt.

6. Layout
=========

The clamp is one Magic cell, hubshunt, of 60.2 um by 142.5 um (8578 um2),
drawn by ``layout/hubshunt.tcl`` from the kit's device generators. The 60
array units sit in an 8 by 8 grid with the four centre slots empty, so that a
met2 H-tree feeds every unit gate through the same path (0.19 % spread,
0.050 ns to the farthest finger). Drains and sources are strapped on met3 and
met4 fingers to the VDD bus on the left and the VSS bus on the right, with an
effective series resistance of 0.0226 ohm and 0.0223 ohm at 1.33 A. The
control strip above the array holds the bias, detector, delay and driver
blocks in their own tap rings, the reference pair in a common-centroid row and
the PMOS mirrors in one row. The level detector, the sampled hold and the
larger detector capacitors of the second generation made the strip 37 um
taller and the cell 4.7 um wider than the first generation's 5868 um2. The
cell is clean in KLayout's and Magic's DRC and matches its schematic in LVS,
and ``make layout`` writes its LEF abstract (``build/layout/hubshunt.lef``),
which passes the analog configuration's LEF check.

.. figure:: hubshunt_layout.png

   The drawn clamp (``make layout-png``).

7. Model
========

7.1 Equations
-------------

``model/hubshunt.va`` is a Verilog-A model of the clamp between VDD and VSS
for full-chip ESD and power-up simulations. ``make model`` compiles it with
OpenVAF, and ngspice loads it with ``osdi``. It is continuous in time, because
OpenVAF compiles cross, timer, transition, idtmod and absdelay but simulates
them wrongly. Every state is a node voltage on 1 pF. The states are clk, the
edge sense e and the level h (0 low, 1 high), the latch state s (0 reset,
1 set), hold, two driver stages and the gate. With V the rail,
rise(x, w) = (1 + tanh(x / w)) / 2 with w = 0.05 V where no width is given,
and sp(x, w) = w ln(1 + exp(x / w)), they obey:

.. code-block:: text

    clk       d clk/dt = clk_couple dV/dt + clk_slew tanh((V - clk) / clk_linear)
                         + clk_reset (1 - s)(V - clk)
    sense     lag de/dt = rise(V - clk - edge_trip - edge_body clk) - e
              lag   = max(edge_time rise(clk - 1 V, 0.1 V), 10 ps)
              trig  = V e
    level     20 ps dh/dt = rise(V - set_level + set_hysteresis h) - h
    latch     set_time ds/dt = set (1 - s) - (1 - set)(reset + dead) s + 4 s (1 - s)(s - 1/2)
              set   = e h
              reset = rise(hold - hold_level, 0.02 V)
              dead  = rise(0.2 V - V)
    hold      d hold/dt = hold_couple dV/dt
                          + hold_slope (max(V, 0.01 V) / 1.8 V)^hold_power tanh((V - hold) / clk_linear)
                          - rise(trig - 0.6 V) hold / 0.2 ns + sp(-0.45 V - hold, 0.01 V) / 0.2 ns
    driver    tau_s dx1/dt = V rise(s - 1/2) - x1
              tau_s dx2/dt = V rise(x1 - V/2) - x2
              tau_o dVg/dt = V rise(x2 - V/2) - Vg
              tau_o = max(driver_delay - driver_start, 0.1 ps) / ln 1.8
              tau_s = max((driver_delay / ln 2 - tau_o) / 2, 0.1 ps)
    array     veff  = sp(Vg - array_vth + array_eta V, 2 array_n vt)
              on(Vg) = array_k veff^array_alpha / (1 + array_theta veff)
                       tanh(V / (array_knee veff + 0.05 V))
                       (1 + array_lambda V + array_impact exp(-array_field / max(V, 0.05 V)))
              I     = on(Vg) - on(0) + off_current (max(V, 0) / 1.8 V)^off_power
                      + rail_capacitance dV/dt

The detector's clk is charged by the reference current into its capacitance,
clk_slew being their ratio, and takes clk_couple of every rail edge through
its capacitance to the rail. While the latch is reset the reset pull-up also
draws clk to the rail, clk_reset being its conductance over that capacitance.
The edge sense rises once the rail stands edge_trip above clk, plus edge_body
of clk for the body effect of the NMOS diode. edge_body can be negative at the
ff corners, where the threshold falls slightly as clk rises. With clk high, as
on a powered rail where the sink holds sense at VSS, the sense follows after a
lag of edge_time. On an unpowered rail the edge itself precharges sense, and
the sense follows within the 10 ps floor.

The level detector is high above set_level on a rising rail and low again
set_hysteresis below it, and its own 20 ps lag keeps the hysteresis a state.
The latch is a continuous bistable state. It sets only while the edge sense
and the level are both high, as the level detector gates the set stack, and
hold resets it. The dead-rail term resets the latch below 0.2 V, as the
transistor latch powers up reset, and keeps the start point a single solution.

The hold node charges at hold_slope at a 1.8 V rail, scaled by a power of the
rail for the sampled bias, and takes hold_couple of every rail edge through
its capacitor to the rail. trig above 0.6 V clears it. A falling rail pulls
hold below VSS until the drain junction of the clear device conducts at
0.45 V. Each driver inverter switches at half the rail and then slews as a
first-order lag. The array's on-state term is fitted from 10 mA up and does
not reach the off state, so its value at a grounded gate is taken off and the
off current of the whole clamp, fitted at a grounded gate, put in.

7.2 Fit
-------

The model bench (``measure/model.py``, bench model in
``signoff/hubshunt.toml``) fits the parameters at each corner from block runs
on the extracted transistors, which it drives through sign-off's header and
netlist with sources on the clamp's labelled inner nets. Each slow run is a
deck of its own, because the five on one deck crawled at ff_hot. It writes no
cache and shares no results with other benches. The block runs are these:

==========  ================================================  ===============================
Run         Stimulus                                          Parameters
==========  ================================================  ===============================
array       gate forced from 0 V to 5 V, ONB held at the      array_* (points of 10 mA or more,
            rail, rail swept 0 V to 5 V                       gate at most 3 V and the rail),
                                                              off_* (grounded gate, rail
                                                              0.2 V to 2.4 V)
edges       ONB stepped low at fixed rails of 2.5, 3.5 and    driver_start, driver_delay
            4.5 V                                             (10 % and 50 % of the gate)
edges       0.667 A and 1.333 A ramped in 10 ns into 500 pF,  set_level, set_time (rail at
            the rising edge of the HBM pulse, nothing forced  half set), rail_capacitance
                                                              (charge from 1 V to 2 V)
thresholds  rail held at vdd + 0.5 V and vdd + 2 V, clk       edge_trip, edge_body (rail to
            forced down from the rail at 1 V/us, ONB high     clk at half trig)
thresholds  rail ramped from vdd to 4.5 V and back at         set_hysteresis (rails at which
            1 V/us, clk at VSS, ONB high                      the level rises and falls)
reset       latch set by a 4 V rail and trig pulse, hold      hold_level
            forced from 0 V to the supply in 2 us
slow        10 ns power-up, a 0.5 V rail step at 25 us,       clk_couple, clk_slew,
            latch held set                                    clk_linear
slow        the same step, latch free                         clk_reset
slow        clk held at the rail, a 3 V rail edge at          edge_time
            0.5 V/ns at 27 us
slow        trig pulse at 20 us, rail steady at the supply    hold_slope
slow        the same trig pulse with the rail at 1.1 V, then  hold_power, hold_couple
            stepped down by 0.25 V at 24.2 us
==========  ================================================  ===============================

set_level and set_time are fitted so that the model's latch, integrated with
the level's own lag and the fitted hysteresis, half sets at the rails of both
edges. On the extracted level detector a fast edge lifts the level output
partway and opens the set stack below the static level, so the faster edge
can set the lower. Where it sets more than 0.06 V below the slower one,
set_level is fitted to the 1.333 A edge alone and set_time is held at its
10 ps floor.

It then runs the hbm stimulus at 1.333 A on the transistors and on the model
and prints peak_error_pct, the difference of their peak rails over the first
microsecond relative to the transistors', with every fitted parameter and the
model's set rails under both edges. The fitted parameters at each corner are
given in the table below.

.. include:: model_parameters.rst

In the release run the model's peak rail differs from the transistors' by
0.04 % to 2.54 % at 1.33 A at tt, ss_cold, ss_hot and ff_cold. At ff_hot the
slow block run did not finish within the bench's 30-minute time-out, so that
corner has no figure and no card. Once each slow run had a deck of its own,
``signoff sim signoff/hubshunt.toml model --corner ff_hot`` gave 5.18 %
(model 2.823 V, transistors 2.977 V), which misses the specification's 5 %,
and the row stands in ``signoff/pending``. The model sets there at the
transistors' 2.229 V, so the error lies after the set.

This agreement holds for the pulse of section 3. Under the pulse of a series
RLC HBM network the model reads high at every corner that has a card, and at
ff_cold it misses the 5 % limit.

The model follows the set level only at the 1.33 A edge of its agreement row.
The transistors' set level falls as the edge gets faster (3.451 V at 0.5 A,
3.099 V at 1.0 A, 2.850 V at 1.333 A and 2.721 V at 2.0 A, extracted netlist
at tt), which a fixed level with hysteresis cannot follow. Below 1.333 A the
model therefore sets up to about 0.6 V low at tt. Under the slower 0.667 A
edge the transistors set at 3.448 V and the model at 2.837 V (the model bench
at tt, extracted netlist with the 100 fF detector capacitor). Above
1.333 A the transistors set lower still, so the model sets late there.

7.3 Records on the model
------------------------

Records too long for CI run on the model fitted at each corner by a fresh
model bench (``make records-hbm`` and ``make records-wake``,
``measure/records.py``). They have not been rerun on the second-generation
model, so ``doc/records_hbm.rst`` and ``doc/records_wake.rst`` still hold the
first generation's records and are not part of this datasheet. Every HBM level
up to 2 kV lies at or below the 1.33 A edge at which the set level is fitted,
so on the second-generation model below 2 kV the latch is expected to set
early and the peak rail to read low (section 7.2).

8. Verification
===============

``.ci/run`` runs the tests, builds the layout and the model, and runs
``signoff run`` on both configurations. ``signoff/hubshunt.toml`` judges every
locked and project row on the extracted netlist at the five corners, both
supplies where a row names them, and 40 fixed-seed mismatch samples for the
ramp at ff_hot and ss_cold, the wake at ss_cold, the bias start-up at
ss_cold, and the static onset and the ONB decision at ff_hot. ``signoff/hubshunt_layout.toml`` holds the drawn cell to DRC, LVS and
the HBM peak rail with RC extraction at tt, ss_hot and ff_cold. The crossings
(ss at 1.98 V, ff at 1.62 V, and the wiring scaled by 0.8 and 1.2 in place of
the kit's capacitance corners, which leave Magic's wiring unchanged) were run
once outside CI and missed no row (*hubshunt recorded runs*, section 7).

The powered_hbm bench applies the HBM pulse to the domain powered through its
2 ohm header and 500 pF, 20 us after a 10 ns wake, and its rows hold the peak
rail, the clamp's peak current and the release at every corner and both
supplies. The wake bench adds a static onset row at 2.35 V, and the HBM bench
margin rows on the set rail and the peak rail. The rows that the drawn clamp
misses are listed in ``signoff/pending``, and the figures of every new row are
in *hubshunt recorded runs*, section 16.

Four planted faults, each a patch applied by sign-off to a copy of the
project, must each fail the row given below.

.. list-table::
   :header-rows: 1
   :widths: 22 50 28

   * - Fault
     - Slip
     - Caught by
   * - driver_pmos_width
     - last driver PMOS drawn and netlisted at a tenth of its width
     - hbm_clamp_share at two corners (86.11 % at ss_cold)
   * - set_nmos_width
     - set device xnset drawn and netlisted at 0.7 um for 3 um
     - not caught, a listed miss in ``signoff/pending``: the peak rail rises
       by 0.04 V to 0.11 V, because the level detector decides the set
   * - layout_vdd_finger_vias
     - via3 rows of the VDD fingers left out of the layout
     - rails_vdd_density_m34 (59.1 mA/um)
   * - level_bypass
     - gate of the level detector's set switch xnenable wired to the rail
       in schematic and layout
     - wake_static_onset at every corner (1.10 V to 1.27 V)

The clamp contains no logic, so there is no Icarus testbench and no OpenROAD
flow.

9. Limitations
==============

- nfet_01v8 and pfet_01v8 are characterised up to 1.95 V. Every HBM figure
  between 2 V and 5 V extrapolates the models, which contain no snapback or
  breakdown.
- Sign-off extracts capacitance only. The analog configuration, which
  extracts the distributed resistance, gives a peak rail of 4.187 V at worst
  (ff_cold) at the three corners that it runs.
- At ss_cold the clamp does not fire on a 1.33 A pulse into the powered
  domain (2.8 mA at 1.62 V and 3.0 mA at 1.98 V), because the extracted wiring
  lifts clk on the edge. The 2 ohm header then holds the rail at 4.23 V and
  4.59 V. A 2.67 A pulse fires it at every corner (*hubshunt design failures*,
  section 10.1).
- The level detector's onset is highest at ss_cold, where the unpowered HBM
  pulse sets the latch at a 3.85 V rail and the rail peaks at 4.58 V. At the
  nominal ss_cold corner a pad diode network around the clamp thus has 0.42 V
  left under the 5.0 V limit. Mismatch of the level detector leaves much less
  in some parts.
- At a rail sagged to 0.8 V the hold lasts 39.3 us at ss_cold and 15.9 us at
  ff_cold in the delay block testbench, against the aim of 1 us to 10 us. An
  event at a 0.9 V supply before the reference has started takes no bias
  sample, and only the backstop ends the hold, after more than 100 us.
- A slow power-up was seen to fire the clamp at the sf corner and in some
  mismatch samples at tt. The clamp sets at a low rail before the reference
  has started, and then holds the rail down through the header until the
  backstop ends the hold, after the ramp.
- The model follows the set level only at the 1.33 A edge of its agreement
  row (section 7.2). It has no reference start-up, so its pull-up and detector
  currents are present from the first instant, and its driver delay is the
  mean over rails of 2.5 V to 4.5 V.
