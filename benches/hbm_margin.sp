* hbm_margin.sp   2.0 A HBM pulse into the unpowered clamp
*------------------------------------------------------------------------------
.include $ROOT/spice/hubshunt.spice

* Tight truncation error, because the latch sets within a fraction of a
* nanosecond on the rising pulse, and the default tolerance moved the peak
* rail by up to 0.5 V between netlists that differ only in device order.
.option trtol=1

*------------------------------------------------------------------------------
* Pulse source
*------------------------------------------------------------------------------
* 2.0 A reached in 10 ns, then a 150 ns decay, with 1.5 kohm in parallel.
* ipeak = 2.67 (4 kV) is run outside CI with --at ipeak=2.67.
.param ipeak = 2.0
bpulse 0 source i = ipeak * (time < 10n ? time / 10n : exp(-(time - 10n) / 150n))
vpulse source rail 0
rhbm   rail 0 1.5k

*------------------------------------------------------------------------------
* Clamp
*------------------------------------------------------------------------------
cdecap rail 0 500p
vammeter rail vdd_ip 0
xdut vdd_ip 0 hubshunt

.control
set num_threads=1
save v(rail) i(vammeter) i(vpulse) v(xdut.onb) v(xdut.gate)
tran 20p 1.5u 0 1n
meas tran peak_rail_v max v(rail) from=0 to=1u
* 1 nA keeps the ratio finite at time zero
let share = 100 * i(vammeter) / (i(vpulse) + 1n)
meas tran clamp_share_min_pct min share from=10n to=400n

* Latch set and turn-on
* The set is taken where ONB falls through half the rail, and the delay runs
* from there to the gate at 90 % of the rail.
let half_rail = 0.5 * v(rail)
let rail_90 = 0.9 * v(rail)
meas tran set_time when v(xdut.onb)=half_rail fall=1 from=0.5n
meas tran set_rail_v find v(rail) at=$&set_time
meas tran gate_time when v(xdut.gate)=rail_90 rise=1 td=$&set_time
let trig_to_gate_ns = (gate_time - set_time) * 1e9
print trig_to_gate_ns
.endc
.end
