*------------------------------------------------------------------------------
* detector.spice   modified-RC edge detector and first inverter
*------------------------------------------------------------------------------
* clk sits at the rail in normal operation. On a fast rail edge xcap holds it
* low, so trig follows the rail, and clk then slews back at I/C.

.subckt hubshunt_detector VDD VSS NBIAS TRIG

*------------------------------------------------------------------------------
* Diode bias
*------------------------------------------------------------------------------
* mirror of the reference xn1, 10 um2 for matching
xnmirror rbias NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one diode only, so the branch fits a 0.8 V sagged rail
xpdiode  rbias rbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* MOS resistor and capacitor
*------------------------------------------------------------------------------
* Subthreshold, so a current source for steps above a few UT. Kept narrow
* because its drain junction and overlap couple clk to the rail.
xpres clk rbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS in accumulation, its n-well on VSS, so the 26 fF holds from clk = 0 V
* where an NMOS gate capacitor would sit in depletion.
xcap  VSS clk VSS VSS sky130_fd_pr__pfet_01v8 w=2 l=1.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Off-state leakage lets clk follow a slow ramp before the reference runs, at
* pA to nA, which is nothing against an HBM edge.
xpleak clk VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* First inverter
*------------------------------------------------------------------------------
* Balanced, trip point near 0.95 V. An NMOS-strong inverter tripped at 0.7 V
* and let trig fall before the set on the extracted HBM edge, because clk
* charges while rbias lags the rail. A wake no longer sets the latch, so the
* low trip point it was chosen for is not needed.
xninv TRIG clk VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpinv TRIG clk VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends hubshunt_detector
