* driver.sp   driver delay into the clamp array
*------------------------------------------------------------------------------
.include header.spice
.include driver.spice
.include array.spice
.option method=gear

*------------------------------------------------------------------------------
* Supply ramp and ONB falling edge
*------------------------------------------------------------------------------
vsupply rail   0 pwl(0 0 10u {vdd})
vonb    onbsrc 0 pwl(0 0 10u {vdd} 20u {vdd} 20.0001u 0)
ronb    onbsrc onb 1k

*------------------------------------------------------------------------------
* Driver, array and wire loads
*------------------------------------------------------------------------------
xdriver rail 0 onb gate hubshunt_driver
xarray  rail gate 0     hubshunt_array

* wiring of the drawn clamp, from its extracted netlist
cwire_onb  onb  0 56f
cwire_gate gate 0 604f

.control
set num_threads=1
tran 10p 21u 0 10n uic

let onb_half    = v(onb)  - 0.5 * v(rail)
let gate_ninety = v(gate) - 0.9 * v(rail)
meas tran onb_to_gate trig onb_half val=0 fall=1 td=19u targ gate_ninety val=0 rise=1 td=19u
let onb_to_gate_ns = onb_to_gate * 1e9
print onb_to_gate_ns
.endc
.end
