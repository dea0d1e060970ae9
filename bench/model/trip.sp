laiclamp model trip bench
*==============================================================================
* trip.sp   inv1 and the T2 latch against RC on a 1.8 V and a 2.98 V rail
*==============================================================================

* The clamp arrays are left off T1 and T2. The models carry no gate current
* (igcmod = igbmod = 0), so the arrays do not move T1 in DC, and with them
* the sweeps take about six times as long.
VRC     rc     0  0

* inv1 alone: T2 held at the rail keeps XPH off and the latch reset. Left
* free, the latch holds T1 at the rail up to invu's trip, and a sweep down
* from the rail loses the reset state in gmin stepping near that trip.
VRAIL   rail   0  1.8
VT2     t2     0  1.8
XDUT    rail   0  rc  t1  t2  laiclamp_driver

* the latch on its own rail, set at RC = 0, with the detectors' outputs
VLRAIL  lrail  0  1.8
XLATCH  lrail  0  rc  lt1  lt2  laiclamp_driver

.control
set num_threads=1
save v(rail) v(rc) v(t1) i(vrail) v(lrail) v(lt2) v(xlatch.s0) v(xlatch.rb)
set wr_singlescale
set wr_vecnames

dc vrc 0 1.8 0.5m
wrdata trip_1v8.dat v(rail) v(rc) v(t1) i(vrail)
wrdata latch_1v8.dat v(lrail) v(rc) v(lt2) v(xlatch.s0) v(xlatch.rb)

alter vrail dc=2.98
alter vt2 dc=2.98
alter vlrail dc=2.98
dc vrc 0 2.98 0.5m
wrdata trip_2v98.dat v(rail) v(rc) v(t1) i(vrail)
wrdata latch_2v98.dat v(lrail) v(rc) v(lt2) v(xlatch.s0) v(xlatch.rb)
.endc

.end
