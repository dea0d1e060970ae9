laiclamp hold leak bench
*==============================================================================
* hold_leak.sp   standby supply current of the hold on its own
*==============================================================================

.include ../src/laiclamp_hold.spice

* supply, ramped and held
VSUP  sup  0     pwl(0 0  10u {vdd})

* disarmed: RC at the rail through the timer's resistance, T1 at VSS, T2
* at the rail
RTIMER  sup  rc  110.8k
VT1     t1   0   0

* supply current sense, the timer resistor's share included
VSENSE  sup  vddh  0
XDUT    vddh  0  rc  t1  vddh  laiclamp_hold

.options method=gear

.control
set num_threads=1
save v(sup) i(vsense)
tran 10n 40u 0 50n
set wr_singlescale
set wr_vecnames
wrdata hold_leak.dat v(sup) i(vsense)
.endc

.end
