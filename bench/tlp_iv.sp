laiclamp tlp_iv bench
*==============================================================================
* tlp_iv.sp   TLP I-V of the clamp, one pulse a point
*==============================================================================

.include ../src/laiclamp_metal.spice
.include ../src/laiclamp.spice

.param tlp_volts = 29

* pulse behind 50 ohm, height stepped from the control section
VSRC  src  0     pwl(0 0  10n {tlp_volts}  110n {tlp_volts}  120n 0)
RSRC  src  rail  50

* rail load
RDEC   rail  dec   0.5
CDEC   dec   0     100p
RLOAD  rail  0     10k

* clamp current sense
VSENSE  rail  vddp  0
XDUT    vddp  0     laiclamp_metal

.control
set num_threads=1
save v(rail) i(vsense)

* Rail and clamp current are read as TLP testers do, averaged over the
* flat top's last fifth, before the trigger times out at any corner.
foreach volts 5 10 20 29 40 55
  alterparam tlp_volts = $volts
  reset
  tran 0.05n 100n 0 0.05n
  meas tran vflat avg v(rail) from=80n to=100n
  meas tran iflat avg i(vsense) from=80n to=100n
  echo "v_$volts = $&vflat"
  echo "i_$volts = $&iflat"
end
.endc

.end
