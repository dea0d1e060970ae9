laiclamp loop gain bench
*==============================================================================
* loopgain.sp   loop gain at T1 on the extracted leaves
*==============================================================================

.include ../src/laiclamp_rail.spice
.include ../src/laiclamp.spice

* leaves joined by ideal wires, T1 split at the array
.subckt loop_clamp VDD VSS RC T1D T1N T2 latch=3 hold=3
XTIMER   VDD  VSS  RC             laiclamp_timer
XDRIVER  VDD  VSS  RC  T1D  T2    laiclamp_driver
XNCLAMP  VDD  VSS  T1N            laiclamp_nclamp
XPCLAMP  VDD  VSS  T2             laiclamp_pclamp
XHOLD    VDD  VSS  RC  T1D  T2    laiclamp_hold
.nodeset v(xdriver.lb)={latch} v(xhold.f)={hold} v(xhold.idle)=0 v(xhold.fb)=0
.ends loop_clamp

.include loopgain_points.sp

.end
