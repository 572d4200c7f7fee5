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

*------------------------------------------------------------------------------
* Step control
*------------------------------------------------------------------------------
* Pulse trains with an edge every 100 ns force the fine step over the first
* 5 us and over the whole measured window, and the rest runs at up to 2 us.
* On the extracted netlist at ss_cold, 1.98 V this took 75 s against 437 s
* for a 100 ns step over the whole run, with the same release and a bias
* settle 0.09 us longer, and 99 s with the voltage tolerance below.
vstep1 step1 0 pulse(0 1 0      1n 1n 48n 100n 50)
vstep2 step2 0 pulse(0 1 10.06m 1n 1n 48n 100n 600)
rstep1 step1 0 1k
rstep2 step2 0 1k

* At 85 C the extracted netlist stalled at steps of a few nanoseconds from
* about 4 ms into the off time, with every node within millivolts of VSS. A
* 100 uV voltage tolerance lets it through and leaves the ss_cold figures as
* they were.
.option vntol=1e-4

.control
set num_threads=1
save i(vammeter) v(xdut.nbias) v(xdut.pbias) v(xdut.onb) v(rail)
tran 1n 10.12001m 0 2u
let iclamp = i(vammeter)
let nbias = v(xdut.nbias)
let pbias = v(xdut.pbias)
let onb = v(xdut.onb)
set wr_singlescale
set wr_vecnames
wrdata wake.dat iclamp nbias pbias onb rail
.endc
.end
