laiclamp timer alone bench
*==============================================================================
* timer_alone.sp   time constant of the timer on its own
*==============================================================================

.include ../src/laiclamp_timer.spice

* supply, ramped and held until RC has settled, then 50 mV up
VSUP  sup  0     pwl(0 0  2u {vdd}  6u {vdd}  6.001u {vdd+0.05})
RSUP  sup  rail  1

XDUT  rail  0  rc  laiclamp_timer

.control
set num_threads=1
save v(rail) v(rc)
tran 1n 10u 0 1n

* Measures print nothing themselves, so that the log holds tau alone.

* levels just before the supply step and at the end of the run
meas tran rail_before find v(rail) at=5.99u  > /dev/null
meas tran rail_end    find v(rail) at=10u    > /dev/null
meas tran rc_before   find v(rc)   at=5.99u  > /dev/null
meas tran rc_after    find v(rc)   at=10u    > /dev/null
let step   = rc_after - rc_before
let middle = (rail_before + rail_end) / 2
let level  = rc_before + (1 - exp(-1)) * step

* from the supply step's midpoint on the rail to 63.2 % of RC's step
meas tran t_step  when v(rail)=$&middle rise=1 from=5.9u > /dev/null
meas tran t_level when v(rc)=$&level    rise=1 from=5.9u > /dev/null

* A timer that has not settled before the step or by the end of the run,
* or whose RC does not follow the supply, gives no figure.
if abs(rail_before - rc_before) < 1e-4 & abs(rail_end - rc_after) < 1e-4 & step > 0.045
  let tau_ns = 1e9 * (t_level - t_step)
  echo "tau = $&tau_ns"
else
  echo "timer_alone: RC did not settle to the supply step"
end
.endc

.end
