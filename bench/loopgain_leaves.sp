*==============================================================================
* loopgain_leaves.sp   extracted leaves as the clamp of the loop-gain decks
*==============================================================================

.include ../src/laiclamp_rail.spice
.include ../src/laiclamp.spice

* leaves joined by ideal wires, T1 split at the array, and the hold's
* arming gate brought out as ARM
.subckt loop_clamp VDD VSS RC T1D T1N T2 ARM latch=3
XTIMER   VDD  VSS  RC             laiclamp_timer
XDRIVER  VDD  VSS  RC  T1D  T2    laiclamp_driver
XNCLAMP  VDD  VSS  T1N            laiclamp_nclamp
XPCLAMP  VDD  VSS  T2             laiclamp_pclamp
XHOLD    VDD  VSS  RC  T1D  ARM   laiclamp_hold
.nodeset v(xdriver.lb)={latch}
.ends loop_clamp
