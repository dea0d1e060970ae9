*==============================================================================
* laiclamp_timer.spice   R-C timer of the clamp trigger
*==============================================================================

.subckt laiclamp_timer VDD VSS RC

* four segments of 27.78 um in series, as drawn, 114.4 kohm at tt with the
* head resistance of each segment; tau near 226 ns with the MIM and inv1's gate
XR1  VDD  R1   VSS  sky130_fd_pr__res_high_po_0p35  l=27.78
XR2  R1   R2   VSS  sky130_fd_pr__res_high_po_0p35  l=27.78
XR3  R2   R3   VSS  sky130_fd_pr__res_high_po_0p35  l=27.78
XR4  R3   RC   VSS  sky130_fd_pr__res_high_po_0p35  l=27.78

* 2 x 2 units of 15.32 um, the generator's largest side being 30 um,
* 1.92 pF in all with the units' extra edge, top plate on RC
XC1  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32
XC2  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32
XC3  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32
XC4  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32

.ends laiclamp_timer
