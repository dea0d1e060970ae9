laiclamp hold release bench
*==============================================================================
* hold_release.sp   release after a long stress on a powered rail
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* supply, ramped and held
VSUP  sup  0     pwl(0 0  10u {vdd})
RSUP  sup  rail  1

* 29 V held 1 us behind 50 ohm, from 30 us. The tester is switched in only
* around its pulse, since its 50 ohm at 0 V would otherwise load the supply
* by 40 mA and pull the rail 40 mV below it.
VSRC  src   0     pwl(0 0  30u 0  30.01u 29  31.01u 29  31.02u 0)
RSRC  src   srcr  50
VCON  con   0     pwl(0 0  29.99u 0  29.991u 1  31.03u 1  31.031u 0)
SSRC  srcr  rail  con  0  tester
.model tester sw vt=0.5 vh=0 ron=1m roff=1e12

* rail load
RDEC   rail  dec   0.5
CDEC   dec   0     100p
RLOAD  rail  0     10k

* clamp current sense
VSENSE  rail  vddp  0
XDUT    vddp  0     laiclamp_metal

* Gear integration, as in the glitch bench, against trapezoidal ringing on
* the decoupling capacitor
.options method=gear

.control
set num_threads=1
save v(sup) v(src) v(rail) i(vsense)
tran 1n 35u 0 2n
set wr_singlescale
set wr_vecnames
wrdata hold_release.dat v(sup) v(src) v(rail) i(vsense)
.endc

.end
