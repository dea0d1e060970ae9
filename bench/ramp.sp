laiclamp ramp bench
*==============================================================================
* ramp.sp   clamp current on a supply power-up ramp
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* supply, ramped and held; make model-records also runs shorter ramps
.param ramp_time = 10u
VSUP  sup  0     pwl(0 0  {ramp_time} {vdd})
RSUP  sup  rail  1

* rail load
RDEC   rail  dec   0.5
CDEC   dec   0     100p
RLOAD  rail  0     10k

* clamp current sense
VSENSE  rail  vddp  0
XDUT    vddp  0     laiclamp_metal

* Gear integration, because trapezoidal ringing on the decoupling capacitor
* puts tens of nA of step-to-step noise on the sense current.
.options method=gear

.control
set num_threads=1
save v(sup) i(vsense)
tran 10n 20u 0 10n
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(sup) i(vsense)
.endc

.end
