* rewake_long.sp   second wake after 10 ms with the rail discharged
*------------------------------------------------------------------------------
.include $ROOT/spice/hubshunt.spice

*------------------------------------------------------------------------------
* Supply and header
*------------------------------------------------------------------------------
* First wake at 0, rail discharged through the header from 60 us, second wake
* 10 ms later. The release is measured from the second edge.
vsupply source 0 pwl(0 0 10n {vdd} 60u {vdd} 60.01u 0 10.06m 0 10.06001m {vdd})
rheader source rail 2
cdecap  rail 0 500p
vammeter rail vdd_ip 0
xdut vdd_ip 0 hubshunt

.control
set num_threads=1
save i(vammeter) v(xdut.nbias) v(xdut.pbias) v(xdut.onb) v(rail)
tran 1n 10.12001m 0 100n
let iclamp = i(vammeter)
let nbias = v(xdut.nbias)
let pbias = v(xdut.pbias)
let onb = v(xdut.onb)
set wr_singlescale
set wr_vecnames
wrdata wake.dat iclamp nbias pbias onb rail
.endc
.end
