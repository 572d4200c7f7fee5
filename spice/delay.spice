*------------------------------------------------------------------------------
* delay.spice   set-enabled latch with subthreshold hold timer
*------------------------------------------------------------------------------
* trig sets the latch (ONB low) once the rail clears the level detector, and
* holds the timing node low. After trig falls, a mirror of the reference
* current sampled before the event charges hold until xnreset flips the
* latch back.

.subckt hubshunt_delay VDD VSS CLK TRIG NBIAS PBIAS ONB ON ONCOPY

*------------------------------------------------------------------------------
* Rail-level detector
*------------------------------------------------------------------------------
* The chain of three NMOS diodes carries a current that rises steeply with the
* rail, and xnsense mirrors it against the long pull-up xplpull. The chain runs
* only while the rail stands above clk, so it draws nothing at rest.
xpchainsw chain  CLK    VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnchaina  chain  chain  chain1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnchainb  chain1 chain1 chain2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnmirror  chain2 chain2 VSS    VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnsense   lvb    chain2 VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L = 0.5 puts the static onset at 2.61 V at ff_hot. At L = 1 it was 2.38 V,
* and a third of the mismatch samples set on a wake to 2.35 V.
xplpull   lvb    VSS    VDD    VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Hysteresis. Once level rises, xnhyst adds to the mirror, so lvb falls the
* rest of the way within a fraction of a nanosecond.
xnhyst    lvb    chain2 hyst   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnhsw     hyst   level  VSS    VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS in accumulation, gate on the rail and n-well on lvb, so lvb follows a
* wake edge from a dead rail and the level stays low
xplcap   lvb    VDD    lvb    lvb sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS in accumulation, its n-well on VSS. The wiring and xplinv couple level
* to the rail, and without it level followed a dead rail's wake edge to 45 %
* of the rail and half opened the set stack.
xplevcap VSS    level  VSS    VSS sky130_fd_pr__pfet_01v8 w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58
xplinv   level  lvb    VDD    VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnlinv   level  lvb    VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Set stack
*------------------------------------------------------------------------------
* Wide and short, because level, not a ratio against xpb, decides the set
xnset    ONB    TRIG   enable VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnenable enable level  VSS    VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

*------------------------------------------------------------------------------
* Set assist
*------------------------------------------------------------------------------
* Once the set stack has pulled ONB below the threshold of the P-strong copy
* inverter, xnpull takes ONB to VSS, so the latch never rests half set. xnarm
* opens when trig falls, so the hold timer can still reset the latch, and it
* keeps the assist off during a slow power-up, when trig stays low.
* xnarm returns through xnenable, so the assist acts only above the level.
* Returned to VSS it formed a second latch gated by trig alone, which set the
* clamp on a wake to 2.35 V.
xpassist assist ONB    VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnassist assist ONB    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpull   ONB    assist armed VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnarm    armed  TRIG   enable VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* Latch
*------------------------------------------------------------------------------
* At a rail of a few tenths of a volt the short PMOS leakage decides the
* state, so xpb (wider, L = 0.15) leaks far more than xpa (L = 0.35) and the
* latch comes up reset in every mismatch sample run. The set stack still
* overcomes xpb above two thresholds. xnreset must overcome xpa, which sets
* the hold threshold.
xpa ON  ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna ON  ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb ONB ON  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weaker than xna, so that ON falls first at power-up
xnb ONB ON  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
* Slows ON at power-up so that ONB rises first and the latch comes up reset.
* PMOS in accumulation with its n-well on VSS. The set path does not wait for
* it, because ONB drives the driver directly.
xpon VSS ON  VSS VSS sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS in accumulation, gate on the rail and n-well on ONB. The driver input
* and the set stack couple ONB to VSS, and without it ONB followed a dead-rail
* edge at half the rail, so the latch sat at its trip point.
xponbcap ONB VDD ONB ONB sky130_fd_pr__pfet_01v8 w=1    l=0.5  ad=0.29 as=0.29 pd=2.58 ps=2.58
* Copy of ON for the detector's reset pull-up, whose long gates would
* otherwise load ON and leave the latch half set when trig falls a
* nanosecond after the set.
xpcopy ONCOPY ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1     ad=0.12 as=0.12 pd=1.42 ps=1.42
xncopy ONCOPY ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1     ad=0.12 as=0.12 pd=1.42 ps=1.42

