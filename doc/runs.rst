========================
hubshunt recorded runs
========================

1. Runs
=======

Every figure on this page comes from the drawn clamp's extracted netlist unless
its table says schematic. The layout is built by ``make layout``, and sign-off
extracts it with Magic, capacitance only in ``signoff/hubshunt.toml`` and with
resistance in ``signoff/hubshunt_layout.toml``. These commands made the
figures:

- ``signoff run signoff/hubshunt.toml --release`` (every locked and project
  row on the extracted netlist, the model bench and the planted faults, see
  section 14),
- ``signoff run signoff/hubshunt_layout.toml`` (DRC, LVS and the HBM peak rail
  with RC extraction, verdict SIGNOFF PASS),
- ``signoff sim signoff/hubshunt.toml BENCH ... --schematic -j 8`` for every
  bench, for the schematic figures, which have no wiring capacitance,
- the commands named in sections 6 to 8 and 11 to 13 for the runs outside CI,
- ``benches/blocks/run.sh all`` for the block testbenches, whose tables are in
  *hubshunt block testbenches*.

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V,
85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C).

Sections 2 to 13 and 15 record the drawn first-generation clamp, before its
detector, latch and hold were replaced. Sections 14 and 16 record the drawn
second generation, which is the released clamp.

2. HBM pulse
============

The HBM testbench gave the following figures. The set rail is the rail at which
ONB falls through half the rail, and the delay runs from there to the gate at
90 % of the rail. The RC column is the analog configuration, which runs tt,
ss_hot and ff_cold only.

==========  =========  =========  =========  ==========  =========  ========
Corner      Peak rail  Peak rail  Peak rail  Least       Set rail   Set to
            (V)        schematic  RC (V)     share (%)   (V)        gate (ns)
                       (V)
==========  =========  =========  =========  ==========  =========  ========
tt          3.827      3.520      3.942      98.14       3.181      0.702
ss_cold     3.793      3.502      --         97.51       3.140      0.693
ss_hot      4.025      3.691      4.127      97.08       3.272      0.796
ff_cold     3.516      3.231      3.655      98.01       2.993      0.590
ff_hot      3.789      3.442      --         96.87       3.189      0.677
==========  =========  =========  =========  ==========  =========  ========

The wiring raises the peak rail by about 0.3 V, because the gate carries
605 fF of wiring against the 200 fF once estimated and because onb and trig
carry about 20 fF each. The array's differential resistance at 1.33 A is
0.623 ohm at tt and 0.719 ohm at ss_hot (``benches/blocks/run.sh array``).

The larger pulses gave the following figures. The 2.0 A pulse is a project row.
The 2.67 A pulse (4 kV) was run outside CI with
``signoff sim signoff/hubshunt.toml hbm_margin --at ipeak=2.67 -j 3``.

==========  ==========  ==========  ==========  ==========
Corner      2.0 A peak  2.0 A       2.67 A      2.67 A
            rail (V)    share (%)   peak (V)    share (%)
==========  ==========  ==========  ==========  ==========
tt          4.042       97.48       4.222       97.39
ss_cold     4.002       97.01       4.172       97.02
ss_hot      4.261       97.68       4.463       96.41
ff_cold     3.695       98.03       3.847       98.85
ff_hot      3.990       96.36       4.155       97.53
==========  ==========  ==========  ==========  ==========

At 2.67 A and ss_hot the latch held through the whole 1.5 us run. Hold was
pulled to -0.30 V as the rail fell, and the gate followed the rail down.

3. Power-up and ripple
======================

The power-up ramps run to 1.98 V at every corner, and the ripple at the corner
supply. The gate peaks were as follows (V).

==========  =========  =========  =========  =========  =========
Corner      100 us     20 us      Ripple     100 us     Ripple
            ramp       ramp                  schematic  schematic
