laiclamp model hold pull bench
*==============================================================================
* hold_pull.sp   armed hold's pull out of RC against the rail and RC
*==============================================================================

* T2 at VSS arms F as a set latch does, and T1 at the rail keeps the sink
* off as a conducting clamp does. RC follows half the rail in the first
* sweep; VRC carries the pull out of it.
VRAIL   rail   0      0
VT2     t2     0      0
ERC     rcset  0      rail  0  0.5
VRC     rcset  rc     0
XLAW    rail   0      rc    rail  t2  laiclamp_hold

* the same hold on a held rail, RC swept alone
VORAIL  orail  0      3.0
VORC    orc    0      0
XOUT    orail  0      orc   orail  t2  laiclamp_hold

.control
set num_threads=1
save v(rail) v(rc) i(vrc) v(xlaw.f) v(orail) v(orc) i(vorc) v(xout.f)
set wr_singlescale
set wr_vecnames

dc vrail 0 4 5m
wrdata hold_law.dat v(rail) v(rc) i(vrc) v(xlaw.f)

dc vorc 0 3 5m
wrdata hold_output.dat v(orail) v(orc) i(vorc) v(xout.f)
.endc

.end
