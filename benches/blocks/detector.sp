* detector.sp   rail edge detector response and inverter trip point
*------------------------------------------------------------------------------
.include header.spice
.include bias.spice
.include detector.spice
.include delay.spice
.option method=gear
.csparam rail_v = {vdd}

*------------------------------------------------------------------------------
* Supply ramp, then a 0.5 V step
*------------------------------------------------------------------------------
vsupply rail 0 pwl(0 0 20u {vdd} 40u {vdd} 40.01u {vdd + 0.5})

*------------------------------------------------------------------------------
* Detector with its bias and the delay block as TRIG load
*------------------------------------------------------------------------------
xbias  rail 0 nbias pbias     hubshunt_bias
xdet   rail 0 nbias trig      hubshunt_detector
xdelay rail 0 trig pbias onb  hubshunt_delay

* wiring of the drawn clamp, from its extracted netlist, pbias split as there
cwire_nbias nbias 0 39f
cwire_pbias pbias 0 37f
cwire_pbias_rail pbias rail 24f
cwire_trig  trig  0 19f
cwire_onb   onb   0 22f

.control
set num_threads=1
tran 1n 70u 0 10n uic

*------------------------------------------------------------------------------
* clk recovery slope
*------------------------------------------------------------------------------
* The minimum is taken from the start of the step, because clk can already
* be rising by the time the rail settles.
let clk = v(xdet.clk)
let rail_after = rail_v + 0.5
meas tran clk_min min clk from=40u to=70u
let level_low  = clk_min + 0.2 * (rail_after - clk_min)
let level_high = clk_min + 0.8 * (rail_after - clk_min)
meas tran clk_rise trig clk val=$&level_low rise=1 td=40u targ clk val=$&level_high rise=1 td=40u
let clk_slew_v_per_us = (level_high - level_low) / clk_rise * 1e-6

*------------------------------------------------------------------------------
* Time TRIG spends above half the rail
*------------------------------------------------------------------------------
* Integrated rather than taken from two crossings, so that a TRIG which never
* rises reads 0. A TRIG still high at the end would be cut short.
let trig_above = (v(trig) - 0.5 * v(rail)) gt 0
meas tran trig_time integ trig_above from=40u to=70u
meas tran trig_last find trig_above at=70u
if trig_last > 0
  echo "Error: TRIG still above half the rail at the end of the run"
end
let trig_high_us = trig_time * 1e6

print clk_slew_v_per_us
print trig_high_us

*------------------------------------------------------------------------------
* First inverter alone at 1.98 V
*------------------------------------------------------------------------------
* Built as a second circuit, so the DC sweep solves no latch.
circbyline * detector inverter trip point
circbyline .include header.spice
circbyline .option method=gear
circbyline vtrip_rail trip_rail 0 1.98
circbyline vtrip_in   trip_in   0 0
circbyline xninv trip_out trip_in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
circbyline xpinv trip_out trip_in trip_rail trip_rail sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
circbyline .end
dc vtrip_in 0 1.98 1m
meas dc inverter_trip when v(trip_out)=0.99 fall=1
let inverter_trip_v = inverter_trip
print inverter_trip_v
.endc
.end
