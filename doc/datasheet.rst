.. ============================================================================
.. datasheet.rst   laiclamp power-rail ESD clamp, datasheet
.. ============================================================================

====================
laiclamp datasheet
====================

1. Description
==============

laiclamp is a power-rail ESD clamp for the 1.8 V core domain of SKY130,
delivered as a hard IP cell. It is placed between VDD and VSS, one cell per
supply pad group and close to the pads. An R-C timer triggers the clamp on
the fast edge of a stress and leaves it off at the slow edges of normal
operation, so the cell draws only leakage while the chip runs: 1.05 nA at
1.8 V, 27 C, tt, and at most 368 nA at 1.98 V, 70 C. Under a 0.54 A, 100 ns
stress on an unpowered rail it holds the rail at 2.13 V or below, and a
stress that outlasts its timer at 3.31 V or below. The cell is
153.3 um by 38.95 um, with VDD and VSS on metal5.

2. Pins
=======

The cell has two pins and no signal or enable pin.

====  ======  ================================  ==================================
Pin   Layer   Drawn as                          Connects to
====  ======  ================================  ==================================
VDD   metal5  3.2 um stripe along the top       core supply rail of the domain,
                                                strapped to the chip's VDD grid
                                                along the stripe's length
VSS   metal5  3.2 um stripe along the bottom    core ground rail of the domain,
                                                strapped to the chip's VSS grid
                                                along the stripe's length
====  ======  ================================  ==================================

3. Trigger and clamp arrays
===========================

The trigger is the dual-polarity trigger of the low-leakage fast turn-on SCR
clamp (*ESD Protection Design with Low-Leakage Consideration for Silicon Chips
of IoT Applications*, Ker, Lin, Wu and Wang, section III). An R-C timer and two
inverters produce a rising trigger T1 and a falling trigger T2. When a stress
lifts VDD fast, the timer's sense node RC lags near VSS, inv1 drives T1 to the
rail, and a low-trip detector of RC (invs) sets a latch whose buffer drives
T2 to VSS. While the latch is set, a PMOS (XPH) holds T1 at the rail. Both
stay there until RC charges past a high-trip detector (invu), 0.55 to 0.67 of
a 2.2 V rail, which resets the latch. T2 then returns to the rail and stays
there, and inv1 regulates the NMOS array alone, holding the rail near RC/k,
with k the trip fraction of inv1 near 0.5, until the hold of section 9 stops
the rail at V_hold. In normal operation RC sits at
VDD, T1 at VSS, the latch is reset and T2 at VDD. The latch and its detectors
read RC only, so T2 does not depend on the value at which T1 regulates, and
the trip that ends the on-time is not the one that a supply glitch meets.
The latch's keeper is skewed to reset, so that while neither detector acts,
as on a slow supply ramp below about 0.8 V where both sit in weak inversion,
the latch stays reset and only the set detector can set it.

In the reference, T1 and T2 drive gates embedded in an SCR, whose induced
N-type and P-type channels trigger the SCR's regenerative path. The kit has
no SCR model, so ngspice cannot show that path. Here T1 drives an NMOS array
and T2 a PMOS array, and the channels of the arrays carry the whole stress
current themselves. The cell contains the blocks below.

===============  ==================================================
Block            Contents
===============  ==================================================
laiclamp_timer   res_high_po_1p41, 17 segments, 110.8 kohm, and
                 cap_mim_m3_1, 2 x 2 units, 1.87 pF (tt)
laiclamp_driver  inv1 (RC to T1, 80 um PMOS over two stacked NMOS),
                 T1 hold PMOS (20 um), detectors invs and invu,
                 T2 latch with a keeper skewed to reset,
                 its 40 um / 8 um buffer,
                 0.36 kohm and 1.83 pF snubber from T1 to VSS
laiclamp_nclamp  nfet_01v8, 640 um in 64 fingers, L = 0.15 um
laiclamp_pclamp  pfet_01v8, 800 um in 80 fingers, L = 0.17 um
laiclamp_hold    level stack (two 8 um PMOS diodes over a 2 um NMOS
                 mirror), 8 um pull on RC, armed node F with its
                 arming PMOS on T2, keeper, idle sink and idle
                 detector on T1 (section 9)
===============  ==================================================

On an unpowered rail both arrays take the stress within a nanosecond. On the
driver's own extraction with the arrays as load (``signoff run
signoff/laiclamp_driver.toml``), T1 reaches 0.9 of the rail and T2 falls below
0.3 of it within 0.63 ns of the rail crossing 1 V at every locked corner,
although the PMOS array's gate coupling to its well first lifts T2 towards
the rail. Figure 1 shows the turn-on under the VF-TLP pulse and Figure 2 the
TLP pulse, in which both arrays conduct from the first nanosecond.

