*------------------------------------------------------------------------------
* detector.spice   modified-RC edge detector with a two-threshold trigger
*------------------------------------------------------------------------------
* CLK sits at the rail in normal operation. On a fast rail edge xcap holds it
* low, and trig rises once the rail stands more than a PMOS and an NMOS
* threshold above clk, whatever the rail was before. CLK then slews back at
* I/C.

.subckt hubshunt_detector VDD VSS NBIAS ON CLK TRIG

*------------------------------------------------------------------------------
* Diode bias
*------------------------------------------------------------------------------
* NBIAS is filtered locally by a long NMOS and about 200 fF. The reference
* couples NBIAS up by 0.2 V on a fast edge, which raised both mirrors below by
* two decades and held CLK up and sense down.
xnfilter nlocal VDD   NBIAS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42  ps=1.42
* PMOS in accumulation with its n-well on VSS
xnfcap   VSS    nlocal VSS  VSS sky130_fd_pr__pfet_01v8 w=5    l=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* mirror of the reference xn1, 10 um2 for matching
xnmirror rbias  nlocal VSS  VSS sky130_fd_pr__nfet_01v8 w=4    l=2.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* one diode only, so the branch fits a 0.8 V sagged rail
xpdiode  rbias  rbias  VDD  VDD sky130_fd_pr__pfet_01v8 w=4    l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS capacitor from the rail, so rbias follows a rail edge. Without it the
* diode charges rbias through its own gate, xpres mirrors that current and
* CLK follows a powered edge.
xpfollow VDD    rbias  VDD  VDD sky130_fd_pr__pfet_01v8 w=8    l=2   ad=2.32 as=2.32 pd=16.58 ps=16.58

*------------------------------------------------------------------------------
* MOS resistor and capacitor
*------------------------------------------------------------------------------
* Subthreshold, so a current source for steps above a few UT. Kept narrow
* because its drain junction and overlap couple CLK to the rail.
xpres CLK rbias VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS in accumulation, its n-well on VSS, so the 100 fF holds from CLK = 0 V
* where an NMOS gate capacitor would sit in depletion. At 26 fF the pull-ups
* and junctions lifted CLK by 0.6 V during a powered edge at ss_cold, and the
* clamp never fired.
xcap  VSS CLK VSS VSS sky130_fd_pr__pfet_01v8 w=4 l=3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Off-state leakage lets CLK follow a slow ramp before the reference runs, at
* pA to nA, which is nothing against an HBM edge.
xpleak CLK VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Reset pull-up. While the latch is reset it lifts CLK to the rail at about a
* microampere, so CLK is back at the rail soon after a powered release even
* if the reference has not recovered. Narrower, it is too slow against the
* 100 fF of xcap and leaves trig high for 200 ns after a wake.
xpreseta CLK   ON reset VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresetb reset ON VDD   VDD sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

*------------------------------------------------------------------------------
* Edge threshold
*------------------------------------------------------------------------------
* NMOS diode from the rail, then the clk-gated PMOS, so sense rises only when
* the rail is Vtn + |Vtp| above clk. One |Vtp| alone lies below the 0.6 V
* ripple step at ff_hot. A long NMOS gated from the rail was tried and
* dropped, because the kit's long bins push its drain above the rail once the
* rail passes 2 V.
xnedge  VDD   VDD    esrc VSS  sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
* n-well on the rail. A well of its own on esrc took 0.15 V off the threshold,
* but clk pumped that floating well above the rail after a wake and held trig
* high for 300 ns.
xpsense sense CLK    esrc VDD  sky130_fd_pr__pfet_01v8 w=4  l=0.18 ad=1.16 as=1.16 pd=8.58  ps=8.58
* Reference current. Four times as wide added enough drain capacitance on
* sense to cost 0.1 V of peak rail on the powered edge.
xnsink  sense nlocal VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=2.5  ad=1.16 as=1.16 pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Trigger buffer
*------------------------------------------------------------------------------
* NMOS-strong first stage, so it switches as soon as sense clears Vtn
xnbuf1 senseb sense  VSS VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpbuf1 senseb sense  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Weak pull-down, so trig falls in about 0.7 ns while it still rises fast.
* With a 1 um, L = 0.15 device the fall inside the long steps of the wake
* runs let ngspice land the latch in its set state (ff_cold, 1.98 V and
* 2.35 V), which the same run with a 1 ns step never showed.
xnbuf2 TRIG   senseb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xpbuf2 TRIG   senseb VDD VDD sky130_fd_pr__pfet_01v8 w=3    l=0.18 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends hubshunt_detector
