* wake.sp   0 to supply wake in 10 ns through the header
*------------------------------------------------------------------------------
.include $ROOT/spice/hubshunt.spice

*------------------------------------------------------------------------------
* Supply and header
*------------------------------------------------------------------------------
vsupply source 0 pwl(0 0 10n {vdd})
rheader source rail 2
cdecap  rail 0 500p
vammeter rail vdd_ip 0
xdut vdd_ip 0 hubshunt

.control
set num_threads=1
save i(vammeter) v(xdut.nbias) v(xdut.pbias) v(xdut.onb) v(xdut.gate) v(rail)
tran 1n 60u 0 100n
let iclamp = i(vammeter)
let nbias = v(xdut.nbias)
let pbias = v(xdut.pbias)
let onb = v(xdut.onb)
let gate = v(xdut.gate)
set wr_singlescale
set wr_vecnames
wrdata wake.dat iclamp nbias pbias onb gate rail
.endc
.end