.. figure:: plots/vftlp_ss_cold.png
   :width: 80%

   Figure 1. Rail, RC, T1, T2 and clamp current under the VF-TLP pulse on an
   unpowered rail at ss_cold. Whole extracted clamp, made by
   ``doc/plots/plot_waveforms.py`` through ``make plots``, which runs the
   vftlp bench of ``signoff/laiclamp_top.toml`` with ``signoff sim``.

.. figure:: plots/tlp_tt.png
   :width: 80%

   Figure 2. Rail, RC, T1, T2 and clamp current under the TLP pulse on an
   unpowered rail at tt. Whole extracted clamp, made by
   ``doc/plots/plot_waveforms.py`` through ``make plots``, which runs the
   tlp bench of ``signoff/laiclamp_top.toml`` with ``signoff sim``.

The port has two costs. The first is area. The two arrays' leaf outlines take
1312 um2 of the 5972 um2 cell (584 um2 NMOS, 728 um2 PMOS), against 3835 um2
for the timer, driver and hold and 825 um2 between the leaves in the top
cell. The
arrays carry the stress by MOS channel conduction and are sized for 0.54 A at
about 2 V. An SCR carries the same current in a fraction of that area, as the
reference notes for its compact layout (section I), but the reference gives
no layout area, so no ratio is stated here.

The second cost is the holding behaviour. Once triggered, an SCR latches into
a low holding voltage, about 1.7 V (P-SCR) and 1.5 V (N-SCR) in the reference
(section IV), and holds it as long as current flows. The MOS arrays have no
snapback and do not latch. The clamp conducts only while T1 and T2 are
driven, and the rail voltage follows the arrays' I-V (Figure 3): 2.0 V at
0.54 A and 3.1 V at 1.04 A at tt, on the flat top of TLP pulses. When the
trigger times out, 149.5 ns into a sustained stress at the earliest
(sf_cold_low), the PMOS array lets go and inv1 regulates the NMOS array.
Without more, the rail would then climb with the stress as RC charges, at
about 5 V/us. The hold of section 9 stops that climb at V_hold, 2.8 to
3.3 V, which restores the SCR's holding behaviour, armed only by a real
trigger. The gain
is freedom from latch-up at the supply. An SCR on this rail would need a
holding voltage above 1.1 to 1.2 times VDD (reference, section I), 2.2 to
2.4 V at 1.98 V, while the arrays turn off whenever T1 falls.

.. figure:: plots/iv.png
   :width: 80%

   Figure 3. Clamp current against rail voltage with both arrays on, at the
   six sign-off corners. Lines from the model fitted at each corner, circles
   from TLP pulses of 5 to 55 V on the extracted leaves (bench ``tlp_iv``,
   averaged over 80 to 100 ns). Made by ``laiclamp/records.py`` through
   ``make model-records``.

4. ESD ratings
==============

No HBM or CDM level is claimed. The kit's MOS models are not valid in
snapback or junction breakdown, and they hold no thermal failure, so a
simulation cannot show where the arrays fail. The TLP and VF-TLP rows of
section 6 are circuit-level stresses from a 50 ohm source, judged by the rail
voltage alone, and are not HBM or CDM levels. The HBM and CDM results of the
reference (section IV) were measured on silicon in another process and do not
carry over to this cell.

5. Operating conditions
=======================

Every bench of the cell runs under the conditions below, which the laiclamp
specification sets.

========================  ================================================
Parameter                 Value
========================  ================================================
Supply VDD                1.62 to 1.98 V, 1.8 V nominal
Temperature               0 to 70 C
Process and passives      tt, ss, ff, sf, fs with low and high passives
                          (section 7)
Rail decoupling           100 pF with 0.5 ohm in series
Core load                 10 kohm from VDD to VSS
Stress source             50 ohm, into an unpowered rail
TLP pulse                 29 V, 10 ns rise, 100 ns flat top, 10 ns fall
VF-TLP pulse              16.5 V, 0.2 ns rise, 5 ns flat top, 0.2 ns fall
Supply source             1 ohm (ramp, glitch and leakage benches)
Power-up ramp             0 to 1.98 V in 10 us, and in 3 us for the
                          project's rows ramp_3us
Supply glitch             +1 V from 1.98 V for 100 ns, 10 ns edges
Rail metal                the cell's own, 0.023 ohm on VDD and 0.043 ohm
                          on VSS, added in every bench
========================  ================================================

6. Electrical characteristics
=============================

