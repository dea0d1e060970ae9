*==============================================================================
* laiclamp_timer.spice   R-C timer of the clamp trigger
*==============================================================================

.subckt laiclamp_timer VDD VSS RC

* 17 segments of 1.41 um by 27.1 um in series, as drawn, 110.8 kohm at tt
* with the head resistance of each segment. The kit's ff corner narrows a
* res_high_po body by 11 nm, 3.5 % more R at 0.35 um but 0.8 % at 1.41 um,
* which holds tau at ff, 70 C, high passives under the 300 ns top of the
* window while the on-time at sf, 0 C, low passives keeps its 100 ns.
XR1   VDD  R1   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR2   R1   R2   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR3   R2   R3   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR4   R3   R4   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR5   R4   R5   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR6   R5   R6   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR7   R6   R7   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR8   R7   R8   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR9   R8   R9   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR10  R9   R10  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR11  R10  R11  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR12  R11  R12  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR13  R12  R13  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR14  R13  R14  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR15  R14  R15  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR16  R15  R16  VSS  sky130_fd_pr__res_high_po_1p41  l=27.1
XR17  R16  RC   VSS  sky130_fd_pr__res_high_po_1p41  l=27.1

* 2 x 2 units of 15.1 um, the generator's largest side being 30 um,
* 1.87 pF in all with the units' extra edge, top plate on RC. At 15.32 um
* the detectors' gates on RC carried tau at ff, 70 C, high passives to
* 302.7 ns, past the window's 300 ns top (design notes, 4.28).
XC1  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.1   l=15.1
XC2  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.1   l=15.1
XC3  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.1   l=15.1
XC4  RC   VSS  sky130_fd_pr__cap_mim_m3_1  w=15.1   l=15.1

.ends laiclamp_timer
