*==============================================================================
* laiclamp.spice   RC-triggered power-rail clamp, top level
*==============================================================================

.include laiclamp_timer.spice
.include laiclamp_driver.spice
.include laiclamp_nclamp.spice
.include laiclamp_pclamp.spice
.include laiclamp_hold.spice

.subckt laiclamp VDD VSS

xtimer   VDD VSS RC        laiclamp_timer
xdriver  VDD VSS RC T1 T2  laiclamp_driver
xnclamp  VDD VSS T1        laiclamp_nclamp
xpclamp  VDD VSS T2        laiclamp_pclamp
xhold    VDD VSS RC T1 T2  laiclamp_hold

.ends laiclamp