==========  =========  =========  =========  =========  =========
tt          0.132      0.162      0.039      0.127      0.035
ss_cold     0.205      0.227      0.040      0.190      0.034
ss_hot      0.099      0.130      0.052      0.099      0.045
ff_cold     0.176      0.199      0.028      0.166      0.020
ff_hot      0.086      0.109      0.048      0.089      0.039
==========  =========  =========  =========  =========  =========

The 40 mismatch samples of the 100 us ramp peak between 0.080 V and 0.091 V at
ff_hot, and between 0.201 V and 0.209 V at ss_cold.

4. Wake
=======

The wake testbench brings the supply up in 10 ns through the 2 ohm header. A
wake does not set the latch, so the release is the end of the start-up
currents. The figures at each corner and supply were as follows.

==========  ======  ============  ================  ==============
Corner      Supply  Release (us)  Bias settle (us)  ONB undecided
                                                    (ns)
==========  ======  ============  ================  ==============
tt          1.62 V  0.314         8.418             2.175
tt          1.98 V  0.195         6.653             1.806
ss_cold     1.62 V  0.340         10.63             3.060
ss_cold     1.98 V  0.201         8.184             2.520
ss_hot      1.62 V  0.348         8.599             2.024
ss_hot      1.98 V  0.224         7.170             1.718
ff_cold     1.62 V  0.266         10.25             2.242
ff_cold     1.98 V  0.161         7.476             1.966
ff_hot      1.62 V  0.282         6.900             0.876
ff_hot      1.98 V  0.207         5.738             1.170
==========  ======  ============  ================  ==============

The 40 mismatch samples at ss_cold, 1.62 V release within 0.355 us. Over the 40
samples at ss_cold and both supplies the reference settles within 15.01 us
(sample 13 at 1.62 V), against 16.22 us on the schematic, and ONB is undecided
for 2.41 ns to 2.66 ns at 1.98 V. A second wake 2 us after the rail is
discharged releases within 0.206 us, and one 10 ms after within 0.345 us, at
every corner and supply, with ONB undecided for 2.84 ns at most.

5. Standby and rails
====================

Standby current is 136.0 nA at tt, 1.8 V, 27 C, and 594.9 nA at ff_hot,
1.98 V, 85 C (125.1 nA and 573.7 nA on the schematic). The block standby
testbench splits it as follows (nA).

==========  =====  ======
Block       tt     ff_hot
==========  =====  ======
bias        93.89  145.5
detector    27.57  139.8
delay       0.017  1.430
driver      0.063  25.28
array       3.568  263.4
total       125.1  575.4
==========  =====  ======

The rails bench read the built layout and gave the following figures.

======================================  ========  ========
Figure                                  VDD       VSS
======================================  ========  ========
Effective series resistance (ohm)       0.0227    0.0223
Worst density, met1 and met2 (mA/um)    9.74      8.12
Worst density, met3 and met4 (mA/um)    31.6      31.2
======================================  ========  ========

The gate feeds of the 60 units differ by 0.25 %, and the farthest finger's feed
time constant is 0.050 ns. The drawn clamp measures 55.5 um by 105.7 um
(5868 um2).

6. Metal resistance in series
=============================

