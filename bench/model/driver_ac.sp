laiclamp model driver capacitance bench
*==============================================================================
* driver_ac.sp   driver input, coupling and supply capacitance
*==============================================================================

*------------------------------------------------------------------------------
* trigger active, AC on RC at 0 V
*------------------------------------------------------------------------------

VRAILA    raila  0  {vdd}
VRCA      rca    0  0      ac 1

XDRIVERA  raila  0  rca  t1a  t2a  laiclamp_driver
XNCLAMPA  raila  0  t1a            laiclamp_nclamp
XPCLAMPA  raila  0  t2a            laiclamp_pclamp

*------------------------------------------------------------------------------
* standby, AC on the rail with RC held at the rail
*------------------------------------------------------------------------------

* The sense carries the driver's VDD pin alone, because the arrays on the
* same rail are measured on their own. Its current includes the coupling
* into RC, which VRCB returns to VSS.
VRAILB    railb  0      {vdd}  ac 1
VSENSEB   railb  vddb   0
VRCB      rcb    0      {vdd}

XDRIVERB  vddb   0  rcb  t1b  t2b  laiclamp_driver
XNCLAMPB  railb  0  t1b            laiclamp_nclamp
XPCLAMPB  railb  0  t2b            laiclamp_pclamp

.control
set num_threads=1
save v(raila) v(rca) v(t1a) i(vrca) v(railb) v(rcb) v(t1b) v(t2b) i(vsenseb) i(vrcb)

* bias of both copies
op
let gate_rail = v(raila)
let gate_t1 = v(t1a)
let standby_rail = v(railb)
let standby_rc = v(rcb)
let standby_t1 = v(t1b)
let standby_t2 = v(t2b)
print gate_rail gate_t1 standby_rail standby_rc standby_t1 standby_t2 > driver_ac.out

ac lin 1 10meg 10meg
let hertz = real(frequency)
let gate_susceptance = -imag(i(vrca))
let couple_susceptance = imag(i(vrcb))
let supply_susceptance = imag(i(vsenseb))
print hertz gate_susceptance couple_susceptance supply_susceptance >> driver_ac.out
.endc

.end
