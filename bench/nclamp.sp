laiclamp nclamp bench
*==============================================================================
* nclamp.sp   on-current and leakage of the NMOS clamp array
*==============================================================================

.include ../src/laiclamp_nclamp.spice

* on state, drain ramped through 1 ohm, gate tied to it through 1 kohm
VRAMP  ramp   0      pwl(0 0  1u 4.5  1.1u 0)
RRAMP  ramp   drain  1
VION   drain  don    0
RGON   don    gon    1k
XON    don    0      gon   laiclamp_nclamp

* off state, drain held at {vdd}, gate at VSS through 1 kohm
VSUP   sup    0      pwl(0 0  1u {vdd})
RSUP   sup    supply 1
VIOFF  supply doff   0
RGOFF  goff   0      1k
XOFF   doff   0      goff  laiclamp_nclamp

* Lower gmin, because the default 1e-12 S across each extracted finger's
* junctions adds about 0.1 nA to the leakage.
.options gmin=1e-15

.control
set num_threads=1
save v(don) i(vion) i(vioff)
tran 2n 10u 0 10n

* ion and ioff in A, ileak in nA
meas tran ion find i(vion) when v(don)=3.0 rise=1
meas tran ioff avg i(vioff) from=8u to=10u
let ileak = ioff * 1e9
print ion ileak
.endc

.end
