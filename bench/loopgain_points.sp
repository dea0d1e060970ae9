*==============================================================================
* loopgain_points.sp   operating points and probes of the loop gain
*==============================================================================

* The deck on the extracted leaves and the command bench on the whole
* extracted clamp both include this file. Each defines loop_clamp (VDD VSS
* RC T1D T1N T2 ARM) ahead of it, with T1 split between the driver (T1D) and
* the NMOS array (T1N), the gate of the hold's arming device on ARM, and the
* latch node LB started at the parameter latch. loopgain_held.sp holds the
* points where the hold regulates.

* One copy of the clamp for each operating point, with a Middlebrook probe
* between T1D and T1N: VINJ in series and IINJ into the array side. RC is
* held through 1 kH, open at the loop's frequencies, with the timer's
* resistor and MIM in place. With RC at 1.3 V inv1 regulates the rail near
* 2.3 to 2.7 V, and the source levels give about 20 mA, 50 mA, 0.1 A,
* 0.26 A and 0.52 A. The powered point has RC at a 1.98 V supply's level
* and the VF-TLP's 16.5 V behind 50 ohm. The supply's inductance leaves it
* out of the loop at these frequencies.
.subckt loop_point T1D T1N T2 level=1 rc_bias=1.3 latch=3
VSRC    SRC   0     {level}
RSRC    SRC   RAIL  50
RDEC    RAIL  DEC   0.5
CDEC    DEC   0     100p
RLOAD   RAIL  0     10k

RVDD    RAIL  VDDC  {rail_vdd_ohm}
RVSS    VSSC  0     {rail_vss_ohm}

VRC     BIAS  0     {rc_bias}
LRC     BIAS  RC    1k

XCLAMP  VDDC  VSSC  RC  T1D  T1N  T2  T2  loop_clamp  latch={latch}
.ends loop_point

.include loopgain_probe.sp

X20MA     t1d_20ma     t1n_20ma     t2_20ma     loop_point  level=3.6
X50MA     t1d_50ma     t1n_50ma     t2_50ma     loop_point  level=5.1
X100MA    t1d_100ma    t1n_100ma    t2_100ma    loop_point  level=7.6
X260MA    t1d_260ma    t1n_260ma    t2_260ma    loop_point  level=15.6
X520MA    t1d_520ma    t1n_520ma    t2_520ma    loop_point  level=28.6
XPOWERED  t1d_powered  t1n_powered  t2_powered  loop_point  level=16.5  rc_bias=1.98  latch=4

XP20MA      t1d_20ma     t1n_20ma     loop_probe
XP50MA      t1d_50ma     t1n_50ma     loop_probe
XP100MA     t1d_100ma    t1n_100ma    loop_probe
XP260MA     t1d_260ma    t1n_260ma    loop_probe
XP520MA     t1d_520ma    t1n_520ma    loop_probe
XPPOWERED   t1d_powered  t1n_powered  loop_probe

* RC between the trips leaves the T2 latch either way at the operating
* point. It is started reset, as it is after a timeout, and checked below.
.nodeset v(t2_20ma)=3 v(t2_50ma)=3 v(t2_100ma)=3 v(t2_260ma)=3 v(t2_520ma)=3 v(t2_powered)=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* operating points: T2 reset, and the clamp current of each point
op
foreach point 20ma 50ma 100ma 260ma 520ma powered
  let rail = v(x{$point}.rail)
  let latch = v(t2_{$point})
  let current = (v(x{$point}.src) - rail) / 50 - rail / 10k
  if latch < 0.9 * rail
    echo "loopgain: the T2 latch is set at point $point"
    quit 1
  end
  echo "current_{$point} = $&current"
end

* Voltage injection, then current injection. The sweep starts a decade
* above the timer's corner near 0.8 MHz. Below it RC follows the rail
* through the timer's resistor and the loop turns into the slow climb of the
* rail after a timeout, a real pole at a few MHz and no ring.
ac dec 40 10meg 100g
foreach point 20ma 50ma 100ma 260ma 520ma powered
  alter @v.xp{$point}.vinj[acmag] = 0
  alter @i.xp{$point}.iinj[acmag] = 1
end
ac dec 40 10meg 100g

foreach point 20ma 50ma 100ma 260ma 520ma powered
  let tv_{$point} = -ac1.v(t1d_{$point}) / ac1.v(t1n_{$point})
  let ti_{$point} = ac2.i(v.xp{$point}.vinj) / (1 - ac2.i(v.xp{$point}.vinj))
  let tv_re_{$point} = real(tv_{$point})
  let tv_im_{$point} = imag(tv_{$point})
  let ti_re_{$point} = real(ti_{$point})
  let ti_im_{$point} = imag(ti_{$point})
end
wrdata loopgain.dat tv_re_20ma tv_im_20ma ti_re_20ma ti_im_20ma tv_re_50ma tv_im_50ma ti_re_50ma ti_im_50ma tv_re_100ma tv_im_100ma ti_re_100ma ti_im_100ma tv_re_260ma tv_im_260ma ti_re_260ma ti_im_260ma tv_re_520ma tv_im_520ma ti_re_520ma ti_im_520ma tv_re_powered tv_im_powered ti_re_powered ti_im_powered
.endc