The table below gives every row of the laiclamp specification, binding and
stretch, and the rows of the project, with the worst figure and its corner,
from one run of ``make test``. The column "whole clamp" comes from
``signoff/laiclamp_top.toml``, the whole extracted clamp at the four locked
corners. The column "leaves" comes from ``signoff/laiclamp.toml``, the
extracted leaves joined as in the schematic of the top level, at those
corners and the project's two. Extraction gives capacitance only, and the
rail metal resistance is added in every bench. The three model rows compare
the model, fitted at each corner from block runs on the extracted leaves,
with the transistors (section 11). Every figure meets its limit. The loop
rows judge the regulation of inv1 and the NMOS array after the latch's
reset: a Middlebrook probe at T1 at 20 mA to 0.52 A and with RC at a 1.98 V
supply's level, and the ripple of the rail less its 20 ns running mean while
sources of 2.5 to 29 V are held 1 us (``bench/ripple.sp``), with T2's level
at the end of each source. On the leaves the probe sits between the driver
and the NMOS array (``bench/loopgain.sp``). On the whole clamp the command
bench ``loopgain`` splits the flat extraction's T1 at the array's 64 gate
fingers, with the route's capacitance left on the driver's side, and runs
the same operating points. The loop's phase never reaches -180 degrees below
100 GHz, the top of the sweep, so loop_gm is the loop gain there, a bound on
the gain margin that holds while the gain keeps falling. The ring row fits a
damped ring and a real pole on a slow trend to T1's response over the whole
span after a source step, and gives the step overshoot of a second-order
loop that decays alike.

=====================  =====================  ===============  ================  ==================
Row                    Condition              Limit            Whole clamp       Leaves
=====================  =====================  ===============  ================  ==================
*Binding*
leak_typ               1.8 V, 27 C, tt        at most 50 nA    not run           1.10 nA, tt
leak_hot               1.98 V, 70 C           at most 5 uA     368 nA, ff_cold   368 nA, ff_cold
tlp_vmax               TLP                    at most 3.6 V    2.128 V, ss_hot   2.128 V, ss_hot
vftlp_vmax             VF-TLP                 at most 3.6 V    1.905 V, ss_hot   1.904 V, ss_hot
ramp_ipeak             10 us ramp to 1.98 V   at most 100 uA   1.07 uA, ss_cold  1.05 uA, ss_cold
glitch_idelta          2 us after glitch      at most 100 nA   2.90 nA, ss_hot   2.99 nA,
                                                                                 fs_hot_high
glitch_vdelta          2 us after glitch      at most 10 mV    0.198 mV, ss_hot  0.198 mV,
                                                                                 fs_hot_high
func_tlp_tt            TLP, tt                at most 3.6 V    not run           2.006 V, tt
func_ontime            29 V held 500 ns       at least 100 ns  not run           149.5 ns,
                                                                                 sf_cold_low
ramp_mismatch          ramp, 20 samples       at most 100 uA   not run           1.01 uA, ss_hot
model_tlp              TLP peak, model error  at most 10 %     not run           1.58 %, ff_cold
                                                                                 (model)
*Stretch*
tlp_vmax_stretch       TLP                    at most 3.0 V    2.128 V, ss_hot   2.128 V, ss_hot
leak_typ_stretch       1.8 V, 27 C, tt        at most 20 nA    not run           1.10 nA, tt
*Project*
glitch_ipeak           during glitch          at most 5 mA     1.225 mA, ss_hot  1.858 mA,
                                                                                 fs_hot_high
glitch_ipeak_mismatch  glitch, 20 samples     at most 5 mA     not run           1.890 mA,
                                                                                 fs_hot_high
ramp_3us               3 us ramp, 0, 27 and   at most 100 uA   4.81 uA, ss_cold  5.70 uA,
                       70 C                                    at 27 C           fs_hot_high at 0 C
ramp_3us_mismatch      3 us ramp, 20 samples  at most 100 uA   not run           3.40 uA,
                                                                                 fs_hot_high
glitch_t2              T2 during glitch       at least 90 %    99.7 %, ss_hot    99.7 %, ss_hot
loop_overshoot         three bias points      at most 20 %     15.7 %, ss_cold   15.6 %, ss_cold
loop_pm                20 mA to 0.52 A        at least 45 deg  53.6 deg,         53.5 deg, ss_cold
                                                               ss_cold
loop_pm_mismatch       loop_pm, 20 samples    at least 45 deg  not run           53.3 deg, ss_cold
loop_gm                loop gain at 100 GHz   at least 10 dB   39.6 dB, ss_hot   41.7 dB, ss_hot
loop_pm_hold           hold regulating, 20    at least 45 deg  53.7 deg, ss_hot  53.5 deg, ss_hot
                       mA to 0.52 A
