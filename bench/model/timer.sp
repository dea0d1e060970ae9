laiclamp model timer bench
*==============================================================================
* timer.sp   timer resistance and RC node capacitance
*==============================================================================

* RC held at 0 V, so the whole supply lies across the resistor
VSUP  sup  0  {vdd}  ac 0
VRC   rc   0  0      ac 1
XDUT  sup  0  rc  laiclamp_timer

.control
set num_threads=1
save v(sup) i(vsup) i(vrc)

* supply current through the resistor
op
let supply = v(sup)
let current = -i(vsup)
print supply current > timer.out

* admittance into RC with the supply at AC ground. At 100 MHz wC is some
* 140 times 1/R, and still 17 times with a tenth of the resistance, so the
* MIM, not the resistor, sets the imaginary part.
ac lin 1 100meg 100meg
let hertz = real(frequency)
let conductance = -real(i(vrc))
let susceptance = -imag(i(vrc))
print hertz conductance susceptance >> timer.out
.endc

.end
