laiclamp model turn-on bench
*==============================================================================
* turn_on.sp   T1 and the T2 latch under a rail edge and an RC step
*==============================================================================

* ideal rail edge with RC held low, then RC stepped to the rail at 40 ns
* so that the latch resets and T1 falls
VRAIL    rail  0  pwl(0 0  10n 2.4  60n 2.4)
VRC      rc    0  pwl(0 0  40n 0  40.1n 2.4)

XDUT     rail  0  rc  t1  t2  laiclamp_driver
XNCLAMP  rail  0  t1          laiclamp_nclamp
XPCLAMP  rail  0  t2          laiclamp_pclamp

.control
set num_threads=1
save v(rail) v(rc) v(t1) v(t2)
tran 10p 60n 0 20p
set wr_singlescale
set wr_vecnames
wrdata turn_on.dat v(rail) v(rc) v(t1) v(t2)
.endc

.end