loop_pm_hold_mismatch  loop_pm_hold, 20       at least 45 deg  not run           53.6 deg, ss_cold
                       samples
loop_gm_hold           hold regulating, loop  at least 10 dB   39.2 dB, ff_cold  44.3 dB, ff_cold
                       gain at 100 GHz
loop_ripple            2.5 to 29 V, 1 us      at most 20 mV    6.1 mV, ff_cold   7.1 mV,
                                                                                 sf_cold_low
loop_t2_off            T2 at end of sources   at least 90 %    99.6 %, ss_hot    99.6 %,
                                                                                 fs_hot_high
timer_tau              four locked corners    150 to 300 ns    not run           169.2 ns ff_cold
                                                                                 to 291.0 ns ss_hot
ontime_pulse           29 V held 500 ns       at least 118 ns  not run           149.5 ns,
                                                                                 sf_cold_low
ontime_mismatch        on-time, 20 samples    at least 118 ns  not run           146.3 ns,
                                                                                 sf_cold_low
model_ontime           model.t_on             at least 100 ns  not run           123.7 ns,
                                                                                 sf_cold_low
                                                                                 (model)
hold_vmax              29 V held 1 us         at most 3.6 V    3.211 V, ss_cold  3.311 V,
                                                                                 sf_cold_low
hold_ripple            2.5 to 29 V, 1 us      at most 20 mV    6.1 mV, ff_cold   7.1 mV,
                                                                                 sf_cold_low
hold_levels_vmax       2.5 to 29 V, 1 us      at most 3.6 V    3.211 V, ss_cold  3.311 V,
                                                                                 sf_cold_low
hold_release_idelta    2 us after 1 us        at most 100 nA   12.5 nA, tt       11.8 nA,
                       stress, 1.98 V                                            fs_hot_high
hold_release_vdelta    2 us after 1 us        at most 10 mV    0.198 mV, ss_hot  0.198 mV,
                       stress, 1.98 V                                            fs_hot_high
hold_static            ramp to 2.98 V, held   at most 100 uA   1.66 uA, ss_cold  1.66 uA,
                                                                                 fs_hot_high
hold_static_mismatch   hold_static, 20        at most 100 uA   not run           1.67 uA,
                       samples                                                   fs_hot_high
model_hold             1 us stress, model     at most 10 %     not run           3.52 %,
                       error                                                     fs_hot_high
                                                                                 (model)
=====================  =====================  ===============  ================  ==================

Each leaf also has a row of its own, run by ``make test`` on its own
extraction at the four locked corners (``signoff/laiclamp_timer.toml``,
``_driver``, ``_nclamp`` and ``_pclamp``), as the following table gives. The
hold's own rows are in section 9.

===============  ==================================  ===============  ==========================
Leaf             Row                                 Limit            Worst
===============  ==================================  ===============  ==========================
laiclamp_timer   time constant of the timer alone    146 to 294 ns    161.2 ns ff_cold to
                                                                      280.8 ns ss_hot
laiclamp_driver  T1 rise under VF-TLP, arrays load   at most 1 ns     0.575 ns, ss_cold
laiclamp_driver  T2 fall under VF-TLP, arrays load   at most 1 ns     0.621 ns, ss_cold
laiclamp_nclamp  drain current at 3.0 V, gate on     at least 0.35 A  0.634 A, ss_hot
laiclamp_pclamp  source current at 3.0 V, gate on    at least 0.2 A   0.314 A, ss_hot
===============  ==================================  ===============  ==========================

Leakage doubles about every 10 C at tt, as Figure 4
gives from the model.

.. figure:: plots/leakage_temperature.png
   :width: 80%

   Figure 4. Clamp leakage at 1.98 V against temperature at the six sign-off
   corners. Lines from the model fitted at each corner, circles from the leak
   bench on the extracted leaves at 70 C, which the model exceeds by 17 to
   22 %. Made by ``laiclamp/records.py`` through ``make model-records``.

7. Corners, crossings and mismatch
==================================

The four locked corners of the laiclamp specification and the project's two
corners are listed below. A row that sets its own supply or temperature
(1.98 V for the ramp and glitch rows, 1.98 V and 70 C for leak_hot) overrides
the corner's value.

===========  =======  ======  ======  ========  =============================
Corner       Process  VDD     Temp    Passives  Reason
===========  =======  ======  ======  ========  =============================
tt           tt       1.80 V  27 C    typical   locked
ss_cold      ss       1.62 V  0 C     high      locked, slow timer
ss_hot       ss       1.62 V  70 C    high      locked, slowest timer
ff_cold      ff       1.98 V  0 C     low       locked, fastest timer
sf_cold_low  sf       1.62 V  0 C     low       shortest on-time, inv1 trips
                                                lowest
