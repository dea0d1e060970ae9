*==============================================================================
* loopgain_probe.sp   Middlebrook probe at T1
*==============================================================================

.subckt loop_probe T1D T1N
VINJ  T1N  T1D  dc 0  ac 1
IINJ  0    T1N  dc 0  ac 0
.ends loop_probe
