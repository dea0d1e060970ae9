laiclamp pclamp bench
*==============================================================================
* pclamp.sp   on-current and leakage of the PMOS clamp array
*==============================================================================

.include ../src/laiclamp_pclamp.spice

* on state, source ramped through 1 ohm, gate at VSS through 1 kohm
VRAMP  ramp   0      pwl(0 0  1u 4.5  1.1u 0)
RRAMP  ramp   source 1
VION   source son    0
RGON   gon    0      1k
XON    son    0      gon   laiclamp_pclamp

* off state, source held at {vdd}, gate tied to it through 1 kohm
VSUP   sup    0      pwl(0 0  1u {vdd})
RSUP   sup    supply 1
VIOFF  supply soff   0
RGOFF  soff   goff   1k
XOFF   soff   0      goff  laiclamp_pclamp

* Lower gmin, because the default 1e-12 S across each extracted finger's
* junctions adds about 0.1 nA to the leakage.
.options gmin=1e-15

.control
set num_threads=1
save v(son) i(vion) i(vioff)
tran 2n 10u 0 10n

* ion and ioff in A, ileak in nA
meas tran ion find i(vion) when v(son)=3.0 rise=1
meas tran ioff avg i(vioff) from=8u to=10u
let ileak = ioff * 1e9
print ion ileak
.endc

.end