fs_hot_high  fs       1.98 V  70 C    high      highest glitch current, inv1
                                                trips highest
===========  =======  ======  ======  ========  =============================

``make crossings`` runs each short bench once at 15 crossings of process,
temperature and passives outside the sign-off, on the extracted leaves
(``signoff/sweep/laiclamp_sweep.toml``). The crossings run at 1.62 V, except
tt at 1.8 V and ff_cold_high and fs_hot_high at 1.98 V. The following table
gives the worst figure of each bench over the crossings.

==============  ===============  =========  ======================
Figure          Limit            Worst      Crossing
==============  ===============  =========  ======================
timer tau       150 to 300 ns    295.4 ns   ff_hot_high
on-time         at least 100 ns  149.5 ns   sf_cold_low
TLP peak        at most 3.6 V    2.13 V     ss_hot_low
VF-TLP peak     at most 3.6 V    1.93 V     ss_cold_low
hot leakage     at most 5 uA     368 nA     ff_hot_low
ramp ipeak      at most 100 uA   1.12 uA    ff_hot_high
3 us ramp       at most 100 uA   5.70 uA    fs_cold_high at 0 C
glitch ipeak    at most 5 mA     1.86 mA    fs_hot_high
glitch idelta   at most 100 nA   3.12 nA    ff_hot_high
loop overshoot  at most 20 %     15.2 %     fs_cold_high
==============  ===============  =========  ======================

That run was made on the present design, holding block included. Every
row of the specification and of the project that it holds was met at every
crossing. The timer's tau is highest at ff_hot_high, 4.6 ns below the top of
its window, and lowest at ss_cold_low (166.6 ns); the first run on the latch
driver read 302.7 ns at ff_hot_high, which the timer's smaller MIM units put
right (laiclamp design notes, section 4.28). The hold's rows are not run at
the crossings.

The mismatch rows run 20 samples each at the corner that limits them, as the
following table gives (``make test``).

=====================  ===========  =======  =====================
Row                    Corner       Samples  Range
=====================  ===========  =======  =====================
ramp_mismatch          ss_hot       20       0.892 to 1.008 uA
ontime_mismatch        sf_cold_low  20       146.3 to 152.3 ns
glitch_ipeak_mismatch  fs_hot_high  20       1.838 to 1.890 mA
ramp_3us_mismatch      fs_hot_high  20       3.07 to 3.40 uA
loop_pm_mismatch       ss_cold      20       53.3 to 53.6 deg
loop_pm_hold_mismatch  ss_cold      20       53.6 to 54.1 deg
hold_static_mismatch   fs_hot_high  20       1.648 to 1.668 uA
=====================  ===========  =======  =====================

The hold's own mismatch rows are given in section 9.

The trip fraction of inv1 spreads by a standard deviation of 0.001 over 20
samples at sf_cold_low and at ff_hot_high (schematic, first version of
``make trip``).

8. Stress on a powered rail
===========================

A stress on a powered rail meets a trigger threshold of VDD/k. With the rail
held at VDD, RC sits at VDD and inv1 cannot switch until the rail reaches
VDD/k. From 1.98 V, with k between 0.567 and 0.597 near 3 V at the four locked
corners, that is about 3.3 to 3.5 V, and a fast stress carries the rail past
it before the arrays take the current. No row of the specification covers a
powered rail. ``make powered-rail`` runs the VF-TLP pulse on a rail held at
1.62 V and at 1.98 V behind 1 ohm and 100 nH, and the 1 V glitch from 1.62 V,
on the extracted leaves (``signoff/laiclamp.toml``). The following table gives
the result of its run on the present design.

=======  ===============  ===============  ==============  ===============
Corner   VF-TLP peak      VF-TLP peak      Glitch from     Glitch from
         from 1.62 V      from 1.98 V      1.62 V, ipeak   1.62 V, idelta
=======  ===============  ===============  ==============  ===============
tt       3.333 V          3.707 V          0.94 mA         0.61 nA
ss_cold  3.423 V          3.804 V          0.45 mA         2.44 nA
ss_hot   3.361 V          3.739 V          1.13 mA         2.88 nA
ff_cold  3.270 V          3.645 V          0.98 mA         0.08 nA
=======  ===============  ===============  ==============  ===============

From 1.98 V the VF-TLP peak passes 3.6 V at every corner, by 45 to 204 mV. From
1.62 V it stays at or below 3.43 V. The glitch from 1.62 V does not fire the
clamp at any corner. The rule for the user is that the 3.6 V figure of
section 6 holds for a stress on an unpowered rail and, on a powered rail, for
a supply of 1.62 V. Circuits on a domain that can take a fast stress while
powered at up to 1.98 V must withstand 3.81 V.

