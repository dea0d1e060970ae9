laiclamp hold alone bench
*==============================================================================
* hold_alone.sp   V_hold and V_off of the hold on its own
*==============================================================================

.include ../src/laiclamp_hold.spice

* Rail at 3.6 V, swept down to 1.8 V and back up at 18 mV/us. T2 is held
* low for the first microsecond, so the hold starts armed, and then follows
* the rail. T1 stays at VSS, as on a clamp that has stopped conducting.
VSUP  vdd  0     pwl(0 3.6  2u 3.6  102u 1.8  202u 3.6)
VARM  arm  0     pwl(0 0  1u 0  1.01u 1)
BT2   t2   0     v = v(vdd) * v(arm)
VT1   t1   0     0

* RC fed from the rail through the timer's resistance at tt, so that V_hold
* is the rail at which the hold pulls RC to half the rail
RTIMER  vdd  rc  110.8k

* supply current sense
VSENSE  vdd  vddh  0
XDUT    vddh  0  rc  t1  t2  laiclamp_hold

* Gear integration, as in the leak bench, against trapezoidal ringing in
* the sense current
.options method=gear

.control
set num_threads=1
save v(vdd) v(rc) v(xdut.f) i(vsense)
tran 20n 202u 0 20n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata hold_alone.dat v(vdd) v(rc) v(xdut.f) i(vsense)
.endc

.end
