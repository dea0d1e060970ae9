*==============================================================================
* laiclamp_timer.spice   R-C timer of the clamp trigger
*==============================================================================

.subckt laiclamp_timer VDD VSS RC

* four segments of 28.35 um in series, as drawn, 116.7 kohm at tt with the
* head resistance of each segment; tau near 225 ns with the MIM and inv1's
* gate, which puts the slow hot corner near 292 ns against the 300 ns top of
* the window and keeps 100 ns of on-time at sf, 0 C, low passives
XR1  VDD  R1   VSS  sky130_fd_pr__res_high_po_0p35  l=28.35
XR2  R1   R2   VSS  sky130_fd_pr__res_high_po_0p35  l=28.35
XR3  R2   R3   VSS  sky130_fd_pr__res_high_po_0p35  l=28.35
XR4  R3   RC   VSS  sky130_fd_pr__res_high_po_0p35  l=28.35

* 2 x 2 units of 15.32 um, the generator's largest side being 30 um,
* 1.92 pF in all with the units' extra edge, top plate on RC
XC1  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32
XC2  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32
XC3  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32
XC4  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.32  l=15.32

.ends laiclamp_timer
