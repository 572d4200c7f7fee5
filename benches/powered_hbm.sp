* powered_hbm.sp   HBM pulse into the rail of a powered domain
*------------------------------------------------------------------------------
.include $ROOT/spice/hubshunt.spice

* Tight truncation error, because the latch sets within a fraction of a
* nanosecond on the rising pulse, as in the unpowered HBM bench.
.option trtol=1

*------------------------------------------------------------------------------
* Supply and header
*------------------------------------------------------------------------------
vsupply source 0 pwl(0 0 10n {vdd})
rheader source rail 2
cdecap  rail 0 500p
vammeter rail vdd_ip 0
xdut vdd_ip 0 hubshunt

*------------------------------------------------------------------------------
* Pulse source
*------------------------------------------------------------------------------
* ipeak reached 10 ns after tpulse, then a 150 ns decay, with 1.5 kohm in
* parallel. ipeak = 2.67 (4 kV) is run with --at ipeak=2.67. The measures
* below and the bench's post take the pulse start as 20 us, so they must
* follow tpulse.
.param ipeak  = 1.333
.param tpulse = 20u
bpulse 0 rail i = ipeak * (time < tpulse ? 0 :
+                 (time < tpulse + 10n ? (time - tpulse) / 10n : exp(-(time - tpulse - 10n) / 150n)))
rhbm   rail 0 1.5k

*------------------------------------------------------------------------------
* Step control
*------------------------------------------------------------------------------
* The first train keeps the fine step over the wake edge and the first 5 us.
* The second puts breakpoints on both corners of the pulse and an edge at
* least every 50 ns for the 10 us after it. The rest runs at up to 1 us.
vstep1 step1 0 pulse(0 1 0      1n  1n  48n 100n 50)
vstep2 step2 0 pulse(0 1 {tpulse} 10n 10n 30n 100n 100)
rstep1 step1 0 1k
rstep2 step2 0 1k

.control
set num_threads=1
save v(rail) i(vammeter) v(xdut.onb) v(xdut.gate) v(xdut.trig) v(xdut.pbias)
tran 1n 52u 0 1u
let iclamp = i(vammeter)
meas tran peak_rail_v  max v(rail) from=20u to=21u
meas tran peak_clamp_a max iclamp  from=20u to=21u

* Release record for measure/wake.py
set wr_singlescale
set wr_vecnames
wrdata wake.dat iclamp
.endc
.end
