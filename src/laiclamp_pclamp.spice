*==============================================================================
* laiclamp_pclamp.spice   PMOS clamp array, gate on T2
*==============================================================================

.subckt laiclamp_pclamp VDD VSS T2

* L from the leakage sweep. At 0.16 um the array meets its 8 nA budget at tt
* but leaks 2.6 uA at ff, 1.98 V, 70 C, above the 2.5 uA hot budget.
* W from the 0.52 A stress current at ss_hot, about a third of it at 3 V
* 10 units of nf = 8 and 10 um fingers, 800 um in all, as drawn
* Junctions as drawn, a unit has 5 source columns and 4 inner drain columns
XM1  VSS T2 VDD VDD  sky130_fd_pr__pfet_01v8  L=0.17 W=80 nf=8 m=10
+ ad=12.4 as=15.3 pd=82.48 ps=103.06

.ends laiclamp_pclamp
