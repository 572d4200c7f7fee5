*------------------------------------------------------------------------------
* delay.spice   set-enabled latch with subthreshold hold timer
*------------------------------------------------------------------------------
* trig sets the latch (ONB low) once it clears two thresholds, and holds the
* timing node low. After trig falls, the PBIAS pull-up charges hold until xnreset
* flips the latch back.

.subckt hubshunt_delay VDD VSS TRIG PBIAS ONB

*------------------------------------------------------------------------------
* Set path with rail-level enable
*------------------------------------------------------------------------------
* The diode xnenable lifts the source of xnset, so the stack conducts only
* when trig is above two NMOS thresholds. There is no RC in the path.
* L = 0.5 keeps the stack leakage below that of xpb, so a slow power-up
* cannot set the latch while every device is still in subthreshold.
* W = 3 puts the set level above the highest supply. With trig on the rail,
* ONB stays above 80 % of the rail up to a rail of 2.2 V or more, so a wake
* never sets the latch, and the assist completes the set about 0.5 V higher.
xnset    ONB    TRIG   enable VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnenable enable enable VSS    VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

*------------------------------------------------------------------------------
* Set assist
*------------------------------------------------------------------------------
* Once the set stack has pulled ONB below the threshold of the P-strong copy
* inverter, xnpull takes ONB to VSS, so the latch never rests half set. xnarm
* opens when trig falls, so the hold timer can still reset the latch, and it
* keeps the assist off during a slow power-up, when trig stays low.
xpassist assist ONB    VDD VDD sky130_fd_pr__pfet_01v8 w=8    l=0.18 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnassist assist ONB    VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnpull   ONB    assist armed VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnarm    armed  TRIG   VSS   VSS sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

*------------------------------------------------------------------------------
* Latch
*------------------------------------------------------------------------------
* At a rail of a few tenths of a volt the short PMOS leakage decides the
* state, so xpb (wider, L = 0.15) leaks far more than xpa (L = 0.35) and the
* latch comes up reset in every mismatch sample run. The set stack still
* overcomes xpb above two thresholds. xnreset must overcome xpa, which sets
* the hold threshold.
xpa on  ONB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna on  ONB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpb ONB on  VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weaker than xna, so that on falls first at power-up
xnb ONB on  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
* Slows on at power-up so that ONB rises first and the latch comes up reset.
* PMOS in accumulation with its n-well on VSS. The set path does not wait for
* it, because ONB drives the driver directly.
xpon VSS on  VSS VSS sky130_fd_pr__pfet_01v8 w=2    l=1    ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Hold timer
*------------------------------------------------------------------------------
* Half the reference current, 10 um2 for matching. The long hold keeps the
* array on through a 2.67 A pulse at every corner.
xpup    hold PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=20   l=0.5  ad=5.8  as=5.8  pd=40.58 ps=40.58
* Capacitor to the rail, so hold follows a slow power-up (latch reset) and is
* pulled further down while an HBM rail falls back.
xphold  VDD  hold  VDD VDD sky130_fd_pr__pfet_01v8 w=4    l=1    ad=1.16 as=1.16 pd=8.58  ps=8.58
* Off-state leakage keeps hold at the rail while trig is low and the reference
* is not running yet.
xpleak  hold VDD   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42  ps=1.42
* A single device to VSS, because an HBM edge clamps the rail near 1.7 V at
* ss_cold, too low for a clear path above two thresholds, while the start-up
* kick drives the pull-up hard.
xnclear hold TRIG  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
* wider and shorter than xpa, so it flips the latch soon after hold passes
* its threshold
xnreset on   hold  VSS VSS sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58

.ends hubshunt_delay
