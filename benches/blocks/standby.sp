* standby.sp   idle current of each block after power-up
*------------------------------------------------------------------------------
.include header.spice
.include bias.spice
.include detector.spice
.include delay.spice
.include driver.spice
.include array.spice
.option method=gear

*------------------------------------------------------------------------------
* Supply ramp and one ammeter per block
*------------------------------------------------------------------------------
* The same 100 us ramp as the sign-off standby testbench, through 2 ohm with
* 500 pF, then 200 us of settling.
vsupply  source 0 pwl(0 0 100u {vdd})
rheader  source rail 2
cdecap   rail 0 500p
vbias     rail vdd_bias     0
vdetector rail vdd_detector 0
vdelay    rail vdd_delay    0
vdriver   rail vdd_driver   0
varray    rail vdd_array    0

*------------------------------------------------------------------------------
* Clamp built from its blocks
*------------------------------------------------------------------------------
xbias     vdd_bias     0 nbias pbias                          hubshunt_bias
xdetector vdd_detector 0 nbias oncopy clk trig                hubshunt_detector
xdelay    vdd_delay    0 clk trig nbias pbias onb on oncopy   hubshunt_delay
xdriver   vdd_driver   0 onb gate                             hubshunt_driver
xarray    vdd_array    gate 0                                 hubshunt_array

* wiring of the drawn clamp, from its extracted netlist, pbias and clk split
* as there
cwire_nbias      nbias  0            56f
cwire_pbias      pbias  0            42f
cwire_pbias_rail pbias  vdd_bias     26f
cwire_clk        clk    0            18f
cwire_clk_rail   clk    vdd_detector 7f
cwire_trig       trig   0            11f
cwire_onb        onb    0            56f
cwire_on         on     0            19f
cwire_oncopy     oncopy 0            22f
cwire_gate       gate   0            604f

.control
set num_threads=1
tran 100n 300u 0 1u uic

*------------------------------------------------------------------------------
* Averages over the last 50 us
*------------------------------------------------------------------------------
meas tran bias_avg     avg i(vbias)     from=250u to=300u
meas tran detector_avg avg i(vdetector) from=250u to=300u
meas tran delay_avg    avg i(vdelay)    from=250u to=300u
meas tran driver_avg   avg i(vdriver)   from=250u to=300u
meas tran array_avg    avg i(varray)    from=250u to=300u

let standby_bias_na     = bias_avg * 1e9
let standby_detector_na = detector_avg * 1e9
let standby_delay_na    = delay_avg * 1e9
let standby_driver_na   = driver_avg * 1e9
let standby_array_na    = array_avg * 1e9
let standby_total_na    = standby_bias_na + standby_detector_na + standby_delay_na
+                         + standby_driver_na + standby_array_na
print standby_bias_na
print standby_detector_na
print standby_delay_na
print standby_driver_na
print standby_array_na
print standby_total_na
.endc
.end