``make trip`` gives the trip fraction k of inv1 at each corner and crossing,
read by the trip bench with the driver alone on fixed rails. The passives do
not move k, and the following table gives it at each process and temperature.

===========  =========  ==========  ======================
Corner       k, 1.8 V   k, 2.98 V   k, corner's supply
===========  =========  ==========  ======================
tt           0.504      0.584       0.504
ss_cold      0.483      0.567       0.478
ss_hot       0.523      0.597       0.517
ff_cold      0.489      0.569       0.500
sf_cold_low  0.455      0.549       0.445
sf_hot_low   0.496      0.581       0.486
fs_cold_low  0.521      0.594       0.516
fs_hot_low   0.563      0.625       0.558
ff_hot_low   0.539      0.614       0.530
===========  =========  ==========  ======================

9. Holding mode
===============

A stress that outlasts the on-time is held by laiclamp_hold. The hold is
armed only while the latch holds T2 low, so only a real trigger arms it, and
never the glitch, a slow ramp or a supply held at 2.98 V. Once armed, a stack
of two PMOS diodes over an NMOS mirror conducts a current that rises about
0.15 V a doubling with the rail, and the mirror pulls four times that current
out of RC. Below inv1's trip RC turns T1 up, so after the timeout the NMOS
array regulates the rail at V_hold, where the hold's pull matches the timer
resistor's current at inv1's trip. The loop is linear, with no hysteresis in
it. The hold disarms when T1 shows the clamp idle (below about 0.4 V) while
the rail stands below V_off, so a rail held at 1.98 V always lets it go. Its
armed node F powers up at VSS at every rail and only the latch's set lifts
it.

The following table gives V_hold and V_off from the hold's own bench
(``bench/hold_alone.sp``, the hold alone with RC fed from the rail through
110.8 kohm, rail swept from 3.6 V down to 1.8 V at 18 mV/us), on the
extracted hold (``signoff/laiclamp_hold.toml``, ``make test``). V_hold is the
rail at which RC falls through half the rail, inv1's trip at tt, and V_off
the rail at which F falls through half the rail.

===========  ========  ========  ========
Corner       V_hold    V_off     Gap
===========  ========  ========  ========
tt           3.090 V   2.743 V   347 mV
ss_cold      3.234 V   2.907 V   328 mV
ss_hot       2.965 V   2.477 V   488 mV
ff_cold      3.152 V   2.900 V   252 mV
sf_cold_low  3.270 V   3.032 V   238 mV
fs_hot_high  2.844 V   2.328 V   516 mV
===========  ========  ========  ========

Over 20 mismatch samples at sf_cold_low and at fs_hot_high, V_hold lies
between 2.835 and 3.286 V, V_off is 2.207 V at the lowest and the gap 180 mV
at the least. With the hold disarmed, a rail swept from 1.8 to 3.6 V draws at
most 4.3 nA, and the hold's own leakage is 0.024 nA at 1.8 V, 27 C, tt and at
most 0.27 nA at 1.98 V, 70 C.

The following table gives the whole clamp under a 29 V stress behind 50 ohm
with a 10 ns rise, held 1 us from an unpowered rail (``bench/hold.sp``), and
after the same stress on a rail held at 1.98 V through 1 ohm
(``bench/hold_release.sp``), from ``make test``. The whole clamp column is
the whole extracted clamp, the leaves column the extracted leaves.

===========  ===============  ================  ===============
Corner       Highest rail,    Current 2 us      Ramp to 2.98 V,
             1 us stress      after, powered    peak current
===========  ===============  ================  ===============
tt           3.085 V          12.5 nA           1.51 uA
ss_cold      3.211 V          12.4 nA           1.66 uA
ss_hot       2.933 V          12.4 nA           1.57 uA
ff_cold      3.184 V          12.3 nA           1.36 uA
sf_cold_low  3.311 V          11.8 nA           1.33 uA
             (leaves)         (leaves)          (leaves)
fs_hot_high  2.861 V          11.8 nA           1.66 uA
             (leaves)         (leaves)          (leaves)
===========  ===============  ================  ===============

In Figure 7 the rail reaches V_hold about 0.2 us after the timeout and
stays flat to the end of the stress. The ripple is at most 7.1 mV at source
levels from 2.5 to 29 V, the hold's engagement included, and every source
level is held at 3.31 V or below. The longest stress run is 1 us, over whose
last 0.55 us the rail is flat at ss_cold. The cell's rows say nothing of the
arrays' heating under a longer stress. On a rail held at 1.98 V through 1 ohm the 1 us stress lifts
the rail to 2.51 V, below V_hold and below the trigger's VDD/k, so the
trigger does not fire and the hold does not arm. 2 us after the stress ends
the clamp current is within 12.5 nA of its value before and the rail within
0.2 mV of the supply. An armed hold's release on a falling rail is given by
V_off above (laiclamp design notes, section 4.37). The loop's phase margin with the hold regulating is 53.5 degrees at
worst (extracted leaves, ss_hot) and 53.7 degrees on the whole extracted
clamp, 20 mA to 0.52 A. Figure 7 shows the 1 us stress at ss_cold.

