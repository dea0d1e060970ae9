*==============================================================================
* laiclamp_driver.spice   trigger driver, T1 regulator and T2 latch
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

* T1 held at the rail while T2 is latched low, so that the on-time runs to
* the upper trip of invu instead of the trip of inv1. Its gate is the
* latch, so it stays off and out of the loop once the latch is reset.
* Wide enough to hold T1 above 0.9 of a 2.2 V rail against XN1A and XN1B
* with RC at 0.7 of the rail.
XPH   T1   T2  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=20  nf=4
+ ad=3.0   pd=21.2  as=4.45   ps=31.78

*------------------------------------------------------------------------------
* invs, set detector, RC to S0
*------------------------------------------------------------------------------

* N-strong for a low trip, 0.33 to 0.37 of a 2.2 V rail, at least 0.16
* below inv1's there, so that the set never acts while inv1 regulates
XPS   S0   RC  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=1   nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
XNS   S0   RC  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=8   nf=2
+ ad=1.2   pd=8.6   as=2.36  ps=17.18

*------------------------------------------------------------------------------
* invu, reset detector, RC to RS
*------------------------------------------------------------------------------

* P-strong for a high trip, 0.55 to 0.67 of a 2.2 V rail, which ends the
* on-time past the TLP's fall at sf, 0 C, low passives
XPU   RB   RC  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=6   nf=2
+ ad=0.9   pd=6.6   as=1.77  ps=13.18
XNU   RB   RC  VSS  VSS  sky130_fd_pr__nfet_01v8  L=2     W=0.42 nf=1
+ ad=0.12  pd=1.42  as=0.12  ps=1.42

* Two stages square RB for the reset device, since invu sits near its trip
* while inv1 regulates at high rails.
XPR1  RN   RB  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=1   nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
XNR1  RN   RB  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1   nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
XPR2  RS   RN  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=1   nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
XNR2  RS   RN  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=2   nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58

*------------------------------------------------------------------------------
* latch, LB low while set
*------------------------------------------------------------------------------

* The latch sits on a small node and drives T2 through a buffer. Latched
* on T2 itself it flipped too slowly at reset: the rail jumped as XPH let
* go, invu returned before the keeper had turned, and the latch relaxed
* at about 12 ns periods under a 29 V stress.
XNSET LB   S0  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=2   nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58
XPRST LB   RS  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=2   nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58

* Keeper, skewed to reset. While neither detector acts, as on a supply
* ramp below about 0.8 V where both are in weak inversion, the latch
* holds the state its skew gives it: Q low, LB at the rail. A symmetric
* keeper fell either way there and, at fs, 70 C, fell to set, so that the
* clamp drew 7.5 to 12 mA on a 3 us ramp (design notes, 4.27). Each
* inverter's strong side is 1/0.18 against a 0.42/1 weak side, about 13
* times its W/L, more than the corners and mismatch move the two apart
* in weak inversion. Only the set device, with S0 high, overturns XPK2,
* and on a 0.4 V rail at every process but sf not even that; the reset
* overturns the weak XNK2 at once.
* Q low while LB is above 0.33 to 0.39 of a 1.8 V rail at 27 C
XPK1  Q    LB  VDD  VDD  sky130_fd_pr__pfet_01v8  L=1     W=0.42 nf=1
+ ad=0.12  pd=1.42  as=0.12  ps=1.42
XNK1  Q    LB  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1   nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
* LB at the rail while Q is below 0.46 to 0.54 of a 1.8 V rail; XNSET,
* twice as wide and with the NMOS's mobility, still pulls LB to 0.06 to
* 0.09 V against it with S0 at the rail
XPK2  LB   Q   VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=1   nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
XNK2  LB   Q   VSS  VSS  sky130_fd_pr__nfet_01v8  L=1     W=0.42 nf=1
+ ad=0.12  pd=1.42  as=0.12  ps=1.42

*------------------------------------------------------------------------------
* T2 buffer
*------------------------------------------------------------------------------

XPA   LN   LB  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=4   nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58
XNA   LN   LB  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=2   nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58

* strong pull-down of T2 against the PMOS array's gate coupling
* 8 fingers of 5 um, drain on 4 inner strips
XNT2  T2   LN  VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=40  nf=8
+ ad=6.0   pd=42.4  as=7.45  ps=52.98

* holds T2 at the rail in standby and after the timeout
XPT2  T2   LN  VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=8   nf=2
+ ad=1.2   pd=8.6   as=2.36  ps=17.18

*------------------------------------------------------------------------------
* T1 snubber
*------------------------------------------------------------------------------

* 0.36 kohm and 1.83 pF from T1 to VSS, a zero near 240 MHz, two to four
* times below the loop's crossover (0.4 to 1.1 GHz over the corners), so
* that its lead there sets the phase margin. It carries no current in
* standby or at a timeout's end, so it moves neither the leakage nor the
* trip point. The MIM is two units of 25 x 18 um stacked in one column,
* since a single unit of 30 x 30 um would widen the cell.
XR2   T1   TZ  VSS  sky130_fd_pr__res_high_po_2p85  l=2.0
XC1   TZ   VSS      sky130_fd_pr__cap_mim_m3_1      w=25   l=18
XC2   TZ   VSS      sky130_fd_pr__cap_mim_m3_1      w=25   l=18

.ends laiclamp_driver
