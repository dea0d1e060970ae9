laiclamp trip bench
*==============================================================================
* trip.sp   inv1 trip fraction at three rail voltages
*==============================================================================

.include ../src/laiclamp_driver.spice

*------------------------------------------------------------------------------
* drivers on fixed rails, RC shared
*------------------------------------------------------------------------------

VRAIL1V8   rail_1v8   0  1.8
VRAIL2V98  rail_2v98  0  2.98
VRAILVDD   rail_vdd   0  {vdd}
VRC        rc         0  0

XDRIVER1V8   rail_1v8   0  rc  t1_1v8   t2_1v8   laiclamp_driver
XDRIVER2V98  rail_2v98  0  rc  t1_2v98  t2_2v98  laiclamp_driver
XDRIVERVDD   rail_vdd   0  rc  t1_vdd   t2_vdd   laiclamp_driver

* T2 held at each rail, so that XPH stays off whatever the latch holds.
* With RC swept up from VSS the latch sets at the start, and a sweep that
* carried its state held T1 up to invu's trip instead of inv1's.
VT2_1V8   t2_1v8   rail_1v8   0
VT2_2V98  t2_2v98  rail_2v98  0
VT2_VDD   t2_vdd   rail_vdd   0

*------------------------------------------------------------------------------
* sweep RC, trip where T1 crosses half its rail
*------------------------------------------------------------------------------

.control
set num_threads=1
dc vrc 0 3 0.5m

* A failed meas keeps the value it had, so each trip starts out of range
* and a trip that is not found stops the run.
let vrc_1v8 = -1
let vrc_2v98 = -1
let vrc_vdd = -1
let supply = v(rail_vdd)[0]
let half = supply / 2
meas dc vrc_1v8 when v(t1_1v8)=0.9 fall=1
meas dc vrc_2v98 when v(t1_2v98)=1.49 fall=1
meas dc vrc_vdd when v(t1_vdd)=$&half fall=1
if vrc_1v8 < 0 or vrc_2v98 < 0 or vrc_vdd < 0
  echo "trip: T1 never crosses half its rail"
  quit 1
end

let k_1v8 = vrc_1v8 / 1.8
let k_2v98 = vrc_2v98 / 2.98
let k_vdd = vrc_vdd / supply
print k_1v8
print k_2v98
print k_vdd
.endc

.end
