laiclamp driver alone bench
*==============================================================================
* driver_alone.sp   T1 rise of the driver on its own, under VF-TLP
*==============================================================================

.include ../src/laiclamp_driver.spice
.include ../src/laiclamp_nclamp.spice
.include ../src/laiclamp_pclamp.spice

* 16.5 V pulse behind 50 ohm
VSRC  src  0     pwl(0 0  0.2n 16.5  5.2n 16.5  5.4n 0)
RSRC  src  rail  50

* rail load
RDEC   rail  dec   0.5
CDEC   dec   0     100p
RLOAD  rail  0     10k

* RC held low by the timer's four MIM units.  The 1 Mohm to VSS only gives
* the operating point a path, and RC moves by coupling alone within the run,
* so the trigger never times out.
XCRC1  rc  0     sky130_fd_pr__cap_mim_m3_1      w=15.32  l=15.32
XCRC2  rc  0     sky130_fd_pr__cap_mim_m3_1      w=15.32  l=15.32
XCRC3  rc  0     sky130_fd_pr__cap_mim_m3_1      w=15.32  l=15.32
XCRC4  rc  0     sky130_fd_pr__cap_mim_m3_1      w=15.32  l=15.32
XRRC   rc  0  0  sky130_fd_pr__res_high_po_0p35  l=1000

* driver with the clamp arrays as its loads
XDUT     rail  0  rc  t1  t2  laiclamp_driver
XNCLAMP  rail  0  t1          laiclamp_nclamp
XPCLAMP  rail  0  t2          laiclamp_pclamp

.control
set num_threads=1
save v(rail) v(t1) v(t2)
tran 2p 5n 0 5p

* T1 and T2 against the rail, in volts
let t1_lag  = v(t1) - 0.9 * v(rail)
let t2_lag  = v(t2) - 0.3 * v(rail)

* From the rail crossing 1 V to T1 reaching 0.9 of the rail and T2 falling
* below 0.3 of it, where the PMOS array is nearly fully on.  Measures print
* nothing themselves, so that the log holds the figures alone.
meas tran t_armed       when v(rail)=1 rise=1     > /dev/null
meas tran t1_lag_armed  find t1_lag at=$&t_armed  > /dev/null
if t1_lag_armed >= 0
  let t_t1 = t_armed
else
  meas tran t_t1 when t1_lag=0 rise=1 from=$&t_armed > /dev/null
end
let t1_rise_ns = 1e9 * (t_t1 - t_armed)
echo "t1_rise = $&t1_rise_ns"

meas tran t2_lag_armed  find t2_lag at=$&t_armed  > /dev/null
if t2_lag_armed <= 0
  let t_t2 = t_armed
else
  meas tran t_t2 when t2_lag=0 fall=1 from=$&t_armed > /dev/null
end
let t2_fall_ns = 1e9 * (t_t2 - t_armed)
echo "t2_fall = $&t2_fall_ns"
.endc

.end