.. figure:: plots/hold_ss_cold.png
   :width: 80%

   Figure 7. Rail, RC, T1, T2 and clamp current under 29 V behind 50 ohm
   held 1 us on an unpowered rail, at ss_cold, on the whole extracted
   clamp. Made by ``doc/plots/plot_waveforms.py`` through ``make plots``.

10. Layout
==========

The cell is drawn in Magic from the kit's device generators by ``make layout``
and passes DRC and LVS in ``make test``, as do its five leaves. Antenna and
density rules are not run. Its outline is 153.3 um by 38.95 um, 5972 um2,
within the 6000 um2 budget of the laiclamp architecture. The timer's MIM
units lie over its resistor, and the T1 snubber's two MIM units side by side
over the driver's rows, whose channel runs on metal1 and metal2 beneath
them. The leaves' outlines are given below.

===============  ===============  ==========
Cell             Size (um)        Area (um2)
===============  ===============  ==========
laiclamp_timer   36.72 x 38.00    1395
laiclamp_driver  63.33 x 25.49    1614
laiclamp_hold    62.64 x 13.19    826
laiclamp_nclamp  39.08 x 14.95    584
laiclamp_pclamp  48.23 x 15.10    728
laiclamp         153.32 x 38.95   5972
===============  ===============  ==========

The timer sits at the left, the driver beside it along the top with the
hold under it, and the arrays at the right, the PMOS array below the NMOS
array. The NMOS array sits in a p-tap
ring on VSS. The PMOS array sits in an n-tap ring on VDD inside its n-well and
in a second p-tap ring on VSS, so that both rings lie between the arrays. The
VDD and VSS stripes carry five metal5 comb fingers each over the arrays, which
land on the arrays' metal4 rails through 18 via4 arrays. The rail metal from
the pins to the farthest array finger is 0.023 ohm on VDD and 0.043 ohm on
VSS, against 0.1 ohm each in the architecture's budget. The narrowest rail is
the NMOS array's metal3 and metal4 band, 14.35 um in all, which gives 27.6 um
of rail width per ampere of the 0.52 A stress current.

.. figure:: plots/layout.png
   :width: 100%

   Figure 5. The drawn clamp: timer at the left, driver in the middle above
   the hold, NMOS array above the PMOS array at the right. Drawn layout, not a simulation,
   made by ``doc/plots/plot_layout.py`` in KLayout through ``make plots``
   from the GDS that ``make layout`` writes.

11. Model and its agreement
===========================

``laiclamp/model.py`` holds the clamp as a few equations, and the command
bench ``model`` fits every parameter at the corner it runs from block
simulations on the extracted leaves, with nothing carried between corners.
Each array and inv1's pull-up follow an alpha-power law with a threshold
that falls with drain voltage and a mobility that falls with overdrive. The
timer is R times the MIM and inv1's gate, and a rail step reaches RC by the
gate's coupling. inv1's output follows its transfer curves, measured at
1.8 V and 2.98 V and moved along RC/V to a trip fraction that is straight
between the two rails. T1 rises as fast as the pull-up charges its node and
falls with a fitted delay. The latch sets below invs' trip and resets above
invu's, T2 takes part of the rail's slope and is then pulled low by the set
path, and XPH holds T1 at the rail while the latch is set. The clamp current is the
conduction above standby plus the timer's current and the blocks' own
capacitance, and one rail transient, the source through its resistance into
the rail, its decoupling and load, gives the stress, the ramp and the
glitch. Leakage is a sum of block leakages, each exponential in supply and
temperature. The laiclamp design notes (section 9) give each equation, the
run that fits it and the failures met on the way.

The hold is a fitted law of its pull out of RC against the rail and RC,
armed by the latch's set state; the model does not disarm it, since no
stress it runs reaches V_off while the source is held. The model is held to
the transistors on three rows, at the six sign-off corners, as the following
table gives (``make test``).

=============================  ===============  ============================
Row                            Limit            Worst
=============================  ===============  ============================
model_tlp, TLP peak error      at most 10 %     1.58 %, ff_cold (0.20 to 1.58 %)
model_ontime, model.t_on       at least 100 ns  123.7 ns, sf_cold_low
model_hold, 1 us stress peak   at most 10 %     3.52 %, fs_hot_high (0.36 to
error                                           3.52 %)
=============================  ===============  ============================

