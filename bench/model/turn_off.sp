laiclamp model turn-off bench
*==============================================================================
* turn_off.sp   T1 and T2 against a slow RC ramp
*==============================================================================

* RC ramped over 200 ns, then held for T2 to settle
VRAIL    rail  0  2.2
VRC      rc    0  pwl(0 0  200n 2.2  250n 2.2)

XDUT     rail  0  rc  t1  t2  laiclamp_driver
XNCLAMP  rail  0  t1          laiclamp_nclamp
XPCLAMP  rail  0  t2          laiclamp_pclamp

.control
set num_threads=1
save v(rail) v(rc) v(t1) v(t2)
tran 100p 250n 0 100p
set wr_singlescale
set wr_vecnames
wrdata turn_off.dat v(rail) v(rc) v(t1) v(t2)
.endc

.end
