*==============================================================================
* laiclamp_hold.spice   holding mode: armed by the latch, regulates the rail
*==============================================================================

* Junction areas and perimeters are those of the drawn single-finger strips,
* 0.29 um beyond the gate on either side.

.subckt laiclamp_hold VDD VSS RC T1 T2

*------------------------------------------------------------------------------
* level stack and pull on RC
*------------------------------------------------------------------------------

* Two PMOS diodes, bodies on VDD, over the mirror's NMOS diode: about 3 uA at
* 2.8 to 3.3 V over the corners, rising 0.13 to 0.17 V a doubling. L = 1 um
* keeps the level's mismatch to a few mV.
XD1   N1   N1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1
+ ad=2.32  pd=16.58 as=2.32  ps=16.58
XD2   X    X    N1   VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1
+ ad=2.32  pd=16.58 as=2.32  ps=16.58
XNM   X    X    Y    VSS  sky130_fd_pr__nfet_01v8  L=1  W=2  nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58
* pulls four times the stack's current out of RC, so that RC falls to
* inv1's trip, and the clamp regulates the rail, where this meets the
* timer resistor's (1 - k) V / R, about 12 uA
XNO   RC   X    Y    VSS  sky130_fd_pr__nfet_01v8  L=1  W=8  nf=1
+ ad=2.32  pd=16.58 as=2.32  ps=16.58
* the stack conducts only while armed, so it adds no standby current; wide
* enough to pass the stack's current with F decaying to 1 V
XNEN  Y    F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58

*------------------------------------------------------------------------------
* armed node F
*------------------------------------------------------------------------------

* Holds F at the rail with 5/8 of the stack's current, which beats the idle
* sink's 0.3 uA above V_off, about 0.3 to 0.5 V below V_hold. At 8 um V_off
* came within 36 mV of its 2.1 V floor over mismatch at fs, 70 C.
XPM   F    N1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=5  nf=1
+ ad=1.45  pd=10.58 as=1.45  ps=10.58

* arms the hold while the latch holds T2 low, the only way in; it must
* overturn XNKB on the 1.0 V rail that a weak stress leaves in the on-time
XPAR  F    T2   VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58

* Sink of 0.3 uA on F, on only while armed and while T1 shows the clamp
* idle: a 2.6 uA reference through the long PMOS, mirrored down 10 times.
* Gated by IDLE, the sink cannot disarm the hold while the rail climbs
* from its on-time level to V_off after a timeout, up to 0.5 us at hot
* corners.
XPRT  G    FB   VDD  VDD  sky130_fd_pr__pfet_01v8  L=15  W=0.5  nf=1
+ ad=0.145 pd=1.58  as=0.145 ps=1.58
XNRD  G    G    VSS  VSS  sky130_fd_pr__nfet_01v8  L=1  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58
XNSK  F    G    S    VSS  sky130_fd_pr__nfet_01v8  L=1  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XNID  S    IDLE VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58

* idle detector: IDLE high only while T1 is below about 0.4 V, that is
* the arrays carry no more than a few mA; a regulating T1 sits at 0.64 V or
* more down to 5 mA
XPI   IDLE T1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=4  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XNI   IDLE T1   VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58

* Keeper, skewed to disarm. FB trips near 0.4 V whatever the rail, so an
* F armed at a 1.0 V rail stays armed as the rail climbs. F has no
* pull-up in the keeper, so at every rail from 0 V it stays at VSS until
* XPAR lifts it.
XPKA  FB   F    VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XNKA  FB   F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
* weak, since XPAR must beat it on a 1.0 V rail; at L = 0.18 um it held F
* at 0.2 V there at ff, 0 C
XNKB  F    FB   VSS  VSS  sky130_fd_pr__nfet_01v8  L=1  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
* gate capacitance on F against leakage while it floats armed
XCF   VSS  F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=2  W=2  nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58

.ends laiclamp_hold
