*==============================================================================
* laiclamp_nclamp.spice   NMOS clamp array, gate on T1
*==============================================================================

.subckt laiclamp_nclamp VDD VSS T1

* L from the leakage sweep, the kit minimum, which also leaks least
* W from the 0.52 A stress current at ss_hot, and the NMOS array alone
* carries a VF-TLP until the PMOS array joins
* 8 units of nf = 8 and 10 um fingers, 640 um in all, as drawn
* Junctions as drawn, a unit has 4 inner drain columns and 5 source columns
XM1  VDD T1 VSS VSS  sky130_fd_pr__nfet_01v8  L=0.15 W=80 nf=8 m=8
+ ad=13.2 as=16.1 pd=82.64 ps=103.22

.ends laiclamp_nclamp
