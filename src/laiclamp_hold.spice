*==============================================================================
* laiclamp_hold.spice   holding mode: armed by the latch, regulates the rail
*==============================================================================

.subckt laiclamp_hold VDD VSS RC T1 T2

* level stack: two PMOS diodes and the mirror's NMOS diode
XD1   N1   N1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1
XD2   X    X    N1   VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1
XNM   X    X    Y    VSS  sky130_fd_pr__nfet_01v8  L=1  W=2  nf=1
XNO   RC   X    Y    VSS  sky130_fd_pr__nfet_01v8  L=1  W=8  nf=1
XNEN  Y    F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=4  nf=1

* F held by the stack above V_off
XPM   F    N1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1

* arm
XPAR  F    T2   VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=4  nf=1

* sink, only while idle
XPRT  G    FB   VDD  VDD  sky130_fd_pr__pfet_01v8  L=15  W=0.5  nf=1
XNRD  G    G    VSS  VSS  sky130_fd_pr__nfet_01v8  L=1  W=4  nf=1
XNSK  F    G    S    VSS  sky130_fd_pr__nfet_01v8  L=1  W=0.42  nf=1
XNID  S    IDLE VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1

* idle detector on T1
XPI   IDLE T1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=4  W=0.42  nf=1
XNI   IDLE T1   VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=4  nf=1

* keeper, low trip
XPKA  FB   F    VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=0.42  nf=1
XNKA  FB   F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1
XNKB  F    FB   VSS  VSS  sky130_fd_pr__nfet_01v8  L=1  W=0.42  nf=1
XCF   VSS  F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=2  W=2  nf=1

.ends laiclamp_hold
