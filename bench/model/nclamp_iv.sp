laiclamp model NMOS array bench
*==============================================================================
* nclamp_iv.sp   drain current of the NMOS clamp array
*==============================================================================

VD    drain  0  0
VG    gate   0  0.4
XDUT  drain  0  gate  laiclamp_nclamp

.control
set num_threads=1
save v(gate) v(drain) i(vd)
dc vd 0 3.6 0.05 vg 0.4 3.6 0.2
set wr_singlescale
set wr_vecnames
wrdata nclamp_iv.dat v(gate) v(drain) i(vd)
.endc

.end
