laiclamp model trip bench
*==============================================================================
* trip.sp   T1 against RC on a 1.8 V and a 2.98 V rail
*==============================================================================

* The clamp arrays are left off T1 and T2. The models carry no gate current
* (igcmod = igbmod = 0), so the arrays do not move T1 in DC, and with them
* the two sweeps take about six times as long.
VRAIL  rail  0  1.8
VRC    rc    0  0
XDUT   rail  0  rc  t1  t2  laiclamp_driver

.control
set num_threads=1
save v(rail) v(rc) v(t1) i(vrail)
set wr_singlescale
set wr_vecnames

dc vrc 0 1.8 0.5m
wrdata trip_1v8.dat v(rail) v(rc) v(t1) i(vrail)

alter vrail dc=2.98
dc vrc 0 2.98 0.5m
wrdata trip_2v98.dat v(rail) v(rc) v(t1) i(vrail)
.endc

.end