The model's on-time reads 3 to 17 % below the transistors' (149.5 ns at
sf_cold_low), mostly short because XPH holds T1 slightly below the rail and
the rail climbs during the hold (laiclamp design notes, section 4.23), and
because RC runs lower in the on-time with the hold armed than the model's
pull of the hold gives (laiclamp design notes, section 4.36). Under the 1 us stress the model reads the peak 0.36 to
3.52 % low, lowest at fs_hot_high, where its latch reset leaves T2 part way
and it has no overshoot at the reset. The records of ``make model-records``, last run
before the holding block was added, compare the model with
further transistor runs, as the following table gives.

=========================================  ====================================
Record                                     Model against transistors
=========================================  ====================================
TLP I-V, 0.08 to 1.04 A, six corners       -3.8 to +3.0 % in rail voltage
Leakage at 1.98 V, 70 C                    17 to 22 % high
10 us ramp to 1.98 V                       -26 to -3 %
1 V glitch from 1.62 V and 1.98 V          -13 to +14 %
Near the point where the clamp fires       up to three times the current,
                                           and 29 mA against 48.9 uA for a
                                           1 us ramp at fs_hot_high
=========================================  ====================================

The model is therefore a good predictor of the stress and of normal
operation, and a guide, not a bound, where a ramp or glitch is near the
point at which the clamp fires. The figures of section 12 on faster ramps
and larger glitches come from transistor runs.

12. Integration
===============

One cell is placed per supply pad group of the 1.8 V core domain, close to
its pads. It covers stress between VDD and VSS only, and the I/O pads need
their own diodes to the rails. The metal5 stripes must be strapped to the
chip's VDD and VSS grid along their whole length, because a stripe fed from
one end adds about 1 ohm.

The rail metal from the pads to the cell adds to the rail voltage during a
stress. The worst TLP peak is 2.128 V at ss_hot, which leaves 1.47 V to the
3.6 V limit, and the clamp carries about 0.54 A under the TLP pulse. The
rail metal from the pads to the cell must therefore stay below 2.7 ohm for
VDD and VSS together. This datasheet budgets 1.0 ohm each, which keeps
0.40 V of that margin in hand. The cell's own rail metal is already inside
the 2.128 V figure. The VF-TLP leaves 1.71 V at
about 0.30 A, which allows more, so the TLP sets the budget. Inside the cell
the narrowest rail holds 27.6 um of width per ampere. Current density in the
chip's own rail metal is not checked by any run of this cell. Where a long
rail puts a pad of the domain further than this budget from the cell,
another cell is needed nearer that pad.

The cell has no enable pin and is armed at all times, including power-up.
The latch that drives T2 is reset at every rail from 0 V up unless its set
detector acts, so a slow ramp does not set it. The following table gives
the peak clamp current on a power-up ramp to 1.98 V, from the ramp bench
on the extracted leaves at the six sign-off corners (``make
model-records``, run before the holding block was added, which a ramp does
not arm), and Figure 6 gives the model between.

============  ===================================================
Ramp time     Peak clamp current, transistors
============  ===================================================
10 us         0.82 to 0.99 uA
3.16 us       2.5 to 4.6 uA
1 us          11.7 to 48.9 uA, highest at fs_hot_high
316 ns        72 uA at sf_cold_low, 0.33 mA at ff_cold, 0.32 to
              0.34 A elsewhere (fires)
============  ===================================================

A supply that ramps in 3 us draws at most 5.7 uA at every corner at 0, 27
and 70 C (row ramp_3us, ``make test``), and one that ramps in 1 us at most
48.9 uA at the six corners. The specification's 1 V glitch draws at most
1.86 mA (fs_hot_high). A 1.25 V glitch draws more than 5 mA at fs_hot_high
from 1.62 V and 1.98 V and at ss_hot from 1.62 V, up to 111 mA, and a
1.5 V glitch fires inv1 and the NMOS array at every corner, up to 292 mA,
while the latch stays reset (section 9 of the laiclamp design notes). A
stress that lasts longer than the on-time, 146.3 ns at the earliest over
mismatch, is held at V_hold (section 9), and on a powered rail the limit of
section 8 applies.

.. figure:: plots/ramp_time.png
   :width: 80%

   Figure 6. Peak clamp current against the time of a power-up ramp to
   1.98 V at the six sign-off corners. Lines from the model fitted at each
   corner, circles from the ramp bench on the extracted leaves at 10, 3.16
   and 1 us and 316 ns. Made by ``laiclamp/records.py`` through
   ``make model-records``.
