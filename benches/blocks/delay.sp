* delay.sp   latch set delay, hold time and level detector onset
*------------------------------------------------------------------------------
.include header.spice
.include bias.spice
.include detector.spice
.include delay.spice
.include driver.spice
.include array.spice
.option method=gear

*------------------------------------------------------------------------------
* Supply ramp, then an event that sets the latch
*------------------------------------------------------------------------------
* The rail rises to 4 V in 5 ns for 200 ns and returns to the corner supply in
* 50 ns, so the detector raises trig and lowers it again as in an HBM event.
* The hold is then timed at the corner supply.
vsupply rail 0 pwl(0 0 20u {vdd} 40u {vdd} 40.005u 4 40.2u 4 40.25u {vdd})

*------------------------------------------------------------------------------
* Delay with its bias and detector, and the driver and array as ONB load
*------------------------------------------------------------------------------
xbias   rail 0 nbias pbias                          hubshunt_bias
xdet    rail 0 nbias oncopy clk trig                hubshunt_detector
xdelay  rail 0 clk trig nbias pbias onb on oncopy   hubshunt_delay
xdriver rail 0 onb gate                             hubshunt_driver
xarray  rail gate 0                                 hubshunt_array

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
cwire_gate       gate   0    604f

.control
set num_threads=1

* The step is held to 1 ns, because with 10 ns steps the latch flipped back
* in one step while the level fell after the set, which no finer step showed.
tran 100p 100u 0 1n uic

*------------------------------------------------------------------------------
* Set delay and hold at the corner supply
*------------------------------------------------------------------------------
* Delays are taken as trig-targ pairs, because meas keeps only seven digits
* of an absolute time (10 ps at 40 us). A latch still set at the end of the
* run gives an error and no hold.
let trig_half = v(trig) - 0.5 * v(rail)
let onb_half  = v(onb)  - 0.5 * v(rail)
meas tran onb_lowest min onb_half from=40u to=40.5u
meas tran onb_end    find onb_half at=100u
if onb_lowest > 0
  echo "Error: ONB stayed above half the rail during the event, so the latch was never set"
else
  meas tran set_delay trig trig_half val=0 rise=1 td=39u targ onb_half val=0 fall=1 td=39u
  let set_delay_ns = set_delay * 1e9
  print set_delay_ns
  if onb_end < 0
    echo "Error: latch still set at the end of the run, no hold at the corner supply"
  else
    meas tran hold trig trig_half val=0 fall=1 td=39u targ onb_half val=0 rise=1 td=39u
    let hold_us = hold * 1e6
    print hold_us
  end
end

*------------------------------------------------------------------------------
* Hold at a 0.8 V rail
*------------------------------------------------------------------------------
* Built as a second circuit, the same event with the rail returning to 0.8 V,
* the sag of a powered fire at ff_hot, 1.98 V.
circbyline * delay hold at a 0.8 V rail
circbyline .include header.spice
circbyline .include bias.spice
circbyline .include detector.spice
circbyline .include delay.spice
circbyline .include driver.spice
circbyline .include array.spice
circbyline .option method=gear
circbyline vsupply rail 0 pwl(0 0 20u {vdd} 40u {vdd} 40.005u 4 40.2u 4 40.25u 0.8)
circbyline xbias   rail 0 nbias pbias                        hubshunt_bias
circbyline xdet    rail 0 nbias oncopy clk trig              hubshunt_detector
circbyline xdelay  rail 0 clk trig nbias pbias onb on oncopy hubshunt_delay
circbyline xdriver rail 0 onb gate                           hubshunt_driver
circbyline xarray  rail gate 0                               hubshunt_array
circbyline cwire_nbias      nbias  0    56f
circbyline cwire_pbias      pbias  0    42f
circbyline cwire_pbias_rail pbias  rail 26f
circbyline cwire_clk        clk    0    18f
circbyline cwire_clk_rail   clk    rail 7f
circbyline cwire_trig       trig   0    11f
circbyline cwire_onb        onb    0    56f
circbyline cwire_on         on     0    19f
circbyline cwire_oncopy     oncopy 0    22f
circbyline cwire_gate       gate   0    604f
circbyline .end
tran 100p 100u 0 1n uic

let trig_half = v(trig) - 0.5 * v(rail)
let onb_half  = v(onb)  - 0.5 * v(rail)
meas tran onb_lowest min onb_half from=40u to=40.5u
meas tran onb_end    find onb_half at=100u
if onb_lowest > 0
  echo "Error: ONB stayed above half the rail during the 0.8 V event, so the latch was never set"
else
  if onb_end < 0
    echo "Error: latch still set at the end of the run, no hold at 0.8 V"
  else
    meas tran hold_0v8 trig trig_half val=0 fall=1 td=39u targ onb_half val=0 rise=1 td=39u
    let hold_0v8_us = hold_0v8 * 1e6
    print hold_0v8_us
  end
end

*------------------------------------------------------------------------------
* Level detector onset and fall with trig on the rail
*------------------------------------------------------------------------------
* Third circuit, starting from zero on every node, with the rail ramped at
* 1 V/us to 4 V and back down to 1 V. clk is tied to VSS, where the detector
* capacitor holds it on a wake edge, so the diode chain runs throughout.
circbyline * delay level detector onset
circbyline .include header.spice
circbyline .include bias.spice
circbyline .include delay.spice
circbyline .include driver.spice
circbyline .include array.spice
circbyline .option method=gear
circbyline vsupply rail 0 pwl(0 0 4u 4 7u 1)
circbyline xbias   rail 0 nbias pbias                      hubshunt_bias
circbyline xdelay  rail 0 0 rail nbias pbias onb on oncopy hubshunt_delay
circbyline xdriver rail 0 onb gate                         hubshunt_driver
circbyline xarray  rail gate 0                             hubshunt_array
circbyline cwire_nbias      nbias  0    56f
circbyline cwire_pbias      pbias  0    42f
circbyline cwire_pbias_rail pbias  rail 26f
circbyline cwire_onb        onb    0    56f
circbyline cwire_on         on     0    19f
circbyline cwire_oncopy     oncopy 0    22f
circbyline cwire_gate       gate   0    604f
circbyline .end
tran 1n 7u 0 2n uic

* The level can follow the first few tenths of a volt of the rail by
* coupling, so the rise is searched from a 1 V rail.
let level_half = v(xdelay.level) - 0.5 * v(rail)
meas tran level_start find level_half at=1u
meas tran level_top   find level_half at=4u
meas tran level_end   find level_half at=7u
if level_start > 0
  echo "Error: level above half the rail at a 1 V rail"
else
  if level_top < 0
    echo "Error: level stayed low up to a 4 V rail"
  else
    meas tran level_rise  when level_half=0 rise=1 td=1u
    meas tran level_onset find v(rail) at=$&level_rise
    let level_onset_v = level_onset
    print level_onset_v
    if level_end > 0
      echo "Error: level still high with the rail back at 1 V"
    else
      meas tran level_drop when level_half=0 fall=1 td=4u
      meas tran level_fall find v(rail) at=$&level_drop
      let level_fall_v = level_fall
      print level_fall_v
    end
  end
end
.endc
.end
