laiclamp model leakage bench
*==============================================================================
* leak.sp   standby current of each block over supply and temperature
*==============================================================================

*------------------------------------------------------------------------------
* NMOS array, gate at VSS
*------------------------------------------------------------------------------

VN162  n162  0  1.62
VN180  n180  0  1.8
VN198  n198  0  1.98
XN162  n162  0  0     laiclamp_nclamp
XN180  n180  0  0     laiclamp_nclamp
XN198  n198  0  0     laiclamp_nclamp

*------------------------------------------------------------------------------
* PMOS array, gate at VDD
*------------------------------------------------------------------------------

VP162  p162  0  1.62
VP180  p180  0  1.8
VP198  p198  0  1.98
XP162  p162  0  p162  laiclamp_pclamp
XP180  p180  0  p180  laiclamp_pclamp
XP198  p198  0  p198  laiclamp_pclamp

*------------------------------------------------------------------------------
* driver, RC at its rail
*------------------------------------------------------------------------------

VD162  d162  0  1.62
VD180  d180  0  1.8
VD198  d198  0  1.98
XD162  d162  0  d162  t1d162  t2d162  laiclamp_driver
XD180  d180  0  d180  t1d180  t2d180  laiclamp_driver
XD198  d198  0  d198  t1d198  t2d198  laiclamp_driver

*------------------------------------------------------------------------------
* timer, RC left to settle at its rail
*------------------------------------------------------------------------------

* The timer has no DC path from VDD to VSS, so its current comes out as
* zero to rounding (near 1e-18 A), and that is the real answer.
VT162  t162  0  1.62
VT180  t180  0  1.8
VT198  t198  0  1.98
XT162  t162  0  rct162  laiclamp_timer
XT180  t180  0  rct180  laiclamp_timer
XT198  t198  0  rct198  laiclamp_timer

* Lower gmin, because the default 1e-12 S across each extracted finger's
* junctions adds about 0.1 nA to the leakage.
.options gmin=1e-15

.control
set num_threads=1
save i(vn162) i(vn180) i(vn198) i(vp162) i(vp180) i(vp198)
+ i(vd162) i(vd180) i(vd198) i(vt162) i(vt180) i(vt198)
+ v(t1d162) v(t1d180) v(t1d198) v(t2d162) v(t2d180) v(t2d198)
+ v(rct162) v(rct180) v(rct198)

* The header's .temp is overridden here. An op after option temp runs
* every device at the new temperature, exactly as a deck with its own .temp.
option temp=0
op
print all > leak_0.out

option temp=27
op
print all > leak_27.out

option temp=70
op
print all > leak_70.out
.endc

.end
