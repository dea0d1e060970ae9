laiclamp model trip bench
*==============================================================================
* trip.sp   T1 and the latch against RC on a 1.8 V and a 2.98 V rail
*==============================================================================

* The clamp arrays are left off T1 and T2. The models carry no gate current
* (igcmod = igbmod = 0), so the arrays do not move T1 in DC, and with them
* the sweeps take about six times as long.
VRAIL  rail  0  1.8
VRC    rc    0  0
XDUT   rail  0  rc  t1  t2  laiclamp_driver

* RC is swept down for inv1, so that the latch starts reset and XPH leaves
* T1 to inv1 down to the set trip, which lies well below inv1's. It is swept
* up for the latch, whose detectors invs and invu drive S0 and RB.
.control
set num_threads=1
save v(rail) v(rc) v(t1) v(t2) v(xdut.s0) v(xdut.rb) i(vrail)
set wr_singlescale
set wr_vecnames

dc vrc 1.8 0 -0.5m
wrdata trip_1v8.dat v(rail) v(rc) v(t1) i(vrail)
dc vrc 0 1.8 0.5m
wrdata latch_1v8.dat v(rail) v(rc) v(t2) v(xdut.s0) v(xdut.rb)

alter vrail dc=2.98
dc vrc 2.98 0 -0.5m
wrdata trip_2v98.dat v(rail) v(rc) v(t1) i(vrail)
dc vrc 0 2.98 0.5m
wrdata latch_2v98.dat v(rail) v(rc) v(t2) v(xdut.s0) v(xdut.rb)
.endc

.end
