laiclamp loop gain bench
*==============================================================================
* loopgain.sp   loop gain at T1 on the extracted leaves
*==============================================================================

.include loopgain_leaves.sp
.include loopgain_points.sp

.end
