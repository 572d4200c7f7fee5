* delay.sp   latch set delay, hold time and enable rail
*------------------------------------------------------------------------------
.include header.spice
.include bias.spice
.include delay.spice
.include driver.spice
.include array.spice
.option method=gear

*------------------------------------------------------------------------------
* Supply ramp, then an event that sets the latch
*------------------------------------------------------------------------------
* A TRIG at the corner supply is below the set level, so the latch is set as
* in an HBM event: the rail and TRIG rise to 4 V in 5 ns for 200 ns, the rail
* returns to the corner supply, and TRIG falls at 40.5 us. The hold is then
* timed at the corner supply.
vsupply rail    0 pwl(0 0 20u {vdd} 40u {vdd} 40.005u 4 40.2u 4 40.25u {vdd})
vtrig   trigsrc 0 pwl(0 0 40u 0 40.005u 4 40.2u 4 40.25u {vdd} 40.5u {vdd} 40.5001u 0)
rtrig   trigsrc trig 1k

*------------------------------------------------------------------------------
* Delay with its bias, driver and array as load
*------------------------------------------------------------------------------
xbias   rail 0 nbias pbias     hubshunt_bias
xdelay  rail 0 trig pbias onb  hubshunt_delay
xdriver rail 0 onb gate        hubshunt_driver
xarray  rail gate 0            hubshunt_array

* wiring of the drawn clamp, from its extracted netlist, pbias split as there
cwire_nbias nbias 0 39f
cwire_pbias pbias 0 37f
cwire_pbias_rail pbias rail 24f
cwire_trig  trig  0 19f
cwire_onb   onb   0 22f
cwire_gate  gate  0 605f

.control
set num_threads=1
tran 100p 240u 0 10n uic

*------------------------------------------------------------------------------
* Set delay and hold time
*------------------------------------------------------------------------------
* Delays are taken as trig-targ pairs, because meas keeps only seven digits
* of an absolute time (10 ps at 40 us).
let trig_half = v(trig) - 0.5 * v(rail)
let onb_half  = v(onb)  - 0.5 * v(rail)
meas tran onb_lowest min onb_half from=40u to=40.5u
if onb_lowest > 0
  echo "Error: ONB stayed above half the rail while TRIG was high, so the latch was never set"
else
  meas tran set_delay trig trig_half val=0 rise=1 td=39u targ onb_half val=0 fall=1 td=39u
  meas tran hold      trig trig_half val=0 fall=1 td=39u targ onb_half val=0 rise=1 td=39u
  let set_delay_ns = set_delay * 1e9
  let hold_us      = hold * 1e6
  print set_delay_ns
  print hold_us
end

*------------------------------------------------------------------------------
* Enable level with TRIG on the rail
*------------------------------------------------------------------------------
* Built as a second circuit with its own 4 V ramp, so that it starts from
* zero on every node rather than from the end of the run above.
circbyline * delay enable level
circbyline .include header.spice
circbyline .include bias.spice
circbyline .include delay.spice
circbyline .include driver.spice
circbyline .include array.spice
circbyline .option method=gear
circbyline vsupply rail 0 pwl(0 0 1u 1 5u 4)
circbyline xbias   rail 0 nbias pbias    hubshunt_bias
circbyline xdelay  rail 0 rail pbias onb hubshunt_delay
circbyline xdriver rail 0 onb gate       hubshunt_driver
circbyline xarray  rail gate 0           hubshunt_array
circbyline cwire_nbias nbias 0 39f
circbyline cwire_pbias pbias 0 37f
circbyline cwire_pbias_rail pbias rail 24f
circbyline cwire_onb   onb   0 22f
circbyline cwire_gate  gate  0 605f
circbyline .end
tran 1n 5u 0 2n uic

* ONB trails the rail while every device is still off, so the falls are
* searched only after ONB has first risen above half the rail. Below the
* first level ONB is decided high, above the second it is decided low.
let onb_half   = v(onb) - 0.5 * v(rail)
let onb_eighty = v(onb) - 0.8 * v(rail)
meas tran onb_up       when onb_half=0 rise=1
meas tran onb_dent     when onb_eighty=0 fall=1 from=$&onb_up
meas tran onb_enable   when onb_half=0 fall=1 from=$&onb_up
meas tran dent_rail    find v(rail) at=$&onb_dent
meas tran enable_rail  find v(rail) at=$&onb_enable
let onb80_rail_v     = dent_rail
let enable_rail_v    = enable_rail
print onb80_rail_v
print enable_rail_v
.endc
.end
