laiclamp model array capacitance bench
*==============================================================================
* arrays_ac.sp   supply capacitance of the clamp arrays in standby
*==============================================================================

* NMOS array, gate at VSS
VNSUP    nsup  0     {vdd}  ac 1
XNCLAMP  nsup  0     0      laiclamp_nclamp

* PMOS array, gate tied to the rail ahead of the sense
VPSUP    psup  0     {vdd}  ac 1
VPSENSE  psup  pvdd  0
XPCLAMP  pvdd  0     psup   laiclamp_pclamp

.control
set num_threads=1
save i(vnsup) i(vpsense)
ac lin 1 10meg 10meg
let hertz = real(frequency)
let nclamp_susceptance = -imag(i(vnsup))
let pclamp_susceptance = imag(i(vpsense))
print hertz nclamp_susceptance pclamp_susceptance > arrays_ac.out
.endc

.end
