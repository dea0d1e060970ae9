*==============================================================================
* laiclamp_driver.spice   two-inverter trigger driver, T1 and T2
*==============================================================================

* Junction areas and perimeters are those of the drawn strips, perimeters
* counting the gate edge as the extractor does: 0.30 um between gates and
* 0.295 um at the ends at L = 0.18 um, 0.33 and 0.31 um at L = 0.15 um.

.subckt laiclamp_driver VDD VSS RC T1 T2

*------------------------------------------------------------------------------
* inv1, RC to T1
*------------------------------------------------------------------------------

* charges the NMOS array gate within a nanosecond. L stays at 0.18 um
* because at 0.15 um this device leaks 7 nA at tt instead of 0.04 nA.
* 16 fingers of 5 um, drain on the 8 inner strips between them
XP1   T1   RC  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=80  nf=16
+ ad=12.0  pd=84.8  as=13.45  ps=95.38

* stacked pair sets the trip near 0.50 of a 1.8 V rail. The upper device's
* body effect makes the trip rise less with the rail than a narrower
* single device would, which keeps the 1 V glitch from firing the clamp.
* Drawn in one diffusion of 4 fingers of 5 um, VSS NS1 T1 NS1 VSS, so each
* device takes half of the two NS1 strips.
XN1A  T1   RC  NS1  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=10  nf=2
+ ad=1.65  pd=10.66  as=1.65  ps=10.66
XN1B  NS1  RC  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.15  W=10  nf=2
+ ad=1.65  pd=10.66  as=3.1   ps=21.24

*------------------------------------------------------------------------------
* inv2, T1 to T2
*------------------------------------------------------------------------------

* strong pull-down of T2 against the PMOS array's gate coupling
* 8 fingers of 5 um, drain on 4 inner strips
XN2   T2I  T1  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=40  nf=8
+ ad=6.0   pd=42.4  as=7.45   ps=52.98

* only holds T2 at the rail in standby and after the timeout
* 2 fingers of 4 um, drain on the middle strip
XP2   T2I  T1  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=8   nf=2
+ ad=1.2   pd=8.6   as=2.36   ps=17.18

*------------------------------------------------------------------------------
* T2 damping
*------------------------------------------------------------------------------

* 8.1 kohm at tt with its heads, about 19 ns with the PMOS array's gate.
* Without it inv2 and the PMOS array join the loop of inv1 and the NMOS
* array in its linear region, and the loop rings near 1 GHz. At 6.0 kohm
* enough of inv2's swing still reached T2 near 1 GHz with low passives,
* and with the extracted T1 wiring the ring after a timeout read 20.6 % at
* fs, 0 C. 7.2 um is the longest that fits below the T2I run as drawn.
XR1   T2I  T2  VSS  sky130_fd_pr__res_high_po_0p35  l=7.2

*------------------------------------------------------------------------------
* T1 snubber
*------------------------------------------------------------------------------

* 0.6 kohm and 0.87 pF from T1 to VSS, a zero near 300 MHz below the loop's
* crossover. It carries no current in standby or at a timeout's end, so it
* moves neither the leakage nor the trip point, and it takes 5 to 10 % off
* the turn-on under VF-TLP.
XR2   T1   TZ  VSS  sky130_fd_pr__res_high_po_2p85  l=4.0
XC1   TZ   VSS      sky130_fd_pr__cap_mim_m3_1      w=25   l=17

.ends laiclamp_driver
