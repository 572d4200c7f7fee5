=======================
hubshunt design review
=======================

1. Findings on the plan
=======================

The plan was reviewed against the specification before the circuits were
designed, by working concrete cases through it at the worst corner. The table
below keeps each finding with its severity, the fix in the design and the run
or test that covers it. Figures in sections 1 to 3 are those of the first
transistor cut, from ``signoff run signoff/hubshunt.toml`` on the schematic
unless another run is named. Where a later repair changed the fix, the row says
so, and section 4 gives the drawn clamp's figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The rising pulse also charges the 500 pF, so the share at the 10 ns peak
       is about 1 - R_diff / 20 ohm. A 2000 um array leaves no margin at
       ss_hot.
     - Serious
     - Array of 3000 um at L = 0.15 in 60 units of 50 um. R_diff at 1.33 A is
       0.72 ohm at ss_hot (``benches/blocks/run.sh array ss_hot``).
     - hbm_clamp_share at every corner, 96.73 % or more
   * - 2
     - A latch that sets at 2 V and a 2 ns turn-on let the rail reach 5 V.
     - Serious
     - Set stack above two NMOS thresholds and a tapered driver. The latch
       sets at 2.13 V to 2.30 V and the gate reaches 90 % of the rail
       1.13 ns (ss_cold) and 1.35 ns (ss_hot) later, which misses the plan's
       1.5 V and 1 ns. The peak rail is 3.70 V at worst.
     - hbm bench prints set_rail_v and trig_to_gate_ns; hbm_peak_rail at
       every corner
   * - 3
     - The subthreshold detector PMOS is a current source for large steps, so
       RC budgets misjudge the ramp lag and the recovery.
     - Serious
     - Budgets taken as CLK slew. The slew is 1.52 to 3.12 V/us over the five
       corners and 1.06 V/us at a 0.9 V rail at ss_cold.
     - ``benches/blocks/run.sh all``, detector block
   * - 4
     - With the reference dead below a rail of about 0.8 V, TRIG follows the
       rail and the latch sets during the 100 us ramp.
     - Serious
     - Set stack above two thresholds, a latch that powers up reset by leakage
       skew, hold kept at the rail, and clk that follows a slow ramp by
       leakage. Gate peak 0.19 V at worst, 0.20 V in 40 samples at ff_hot.
     - ramp_gate_peak at every corner, ramp_gate_peak_mismatch
   * - 5
     - A false trigger sags the rail to about 1 V at ss_cold, where a stack of
       two PMOS diodes cannot bias the detector.
     - Serious
     - One diode-connected device and one saturated device per branch. At a
       0.9 V rail at ss_cold the reference runs at 6.0 nA, but it takes
       33 us to settle, against the plan's 2 us.
     - ``benches/blocks/run.sh all`` at ss_cold_0v9; wake at 1.62 V, ss_cold
   * - 6
     - A detector threshold above the sagged rail sets the latch again when
       the rail recovers, so the clamp cycles.
     - Serious
     - First cut: NMOS-strong first inverter, trip point 0.73 V to 0.79 V at
       1.98 V. Now the set level lies above the highest supply, so a wake
       never sets the latch and a recovering rail cannot set it again. The
       first inverter is balanced (trip point 0.91 V to 0.98 V), because the
       NMOS-strong one lost the race on the extracted HBM edge.
     - wake_release at both supplies and every corner, 0.35 us at worst
       (extracted)
   * - 7
     - "Last time below 10 uA" passes a clamp that stays on or oscillates.
     - Serious
     - release_us is the start of the final interval below 10 uA and gives no
       value when the current is above 10 uA at the end of the run.
     - ``tests/test_wake.py`` (a record that ends high gives no figure, an
       oscillating record gives the last fall)
   * - 8
     - Start-up, recovery and hold add up to 20 us at ss_cold and leave nothing
       for mismatch.
     - Serious
     - Covered later with the mismatch budget. The first cut releases within
       0.30 us in all 40 samples at ss_cold. The latch hold alone is 10.1 us
       at ss_cold in the delay block testbench, above the plan's 8 us.
     - wake_release_mismatch
   * - 9
     - Capacitance-only extraction drops the array rail resistance.
     - Serious
     - Each rail across the array is 0.0227 ohm (VDD) and 0.0223 ohm (VSS)
       from the drawn widths. With both in series with the extracted netlist
       the peak rail moved by less than 5 mV at every corner, and the RC
       extraction of the analog configuration gives 4.13 V at worst.
     - rails rows; analog configuration; the recorded rerun in *hubshunt
       recorded runs*

