*------------------------------------------------------------------------------
* bias.spice   subthreshold current reference with start-up
*------------------------------------------------------------------------------
* The core is a weak-inversion pair (xn1 against the four xn2 units, K = 4)
* whose source degeneration xn3 is a long NMOS in triode. Its gate is driven by
* the diode stack xn4, which runs in moderate inversion, so the current follows
* the specific current of the long devices (mobility times UT squared).
* Loop gain at low current is S3/S4 * (1 - 1/K) = 1.5, which must stay above 1.
* S4 is taken per unit of reference current, since xn4 carries twice it.

.subckt hubshunt_bias VDD VSS NBIAS PBIAS

*------------------------------------------------------------------------------
* PMOS mirror
*------------------------------------------------------------------------------
* L = 0.5 keeps DIBL near 1.2x over the branch VDS spread and VSG under 0.8 V
* at ss_cold; 20 um2 each counts them as timing devices.
xp1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6   ps=80.6
xp2 NBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.6   ps=80.6
* Twice the reference current into the xn4 stack, whose units are then half as
* long. nres is the slow node of the loop and sets the settling after a wake,
* and it now has two thirds of the gate area and twice the drive.
xp3 nres  PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58

*------------------------------------------------------------------------------
* Weak-inversion pair
*------------------------------------------------------------------------------
* 10 um2 units, deep in weak inversion at 20 nA
xn1  NBIAS NBIAS VSS    VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2a PBIAS NBIAS degen  VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2b PBIAS NBIAS degen  VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2c PBIAS NBIAS degen  VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2d PBIAS NBIAS degen  VSS sky130_fd_pr__nfet_01v8 w=4 l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* MOS resistor and its gate stack
*------------------------------------------------------------------------------
* Series units of W = 0.5, L = 20 because W = 0.42 at L = 20 has a negative
* Pclm in the ss bin and aborts the run.
* xn3 two units of L = 20 (S = 0.0125). xn4 four units of L = 10 (S = 0.0125)
* at twice the current, which is S = 0.00625 per unit of current, so S3/S4 = 2.
xn3a degen nres n3mid VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn3b n3mid nres VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn4a nres  nres n4a   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn4b n4a   nres n4b   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn4c n4b   nres n4c   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xn4d n4c   nres VSS   VSS sky130_fd_pr__nfet_01v8 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58

*------------------------------------------------------------------------------
* Start-up
*------------------------------------------------------------------------------
* kickb is pulled up only by xpsense, a mirror of the running reference. With
* the reference dead, the leakage of xnleak and the capacitor xpkcap hold it
* at VSS, also across a rail edge, so kick is high and the kicker pulls PBIAS
* down, which starts all three branches at once. No charge from an earlier
* power cycle is needed to restart.
* Half the reference current, which charges xpkcap and ends the kick. A
* quarter left the kick on for 0.3 us into an HBM pulse, and the hold timer
* then ran on an overdriven reference. A full mirror couples kickb up on a
* second wake and leaves the kick too weak to restart the reference.
xpsense kickb PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58
* short, so its leakage beats xpsense while the reference is dead
xnleak  kickb VSS   VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
* PMOS in accumulation, its n-well on VSS, about 50 fF from kickb = 0 V up
xpkcap  VSS   kickb VSS VSS sky130_fd_pr__pfet_01v8 w=3    l=2    ad=0.87 as=0.87 pd=6.58  ps=6.58
* minimum inverter, it only drives the kicker gates
xpinv   kick  kickb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xninv   kick  kickb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
* Two long units in series limit the kick. A stronger kick overdrives the
* reference during an HBM edge, and the hold timer then ends the pulse early.
xnkicka PBIAS kick k1  VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xnkickb k1    kick VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends hubshunt_bias