*------------------------------------------------------------------------------
* Hold timer
*------------------------------------------------------------------------------
* Bias sample
* nhold follows NBIAS while the latch is reset and the rail is not rising
* past clk. An edge or the set opens the switch pair and xpncap holds the
* sample, so the hold current is the reference current from before the
* event. It survives the overdrive of the mirrors on a fast edge and the
* stall of the reference at a sagged rail. The sample is taken on the NBIAS
* side, because PMOS switches on PBIAS lose their drive to body effect at
* ss_cold.
* long, so its leakage at ff_hot stays below xnedge and edgeb is clean
xpedge    edge   CLK   VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  ad=0.12 as=0.12 pd=1.42  ps=1.42
* half the reference current, far above the leakage of xpedge, so nhold is
* sampled soon after a wake
xnedge    edge   NBIAS VSS    VSS sky130_fd_pr__nfet_01v8 w=2    l=2.5  ad=0.58 as=0.58 pd=4.58  ps=4.58
xpedgeinv edgeb  edge  VDD    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xnedgeinv edgeb  edge  VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xnsamplea nbias2 edgeb NBIAS  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
xnsampleb nhold  ONB   nbias2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
* PMOS in accumulation, its n-well on VSS, about 75 fF. The first sample is
* taken after the start-up kick has ended, and the reference charges it
* through NBIAS. At 150 fF the sample pulled NBIAS down by 0.14 V, and the
* reference took 26 us to settle at ss_cold, 1.62 V.
xpncap    VSS    nhold VSS    VSS sky130_fd_pr__pfet_01v8 w=5    l=2    ad=1.45 as=1.45 pd=10.58 ps=10.58

*------------------------------------------------------------------------------
* Local PBIAS
*------------------------------------------------------------------------------
* copy of xn1, so hbias carries the reference current
xnsink    hbias  nhold VSS    VSS sky130_fd_pr__nfet_01v8 w=4    l=2.5  ad=1.16 as=1.16 pd=8.58  ps=8.58
* About a fifteenth of the reference current, taken from NBIAS itself. If
* the latch is ever set before a sample was taken, nhold sits at VSS and
* only this backstop ends the hold, about 15 times later than normal.
xnbackup  hbias  NBIAS VSS    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4    ad=0.12 as=0.12 pd=1.42  ps=1.42
* Half the width of xp1. Its gate and xpup's sit on the n-well, so hbias
* keeps its VSG across a rail step.
xphdiode  hbias  hbias VDD    VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58
* about a fourteenth of the reference current
xpup      hold   hbias VDD    VDD sky130_fd_pr__pfet_01v8 w=1.4  l=0.5  ad=0.41 as=0.41 pd=3.38  ps=3.38

*------------------------------------------------------------------------------
* Hold node
*------------------------------------------------------------------------------
* Reset pull-up from PBIAS, as strong as the old hold pull-up but open while
* ON is high. It keeps hold at the rail, and the latch reset, through a wake
* and a slow power-up, before the first sample is taken.
xpreset   pullup PBIAS VDD    VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58
xpresetsw hold   ON    pullup VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58  ps=2.58
* Capacitor to the rail, so hold follows a slow power-up (latch reset) and is
* pulled further down while an HBM rail falls back. With xpup it sets the
* hold near 3 us at tt.
xphold  VDD  hold  VDD VDD sky130_fd_pr__pfet_01v8 w=10   l=1    ad=2.9  as=2.9  pd=20.58 ps=20.58
* Off-state leakage keeps hold at the rail while trig is low and the reference
* is not running yet.
xpleak  hold VDD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
* A single device to VSS, because an HBM edge clamps the rail near 1.7 V at
* ss_cold, too low for a clear path above two thresholds, while the start-up
* kick drives the pull-up hard.
xnclear hold TRIG  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* Clears hold while the rail rings above the level after trig has fallen.
* Through xphold each rising swing would otherwise lift hold past the reset
* threshold within nanoseconds of the set.
xnring  hold level VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* Wide against xpa, so hold trips the latch near the threshold of xnreset
* at any rail and the hold depends little on the sag.
xnreset ON   hold  VSS VSS sky130_fd_pr__nfet_01v8 w=8    l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends hubshunt_delay