2. Minor findings
=================

The minor findings of the same review are kept below with their fixes.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Case
     - Fix
     - Covered by
   * - An ammeter that also carries the decoupling current misreads the
       clamp current.
     - The 500 pF sits on the source side of the 0 V ammeter in every bench.
     - ``benches/*.sp``
   * - pfet_01v8 leaks up to 7.5 nA/um at ff, 100 C.
     - Every mirror and timing PMOS is L = 0.5. Short PMOS are used only where
       their leakage is wanted (start-up of the latch and of clk).
     - ramp rows at ff_hot
   * - A taper of 4 cannot drive 4.7 pF in three stages.
     - Stages of 1/2, 16/4 and 156/60 um (P/N), the PMOS at L = 0.18.
     - hbm rows
   * - The hold shrinks as the HBM rail falls towards 2 V.
     - The hold capacitor is tied to the rail, so a falling rail pulls hold
       down and lengthens the hold. The clamp stays on through the whole
       1.5 us HBM run.
     - hbm_clamp_share
   * - A fixed small step overruns CI.
     - Small steps only at edges, Gear integration, a time limit on each
       bench. With every row on the extracted layout, ``.ci/run`` took
       19 minutes on eight cores in a clean clone.
     - ``.ci/run``
   * - Under ripple, clk settles at the ripple minimum.
     - clk stays near the ripple minimum, far above the first inverter's trip
       point, so trig stays low. Gate peak 0.052 V (extracted).
     - ripple_gate_peak at every corner
   * - Start-up shown only after a wake misses a slow supply.
     - The 100 us and 20 us ramps hold the gate below 0.21 V.
     - ramp rows

3. Cases from a second review
=============================

A second reading of the plan found three more cases. Each one that held is
kept as a row of the project's own configuration.

.. list-table::
   :header-rows: 1
   :widths: 35 10 30 25

   * - Case
     - Severity
     - Fix
     - Covered by
   * - A start-up that a stored charge turns off may not restart on a second
       wake.
     - Serious
     - The start-up senses the reference through a PBIAS mirror and is held
       active by leakage and a capacitor to VSS, so it needs no charge from an
       earlier cycle. A second wake after 2 us and after 10 ms releases within
       0.51 us and 0.88 us.
     - rewake_short_release and rewake_long_release at both supplies and
       every corner
   * - A 20 us ramp leaves CLK behind the enable level.
     - Serious
     - clk follows a slow ramp by leakage before the reference runs. Gate peak
       0.20 V at worst.
     - ramp20_gate_peak at every corner
   * - The plan asks the latch to power up both set and reset.
     - Moderate
     - The latch always powers up reset, by leakage skew, and only TRIG above
       two thresholds sets it. All 40 samples at ss_cold peak below 0.19 V.
     - ramp_gate_peak_mismatch_cold

4. Review of the first cut and the layout plan
==============================================

The first transistor cut was read as netlists and waveforms at the worst
corners and just outside the rows, and the layout plan was checked against the
generators' device sizes and the run time of an extracted netlist. The table
below keeps each finding. Figures are from ``signoff run signoff/hubshunt.toml``
on the extracted layout unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At a 1.98 V wake the latch did not decide. At ss_cold ONB sat at 0.39 V
       to 0.48 V while the rail was regulated at 1.15 V and the clamp drew 414
       mA for 0.85 us, and ONB lay in the band for 119 ns to 280 ns at the
       other corners and supplies.
     - Serious
     - A set assist (a P-strong copy of ONB driving xnpull in series with xnarm
       on trig) and a set level above the highest supply (set stack W = 3), so
       a wake never sets the latch. Extracted, ONB is undecided for 3.06 ns at
       most, 2.66 ns in 40 samples at ss_cold, 1.98 V.
     - wake_onb_undecided, wake_onb_undecided_mismatch,
       rewake_short_onb_undecided, rewake_long_onb_undecided
   * - 11
     - Standby at ff_hot, 1.98 V was 5.66 uA, of which the driver drew 5.19 uA,
       because pfet_01v8 at L = 0.15 leaks 32.6 nA/um there.
     - Serious
     - Every driver PMOS at L = 0.18, last stage 156 um. Extracted standby at
       ff_hot is 594.9 nA, the driver's share 25 nA (block standby testbench).
     - standby_fast_hot_limit (1 uA)
   * - 12
     - The reference settled in up to 19.16 us over 40 samples at ss_cold, 1.98
       V, and in up to 26.0 us at 1.62 V.
     - Serious
     - The nres branch runs at twice the current into an xn4 stack of half the
       length. Extracted, 15.01 us at worst over 80 samples, which just misses
       the 15 us aim.
     - bias_startup_mismatch
   * - 13
     - At 2.0 A the start-up kick overdrove the reference, the hold ended at
       0.39 us to 0.58 us with 55 mA to 170 mA flowing, and the rail climbed to
       8.6 V to 19.6 V. The detector cannot fire again while clk sits at the
       clamped rail.
     - Serious
     - xpsense at half of xp1 ends the kick sooner and the pull-up carries half
       the reference current. Extracted, the latch holds through 1.5 us at 2.0
       A and 2.67 A at every corner, peak rail 4.26 V and 4.46 V.
     - hbm_margin_peak_rail, hbm_margin_clamp_share; 2.67 A recorded in
       *hubshunt recorded runs*
   * - 14
     - rewake_long at a 100 ns step over 10.12 ms would take about 6 minutes a
       run on the extracted netlist.
     - Serious
     - Fine step only in the first 5 us and the measured window, by pulse
       trains in the testbench. One extracted run took 75 s against 437 s, with
       the same release and a bias settle 0.09 us longer. At 85 C the run
       stalled near VSS, and with the 100 uV voltage tolerance that mends it
       the same run takes 99 s.
     - rewake_long rows; the time of ``.ci/run``
   * - 15
     - A bus drawn a tenth of its width or a missing via stack passes DRC and
       LVS and moves the peak rail by less than its margin.
     - Serious
     - The rails command bench computes each rail's effective resistance, worst
       current density and the gate-feed spread from the built layout. The
       analog configuration extracts resistance. The planted layout fault
       leaves out the VDD fingers' via3 rows.
     - rails rows; fault layout_vdd_finger_vias (59.1 mA/um against 50)
   * - 16
     - The latch could not meet the decision row as built, because regeneration
       came only from the weakened xpa, xnb and xpon and trig was only 0.16 V
       to 0.23 V above the set level at 1.98 V.
     - Serious
     - As for 10. The decision no longer depends on xpa, xnb or xpon.
     - as for 10; ramp rows
   * - 17
     - The area budget was below the generators' own device sizes.
     - Minor
     - About 6000 um2. The drawn clamp is 55.5 um by 105.7 um, 5868 um2.
     - area row (reported)
   * - 18
     - The driver still had L = 0.15 PMOS, and the TRIG-to-gate delay missed
       its 1 ns budget.
     - Minor
     - L = 0.18, last stage 156 um. Extracted TRIG-to-gate is 0.59 ns to 0.80
       ns.
     - hbm and ramp rows
   * - 19
     - onb_undecided_ns could not be measured.
     - Minor
     - wake, rewake_short and rewake_long save onb and the rail, and
       measure/wake.py counts only a rail above 0.8 V.
     - ``tests/test_wake.py``; the undecided rows
   * - 20
     - A rail budget of 0.1 ohm to the farthest finger fails for any layout.
     - Minor
     - The budget is each rail's effective series resistance at 1.33 A shared
       by the 60 units, 0.0227 ohm (VDD) and 0.0223 ohm (VSS).
     - rails_vdd_esr, rails_vss_esr

5. Review of the model and the second fault
===========================================

The Verilog-A model was read against the extracted transistors as waveforms of
rail, gate and latch under the HBM pulse at every corner, at the larger pulses
of 2.0 A and 2.67 A, and after wakes at both supplies. The table below keeps
each finding. Figures are from the model bench in ``signoff run
signoff/hubshunt.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - With one lag in the driver the model turned the array on early and read
       7.0 % low at tt.
     - Serious
     - Threshold stages with lags, fitted at 10 % and 50 % of the gate. The
       model reads 1.2 % to 2.1 % high at every corner.
     - model_agreement
   * - 22
     - A dead-rail reset at 0.6 V released the model in the pulse's tail at
       ff_hot (29 % error).
     - Serious
     - The level is 0.2 V, below the 0.33 V to which the transistor latch was
       seen to hold.
     - model_agreement
   * - 23
     - Array points with the gate above the rail held the driver's reverse
       current, and the fit's worst error was 240 %.
     - Serious
     - Those points, gates above 3 V and currents below 10 mA are left out, and
       the I-V has mobility loss and impact ionisation. Worst error 7 % to 11 %.
     - ``tests/test_model.py``; model_agreement
   * - 24
     - The hold slope was read in the recovery from a dip below VSS.
     - Minor
     - It is read after a trig pulse with the rail steady. The dip is listed as
       a limitation in *hubshunt datasheet*, section 9.
     - ``tests/test_model.py`` (known-answer slope)
   * - 25
     - The model's off current came from the on-state fit, 2.9 uA at ff_hot.
     - Minor
     - An off current of its own, fitted to the grounded-gate sweep.
     - the wake records in *hubshunt datasheet*, section 7.3
   * - 26
     - A set device at the minimum width (0.42 um) failed the peak rail row at
       every corner, but its latch did not half set under the slower set ramp
       up to 6 V, so the model bench could not fit it.
     - Minor
     - The planted fault draws it at 0.7 um. The model bench fits its set
       level at 4.44 V against 2.88 V, and hbm_peak_rail fails at four
       corners. A width of 1 um was caught at ss_hot alone, by 14 mV.
     - fault set_nmos_width
   * - 27
     - The model's error grows with the pulse: 2.0 % to 3.4 % high at 2.0 A
       and 2.7 % to 4.4 % at 2.67 A, where the rail edge is faster than the
       faster set ramp.
     - Minor
     - Not mended. The datasheet gives the model's range.
     - *hubshunt recorded runs*, section 11

6. Review of the second-generation plan
=======================================

The plan for a second generation (a clamp that fires on a powered rail, with a
lower set level and a hold that ends at a sagged rail) was read once against
the drawn clamp's measured figures, looking for faults of every kind. The
numbers in the failing cases come from the plan, the netlists, the kit's model
cards and device physics. The covered-by column names the rows and tests that
hold each fix, and the status as of ``signoff run signoff/hubshunt.toml
--release`` on the drawn second-generation clamp (*hubshunt recorded runs*,
section 16). Every row named there that is not met stands in
``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 28
     - One set level cannot do two jobs. With trig on the rail, ONB leaves
       80 % of the rail at 2.2 V, while on the HBM edge it crosses half the
       rail at 2.99 V to 3.29 V. A level read on the edge at 2.2 V to 2.6 V
       puts the static onset near 1.1 V to 1.8 V, so every wake would set the
       latch, and at 1.98 V the ripple reaches 2.28 V.
     - Serious
     - Two rows, the static onset (a 10 ns wake to 2.35 V sets nothing) and
       the dynamic level (2.8 V or less on the HBM edge), met by a
       regenerative level detector with hysteresis that gates the set stack.
       The ONB decision gains 40 samples at ff_hot, 1.98 V.
     - wake_static_onset, wake_static_onset_mismatch,
       wake_onb_undecided_mismatch_fast (met); hbm_set_rail (pending, 2.24 V
       to 3.85 V, because the level still spreads over the corners)
   * - 29
     - A single clk-gated PMOS from the rail switches at one threshold, about
       0.4 V to 0.5 V at ff_hot against a nanoampere pull-down, below the
       0.6 V ripple step, so every rising ripple edge would raise trig.
     - Serious
     - Two device thresholds in series (an NMOS diode from the rail, then the
       clk-gated PMOS), at least 0.85 V at ff_hot and at most 2 V at ss_cold,
       backed by the static onset above 2.28 V.
     - ripple_gate_peak and powered_hbm_4kv_peak_rail (met);
       powered_hbm_clamp_current (met except at ss_cold, where the extracted
       wiring lifts clk, pending)
   * - 30
     - After a powered release the rail steps from its 0.8 V sag back to
       1.98 V in about 1 ns while clk stays at the sag, so trig rises. With
       the reference stalled nothing lifts clk, and a set stack near its
       level draws about 0.1 mA and half sets the latch, or the clamp fires
       again every hold.
     - Serious
     - The set stack draws nothing below the level detector's onset, the
       latch's reset pulls clk to the rail, and the start-up kick re-arms
       when PBIAS sits near the rail.
     - powered_hbm_release at every corner and both supplies (met, with the
       clamp fired at every corner but ss_cold)
   * - 31
     - A 2 us to 15 us hold from a reference-free pull-up cannot be met,
       because leakage spreads by 6e4 and a fixed subthreshold bias by 1e3 or
       more over the corners, and a microampere pull-up would need about
       100 pF for 10 us.
     - Serious
     - The hold stays fed from the reference, which must survive the sag (kick
       re-armed, headroom at 0.8 V), with a window of 1 us to 10 us at any
       rail from 0.8 V to 1.98 V.
     - powered_hbm_release and hbm_margin_clamp_share (met); the hold at a
       0.8 V rail in the delay block testbench (39.3 us at ss_cold, pending)
   * - 32
     - The pad's capacitance goal was 4.5 times below the plan's diode sizes
       (about 2.25 pF at a 0.9 V pad), which added the peak rail to the drop
       at the full 1.33 A, although the rail peaks at about 5 ns with about
       0.6 A flowing.
     - Serious
     - Diodes sized from a time-aligned stack-up (drop at 0.6 A under 5.0 V
       minus the peak rail, drop at 1.33 A under 5.0 V minus the rail at
       10 ns), with the capacitance reported against the 0.5 pF goal.
     - the pad network's mode rows and capacitance figure, not built yet
       (pending)

Three minor findings were fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Failing case
     - Fix
     - Covered by
   * - A 45 us powered run leaves 5 us after the 20 us limit, and the time at
       which the current last falls below 10 uA is the measure that finding 7
       rejected.
     - The release is the start of the final interval below 10 uA lasting to
       the end of a run at least 30 us past the pulse, with no value if the
       current ends above 10 uA.
     - ``measure/wake.py`` and its tests in ``tests/test_wake.py``;
       powered_hbm runs to 52 us
   * - The hold window started at 0.9 V, but the sag at ff_hot, 1.98 V is near
       0.8 V.
     - The window holds from 0.8 V.
     - delay block testbench, hold_0v8_us (missed at ss_cold and ff_cold,
       pending)
   * - The 1.33 A powered row is met by the header alone (4.42 V), so it
       cannot show that the clamp fires.
     - powered_hbm prints the clamp's peak current, held to at least 0.5 A at
       1.33 A.
     - powered_hbm_clamp_current (met except at ss_cold, pending)

The drawn second generation was read again against its extracted runs, and
the following findings were added.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 33
     - The extracted wiring couples about 13 fF into the detector's local
       bias, so at ss_cold clk climbs 0.69 V on a powered 1.33 A edge and
       the clamp never fires (2.8 mA). The header alone holds the rail at
       4.23 V to 4.59 V.
     - Moderate
     - None yet. Three fixes were tried, and the one that fired the clamp
       (a 200 fF clk capacitor) broke the ramp row under mismatch.
     - powered_hbm_clamp_current (pending); *hubshunt design failures*,
       section 10.1
   * - 34
     - The level is a threshold stack, so at ss_cold the unpowered peak rail
       rises to 4.58 V, against 4.03 V at the first generation's worst
       corner, which leaves 0.42 V for the pad network's diode drop.
     - Moderate
     - None yet. A level referred to a voltage reference instead of a
       threshold stack is the remaining way down.
     - hbm_peak_rail (met), hbm_peak_rail_margin and hbm_set_rail (pending)
   * - 35
     - The planted set-device fault no longer moves the peak rail by more
       than 0.11 V, because the level detector decides the set.
     - Minor
     - Kept as a listed miss, and a level-bypass fault covers the new set
       path.
     - set_nmos_width (pending), level_bypass (caught by
       wake_static_onset)
