*==============================================================================
* laiclamp_hold.spice   holding mode: armed by the latch, regulates the rail
*==============================================================================

* Junction areas and perimeters are those of the drawn single-finger strips,
* 0.29 um beyond the gate on either side.

.subckt laiclamp_hold VDD VSS RC T1 T2

* level stack: two PMOS diodes and the mirror's NMOS diode
XD1   N1   N1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1
+ ad=2.32  pd=16.58 as=2.32  ps=16.58
XD2   X    X    N1   VDD  sky130_fd_pr__pfet_01v8  L=1  W=8  nf=1
+ ad=2.32  pd=16.58 as=2.32  ps=16.58
XNM   X    X    Y    VSS  sky130_fd_pr__nfet_01v8  L=1  W=2  nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58
XNO   RC   X    Y    VSS  sky130_fd_pr__nfet_01v8  L=1  W=8  nf=1
+ ad=2.32  pd=16.58 as=2.32  ps=16.58
XNEN  Y    F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58

* F held by the stack above V_off
XPM   F    N1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=5  nf=1
+ ad=1.45  pd=10.58 as=1.45  ps=10.58

* arm
XPAR  F    T2   VDD  VDD  sky130_fd_pr__pfet_01v8  L=0.18  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58

* sink, only while idle
XPRT  G    FB   VDD  VDD  sky130_fd_pr__pfet_01v8  L=15  W=0.5  nf=1
+ ad=0.145 pd=1.58  as=0.145 ps=1.58
XNRD  G    G    VSS  VSS  sky130_fd_pr__nfet_01v8  L=1  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58
XNSK  F    G    S    VSS  sky130_fd_pr__nfet_01v8  L=1  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XNID  S    IDLE VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58

* idle detector on T1
XPI   IDLE T1   VDD  VDD  sky130_fd_pr__pfet_01v8  L=4  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XNI   IDLE T1   VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=4  nf=1
+ ad=1.16  pd=8.58  as=1.16  ps=8.58

* keeper, low trip
XPKA  FB   F    VDD  VDD  sky130_fd_pr__pfet_01v8  L=1  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XNKA  FB   F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=0.18  W=1  nf=1
+ ad=0.29  pd=2.58  as=0.29  ps=2.58
XNKB  F    FB   VSS  VSS  sky130_fd_pr__nfet_01v8  L=1  W=0.42  nf=1
+ ad=0.122 pd=1.42  as=0.122 ps=1.42
XCF   VSS  F    VSS  VSS  sky130_fd_pr__nfet_01v8  L=2  W=2  nf=1
+ ad=0.58  pd=4.58  as=0.58  ps=4.58

.ends laiclamp_hold
