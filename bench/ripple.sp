laiclamp ripple bench
*==============================================================================
* ripple.sp   rail ripple of the regulating clamp at six source levels
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* Each copy holds its source 1 us behind 50 ohm on an unpowered rail, from about
* 20 mA at 2.5 V to 0.54 A at 29 V, well past the timeout at every corner.
* The rail load is the specification's on every copy.
.subckt ripple_stage SRC RAIL level=1
VSRC    SRC   0     pwl(0 0  10n {level}  1010n {level}  1020n 0)
RSRC    SRC   RAIL  50
RDEC    RAIL  DEC   0.5
CDEC    DEC   0     100p
RLOAD   RAIL  0     10k
.ends ripple_stage

XS2V5   src_2v5   rail_2v5   ripple_stage level=2.5
XS3V    src_3v    rail_3v    ripple_stage level=3
XS5V    src_5v    rail_5v    ripple_stage level=5
XS8V    src_8v    rail_8v    ripple_stage level=8
XS16V5  src_16v5  rail_16v5  ripple_stage level=16.5
XS29V   src_29v   rail_29v   ripple_stage level=29

X2V5    rail_2v5   0  laiclamp_metal
X3V     rail_3v    0  laiclamp_metal
X5V     rail_5v    0  laiclamp_metal
X8V     rail_8v    0  laiclamp_metal
X16V5   rail_16v5  0  laiclamp_metal
X29V    rail_29v   0  laiclamp_metal

* Steps of at most 0.2 ns read the ripple within 1 uV of 0.1 ns steps at
* sf_cold_low, in 40 % less time.
.control
set num_threads=1
save v(src_2v5) v(rail_2v5) v(x2v5.xclamp.t1) v(x2v5.xclamp.t2) v(src_3v) v(rail_3v) v(x3v.xclamp.t1) v(x3v.xclamp.t2) v(src_5v) v(rail_5v) v(x5v.xclamp.t1) v(x5v.xclamp.t2) v(src_8v) v(rail_8v) v(x8v.xclamp.t1) v(x8v.xclamp.t2) v(src_16v5) v(rail_16v5) v(x16v5.xclamp.t1) v(x16v5.xclamp.t2) v(src_29v) v(rail_29v) v(x29v.xclamp.t1) v(x29v.xclamp.t2)
tran 0.1n 1040n 0 0.2n
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ripple.dat v(src_2v5) v(rail_2v5) v(x2v5.xclamp.t1) v(x2v5.xclamp.t2) v(src_3v) v(rail_3v) v(x3v.xclamp.t1) v(x3v.xclamp.t2) v(src_5v) v(rail_5v) v(x5v.xclamp.t1) v(x5v.xclamp.t2) v(src_8v) v(rail_8v) v(x8v.xclamp.t1) v(x8v.xclamp.t2) v(src_16v5) v(rail_16v5) v(x16v5.xclamp.t1) v(x16v5.xclamp.t2) v(src_29v) v(rail_29v) v(x29v.xclamp.t1) v(x29v.xclamp.t2)
.endc

.end
