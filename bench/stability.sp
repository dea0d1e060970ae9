laiclamp stability bench
*==============================================================================
* stability.sp   step response of the regulation loop
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

* A and B hold their stress for 420 ns before their step, past the
* release of the T2 latch at every corner. The pulse of C comes 10 ns after that step,
* because edges that share a breakpoint stop the run at small time steps.
.param tstep  = 430n
.param thold  = 420n
.param tstart = {tstep-thold}
.param tpulse = {tstep+10n}

*------------------------------------------------------------------------------
* A, regulating near 0.26 A, +1 V source step
*------------------------------------------------------------------------------

VSRCA  srca  0     pwl(0 0  {tstart} 0  {tstart+10n} 16.5  {tstep} 16.5  {tstep+0.2n} 17.5)
RSRCA  srca  raila 50

RDECA   raila  deca   0.5
CDECA   deca   0      100p
RLOADA  raila  0      10k

VSENSEA  raila  vddpa  0
XA       vddpa  0      laiclamp_metal

*------------------------------------------------------------------------------
* B, regulating near 0.52 A, +1 V source step
*------------------------------------------------------------------------------

VSRCB  srcb  0     pwl(0 0  {tstart} 0  {tstart+10n} 29  {tstep} 29  {tstep+0.2n} 30)
RSRCB  srcb  railb 50

RDECB   railb  decb   0.5
CDECB   decb   0      100p
RLOADB  railb  0      10k

VSENSEB  railb  vddpb  0
XB       vddpb  0      laiclamp_metal

*------------------------------------------------------------------------------
* C, rail held at the supply, VF-TLP edge held 15 ns
*------------------------------------------------------------------------------

* The supply stands at {vdd} from the operating point on, so that the run
* needs no power-up ramp. The measure checks that the clamp idles before the
* pulse, which a failed operating point would not give.
VSUPC  supc  0     {vdd}
RSUPC  supc  suplc 1
LSUPC  suplc railc 100n

* The VF-TLP's 16.5 V and 0.2 ns edge, held 15 ns. On a powered rail T1
* sinks as RC charges and falls to VSS 22 to 30 ns after the edge, which
* opens the loop. The ring measure reads T1 up to the end of the hold, and
* no trend it fits can follow that fall, so the hold ends before it. The
* idle source's 50 ohm holds the rail 2 % below the supply, as in the
* powered VF-TLP bench.
VSRCC  srcc  0     pwl(0 0  {tpulse} 0  {tpulse+0.2n} 16.5  {tpulse+15.2n} 16.5  {tpulse+15.4n} 0)
RSRCC  srcc  railc 50

RDECC   railc  decc   0.5
CDECC   decc   0      100p
RLOADC  railc  0      10k

VSENSEC  railc  vddpc  0
XC       vddpc  0      laiclamp_metal

*------------------------------------------------------------------------------
* transient
*------------------------------------------------------------------------------

.control
set num_threads=1
save v(srca) v(raila) v(xa.xclamp.t1) v(srcb) v(railb) v(xb.xclamp.t1) v(srcc) v(railc) v(xc.xclamp.t1)
tran 0.1n 520n 0 0.1n
set wr_singlescale
set wr_vecnames

* Steps near the edges are finer than nine digits of the time resolve.
set numdgt=15
wrdata stability.dat v(srca) v(raila) v(xa.xclamp.t1) v(srcb) v(railb) v(xb.xclamp.t1) v(srcc) v(railc) v(xc.xclamp.t1)
.endc

.end
