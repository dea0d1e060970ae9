laiclamp glitch bench
*==============================================================================
* glitch.sp   recovery from a 1 V supply glitch
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* supply, ramped and held, then 1 V up for 100 ns; make model-records also
* runs larger glitches
.param glitch_volts = 1
VSUP  sup  0     pwl(0 0  10u {vdd}  30u {vdd}  30.01u {vdd+glitch_volts}  30.11u {vdd+glitch_volts}  30.12u {vdd})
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
save v(sup) v(rail) i(vsense) v(xdut.xclamp.t2)
tran 1n 34u 0 2n
set wr_singlescale
set wr_vecnames
wrdata glitch.dat v(sup) v(rail) i(vsense) v(xdut.xclamp.t2)
.endc

.end
