laiclamp hold bench
*==============================================================================
* hold.sp   rail under a stress that outlasts the timer
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* 29 V held 1 us behind 50 ohm
VSRC  src  0     pwl(0 0  10n 29  1010n 29  1020n 0)
RSRC  src  rail  50

* rail load
RDEC   rail  dec   0.5
CDEC   dec   0     100p
RLOAD  rail  0     10k

* clamp current sense
VSENSE  rail  vddp  0
XDUT    vddp  0     laiclamp_metal

.control
set num_threads=1
save v(src) v(rail) v(xdut.xclamp.rc) v(xdut.xclamp.t1) v(xdut.xclamp.t2) i(vsense)
tran 0.1n 1200n 0 0.2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata hold.dat v(src) v(rail) v(xdut.xclamp.rc) v(xdut.xclamp.t1) v(xdut.xclamp.t2) i(vsense)
.endc

.end
