laiclamp model PMOS array bench
*==============================================================================
* pclamp_iv.sp   drain current of the PMOS clamp array
*==============================================================================

* source and bulk swept up from the grounded drain, gate hung below them
VSD   source  0     0
VSG   source  gate  0.4
XDUT  source  0     gate  laiclamp_pclamp

.control
set num_threads=1
save v(source) v(gate) i(vsd)
dc vsd 0 3.6 0.05 vsg 0.4 3.6 0.2
set wr_singlescale
set wr_vecnames
wrdata pclamp_iv.dat v(source) v(gate) i(vsd)
.endc

.end
