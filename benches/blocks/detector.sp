* detector.sp   edge detector response and edge threshold
*------------------------------------------------------------------------------
.include header.spice
.include bias.spice
.include detector.spice
.include delay.spice
.option method=gear
.csparam rail_v = {vdd}

*------------------------------------------------------------------------------
* Supply ramp, then a 2.5 V powered edge
*------------------------------------------------------------------------------
vsupply rail 0 pwl(0 0 20u {vdd} 40u {vdd} 40.01u {vdd + 2.5})

*------------------------------------------------------------------------------
* Detector with its bias and the delay block as load
*------------------------------------------------------------------------------
xbias  rail 0 nbias pbias                          hubshunt_bias
xdet   rail 0 nbias oncopy clk trig                hubshunt_detector
xdelay rail 0 clk trig nbias pbias onb on oncopy   hubshunt_delay

* wiring of the drawn clamp, from its extracted netlist, pbias and clk split
* as there
cwire_nbias      nbias  0    56f
cwire_pbias      pbias  0    42f
cwire_pbias_rail pbias  rail 26f
cwire_clk        clk    0    18f
cwire_clk_rail   clk    rail 7f
cwire_trig       trig   0    11f
cwire_onb        onb    0    56f
cwire_on         on     0    19f
cwire_oncopy     oncopy 0    22f

.control
set num_threads=1

* 1 ns steps, as in the delay testbench, where 10 ns steps let the latch flip
* back in one step after the set
tran 1n 70u 0 1n uic

*------------------------------------------------------------------------------
* Recovery of clk after the edge
*------------------------------------------------------------------------------
* The minimum is taken from the start of the edge, because clk is lifted by
* its pull-ups and couplings while the rail is still rising.
let rail_after = rail_v + 2.5
meas tran clk_min min v(clk) from=40u to=70u
let level_low  = clk_min + 0.2 * (rail_after - clk_min)
let level_high = clk_min + 0.8 * (rail_after - clk_min)
meas tran clk_rise trig v(clk) val=$&level_low rise=1 td=40u targ v(clk) val=$&level_high rise=1 td=40u
let clk_slew_v_per_us = (level_high - level_low) / clk_rise * 1e-6

*------------------------------------------------------------------------------
* Time trig spends above half the rail
*------------------------------------------------------------------------------
* Integrated rather than taken from two crossings, so that a trig which never
* rises reads 0. A trig still high at the end would be cut short.
let trig_above = (v(trig) - 0.5 * v(rail)) gt 0
meas tran trig_time integ trig_above from=40u to=70u
meas tran trig_last find trig_above at=70u
if trig_last > 0
  echo "Error: trig still above half the rail at the end of the run"
end
let trig_high_ns = trig_time * 1e9

print clk_slew_v_per_us
print trig_high_ns

*------------------------------------------------------------------------------
* Edge threshold with clk held at the supply
*------------------------------------------------------------------------------
* Built as a second circuit. A source holds clk at the corner supply, as xcap
* does on a fast edge, while the rail climbs 2.5 V above it at 0.1 V/us, slow
* against the reference current on sense.
circbyline * detector edge threshold
circbyline .include header.spice
circbyline .include bias.spice
circbyline .include detector.spice
circbyline .include delay.spice
circbyline .option method=gear
circbyline vsupply rail 0 pwl(0 0 20u {vdd} 40u {vdd} 65u {vdd + 2.5})
circbyline vclk    clk  0 pwl(0 0 20u {vdd})
circbyline xbias  rail 0 nbias pbias                        hubshunt_bias
circbyline xdet   rail 0 nbias oncopy clk trig              hubshunt_detector
circbyline xdelay rail 0 clk trig nbias pbias onb on oncopy hubshunt_delay
circbyline cwire_nbias      nbias  0    56f
circbyline cwire_pbias      pbias  0    42f
circbyline cwire_pbias_rail pbias  rail 26f
circbyline cwire_trig       trig   0    11f
circbyline cwire_onb        onb    0    56f
circbyline cwire_on         on     0    19f
circbyline cwire_oncopy     oncopy 0    22f
circbyline .end
tran 1n 65u 0 10n uic

let trig_half = v(trig) - 0.5 * v(rail)
let overdrive = v(rail) - v(clk)
meas tran trig_before find trig_half at=40u
meas tran trig_end    find trig_half at=65u
if trig_before > 0
  echo "Error: trig above half the rail before the rail left the supply"
else
  if trig_end < 0
    echo "Error: trig stayed below half the rail up to 2.5 V above clk"
  else
    meas tran edge_cross     when trig_half=0 rise=1 td=40u
    meas tran edge_overdrive find overdrive at=$&edge_cross
    let edge_threshold_v = edge_overdrive
    print edge_threshold_v
  end
end
.endc
.end
