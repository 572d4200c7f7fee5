*------------------------------------------------------------------------------
* driver.spice   three tapered inverters into the array gate
*------------------------------------------------------------------------------
* Every PMOS is L = 0.18. At ff, 85 C, 1.98 V pfet_01v8 leaks 32.6 nA/um at
* L = 0.15 and 0.29 nA/um at L = 0.18, and the off last stage alone drew 5 uA.

.subckt hubshunt_driver VDD VSS ONB GATE

*------------------------------------------------------------------------------
* Stage 1
*------------------------------------------------------------------------------
* Stages skewed towards GATE low, because at a 0.3 V rail the subthreshold
* chain has little gain and a balanced chain leaves GATE near half the rail.
xp1 stage1 ONB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn1 stage1 ONB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

*------------------------------------------------------------------------------
* Stage 2
*------------------------------------------------------------------------------
* taper of about 10 from stage 1, P-strong to hold GATE low at a low rail
xp2 stage2 stage1 VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.18 ad=4.64 as=4.64 pd=32.58 ps=32.58
xn2 stage2 stage1 VSS VSS sky130_fd_pr__nfet_01v8 w=4  l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58

*------------------------------------------------------------------------------
* Stage 3
*------------------------------------------------------------------------------
* 156 um PMOS, which at L = 0.18 drives the 4.7 pF array gate as fast as
* 120 um did at L = 0.15. The 60 um NMOS holds it at VSS against ripple
* through the array gate-drain capacitance.
xp3a GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3b GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3c GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3d GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3e GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3f GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3g GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xp3h GATE stage2 VDD VDD sky130_fd_pr__pfet_01v8 w=19.5 l=0.18 ad=5.655 as=5.655 pd=39.58 ps=39.58
xn3a GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3b GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3c GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3d GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3e GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58
xn3f GATE stage2 VSS VSS sky130_fd_pr__nfet_01v8 w=10   l=0.15 ad=2.9   as=2.9   pd=20.58 ps=20.58

.ends hubshunt_driver
