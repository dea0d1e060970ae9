laiclamp loop gain bench, hold regulating
*==============================================================================
* loopgain_hold.sp   loop gain at T1 with the hold regulating, leaves
*==============================================================================

.include loopgain_leaves.sp
.include loopgain_held.sp

.end
