laiclamp vftlp bench
*==============================================================================
* vftlp.sp   VF-TLP stress on an unpowered rail
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* 16.5 V pulse behind 50 ohm
VSRC  src  0     pwl(0 0  0.2n 16.5  5.2n 16.5  5.4n 0)
RSRC  src  rail  50

* rail load
RDEC   rail  dec   0.5
CDEC   dec   0     100p
RLOAD  rail  0     10k

* clamp current sense
VSENSE  rail  vddp  0
XDUT    vddp  0     laiclamp_metal

* Gear integration, since with the trapezoidal rule a clamp whose arrays
* stay off (the swapped-trigger fault, 16 V on the rail) stalls at 5.6 ns.
* It moves the peak of the clamp as drawn by under 0.1 mV.
.options method=gear

.control
set num_threads=1

* RC, T1 and T2 are kept for the datasheet plots
save v(src) v(rail) i(vsense) v(xdut.xclamp.rc) v(xdut.xclamp.t1) v(xdut.xclamp.t2)
tran 2p 30n 0 5p
set wr_singlescale
set wr_vecnames
wrdata vftlp.dat v(src) v(rail) i(vsense) v(xdut.xclamp.rc) v(xdut.xclamp.t1) v(xdut.xclamp.t2)
.endc

.end
