*==============================================================================
* loopgain_held.sp   operating points of the loop gain with the hold regulating
*==============================================================================

* Included, as loopgain_points.sp is, after a loop_clamp. RC is left to the
* timer and the armed hold, which regulates the rail near 2.8 to 3.3 V over
* the corners, and the source levels give about 20 mA, 50 mA, 0.1 A,
* 0.26 A and 0.52 A there. The hold's arming gate is held at VSS, so that
* F sits at the rail as the stack's mirror holds it in a real hold. Left to
* the solver, F's two states give these points a second operating point,
* the hold disarmed and the rail at the source's level, which gmin
* stepping finds.
.subckt loop_held T1D T1N T2 level=1
VSRC    SRC   0     {level}
RSRC    SRC   RAIL  50
RDEC    RAIL  DEC   0.5
CDEC    DEC   0     100p
RLOAD   RAIL  0     10k

RVDD    RAIL  VDDC  {rail_vdd_ohm}
RVSS    VSSC  0     {rail_vss_ohm}

XCLAMP  VDDC  VSSC  RC  T1D  T1N  T2  0  loop_clamp  latch=3
.ends loop_held

.include loopgain_probe.sp

XH20MA    t1d_h20ma    t1n_h20ma    t2_h20ma    loop_held   level=4
XH50MA    t1d_h50ma    t1n_h50ma    t2_h50ma    loop_held   level=5.5
XH100MA   t1d_h100ma   t1n_h100ma   t2_h100ma   loop_held   level=8
XH260MA   t1d_h260ma   t1n_h260ma   t2_h260ma   loop_held   level=16
XH520MA   t1d_h520ma   t1n_h520ma   t2_h520ma   loop_held   level=29

XPH20MA     t1d_h20ma    t1n_h20ma    loop_probe
XPH50MA     t1d_h50ma    t1n_h50ma    loop_probe
XPH100MA    t1d_h100ma   t1n_h100ma   loop_probe
XPH260MA    t1d_h260ma   t1n_h260ma   loop_probe
XPH520MA    t1d_h520ma   t1n_h520ma   loop_probe

* RC between the trips leaves the T2 latch either way at the operating
* point. It is started reset, as it is after a timeout, and checked below.
.nodeset v(t2_h20ma)=3 v(t2_h50ma)=3 v(t2_h100ma)=3 v(t2_h260ma)=3 v(t2_h520ma)=3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* operating points: T2 reset, the hold regulating, and the clamp current
op
foreach point h20ma h50ma h100ma h260ma h520ma
  let rail = v(x{$point}.rail)
  let latch = v(t2_{$point})
  let current = (v(x{$point}.src) - rail) / 50 - rail / 10k
  if latch < 0.9 * rail
    echo "loopgain: the T2 latch is set at point $point"
    quit 1
  end
  echo "current_{$point} = $&current"
end

* a hold that let go leaves its rail at the source's level
foreach point h20ma h50ma h100ma h260ma h520ma
  let rail = v(x{$point}.rail)
  if rail > 3.6
    echo "loopgain: the hold does not regulate at point $point"
    quit 1
  end
  echo "rail_{$point} = $&rail"
end

* Voltage injection, then current injection. The sweep starts a decade
* above the timer's corner near 0.8 MHz. Below it RC follows the rail
* through the timer's resistor and the loop turns into the slow climb of the
* rail after a timeout, a real pole at a few MHz and no ring.
ac dec 40 10meg 100g
foreach point h20ma h50ma h100ma h260ma h520ma
  alter @v.xp{$point}.vinj[acmag] = 0
  alter @i.xp{$point}.iinj[acmag] = 1
end
ac dec 40 10meg 100g

foreach point h20ma h50ma h100ma h260ma h520ma
  let tv_{$point} = -ac1.v(t1d_{$point}) / ac1.v(t1n_{$point})
  let ti_{$point} = ac2.i(v.xp{$point}.vinj) / (1 - ac2.i(v.xp{$point}.vinj))
  let tv_re_{$point} = real(tv_{$point})
  let tv_im_{$point} = imag(tv_{$point})
  let ti_re_{$point} = real(ti_{$point})
  let ti_im_{$point} = imag(ti_{$point})
end
wrdata loopgain_held.dat tv_re_h20ma tv_im_h20ma ti_re_h20ma ti_im_h20ma tv_re_h50ma tv_im_h50ma ti_re_h50ma ti_im_h50ma tv_re_h100ma tv_im_h100ma ti_re_h100ma ti_im_h100ma tv_re_h260ma tv_im_h260ma ti_re_h260ma ti_im_h260ma tv_re_h520ma tv_im_h520ma ti_re_h520ma ti_im_h520ma
.endc