Because ``signoff/hubshunt.toml`` extracts capacitance only, the HBM testbench
was rerun once on its extracted netlist with 0.0227 ohm in series with VDD and
0.0223 ohm with VSS (the rails bench's figures), in a scratch copy of each
corner's deck from ``signoff sim signoff/hubshunt.toml hbm``. The peak rail
moved from 3.827 V to 3.827 V at tt, 3.793 V to 3.795 V at ss_cold, 4.025 V to
4.027 V at ss_hot, 3.516 V to 3.517 V at ff_cold and 3.789 V to 3.785 V at
ff_hot, because the peak comes before the array carries most of the current.
The analog configuration, which extracts the distributed resistance, gives
4.127 V at worst.

7. Crossings
============

The supply crossings were run once on the extracted netlist with
``signoff sim signoff/hubshunt.toml ripple standby --corner ss_cold --at vdd=1.98``
and ``--corner ff_hot --at vdd=1.62``. The ripple gate peaked at 0.032 V and
0.054 V, and standby was 109.8 nA and 410.2 nA. The wake rows already run both
supplies at every corner, and the HBM testbench is unpowered. The block
testbenches at the crossings are in *hubshunt block testbenches*, section 10.

Sign-off's capacitance corners leave Magic's wiring capacitance unchanged. A
scratch configuration with ss at -40 C and cap low and ff at 85 C and cap high
gave exactly the figures of ss_cold and ff_hot. The wiring was therefore scaled
by 0.8 and 1.2 in scratch copies of the extracted decks of hbm, ramp, wake and
ripple at both corners. The worst figures were a peak rail of 3.862 V (ff_hot,
1.2), a ramp gate peak of 0.204 V and a release of 0.350 us (ss_cold, 1.2), and
a ripple gate peak of 0.049 V (ff_hot, 1.2). No row was missed.

8. Outside the rows
===================

A scratch testbench applied the HBM pulse at 30 us to a rail already powered at
1.8 V through the 2 ohm header (extracted netlist, tt). The latch did not set,
and the supply's path through the header held the rail at 4.1 V. The note in
*hubshunt design failures*, section 7.6, keeps this case. The same stimulus on
the model, with the model bench's card at tt, peaked at 4.42 V and did not set
its latch either.

9. Run time
===========

One extracted run of each bench, eight at a time, took 13 s (hbm, hbm_margin),
6 s to 7 s (ramp, ramp20, wake, standby), 12 s (rewake_short), 48 s (ripple)
and 99 s (rewake_long at ss_cold, 1.98 V, alone). Each bench's time limit is
set well above these. On the first generation ``.ci/run`` in a clean clone
with an empty HOME took 1418 s (24 minutes) on eight cores, with both verdicts
SIGNOFF PASS.

On the second generation ``.ci/run`` in a clean clone of main with an empty
HOME took 1492 s (25 minutes) on eight cores, the two configurations side by
side. The models configuration's spec check took 1196 s and the analog
configuration's 1458 s, most of it in its three RC-extracted HBM runs. Both
verdicts were SIGNOFF OPEN, open only for the rows in ``signoff/pending``. The
model bench now takes about 7 minutes to 11 minutes a corner.

10. Model bench
===============

The model bench fitted the following parameters of the timing path and
compared the model with the extracted transistors under the 1.33 A pulse. The
set level and set time come from the rail at which the latch half sets under
rail ramps of 0.5 V/ns and 2 V/ns, and the driver figures from ONB steps at
fixed rails of 2.5 V to 4.5 V. Every parameter at every corner is in *hubshunt
datasheet*, section 7.2.

==========  =========  =========  =========  =========  =========  =========  =========  ========
Corner      Set level  Set time   Driver     Driver     Hold       Peak rail  Peak rail  Error
            (V)        (ns)       10 % (ns)  50 % (ns)  slope      transis-   model (V)  (%)
                                                        (V/us)     tors (V)
==========  =========  =========  =========  =========  =========  =========  =========  ========
tt          2.881      0.271      0.469      0.600      0.228      3.827      3.894      1.75
ss_cold     2.823      0.287      0.477      0.601      0.151      3.793      3.860      1.76
ss_hot      2.960      0.279      0.538      0.686      0.221      4.025      4.110      2.10
ff_cold     2.707      0.265      0.392      0.506      0.220      3.516      3.559      1.20
ff_hot      2.935      0.238      0.434      0.572      0.359      3.789      3.853      1.66
==========  =========  =========  =========  =========  =========  =========  =========  ========

The clamp's own rail capacitance came out at 3.23 pF to 3.42 pF, and its off
current at 1.8 V at 149 nA (tt) and 508 nA (ff_hot). The model runs high at
every corner. Under the pulse its gate reaches 10 % of the rail 0.056 ns (tt)
and 0.074 ns (ss_hot) later than the transistors' gate, and its peak comes
correspondingly later and higher. Which part of the fitted timing path lags
was not isolated.

11. Model at larger pulses
==========================

The model fitted at each corner was run under the 2.0 A and 2.67 A pulses
(a scratch script on the model bench's cards, the hbm stimulus with the peak
current changed) and compared with the transistors' figures of section 2.

==========  ==========  ==========  ==========  ==========
Corner      2.0 A       2.0 A       2.67 A      2.67 A
            model (V)   error (%)   model (V)   error (%)
==========  ==========  ==========  ==========  ==========
tt          4.150       2.67        4.379       3.71
ss_cold     4.122       2.99        4.352       4.31
ss_hot      4.407       3.41        4.659       4.39
ff_cold     3.770       2.03        3.951       2.71
ff_hot      4.084       2.36        4.290       3.26
==========  ==========  ==========  ==========  ==========

The error grows with the pulse because the rail edge at the set passes the
2 V/ns of the faster set ramp, beyond which the set time is extrapolated.

12. Model records
=================

``make records-hbm`` and ``make records-wake`` refitted the model at tt, ss_hot
and ff_cold, and at tt, ss_cold and ff_hot, with a fresh model bench each, and
wrote the tables of *hubshunt datasheet*, section 7.3. Every run finished. The
HBM peak rail on the model rises from 3.37 V at 0.5 kV to 3.89 V at 2 kV at tt,
and is 4.11 V at 2 kV at ss_hot. No wake set the model's latch at any gap from
1 us to 10 ms, and its current fell below 10 uA within 21 ns of the second
edge.

13. Planted faults
==================

The release run caught each planted fault in its copy of the project. The
second circuit fault was chosen from the candidates below, each drawn and
netlisted alike (LVS matched) and run with
``signoff sim signoff/hubshunt.toml hbm`` at every corner in a scratch copy.

=================================  ===========================  ==============================
Candidate                          HBM peak rail (V)            Model bench
=================================  ===========================  ==============================
xnset at 0.42 um (minimum)         5.49 to 6.49, every corner   no fit: ONB never fell through
                                                                half the rail on the 0.5 V/ns
                                                                ramp up to 6 V
xnset at 0.7 um (planted)          4.71 to 5.52, four corners   set_level 4.442 V, set_time
                                   over 5 V                     0.057 ns at tt; error 1.68 %
xnset at 1 um                      4.24 to 5.01, ss_hot alone   set_level 3.861 V at tt
xnset at 1.5 um                    3.88 to 4.54, none over 5 V  not run
=================================  ===========================  ==============================

The clean design fits a set level of 2.881 V and a set time of 0.271 ns at tt.
Five more candidates were dropped. xnset at W = 0.5 and L = 3 broke the drawn
wiring and LVS. xnset and xnenable both at 0.42 um raised the peak rail to
6.67 V to 8.17 V, but the ss_cold run did not finish. xpb at 10 um made the
control strip taller than the rail buses reach, and xpb at 4 um left three
corners unfinished. xnpull and xnarm at the minimum width left the latch half
set, with trig to gate at 2.5 ns to 4.7 ns and three corners unfinished. The
fault results of the release run are these:

======================  =======================  ==============================
Fault                   Row                      Figure
======================  =======================  ==============================
driver_pmos_width       hbm_clamp_share          86.45 % at ss_hot, 3 corners
                                                 under 90 %
set_nmos_width          hbm_peak_rail            5.525 V at ss_hot, 4 corners
                                                 over 5 V
layout_vdd_finger_vias  rails_vdd_density_m34    59.1 mA/um against 50
======================  =======================  ==============================

14. Release run
===============

The last ``signoff run signoff/hubshunt.toml --release`` ran on the drawn
second-generation clamp, before the model bench's low-rail hold run was split
from its slow run and before the wake bench was marked as printed in
microseconds, neither of which changes a transistor figure. It passed every
locked row of the specification,
caught three of the four planted faults and failed the project's rows that
stand in ``signoff/pending`` (section 16). A release run lets nothing stay
open, so its verdict is FAIL where the plain run is OPEN. Its spec check took
2068 s and the whole run 35 minutes on eight cores, beside the analog
configuration's run. Its last line was:

.. code-block:: text

    SIGNOFF FAIL hubshunt (not signed off): 1 passed; failed: spec, faults; not applicable: logic, liberty, arcs, reference, rebuilt, goals

The release run before the second generation, on the drawn first-generation
clamp with the second-generation rows added, ended ``SIGNOFF FAIL hubshunt
(not signed off): 2 passed; failed: spec; not applicable: logic, liberty,
arcs, reference, rebuilt, goals``, and the one before the new rows ended
``SIGNOFF PASS hubshunt: 3 passed; not applicable: logic, liberty, arcs,
reference, rebuilt, goals``.

15. Second-generation rows on the drawn first generation
========================================================

The rows of the second generation were run on the drawn first-generation clamp
in its last release run (extracted netlist, every corner). The
powered_hbm bench wakes the domain through the 2 ohm header with its 500 pF,
applies the pulse at 20 us and runs to 52 us.

=================================  ==========  ====================  =======================
Row                                Limit       Figure                Worst at
=================================  ==========  ====================  =======================
Powered 1.33 A, peak rail          5.0 V max   4.236 V to 4.598 V    ss_cold, 1.98 V (met)
Powered 1.33 A, clamp current      0.5 A min   0.89 mA to 1.15 mA    ss_cold, 1.98 V (missed)
Powered 1.33 A, release            20 us max   0.240 us to 0.258 us  ss_cold, 1.62 V (met)
Powered 2.67 A at 1.98 V, peak     5.0 V max   7.214 V to 7.216 V    ff_cold (missed)
Static onset, wake to 2.35 V       0.3 V max   0 V                   every corner (met)
Same, 40 samples at ff_hot         0.3 V max   0 V                   every sample (met)
ONB undecided, 40 samples ff_hot   20 ns max   1.352 ns              sample 18 (met)
Set rail, unpowered HBM            2.8 V max   2.993 V to 3.272 V    ss_hot (missed)
Peak rail margin, unpowered HBM    3.5 V max   3.516 V to 4.025 V    ss_hot (missed)
=================================  ==========  ====================  =======================

The drawn clamp never fires on a powered rail, so the powered peak at 1.33 A is
held by the header, and the release row is met only because nothing was set.
The static onset is met because a wake never sets the drawn latch. The
second-generation detector that these rows are written for is on the schematic
only (*hubshunt design failures*, section 9).

16. Second-generation clamp
===========================

The figures below come from the release run of section 14 on the drawn
second-generation clamp (extracted netlist, every corner, both supplies where
a row names them), except the RC rows, which come from ``signoff run
signoff/hubshunt_layout.toml`` (verdict SIGNOFF OPEN, the margin row pending).

=================================  ==========  ====================  =======================
Row                                Limit       Figure                Worst at
=================================  ==========  ====================  =======================
Powered 1.33 A, peak rail          5.0 V max   3.531 V to 4.594 V    ss_cold, 1.98 V (met)
Powered 1.33 A, clamp current      0.5 A min   2.8 mA to 4.107 A     ss_cold, 1.62 V (missed)
Powered 1.33 A, release            20 us max   0.038 us to 3.922 us  ss_hot, 1.98 V (met)
Powered 2.67 A at 1.98 V, peak     5.0 V max   4.130 V to 4.861 V    ss_cold (met)
Static onset, wake to 2.35 V       0.3 V max   0 V                   every corner (met)
Same, 40 samples at ff_hot         0.3 V max   0 V                   every sample (met)
ONB undecided, 40 samples ff_hot   20 ns max   1.622 ns to 1.784 ns  sample 26 (met)
Set rail, unpowered HBM            2.8 V max   2.241 V to 3.845 V    ss_cold (missed)
Peak rail margin, unpowered HBM    3.5 V max   2.977 V to 4.584 V    ss_cold (missed)
HBM peak rail, RC extraction       5.0 V max   3.824 V to 4.187 V    ff_cold (met)
Peak rail margin, RC extraction    3.5 V max   3.824 V to 4.187 V    ff_cold (missed)
HBM clamp share, RC extraction     90 % min    96.50 % to 96.96 %    ss_hot (met)
=================================  ==========  ====================  =======================

The clamp fires on the powered 1.33 A pulse at every corner but ss_cold,
where 2.8 mA and 3.0 mA flow at 1.62 V and 1.98 V and the header alone holds
the rail (*hubshunt design failures*, section 10.1). At 2.67 A it fires at
every corner. The powered release is 1.57 us to 3.92 us wherever the clamp
fired. The unpowered peak rail at ss_cold is 4.584 V, against 4.025 V at the
first generation's worst corner, because the level detector's onset is highest
there (section 10.2 of the same notes). The drawn cell is 60.2 um by 142.5 um
(8578 um2), against 5868 um2 for the first generation, and the layout
configuration passed DRC, LVS and the LEF check.

The four planted faults gave the following results in the release run.

======================  =======================  ==============================
Fault                   Row                      Figure
======================  =======================  ==============================
driver_pmos_width       hbm_clamp_share          86.11 % at ss_cold, 2 corners
                                                 under 90 %
set_nmos_width          hbm_peak_rail            not caught, 3.069 V to 4.640 V
layout_vdd_finger_vias  rails_vdd_density_m34    59.1 mA/um against 50
level_bypass            wake_static_onset        1.103 V to 1.265 V, every
                                                 corner
======================  =======================  ==============================

The model on the powered_hbm stimulus, with scratch cards written by
``model/cards.py`` from the model bench's fits at tt, ss_hot and ff_cold, and a
scratch copy of the powered_hbm deck with the card in place of the
transistors, gave the figures below. The model fired in every case and reads
low, by 0.5 % to 5.0 % on the peak rail and 7 % to 17 % on the clamp current,
because with the header fighting the pulse the edge is slower than the
unpowered 1.33 A edge at which the model's set level is fitted. These cards
came from the model bench before its low-rail hold run was split out (section
10.5 of the design failures), which changes no parameter of the set or the
array.

========  =========  =======  ==========  ==========  =====  ==========  ==========
Corner    Pulse (A)  Supply   Rail,       Rail,       Error  Clamp,      Clamp,
                     (V)      transistors model (V)   (%)    transistors model (A)
                              (V)                            (A)
========  =========  =======  ==========  ==========  =====  ==========  ==========
tt        1.333      1.62     3.947       3.833       -2.88  3.105       2.695
tt        1.333      1.98     4.362       4.189       -3.97  3.426       3.000
tt        2.67       1.98     4.502       4.452       -1.10  3.583       3.274
ss_hot    1.333      1.62     3.984       3.842       -3.56  2.821       2.350
ss_hot    1.333      1.98     4.379       4.218       -3.67  3.115       2.633
ss_hot    2.67       1.98     4.615       4.525       -1.95  3.363       2.977
ff_cold   1.333      1.62     3.903       3.798       -2.68  3.858       3.299
ff_cold   1.333      1.98     4.339       4.124       -4.95  4.107       3.612
ff_cold   2.67       1.98     4.361       4.339       -0.51  4.120       3.870
========  =========  =======  ==========  ==========  =====  ==========  ==========

