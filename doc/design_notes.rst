.. ============================================================================
.. design_notes.rst   sizing runs, design failures and waveform readings
.. ============================================================================

=======================
laiclamp design notes
=======================

Every figure in these notes names the run that made it and says whether it
comes from the schematic (the kit's SPICE models, no layout), from the
extracted leaves joined as in the schematic of the top level
(``signoff/laiclamp.toml`` now that the leaves are drawn), or from the whole
extracted clamp (``signoff/laiclamp_top.toml``). Extraction gives capacitance
only, and the rail metal resistance computed by the layout script is added by
``laiclamp_metal`` in every bench.

1. Sizes
========

The clamp holds the sizes below, as drawn. The reason for each size is also
given beside the device in its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Block
     - Device
     - Size
   * - laiclamp_timer
     - res_high_po_1p41, 17 segments in series
     - l = 27.1 um each, 110.8 kohm at tt with the segments' heads
   * - laiclamp_timer
     - cap_mim_m3_1, 2 x 2 units
     - 15.1 um x 15.1 um each, 1.87 pF at tt
   * - laiclamp_driver
     - inv1 PMOS, pfet_01v8
     - 80 um in 16 fingers, L = 0.18 um
   * - laiclamp_driver
     - inv1 NMOS, two nfet_01v8 in series
     - 10 um in 2 fingers each, L = 0.15 um
   * - laiclamp_driver
     - XPH, T1 hold, pfet_01v8
     - 20 um in 4 fingers, L = 0.18 um
   * - laiclamp_driver
     - invs, set detector
     - PMOS 1 um, NMOS 8 um in 2 fingers, L = 0.18 um
   * - laiclamp_driver
     - invu, reset detector
     - PMOS 6 um in 2 fingers, L = 0.18 um; NMOS 0.42 um, L = 2 um
   * - laiclamp_driver
     - two squaring inverters after invu
     - PMOS 1 um each; NMOS 1 um and 2 um, L = 0.18 um
   * - laiclamp_driver
     - latch set NMOS and reset PMOS
     - 2 um each, L = 0.18 um
   * - laiclamp_driver
     - latch keeper, skewed to reset
     - LB to Q: NMOS 1 um at L = 0.18 um, PMOS 0.42 um at L = 1 um;
       Q to LB: PMOS 1 um at L = 0.18 um, NMOS 0.42 um at L = 1 um
   * - laiclamp_driver
     - T2 buffer, first stage
     - PMOS 4 um, NMOS 2 um, L = 0.18 um
   * - laiclamp_driver
     - T2 buffer, output stage
     - NMOS 40 um in 8 fingers, PMOS 8 um in 2 fingers, L = 0.18 um
   * - laiclamp_driver
     - T1 snubber, res_high_po_2p85 and cap_mim_m3_1
     - l = 2.0 um, 0.36 kohm; two units of 25 um x 18 um, 1.83 pF
   * - laiclamp_nclamp
     - nfet_01v8, 8 units of nf = 8
     - 640 um in 64 fingers of 10 um, L = 0.15 um
   * - laiclamp_pclamp
     - pfet_01v8, 10 units of nf = 8
     - 800 um in 80 fingers of 10 um, L = 0.17 um
   * - laiclamp_hold
     - level stack, two PMOS diodes and the mirror's NMOS diode
     - PMOS 8 um, NMOS 2 um, L = 1 um
   * - laiclamp_hold
     - pull on RC, NMOS mirror output
     - 8 um, L = 1 um, four times the stack's current
   * - laiclamp_hold
     - stack enable (gate F) and arming PMOS (gate T2)
     - 4 um each, L = 0.18 um
   * - laiclamp_hold
     - F's mirror from the stack
     - PMOS 5 um, L = 1 um
   * - laiclamp_hold
     - idle sink: reference PMOS, NMOS diode, mirror and gate on IDLE
     - 0.5 um at L = 15 um; 4 um and 0.42 um at L = 1 um; 1 um at L = 0.18 um
   * - laiclamp_hold
     - idle detector on T1
     - PMOS 0.42 um at L = 4 um, NMOS 4 um at L = 0.18 um
   * - laiclamp_hold
     - keeper, skewed to disarm
     - F to FB: PMOS 0.42 um at L = 1 um, NMOS 1 um at L = 0.18 um;
       FB to F: NMOS 0.42 um at L = 1 um; F's gate capacitor 2 um x 2 um

2. Array channel length
=======================

The arrays take the shortest channel length whose leakage fits the budgets of
the laiclamp architecture, section 3: 6 nA for the NMOS array and 8 nA for the
PMOS array at 1.8 V, 27 C, tt, and 2.5 uA for the whole clamp at 1.98 V, 70 C
at every corner. The sweep is ``make sweep-arrays`` (one deck with every length
of both arrays, run at the kit's tt, ss and ff sections without the passive
corners, which the arrays do not use). Leakage is the mean current of a
transient from 4 to 5 us with the gate at its off level. On-current is taken
with the rail at 3.0 V, 70 C and the gate fully on.

The table below gives the result of that run, in nA for leakage and A for
on-current.

.. list-table::
   :header-rows: 1

   * - L (um)
     - N leak tt
     - N leak hot tt / ss / ff
     - N on tt / ss
     - P leak tt
     - P leak hot tt / ss / ff
     - P on tt / ss
   * - 0.15
     - 0.053
     - 1.08 / 1.24 / 0.72
     - 0.662 / 0.638
     - 86.7
     - 1598 / 102 / 19287
     - 0.387 / 0.353
   * - 0.16
     - 0.110
     - 1.94 / 1.63 / 1.68
     - 0.652 / 0.621
     - 5.96
     - 196 / 11.8 / 2552
     - 0.364 / 0.332
   * - 0.17
     - 0.160
     - 2.53 / 1.88 / 3.01
     - 0.634 / 0.601
     - 0.623
     - 22.9 / 2.17 / 355
     - 0.342 / 0.315
   * - 0.18
     - 0.200
     - 2.86 / 2.04 / 3.87
     - 0.613 / 0.580
     - 0.201
     - 3.81 / 0.83 / 43.3
     - 0.324 / 0.301
   * - 0.20
     - 0.207
     - 3.09 / 1.65 / 5.08
     - 0.589 / 0.554
     - 0.047
     - 0.46 / 0.18 / 1.77
     - 0.286 / 0.267
   * - 0.22
     - 0.130
     - 2.05 / 1.05 / 3.95
     - 0.541 / 0.505
     - 0.019
     - 0.15 / 0.08 / 0.34
     - 0.266 / 0.253
   * - 0.25
     - 0.063
     - 1.06 / 0.57 / 1.99
     - 0.469 / 0.435
     - 0.010
     - 0.06 / 0.05 / 0.10
     - 0.250 / 0.241

The NMOS array leaks least at 0.15 um, so it takes the kit minimum. Its
leakage does not fall steadily with L because the kit's model bins change at
0.18 um and 0.25 um. The PMOS array takes 0.17 um (section 4.1). With both
arrays fully on at 70 C the pair carries 1.00 A at 3 V at tt and 0.95 A at ss,
with 66 to 67 % in the NMOS array, and reaches the 0.52 A stress current at
1.96 V (tt) and 2.05 V (ss). This is well inside the 2.9 V budget, so the
widths of 640 um and 800 um could shrink. They are kept, because the NMOS
array alone carries the VF-TLP current until the PMOS array joins.

3. Timer and driver
===================

The trip fraction k of inv1 is printed by the trip bench (``bench/trip.sp``,
the driver alone on fixed rails of 1.8 V, 2.98 V and the corner's supply, T2
held at the rail, RC swept, trip where T1 crosses half the rail), which ``make trip`` runs through
the sign-off at every corner and crossing (section 7). At tt the run on the
present design gives k = 0.504 at 1.8 V and 0.584 at 2.98 V. k is lowest at
sf, 0 C (0.455 at 1.8 V), which sets the shortest on-time, and highest at
fs, 70 C (0.625 at 2.98 V), which sets the glitch margin against RC near 0.67
of the rail at the end of the glitch's edge. The passives do not enter k.
Over 20 mismatch samples k spreads by a standard deviation of 0.001 at
sf_cold_low and at ff_hot_high (run of the first version of ``make trip``,
schematic).

The time constant is the timer bench's ``tau``: the time for RC to cover
63.2 % of a 50 mV supply step on the powered clamp. The following table gives
the trigger figures of the present design at the four corners and the two
corners of the project, from a run of ``make test``'s sign-off of
``signoff/laiclamp.toml`` (extracted leaves), holding block included. The rows of tau and the loop
ring do not run at the project's corners, so those cells are empty.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - sf_cold_low
     - fs_hot_high
   * - tau (ns)
     - 224.9
     - 281.0
     - 291.0
     - 169.2
     -
     -
   * - t_on (ns)
     - 228.3
     - 268.1
     - 312.8
     - 159.5
     - 149.5
     - 341.7
   * - glitch ipeak (mA)
     - 1.12
     - 0.50
     - 1.23
     - 1.20
     - 0.37
     - 1.86
   * - loop ring (%)
     - 13.1
     - 15.6
     - 15.1
     - 11.1
     -
     -
   * - loop_pm (deg)
     - 54.8
     - 53.5
     - 53.9
     - 57.1
     - 53.8
     - 54.8
   * - loop_pm, hold regulating (deg)
     - 55.9
     - 53.9
     - 53.5
     - 60.6
     - 57.8
     - 54.4

Over 20 mismatch samples in the same run, the on-time at sf_cold_low lies
between 146.3 and 152.3 ns, the glitch current at fs_hot_high between 1.84
and 1.89 mA, the ramp current at ss_hot between 0.89 and 1.01 uA, the
current on the 3 us ramp at fs_hot_high between 3.07 and 3.40 uA, and the
phase margin at ss_cold between 53.3 and 53.6 degrees, 53.6 and 54.1 degrees
with the hold regulating.

4. Design failures
==================

4.1 PMOS array leakage at short channel
---------------------------------------

At L = 0.15 um the PMOS array leaks 87 nA at tt, 27 C, more than the whole
50 nA limit. At 0.16 um it meets its 8 nA budget at tt but leaks 2.55 uA at ff,
1.98 V, 70 C, above the 2.5 uA hot budget of the whole clamp. The cause is the
steep subthreshold roll-off of pfet_01v8 below 0.18 um in the kit's models.
The array takes L = 0.17 um (0.62 nA at tt, 355 nA at ff hot). Note that this
leakage moves about tenfold for every 10 nm near 0.16 um, so a model update
can move it a long way.

4.2 Trip fraction of inv1 below its target
------------------------------------------

The plan asks for k near 0.55 at 1.8 V and below 0.62 at 2.98 V. With
pfet_01v8 at L = 0.18 um both cannot be had at once. The PMOS threshold is
high, so a narrower NMOS raises k at 2.98 V much faster than at 1.8 V (one
6 um NMOS gives 0.50 and 0.60 at tt, 0.52 and 0.61 at ss_hot). An lvt PMOS
reaches 0.55 but the driver then leaks 48 nA at tt, and a PMOS at 0.15 um
leaks 6.8 nA. The fix taken is a stacked pair of NMOS devices, whose upper
device's body effect makes k rise less with the rail. The trip sits at 0.48 to
0.52 at 1.8 V and at most 0.60 at 2.98 V over the four corners. The cost is
on-time: 115.7 ns at ff_cold against the 130 ns budget, still above the 100 ns
row. A longer tau would win it back, but ss_hot is already at 284 ns against
the 300 ns window.

4.3 Numerical ringing on the sense current
------------------------------------------

With the default trapezoidal integration the glitch bench read idelta as
13.3 nA at a 2 ns maximum step and 3.5 nA at 1 ns. This was step-to-step
ringing of the 100 pF decoupling capacitor in the sense current, not clamp
current. The leak, ramp, glitch and timer benches use Gear integration, and
idelta at tt then reads 0.582, 0.580 and 0.578 nA at 2, 1 and 0.5 ns maximum
step. The stress benches keep trapezoidal integration, because it shows no
ringing there and must not damp the ring figure.

4.4 Ring figure read from the source's falling edge
---------------------------------------------------

The first ring measure ended its window where the source fell to 99 % of its
top. The rail rises steadily after the timeout at every corner, so the whole
figure (about 2.7 mV) came from the first 0.1 ns of the source's fall. The
window was moved to where the source leaves its flat top. The figure then read
0.22 to 0.25 mV at every corner and crossing, because the rail climbs faster
after the timeout than any ring that it looked for, so it could not fail. It
was removed, and the loop is judged by the stability bench (section 4.5).

4.5 Clamp loop rings near 1 GHz
-------------------------------

After a timeout under a sustained stress, and at once on a rail that is
already powered, inv1 works in its linear region and forms a loop with the
NMOS array and the rail. The stability bench (``bench/stability.sp``)
disturbs that loop at three bias points with one copy of the clamp each: a
+1 V, 0.2 ns source step after a timeout at 16.5 V and at 29 V behind
50 ohm, and the VF-TLP edge on a rail held at 1.98 V. Its figure is the
ratio of the swing of T1 after its largest swing to that swing, which for a
second-order loop equals the overshoot of its step response (20 % for a
damping ratio of 0.46, near 48 degrees of phase margin). In the first cut
that ratio reached 80 % at tt on the schematic, with T1 ringing for some
ten cycles at ss_cold, and the peak on a rail held at 1.98 V reached 3.68 V
at ss_cold.

The waveforms showed two causes. With T1 near 1 V, inv2 sits in its linear
region and the PMOS array joins the loop through T2 with two more poles, and
inv1 with the NMOS array alone has a damping ratio near 0.3. The attempts
below were run on the schematic with ideal elements at tt, ss_cold and
ss_hot (``signoff sim`` of a copy of the clamp, worst ratio of the three bias
points).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - Worst ratio
     - Note
   * - none (first cut)
     - 80 %
     - tt, 16.5 V after the timeout
   * - 0.5 to 2 pF from the rail to T1
     - 57 %
     - powered rail, ss_cold
   * - inv2 PMOS 2 um instead of 8 um
     - 63 %
     - powered rail, ss_cold
   * - 2 to 12 kohm in series with T2
     - 30 to 35 %
     - ss_hot after the timeout
   * - as above with inv1 twice as wide
     - 31 %
     - ss_hot after the timeout
   * - 6 kohm on T2 and 0.3 to 1 kohm with 0.5 to 3 pF from T1 to VSS
     - 7 to 33 %
     - best near 0.5 kohm and 1 pF

The fix taken is a 6 kohm resistor between inv2 and the PMOS array's gate
(8.1 kohm since section 4.12), which holds T2 back by some 14 ns so that the
PMOS array stays out of the fast loop, and a snubber of 0.6 kohm and 0.87 pF from T1 to VSS in the driver,
which puts a zero near 300 MHz below the loop's crossover. The snubber carries
no current at rest and none once T1 has settled, so it moves neither the
leakage, nor the trip point, nor the on-time. It costs the unpowered VF-TLP
turn-on 0.05 to 0.1 V and the VF-TLP on a rail held at 1.98 V 0.08 to
0.09 V (section 6), and the later PMOS array costs the TLP peak about 0.2 V
(2.40 V at ss_hot on the extracted clamp). The worst ratio is then
12.7 % on the schematic and 16.9 % on the whole extracted clamp, both at
ss_cold. Section 4.12 gives these figures with the 8.1 kohm resistor. A 5 ps maximum step gave the same waveforms as the bench's 0.1 ns
in the first cut, so the ring is not numerical.

4.6 MIM wider than the generator allows
---------------------------------------

The first cut held one 30.8 um MIM, which the kit's Magic generator would cut
to its 30 um limit, 5 % less C, with a warning only, and netgen compares a
MIM's sides to 1 %. The MIM became a 2 x 2 array of 15.32 um units, 15.1 um
since note 4.28. The
timer resistor is drawn in 17 segments (section 4.11), and each adds its head
resistance in simulation, so the schematic holds the segments as drawn.
The layout script checks every generator device's outline against the size
it asked for and stops on a difference.

4.7 On-time at sf, 0 C, low passives
------------------------------------

inv1 trips lowest at sf and the timer is shortest with low passives cold, so
the on-time is shortest there, not at ff_cold. With the drawn MIM and
segments at the first cut's R it read 104.6 ns on the schematic. The
segments grew by 2 % to 28.35 um, which gives 106.6 ns on the schematic and
puts tau at ss_hot at 288.6 ns. That corner is now a corner of
``signoff/laiclamp.toml``, so every locked row runs there, and the row
``ontime_mismatch`` holds the on-time over 20 mismatch samples.

4.8 Step overshoot read the coupled kick
----------------------------------------

The stability bench first printed the overshoot of T1 over its change across
the source step. A +1 V step moves T1 by only 4 to 20 mV, while the rail's
step couples 35 to 80 mV into T1 through the gate-drain capacitance of the
NMOS array at once, so the figure read 110 to 1400 % on a loop whose ring
decayed in two cycles. The measure now reads the ratio of successive swings,
leaves out the swing that starts at the disturbance and the one that ends
the window, and is tested with a kick four times the step.

4.9 MIM contact counted as wiring capacitance
---------------------------------------------

Magic counts the metal4 of a MIM's top plate contact over its bottom plate as
wiring capacitance on top of the MIM model, about 21 fF a unit at full cover,
which made the extracted timer 5 % slower than the schematic. The timer's
units are drawn with the top plate contact over 20 % of each unit, which
leaves about 36 fF (+1.9 %). The snubber MIM keeps full cover, since a few
percent more C there does no harm.

4.10 Resistor layer lost on a second GDS write
----------------------------------------------

Magic 8.3.629 leaves out the layer that marks res_high_po (RPM) when a cell
that holds the resistor is written to GDS a second time in one session, and
LVS then sees a generic poly resistor. The layout script runs a DRC check of
each cell before it writes it, which restores the layer.

4.11 Timer window at hot crossings with high passives
-----------------------------------------------------

With the resistor in four segments of 0.35 um by 28.35 um, the timer's tau
passed the 300 ns top of the project's window at the crossings with 70 C and
high passives: 314.3 ns at ff_hot_high, 303.9 ns at sf_hot_high and
fs_hot_high, and 303.5 ns at ff_cold_high. Tau at ff_hot_high was 1.81 times
that at sf_cold_low, so a shorter timer would have taken the model's on-time
there (103.9 ns) below 100 ns.

Part of that spread came from the MOS corner and not from the passives. The
kit's models narrow the res_high_po body by 11 nm at ff and widen it by 11 nm
at ss (the poly CD of the MOS corner), which moves R by 3.3 to 3.5 % at
0.35 um, so tau at ff_hot_high stood 10 ns above sf_hot_high. The timer now
holds 17 segments of 1.41 um by 27.1 um (110.8 kohm at tt), where the same CD
moves R by 0.8 %, and tau at ff_hot_high is 1.77 times that at sf_cold_low.
The rest of the spread is the passive corners and the resistor's temperature
coefficient. Every other resistor of the kit but res_xhigh_po, which is not
used (kit notes), has a larger temperature coefficient (0.8e-3/K and more).

The following table compares the two timers on the extracted leaves. The
first column was measured with the first timer and the
6.0 kohm damping resistor. The second column is the present design, which also
holds the 8.1 kohm damping resistor of section 4.12. In that column tau comes
from the crossing run of section 7, the on-times and the model's on-time
(row ``model_ontime``) from the sign-off run of ``make test``, and the width
from the latest ``make layout``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 4 x 0.35 um by 28.35 um, 6.0 kohm
     - 17 x 1.41 um by 27.1 um, 8.1 kohm (present design)
   * - tau at ff_hot_high (ns)
     - 314.3
     - 298.7
   * - tau at sf_hot_high and fs_hot_high (ns)
     - 303.9
     - 296.4
   * - tau at sf_cold_low (ns)
     - 173.3
     - 169.0
   * - t_on at sf_cold_low (ns)
     - 110.6
     - 108.3
   * - t_on at sf_cold_low, lowest of 20 mismatch samples (ns)
     - 109.9
     - 107.9
   * - model t_on at sf_cold_low (ns)
     - 103.9
     - 101.2
   * - timer width (um)
     - 42.36
     - 71.17

The margins are small at both ends, 1.3 ns below 300 ns for tau and 1.2 ns
above 100 ns for the model's on-time. Of the 2.3 ns that the on-time at
sf_cold_low lost, the timer accounts for 2.1 ns and the damping resistor for
0.2 ns (section 4.12). The model's on-time in the first column was read
before the model changes of sections 4.14 to 4.17, so the two model figures
differ by more than the timer. The model counts the wider body's capacitance
to the substrate in the timer's C, which reads 1.752 pF at sf_cold_low in the
present design's sign-off run. With the 10 MHz deck of
section 4.17, it read 1.756 pF with the new timer and 1.722 pF with the
first. The wide segments make the clamp 28.8 um wider (section 8).

4.12 Loop ring at fs, 0 C, low passives
---------------------------------------

The crossings' run read the loop ring as 20.6 % at fs, 0 C, low passives, all
of it after the timeout at 16.5 V. The other two bias points read 0 % there.
The same bench on the schematic (``signoff sim`` with ``--schematic``) read
18.7 %. The extracted netlists of the leaves were then simulated at that
crossing with one part of the extraction or one device changed at a time.
The following table gives the ring after the timeout at 16.5 V.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Extracted leaves
     - Ring (%)
   * - as drawn
     - 20.6
   * - drawn devices, no wiring capacitance
     - 20.2
   * - without the NMOS array's T1 to VSS wiring (45 fF)
     - 18.9
   * - without the driver's T1 to VSS wiring (21 fF)
     - 19.8
   * - without the T1 to VDD wiring of the NMOS array (22 fF) or the driver (19 fF)
     - 20.1 and 20.2
   * - without the PMOS array's T2 to VDD wiring (55 fF)
     - 23.1
   * - with the damping resistor at l = 3.5, 6.5, 7.5 and 10 um
     - 31.8, 12.2, 8.0 and 3.8
   * - with the snubber MIM at 30 um x 30 um, at l = 4 and 2 um
     - 15.5 and 14.6
   * - with the inv1 PMOS at L = 0.25 um
     - 17.6

The drawn devices, as extracted, add 1.5 points, and the T1 wiring to VSS
adds most of the rest. Capacitance on T2 lowers the ring, and the damping
resistor moves it far more than either. With low passives the resistor
falls to 5.1 kohm, and inv2, which sits in its linear region with T1 near
1 V, then passes enough of T1's swing to T2 near 1 GHz that the PMOS array
adds a lagging path to the loop. A larger snubber MIM would grow the driver,
and a weaker inv1 pull-up gains less.

The damping resistor was raised to l = 7.2 um (8.1 kohm at tt), the longest
that fits below the T2I run in the driver's outline, so the cells keep their
size. The T2 port now sits 0.3 um above the driver's VSS strap, and the top
cell's T2 stub grows upward from it. The following table compares the rows
that the change moves, on the extracted leaves for the crossings and on the
whole extracted clamp for the four corners. The 6.0 kohm column was measured
with the first timer. The 8.1 kohm column is the present
design, with the timer of section 4.11, from the crossing run of section 7
and the sign-off run of ``make test``.

.. list-table::
   :header-rows: 1

   * - Figure
     - 6.0 kohm
     - 8.1 kohm (present design)
   * - ring at fs_cold_low (%)
     - 20.6
     - 9.0
   * - worst ring of the crossings (%)
     - 20.6
     - 15.8 (sf_cold_high)
   * - worst ring of the four corners (%)
     - 16.9
     - 17.1 (ss_cold)
   * - TLP peak (V)
     - 2.40
     - 2.47 (ss_hot)
   * - on-time at sf_cold_low (ns)
     - 110.6
     - 108.3

The ring at fs_cold_low read 9.2 % with the new resistor and
the first timer, and 19.7 % with the new timer and the 6.0 kohm resistor, so
the resistor, not the timer, brings it down. Against the first design the
ring falls by 4.5 to 11.7 points at every crossing with low passives. With
high passives it moves by at most 1.1 points (a rise at ff_hot_high), and on
the powered bias point it rises by 1.7 to 4.4 points, which stays below the
worst of the three bias points at every crossing. The TLP peak rises by 0.05 to 0.08 V at every
crossing, because the PMOS array joins later. The VF-TLP peak moves by less
than 4 mV, unpowered and on a powered rail. The glitch current rises by 0.02
to 0.05 mA and the ramp current by about 0.02 uA. The crossing run of the
new timer alone gave the glitch and ramp figures of the present design to the
digits of the table of section 7, but for 0.91 against 0.92 mA at
ss_hot_low, so both rises come from the timer (section 4.11). The TLP peak
did not move with the timer alone. The on-time loses 0.2 ns to the
resistor, as measured with the first timer (110.6 against 110.4 ns), and the rest
of its change is the timer's.

4.13 Array law without DIBL or mobility loss
--------------------------------------------

The first model fitted each array with the plain alpha-power law and a
channel-length term, over every point above 1 uA. The fit put the
channel-length term at its bound of 1/V and still missed the array current
with gate and drain together by 15 to 25 % (NMOS at tt, 1.4 to 3.4 V), because
the extracted 0.15 um devices lose threshold with drain voltage and mobility
with overdrive. The model's TLP peak then read 4.4 to 8.1 % above the
transistors' (model bench, six corners). The law now lowers the threshold by
eta Vds and divides the current by 1 + theta Vov, and is fitted from 0.6 V of
gate, where the smooth overdrive still follows the subthreshold slope. The
grid is then met within about 2 to 10 % and the TLP error fell to 1.6 to
2.8 %.

4.14 Glitch current without inv1's crowbar
------------------------------------------

The model first counted only the arrays and the blocks' capacitance during
the 1 V glitch, and gave 0.14 mA at tt against 0.84 mA from the transistors
(glitch bench). A probe run of the extracted leaves at tt showed the arrays
carrying about 0.05 mA, and the rest flowing through inv1: RC lags the
rail by some 0.9 V at the end of the edge, so inv1's 80 um pull-up conducts
while its pull-down holds T1 low. The model now holds inv1's pull-up as an
alpha-power law, fitted from the driver's supply current where T1 is low in
the trip sweeps, and the glitch current at 1 V agrees within 0 to 14 %
(section 9).

4.15 Logistic trip curve, forced rail and an unlimited T1
---------------------------------------------------------

Three simplifications put the model's false triggering far from the
transistors near the point where the clamp fires. A logistic fitted to
inv1's transfer curve has shorter tails than the measured one at 2.98 V, so
at 1.25 V of glitch from 1.98 V at tt the model read 34.6 mA against 2.89 mA.
A rail forced to the supply ignored the 1 ohm behind it, so a fired clamp at
1.5 V read 769 mA against 128 mA. And T1 followed its static target with one
fixed delay, so on a 316 ns ramp at sf_cold_low the model fired at 50 mA where
the transistors draw 84 uA, because at a rail near 1 V inv1's pull-up cannot
charge the NMOS array's gate. The model now reads inv1's transfer curves as
measured, runs the stress, ramp and glitch through one rail transient with
the source's resistance and the decoupling, and lets T1 rise at the rate
inv1's pull-up charges its node, with the node capacitance fitted from the
turn-on run and a fall delay from an RC step. The TLP error fell to 0.1 to
0.6 %, and the remaining false-triggering differences are those of
section 9.

4.16 Standby current of the fitted laws
---------------------------------------

The array and pull-up laws are fitted in strong inversion, and their own
current with the gates off (0.4 uA at fs_hot_high) came on top of the
leakage laws, so the 10 us ramp read 1.29 uA against 0.83 uA from the
transistors. The model now counts conduction only above the laws' value in
standby, and leaves the standby current to the leakage laws.

4.17 Timer capacitance unread with a short resistor
---------------------------------------------------

The timer deck first read C at 10 MHz and refused a result where wC was less
than ten times 1/R, to keep the resistor out of the imaginary part. With the
resistor shortened tenfold (the planted fault ``short_timer_resistor``) the
ratio fell to 1.7, the model bench failed at every corner, and signoff's
fault check found no row that went from pass to fail. The deck now reads C at
100 MHz, where the ratio is about 140 as drawn and 17 with the fault, and the
fault is caught by ``model_ontime``.

4.18 PMOS array in a second loop after the timeout
--------------------------------------------------

On the drawn clamp with the source held at 3 V or 5 V behind 50 ohm, T1
regulated at 0.4 to 0.9 V after the timeout, where inv2 is linear, so inv2
and the PMOS array closed a second loop and the rail swung by up to 0.5 V.
No trip of inv2 avoids every regulating value of T1. The driver was rebuilt
so that T2 no longer depends on T1. Two detectors read RC, invs with a low
trip (0.31 to 0.36 of a 2.2 V rail) and invu with a high one (0.55 to 0.67),
and set and reset a latch that drives T2 through a buffer. While the latch
is set, XPH holds T1 at the rail, so the on-time runs to invu's trip and no
longer to inv1's. After the reset the PMOS array stays off and inv1
regulates the NMOS array alone. The T2 damping resistor is gone. On the
schematic T2 falls below 0.3 of the rail 0.46 ns after the rail crosses 1 V
at ss_cold (``signoff sim signoff/laiclamp_driver.toml driver_alone
--schematic``), and the on-time at sf_cold_low is 136.5 ns
(``signoff sim signoff/laiclamp.toml ontime --schematic``).

4.19 Slow reset of a latch on T2
--------------------------------

The first latch held T2 itself with a weak keeper, and invu drove the reset
PMOS directly. invu sits near its trip while inv1 regulates at high rails,
so RB came down only part way and the reset PMOS charged the PMOS array's
1.2 pF gate slowly. XPH then let T1 go before the keeper had turned, the rail
jumped, RC/rail fell back under invu's trip, and the latch relaxed at about
12 ns periods under a 29 V source (ripple 216 mV at tt on the schematic,
``bench/ripple.sp``). Squaring RB with two inverters alone did not cure it.
The latch now sits on a small node, LB, set by a 2 um NMOS from invs and
reset by a 2 um PMOS from the squared RB, and a buffer of 40 um and 8 um
drives T2 from it. It turns within a fraction of a nanosecond, before the
rail moves. The worst ripple over the six corners is then 9.2 mV at
sf_cold_low on the schematic.

4.20 Ripple measure and the release step
----------------------------------------

The rail's running mean over 20 ns turns the 0.6 V step at the latch's
release, and the kink where the rail meets inv1's regulating level, into an
apparent ripple of up to 0.3 V. At low rails XPH cannot hold T1 above 0.9 of
the rail until the release, so the T1 timeout can come before the step. The
ripple span therefore starts 50 ns after the later of the T1 timeout and the
rise of T2 through half the rail. At ss_cold the release at 2.5 V came too
late for a 600 ns hold to leave any span, so the ripple bench held its
sources 800 ns. Since the holding mode it holds them 1 us, and the loop rows
and the hold's ripple rows read the same run.

4.21 Running-mean detrend of the ring measure
---------------------------------------------

The ring measure reads the ratio of successive swings of T1 over 12 ns after
its step, with the trend of T1 before the step taken off. Reading the whole
span with a 20 ns running mean taken off instead read 96 % on a known
second-order response of 52.7 %, because the running mean smears the step
itself into a slow swing. The 12 ns measure was kept until the fit of
section 4.26 replaced it.

4.22 Loop gain below the timer's corner
---------------------------------------

Below about 0.8 MHz RC follows the rail through the timer's resistor, and the
loop at T1 is positive feedback with a real pole, the slow climb of the rail
after a timeout. The first loop-gain sweep from 10 kHz read a phase near
180 degrees there. The sweep now starts at 10 MHz, a decade above the
timer's corner, where the MIM holds RC.

4.23 Model's on-time short of the transistors'
-----------------------------------------------

With the latch, the model first ended its on-time at inv1's trip and missed
the held T1. It now reads the detector trips k_s and k_u from the latch
copy of ``bench/model/trip.sp`` and ends the on-time where RC/rail reaches
k_u. It still reads 2 to 10 % short of the transistors' on-time (122.7 ns
against 136.5 ns at sf_cold_low on the schematic, ``signoff sim
signoff/laiclamp.toml model --schematic``), because XPH holds T1 slightly
below the rail against inv1's pull-down. The NMOS array then carries a
little less, the rail climbs by about 80 mV during the hold, and RC/rail
reaches k_u later than the model's flat rail does. The error is on the short
side, so ``model_ontime`` is not flattered. A fit of the held T1 against
RC/rail, as inv1's transfer curve is fitted, would close it.

4.24 Phase margin without the T1 route
--------------------------------------

The loop gain ran only on the extracted leaves joined by ideal wires, where
loop_pm read 45.2 degrees at ss_hot. The whole extracted clamp's netlist was
then split at T1 between the driver and the NMOS array's 64 gate fingers
(``laiclamp/split.py``, the route's capacitance on the driver's side), and
the same probe read 45.34 degrees at ss_hot and 45.36 at ss_cold, 50 mA
(``signoff sim signoff/laiclamp_top.toml loopgain``). Both clear the row by
less than half a degree. Between 30 MHz and 3 GHz the rail behind the
decoupling is an integrator, so the margin comes almost wholly from the
snubber's lead at T1, which grows with the ratio of the snubber's capacitance
to the array's gate capacitance. On the schematic at the six corners, inv1's
PMOS at 40 or 60 um moved the worst margin by less than a degree, a larger
resistor at 0.87 pF lowered it, and 1.25 pF raised it by 1.7 degrees. The
best point was 1.83 pF with 2.0 um of res_high_po_2p85 (0.36 kohm), 54.3
degrees worst on the schematic against 45.6 before. No MIM of that size fits
between the driver's straps, so it is drawn as two units of 25 um x 18 um
stacked through the straps into the free height of the clamp's row, with the
straps and the top level's ties stopping 1.2 um short of the column because
via2 may not sit under a MIM. The clamp's outline is unchanged. T1 now rises
0.11 ns later and the VF-TLP peak is about 50 mV higher.

4.25 T2-from-T1 fault without a figure
--------------------------------------

The planted fault that feeds the T2 buffer's output stage from T1 was not
caught. The ripple measure raised an error when T2 never rose through half
the rail, and at fs_hot_high the faulty clamp holds T1 at the rail through
the whole hold, so the run gave no value, which is no catch. A release row
after a VF-TLP on a rail held at 1.98 V was tried first and dropped: with RC
back at the rail, inv1's NMOS stack overcomes XPH, and the faulty clamp let
go within 100 ns at tt, ss_cold, ss_hot and ff_cold. What the fault really
breaks is the PMOS array's timeout, since T2 stays below 2 % of the rail to
the end of every hold. Row ``loop_t2_off`` now holds T2 above 90 % of the
rail at the end of each held source. The ripple span starts at T1's timeout
where the latch does not release, and a ripple that has no span is left
unprinted, so that its own row fails for want of a value while T2's figures
are still judged.

4.26 Ring measure read low
--------------------------

Over 12 ns the swing ratio of T1 read the loop 3 to 5 points low, because
T1 carries a real pole of 0.4 to 0.9 ns that decays during the first swing
and inflates it, and it read 0 wherever fewer than two swings fell in the
window. The measure now fits, over the whole span from the first turn to
the end of the source's top, a spline trend with knots 15 ns apart plus one
damped ring and one real pole, and gives exp(-pi sigma/omega_d), above 100 %
for a ring that grows. It reads 0 only where a fit with two real poles and
no ring explains T1 as well, judged by the largest error, since an rms over
90 ns hides a ring that dies within a few nanoseconds. Polynomial trends
moved the figure with the span length by up to 7 points, and a solver
started on millivolt responses stopped at its starting point until the
residual was scaled. On the driver before the snubber change the corrected
figure was 21.55 % at ss_cold, against 18.0 % from the old measure, which
agrees with loop_pm through the second-order relation. The powered copy of
the stability bench holds its pulse 15 ns, because T1 falls to VSS 22 to
30 ns after the edge and opens the loop. A relaxation oscillation of the kind
in 4.18 is neither a ring nor real poles, so the measure raises an error on
it, which voids the row instead of failing it with a figure. That case stays
in the tests as a listed miss.

4.27 Latch without a defined state at low rails
-----------------------------------------------

The latch's keeper was two inverters of one strength each way, 1 um at
L = 0.18 um from LB to Q and 0.42 um at L = 1 um back. On a supply ramped
from 0 to 1.98 V in 3 us through 1 ohm, RC lags the rail by the ramp's rate
times tau, and below a rail of about 0.8 V both detectors sit in weak
inversion: neither pulls S0 to the rail nor RS to VSS, and the keeper falls
whichever way the corner tips it. Read on the extracted leaves at fs, 70 C,
high passives (``signoff sim signoff/laiclamp.toml ramp --corner
fs_hot_high --at ramp_time=3e-6 --samples 0``, with LB, S0, RS, Q, T1 and T2
saved), at 0.91 us on a 0.60 V rail S0 was at 0.15 V and RS at 0.53 V, and
LB had fallen to 0.25 V with Q at 0.55 V. By 1.07 us LB and T2 were at VSS,
XPH had lifted T1 to 0.49 V, and the clamp drew 11.7 mA until invu reset
the latch on a 0.78 V rail. At ff, 70 C LB had fallen to 0.25 V of 0.60 V
when invu reset it, 3.6 uA on the leaves and 1.24 mA on the whole clamp in
the run of the laiclamp design review, finding 23. The keeper is now skewed
to reset: the inverter from LB to Q has its 1 um device on the NMOS side and
its 0.42 um, L = 1 um device on the PMOS side, and the inverter back the
other way round, so each pulls to the reset state with about 13 times the
W/L of the side that would set. In the same runs, made before the timer
change of note 4.28, LB is at 0.48 V and Q at 0.23 V at 0.91 us at fs, 70 C
(0.42 V and 0.20 V at ff, 70 C), the latch never sets, and the peak current
is 3.27 uA and 3.31 uA. The set device
still pulls LB to 0.06 to 0.09 V against the keeper with S0 at a 1.8 V rail
(schematic, DC, five processes at 27 C), and T2 falls under the VF-TLP
0.01 ns later than before. On a 0.4 V rail the set cannot overturn the
keeper at all but at sf, which costs nothing under a stress, since inv1
drives T1 apart from the latch. The margin is thinnest at fs, 0 C, high
passives (clean-clone run of ``.ci/run``, ramp bench of ``ramp_3us``, with
the same nodes saved): there S0 is still at 0.15 V on a 0.66 V rail at
1.0 us, LB sits between 0.42 and 0.56 of the rail from 0.3 us until invu
resets the latch at 1.25 us, and T2 stays above 0.80 of the rail, so the
PMOS array stays off. The row's worst figure, 6.16 uA, is the switching
current of that reset; over 20 mismatch samples there it reads 5.6 to
7.3 uA, and ramps of 1 to 5 us there read 23 uA at most (``signoff sim``,
extracted leaves). Row ``ramp_3us`` holds the current on that
ramp at every corner at 0, 27 and 70 C, and on the whole extracted clamp,
and ``ramp_3us_mismatch`` over 20 samples at fs_hot_high. The keeper's long
devices widened the driver by 0.82 um.

4.28 Timer window at hot crossings after the latch
--------------------------------------------------

The first run of ``make crossings`` on the latch driver read tau at
300.3 ns at sf_hot_high, 300.4 ns at fs_hot_high and 302.7 ns at
ff_hot_high, past the window's 300 ns top, where the run of note 4.11 had
read 298.7 ns at most. The gates of invs and invu on RC add to the timer's
load, which also put ss_hot at 298.0 ns in the sign-off. Row ``timer_tau``
runs at the four locked corners only, so the sign-off passed. The MIM units
are now 15.1 um a side in place of 15.32 um, 2.8 % less C (1.87 pF at tt).
The timer bench on the extracted leaves then reads 294.8 ns at ff_hot_high,
292.5 ns at sf_hot_high and fs_hot_high, 290.3 ns at ss_hot and 166.0 ns at
ss_cold_low, the lowest. The on-time at sf_cold_low falls from 142.3 to
138.6 ns, and to 136.7 ns at worst over 20 mismatch samples. The timer cell
is 0.44 um narrower.

4.29 Trip bench read the latch's reset
--------------------------------------

The trip bench sweeps RC up from VSS on the driver alone and reads inv1's
trip where T1 crosses half the rail. Since the latch, RC at VSS sets it at
the start of the sweep, and each point of the sweep starts from the last,
so XPH held T1 at the rail until invu reset the latch: the first rerun of
``make trip`` on the latch driver read k at 2.98 V as 0.698 at fs_cold_low
and 0.651 at sf_cold_low, against 0.594 and 0.549 for inv1 alone, while at
tt, where the sweep let the latch go early, it read inv1's 0.584. The bench
now holds T2 at each rail with a source, as the model's own trip deck does,
so XPH stays off and the sweep reads inv1 alone. The rerun gives the same k
at every corner and crossing as the run on the driver before the latch.

4.30 Hold disarmed at the timeout
---------------------------------

The first hold disarmed as soon as the rail stood below V_off and the latch
had let T2 go. At the latch's reset the rail jumps only to the level where
inv1 takes over, 2.0 to 2.7 V under 29 V and 1.0 to 1.5 V under weaker
sources, and then climbs at the timer's rate, up to 0.5 us to V_off at
hot corners. The hold bench (29 V held 1 us, ``signoff sim
signoff/laiclamp.toml hold --schematic``, six corners) read the rail at
5.7 to 9.2 V at the end of the stress. A disarm detector that tested RC
against the rail could not help, since a PMOS on RC conducts only
0.48 to 0.81 V below the rail (1 uA, W = 2 um, five processes), and it
tripped at 0.57 of a 2.1 V rail, before invu. The sink on F now runs only
while T1 shows the clamp idle (IDLE), so the hold cannot disarm while the
clamp regulates, whatever the rail.

4.31 Hold lost while the rail climbed from a weak stress
---------------------------------------------------------

With a fixed sink on F and a keeper whose trip followed the rail, F armed
at the on-time's rail, 1.0 V under a 5 V source, fell below the keeper's
trip as the rail climbed after the timeout, and the 5 V and 8 V sources
carried the rail to 4.2 to 8.7 V (ripple bench held 1 us, schematic, run
outside signoff without the kit's start-up file). The keeper's inverter
is now N-strong, so FB trips near 0.4 V whatever the rail, and it has no
pull-up on F, so the disarmed state needs no skew to hold at low rails.
At ff, 0 C a 5 V source leaves the rail at 1.0 V in the on-time, and there
XNKB at L = 0.18 um held F at 0.2 V against XPAR; it is now 0.42 um at
L = 1 um. The idle detector, first a 1 um NMOS against a 0.42 um PMOS at
L = 1 um, read T1 at 0.8 V as idle on a 2.5 V rail; it is now 4 um against
L = 4 um. Every source level of the ripple bench now holds the rail at
3.31 V or below on the schematic (same runs).

4.32 V_off near its floor over mismatch
---------------------------------------

With XPM as wide as the stack's diodes, V_off fell to 2.136 V over 20
mismatch samples at fs_hot_high (hold's configuration, extracted hold),
36 mV above the 2.1 V floor that a rail held at 1.98 V needs. XPM is now
5 um, which moves V_off up by about 0.1 V at the cost of its gap to V_hold:
2.25 V at worst and a gap of at least 149 mV over the same samples
(schematic).

4.33 Loop gain with the hold at the wrong operating point
---------------------------------------------------------

With RC left to the timer and the hold, the operating point has two
solutions, the hold armed and regulating, and the hold disarmed with the
rail at the source's level. The timed-out points of the loop-gain deck need
gmin stepping, which drops every nodeset and finds the disarmed solution,
and with the kit's start-up file (``ngbehavior=hsa``) the held points alone
still fell to it at ss_cold and fs_hot_high. ngspice also keeps only the
last ``.nodeset`` line of a subcircuit. The held points now run as a deck
of their own, with the hold's arming gate brought out of the clamp and held
at VSS, which leaves one solution; on the whole extracted clamp the command
bench moves that gate to a port of its own.

4.34 Tester's source loaded the supply after the stress
--------------------------------------------------------

The release bench first left the 29 V tester's 50 ohm on the rail at 0 V
after the pulse, which loads a 1.98 V supply behind 1 ohm by 40 mA and
read the rail 39 mV below the supply at every corner. The tester is now
switched in only around its pulse, and the rail reads 0.2 mV from the
supply, the drop of the rail load.

4.35 Sense current spike at the turn of the hold's sweep
---------------------------------------------------------

The hold's one-block bench read 2.4 uA of supply current on the disarmed
rising half of its sweep at ss_cold, at the sample where the sweep turns.
It was trapezoidal ringing in the sense current, and the bench now uses
Gear integration, as the leak bench does; the figure reads 1.3 to 4.4 nA.

4.36 On-time lengthened by the armed hold
-----------------------------------------

With the hold in the clamp the on-time at sf, 0 C, low passives rose from
138.6 to 149.5 ns on the extracted leaves (``make test``), and from 132.7 to
141.4 ns on the schematic (``signoff sim signoff/laiclamp.toml ontime
--corner sf_cold_low --schematic``, with and without the hold). With RC
saved in the same schematic runs, RC runs about 47 mV lower with the hold
from 100 ns on, while the latch is set and the hold armed, so it reaches
invu's trip about 9 ns later. The stack's own current at the 2.0 V rail,
about 19 nA in the model's fit, accounts for only 2 mV of it, and the rest
was not traced to a device. The longer on-time only adds margin to the
on-time rows, and the glitch, the ramps and the held 2.98 V do not arm the
hold.

4.37 Release row that never arms the hold
-----------------------------------------

Read with the rail and the clamp current saved, the release bench's 1 us,
29 V stress on a rail held at 1.98 V through 1 ohm lifts the rail only to
2.51 V, below the trigger's VDD/k and below V_hold. The clamp draws 90 uA
on the edge and less than 1 uA after 1 us, the latch does not set, and the
hold does not arm (extracted leaves, fs_hot_high, ``make test``). With
100 nH in the supply and a 0.2 ns edge the rail peaks at 3.8 to 4.0 V, T2
falls to VSS for about a nanosecond, and F reaches 0.3 V at most before the
latch resets, so the hold stays disarmed there too (schematic, tt, ss_cold
and fs_hot_high, run outside signoff without the kit's start-up file). The
rows ``hold_release_idelta`` and ``_vdelta`` therefore show that the
stress leaves nothing behind on a powered rail, not the disarm of an armed
hold; that path is shown by the hold's own V_off rows, where the armed hold
lets go on a falling rail with T1 at VSS.

5. Waveforms
============

The waveforms below were read on the present design from the data that the
sign-off run of ``make test`` saved, at tt except for the ramp. The on-time
reading is from the extracted leaves (``signoff/laiclamp.toml``) and the
others are from the whole extracted clamp (``signoff/laiclamp_top.toml``).
The stress benches save the rail, the clamp current, RC, T1 and T2, the
on-time bench the rail and T1, the glitch bench the supply, the rail, the
clamp current and T2, and the ramp bench the supply and the clamp current.
The run is the clean-clone run of ``.ci/run`` on the keeper of section 4.27
and the timer of section 4.28.

TLP (tlp bench, extracted clamp)
   The rail passes 1 V at 1.96 ns, and T1 follows it within 0.3 V from
   2.6 ns, so the NMOS array takes the current as the source rises. T2 is
   lifted to 1.21 V at 2.55 ns by the PMOS array's gate coupling, and the
   latch then pulls it below 0.1 V by 2.9 ns, so both arrays conduct from
   the third nanosecond. The rail rises with the source and holds 2.00 V
   with 0.54 A in the clamp from 50 ns to the end of the flat top; its
   highest value, 2.006 V, is at the end of the flat top. RC charges to
   0.78 V by then, short of invu's trip, so the latch stays set through the
   pulse. As the rail collapses, T2 is pulled to -0.09 V by coupling through
   the PMOS array, which stresses no oxide.

VF-TLP (vftlp bench, extracted clamp)
   The rail passes 1 V at 0.37 ns. T2 is lifted to 1.46 V at 0.73 ns and
   then falls below 0.3 of the rail at 0.91 ns, while T1 reaches 1.61 V
   against 1.73 V on the rail at 1.0 ns. The rail peaks at 1.82 V at
   0.86 ns and falls back to 1.53 V by the end of the flat top, with 0.30 A
   in the clamp and both arrays on.

On-time (ontime bench, extracted leaves)
   The rail settles at 2.00 V by 50 ns and holds there while T1 follows it.
   T1 is 36 mV below the rail at 150 ns and falls below 0.9 of the rail at
   230 ns, an on-time of 228.3 ns from the rail's crossing of 1 V. The bench
   saves neither T2 nor RC, so the latch's reset is not read here. The rail
   then jumps to 2.6 V, where inv1 takes the NMOS array alone, and climbs
   with RC to 3.0 V at 345 ns, where the armed hold takes over. It holds
   3.07 to 3.085 V from 400 ns to the end of the 500 ns stress, with T1 at
   2.32 V. The run of this paragraph is the sign-off of ``make test`` on the
   clamp with the hold. The other paragraphs of this section come from the
   clean-clone run before the hold was added; under the TLP and VF-TLP
   pulses the hold is armed but the rail stays below V_hold.

Glitch (glitch bench, 1.98 V, extracted clamp)
   The clamp current peaks at 0.97 mA at the end of the 10 ns rising edge,
   which is the charging current of the timer and the gate capacitance, and
   falls to 0.02 mA by the end of the 100 ns flat top, so the clamp does not
   fire. T2 stays above 99.7 % of the rail throughout, so the latch does not
   set. In the window 2 to 3 us after the falling edge the current stays
   within 0.42 nA of its steady mean, and the rail sits 0.198 mV below the
   supply, which is the 10 kohm load's drop across the 1 ohm supply
   resistance.

Ramp (ramp bench, read at ss_hot, 1.98 V, extracted clamp)
   The clamp current during the 10 us ramp is the charging current of the
   timer and the gate capacitance, about 0.75 uA, with one bump to 0.94 uA
   near 3.0 us, where the rail is near 0.59 V. It falls to the 4 nA leakage
   within about 2 us of the end of the ramp. The run saves no driver node, so
   the bump is read from the current alone, and it is far from a false
   trigger.

6. Recorded runs outside the sign-off
=====================================

``make powered-rail`` runs the VF-TLP pulse on a rail held at 1.62 V and at
1.98 V behind 1 ohm and 100 nH, and the 1 V glitch from 1.62 V, at the four
corners (``signoff/laiclamp.toml``, extracted leaves). The following table
gives the run of its two commands on the present design, holding block
included.

.. list-table::
   :header-rows: 1

   * - Corner
     - VF-TLP peak from 1.62 V (V)
     - VF-TLP peak from 1.98 V (V)
     - Glitch from 1.62 V, ipeak (mA)
     - Glitch from 1.62 V, idelta (nA)
   * - tt
     - 3.333
     - 3.707
     - 0.94
     - 0.61
   * - ss_cold
     - 3.423
     - 3.804
     - 0.45
     - 2.44
   * - ss_hot
     - 3.361
     - 3.739
     - 1.13
     - 2.88
   * - ff_cold
     - 3.270
     - 3.645
     - 0.98
     - 0.08

On a powered rail inv1 cannot switch until the rail reaches the supply over
its trip fraction, so the peak is set by the turn-on and not by the loop,
which now settles within a cycle. From 1.98 V the peak passes 3.6 V at every
corner, by 45 to 204 mV. The first cut's run gave 3.53 to 3.68 V there, and
the first T1 snubber, which slowed T1's first rise, cost 0.08 to 0.09 V; the
run before the snubber of section 4.24 gave 3.60 to 3.77 V, so the larger
snubber costs a further 0.03 V. The hold and the redrawn driver add up to
another 0.01 V. From 1.62 V the peak stays at or below 3.43 V. No row of the specification covers
a powered rail, so no row is missed, but from 1.98 V the peak is above the
3.6 V of the unpowered VF-TLP row at all four corners, and the laiclamp
datasheet states this limit (section 8). The glitch from 1.62 V does not fire the clamp at any of
the four corners.

7. Corners and crossings
========================

Each short bench of the clamp ran once at the crossings that the
specification's ranges allow, outside CI, with ``make crossings``
(``signoff/sweep/laiclamp_sweep.toml``, extracted leaves joined as in the
schematic of the top level). The crossings run at 1.62 V but for tt at 1.8 V
and ff, 0 C, high passives and fs, 70 C, high passives (a sign-off corner of
the project) at 1.98 V. The rows with a supply of their own set it, and the
stress benches start unpowered. The following table gives the figures of
that run on the present design, with the holding block and the drawing of
the driver of section 8, worst of the bench where a bench prints more than one (hot leakage at
1.98 V and 70 C, ramp and glitch at 1.98 V).

.. list-table::
   :header-rows: 1

   * - Row
     - Unit
     - ff_hot_low
     - sf_cold_high
     - sf_cold_low
     - sf_hot_high
     - sf_hot_low
     - fs_cold_high
     - fs_cold_low
     - fs_hot_high
     - fs_hot_low
     - tt_high
     - tt_low
     - ss_cold_low
     - ss_hot_low
     - ff_cold_high
     - ff_hot_high
   * - timer_tau
     - ns
     - 175.3
     - 283
     - 167.8
     - 293.1
     - 173.8
     - 283.2
     - 167.9
     - 293.3
     - 174
     - 286.6
     - 170
     - 166.6
     - 172.6
     - 285.3
     - 295.4
   * - leak_hot (temp=70.0 vdd=1.98)
     - nA
     - 368.4
     - 8.295
     - 8.295
     - 8.295
     - 8.295
     - 129.1
     - 129.1
     - 129.1
     - 129.1
     - 25.8
     - 25.8
     - 4.175
     - 4.175
     - 368.4
     - 368.4
   * - ramp_ipeak (vdd=1.98)
     - uA
     - 1.017
     - 0.9808
     - 0.8878
     - 0.9553
     - 0.8369
     - 0.9636
     - 0.8414
     - 0.9199
     - 0.8245
     - 1.008
     - 0.8918
     - 0.9359
     - 0.8333
     - 1.001
     - 1.121
   * - glitch_idelta (vdd=1.98)
     - nA
     - 0.09679
     - 2.541
     - 0.08265
     - 2.99
     - 0.09679
     - 2.534
     - 0.09448
     - 2.988
     - 0.07672
     - 2.687
     - 0.09183
     - 0.09193
     - 0.09941
     - 2.628
     - 3.124
   * - glitch_vdelta (vdd=1.98)
     - mV
     - 0.1983
     - 0.198
     - 0.198
     - 0.198
     - 0.198
     - 0.198
     - 0.198
     - 0.1981
     - 0.1981
     - 0.198
     - 0.198
     - 0.198
     - 0.198
     - 0.198
     - 0.1983
   * - glitch_ipeak (vdd=1.98)
     - mA
     - 1.614
     - 0.4229
     - 0.3681
     - 1.165
     - 1.042
     - 1.387
     - 1.235
     - 1.858
     - 1.713
     - 1.182
     - 1.041
     - 0.4331
     - 1.105
     - 1.353
     - 1.763
   * - tlp_vmax
     - V
     - 1.942
     - 1.987
     - 2.003
     - 2.037
     - 2.047
     - 1.984
     - 1.988
     - 2.034
     - 2.036
     - 2.006
     - 2.013
     - 2.083
     - 2.133
     - 1.831
     - 1.938
   * - vftlp_vmax
     - V
     - 1.741
     - 1.835
     - 1.868
     - 1.83
     - 1.857
     - 1.803
     - 1.825
     - 1.812
     - 1.832
     - 1.816
     - 1.841
     - 1.93
     - 1.928
     - 1.668
     - 1.719
   * - func_ontime
     - ns
     - 187
     - 246.9
     - 149.5
     - 283.3
     - 170.1
     - 298.1
     - 180.1
     - 341.7
     - 204.6
     - 289.8
     - 173.7
     - 162.8
     - 187.6
     - 267.1
     - 311.9
   * - loop_os_low (vdd=1.98)
     - %
     - 7.262
     - 14.59
     - 10
     - 12.73
     - 8.408
     - 13.36
     - 9.603
     - 9.471
     - 7.65
     - 13.33
     - 9.315
     - 9.971
     - 8.082
     - 13.32
     - 10.05
   * - loop_os_high (vdd=1.98)
     - %
     - 0.8722
     - 12.17
     - 7.348
     - 4.66
     - 3.894
     - 9.044
     - 5.941
     - 0
     - 0.02251
     - 8.941
     - 5.529
     - 7.252
     - 0.08441
     - 9.212
     - 1.66e-11
   * - loop_os_powered (vdd=1.98)
     - %
     - 7.396
     - 15.14
     - 10.3
     - 14.52
     - 7.919
     - 15.22
     - 9.779
     - 14.58
     - 7.273
     - 14.89
     - 9.427
     - 8.946
     - 7.251
     - 14.13
     - 13.55
   * - loop_overshoot (vdd=1.98)
     - %
     - 7.396
     - 15.14
     - 10.3
     - 14.52
     - 8.408
     - 15.22
     - 9.779
     - 14.58
     - 7.65
     - 14.89
     - 9.427
     - 9.971
     - 8.082
     - 14.13
     - 13.55
   * - trip_k_1v8
     - 
     - 0.5387
     - 0.4552
     - 0.4552
     - 0.4961
     - 0.4961
     - 0.5211
     - 0.5211
     - 0.5626
     - 0.5626
     - 0.5039
     - 0.5039
     - 0.4831
     - 0.523
     - 0.4893
     - 0.5387
   * - trip_k_2v98
     - 
     - 0.614
     - 0.5495
     - 0.5495
     - 0.5808
     - 0.5808
     - 0.5939
     - 0.5939
     - 0.6249
     - 0.6249
     - 0.5841
     - 0.5841
     - 0.5669
     - 0.5966
     - 0.5689
     - 0.614
   * - trip_k_vdd
     - 
     - 0.5301
     - 0.4453
     - 0.4453
     - 0.4859
     - 0.4859
     - 0.5159
     - 0.5159
     - 0.5702
     - 0.5581
     - 0.5039
     - 0.5039
     - 0.4778
     - 0.5168
     - 0.5004
     - 0.5301

Every row of the specification and of the project that the run holds is
met at every crossing. The run prints ``leak_typ`` and ``leak_typ_stretch``
as missed at seven and nine crossings, because it forces these rows of the
typical corner at 27 C onto the crossings at 70 C. They are met in the
sign-off. The timer's tau lies between 166.6 ns and 295.4 ns
(ff_hot_high), 4.6 ns below the top of its window and 0.6 ns above the
run before the hold (section 4.28). The loop ring is highest at fs,
0 C, high passives, 15.2 %. The TLP peak is
highest at ss_hot_low (2.13 V) and the VF-TLP peak at ss_cold_low (1.93 V).
The 3 us ramp of row ``ramp_3us``, which the run also takes at 0, 27 and
70 C at each crossing, draws 5.70 uA at most (fs_cold_high at 0 C). The
shortest on-time, 149.5 ns at sf_cold_low, is kept as a corner of the
sign-off, and the highest glitch current, 1.86 mA at fs_hot_high, too, each
with a row over 20 mismatch samples. The run forces the supply to 1.98 V on
the ramp bench, so it reads ``hold_static`` at 1.98 V and not at its 2.98 V;
that row runs in the sign-off. ``make
crossings`` exits non-zero for the two ``leak_typ`` rows alone.

``make trip`` runs the trip bench at the sign-off corners and every crossing.
The following table gives the figures of its run on the present design,
with the bench's fix of section 4.29, at
each process and temperature. The passives do not move them, and the column
at the corner's supply differs between fs_hot_low and fs_hot_high only
because fs_hot_high runs at 1.98 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - k at 1.8 V
     - k at 2.98 V
     - k at the corner's supply
   * - tt
     - 0.504
     - 0.584
     - 0.504
   * - ss_cold
     - 0.483
     - 0.567
     - 0.478
   * - ss_hot
     - 0.523
     - 0.597
     - 0.517
   * - ff_cold
     - 0.489
     - 0.569
     - 0.500
   * - sf_cold_low
     - 0.455
     - 0.549
     - 0.445
   * - sf_hot_low
     - 0.496
     - 0.581
     - 0.486
   * - fs_cold_low
     - 0.521
     - 0.594
     - 0.516
   * - fs_hot_low
     - 0.563
     - 0.625
     - 0.558
   * - fs_hot_high
     - 0.563
     - 0.625
     - 0.570
   * - ff_hot_low
     - 0.539
     - 0.614
     - 0.530

8. Layout
=========

``layout/laiclamp.tcl`` sources one script a leaf (the two arrays share one)
and the drawing procedures they share, and draws the leaves and the assembled
clamp in Magic from the kit's device generators; ``make layout`` runs it into
``build/layout``. The figures below are those that the script printed in the
latest run of ``make layout``, made by ``make test`` on the present design.
The arrays are rows of equal units of nf = 8 with 10 um fingers, each gate
fed from both ends by metal2 straps from one gate bus, and drain and source
columns of equal length on metal1 and metal2 that drop into metal3 and
metal4 rails over the whole row. The NMOS array sits in a p-tap ring on VSS.
The PMOS array sits in an n-tap ring on VDD inside its n-well and, in the
top cell, in a second p-tap ring on VSS, so that both rings lie between the
arrays.

The following table gives the leaves' outlines.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size (um)
     - Area (um2)
   * - laiclamp_timer
     - 36.72 x 38.00
     - 1395
   * - laiclamp_driver
     - 63.33 x 25.49
     - 1614
   * - laiclamp_hold
     - 62.64 x 13.19
     - 826
   * - laiclamp_nclamp
     - 39.08 x 14.95
     - 584
   * - laiclamp_pclamp
     - 48.23 x 15.10
     - 728
   * - laiclamp
     - 153.32 x 38.95
     - 5972

The timer sits at the left, the driver beside it along the top with the
hold under it, and the arrays at the right, the PMOS array below the NMOS
array, so that T1 and T2 run some 5 um on 2 um metal3 and metal2 from the
driver's right edge to the arrays' gate ports. The hold's T2 joins the T2
column, and its T1 climbs to the T1 stub on metal4. VDD and VSS are 3.2 um
metal5 stripes along the top and the bottom of the cell, with five comb
fingers of each net over the arrays, which land on their metal4 rails
through 18 via4 arrays of eight cuts. The cell is 5972 um2, within the
6000 um2 of the architecture's budget, holding block included. The timer's
four MIM units lie over its resistor meander, which runs on metal1 and
metal2 only. The T1 snubber's two MIM units lie side by side over the
driver's two rows and its channel, whose tracks run on metal1 under metal2
links and outputs, since the MIM's bottom plate is metal3 and no via2 may
lie under it; this adds about 24 fF to T1 and 0.05 ns to T2's fall in the
driver's own bench at ss_cold. The hold is one row of single-finger devices
between a VDD strap under the VSS stripe and a VSS strap against the
driver's, with its nets on metal3 tracks over the devices. Magic's
extraction of the hold reports one device missing a terminal, which it
connects to VSS: XCF, the MOS capacitor on F, whose source and drain are
both VSS. LVS matches and F keeps the gate capacitance, but the extracted
device carries a source junction of 5.3 um2 where the schematic has
0.58 um2, all of it on VSS (extraction log of ``signoff/laiclamp_hold.toml``,
read with Magic's feedback). The cause in the drawing was not traced.

The script computes the rail metal resistance from the drawn widths and
lengths with the typical sheet and via resistances of the kit's Magic
extraction rules: each array's stress current is shared equally by the comb
fingers that land on its rail, and the drop at the farthest landing, through
the finger's metal5, its via4 and the rail, is divided by the whole current.
The stripes are taken as the pins and fed along their length. The result is
0.023 ohm on VDD and 0.043 ohm on VSS, against 0.1 ohm each in the
architecture's budget, and is written to ``src/laiclamp_rail.spice``, which
every bench includes through ``laiclamp_metal``. The narrowest rail is the
NMOS array's metal3 and metal4 band, 14.35 um of metal in all, which gives
27.6 um of rail width per ampere of the 0.52 A stress current. A stripe fed
from one end only would add about 1 ohm, so the stripes must be strapped to
the chip's grid along their length.

Each leaf has a configuration of kind analog with one row on the block
alone, and ``signoff/laiclamp_top.toml`` runs every row that the
specification requires extracted, with ``glitch_ipeak`` and
``loop_overshoot``, on the whole extracted clamp. The following table gives
the leaf rows of the sign-off run of ``make test`` on the present design over
the four corners. Every one is met.

.. list-table::
   :header-rows: 1

   * - Cell
     - Row
     - Least
     - Greatest
   * - laiclamp_timer
     - tau of the timer alone (ns)
     - 161.6 (ff_cold)
     - 281.4 (ss_hot)
   * - laiclamp_driver
     - T1 rise under VF-TLP into the arrays (ns)
     - 0.52 (ff_cold)
     - 0.56 (ss_cold)
   * - laiclamp_driver
     - T2 fall under VF-TLP into the arrays (ns)
     - 0.50 (ff_cold)
     - 0.57 (ss_cold)
   * - laiclamp_nclamp
     - drain current at 3.0 V, gate on (A)
     - 0.634 (ss_hot)
     - 0.712 (ff_cold)
   * - laiclamp_pclamp
     - source current at 3.0 V, gate on (A)
     - 0.314 (ss_hot)
     - 0.385 (ff_cold)

``doc/plots/layout.png`` shows the clamp.

9. Behavioural model
====================

``laiclamp/model.py`` holds the clamp as a handful of equations, one
function a quantity with its equation beside it. ``laiclamp/fit.py`` takes
every parameter from block simulations that the command bench ``model`` runs
at the corner it is given (``laiclamp/blocks.py``, decks in ``bench/model/``),
through signoff's header and the extracted leaves. No parameter is typed in
from another run, and nothing is shared between corners. The bench writes
the fitted parameters to ``params.json`` and prints each of them in its log.
The following table gives the equations and where each parameter comes from.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Quantity
     - Equation
     - Parameters and block run
   * - Leakage
     - sum of the blocks' I0 exp((V - 1.8 V)/Vl) exp((T - 27 C)/Tl)
     - each block at 1.62, 1.8 and 1.98 V and 0, 27 and 70 C, off (``leak.sp``)
   * - Each array
     - alpha-power law, Idsat = beta Vov^alpha / (1 + theta Vov),
       Vdsat = kv Vov^(alpha/2), Vov smoothed below Vt, Vt lowered by
       eta Vds
     - gate 0.6 to 3.6 V and drain 0.05 to 3.6 V on a 0.2 V by 0.05 V grid
       (``nclamp_iv.sp``, ``pclamp_iv.sp``)
   * - inv1 pull-up
     - the same law at Vsg = V - RC, Vsd = V - T1
     - driver supply current with T1 held low (``trip.sp``)
   * - Rail metal
     - V = Vc + Rm I
     - ``src/laiclamp_rail.spice``, written by the layout script
   * - Timer
     - tau = R (C + Cg), RC steps by Cc/(C + Cg) of a rail step
     - R from DC, C at 100 MHz (``timer.sp``), Cg and Cc at 10 MHz
       (``driver_ac.sp``)
   * - Trip
     - T1/V from inv1's transfer curves at 1.8 V and 2.98 V, moved along
       RC/V to k(V), which is straight between the two trip fractions
     - DC sweeps of RC (``trip.sp``)
   * - T1 and T2
     - T1 follows its target with t1; T2 takes c2 of the rail's slope and
       falls toward V - T1 with t2
     - driver with both arrays under a 10 ns rail edge to 2.4 V
       (``turn_on.sp``)
   * - Clamp current
     - conduction above its standby value, plus (V - RC)/R, plus the
       blocks' standby capacitance Cr times the rail's slope
     - Cr at 10 MHz (``arrays_ac.sp``, ``driver_ac.sp``)
   * - On-time
     - tau ln((1 - d - Cc/(C + Cg)) / (1 - d - x(V))) + t1, x(V) where T1
       leaves 0.9 of the rail V under a sustained 29 V, 50 ohm stress, d =
       R Ih / V the armed hold's drop across the timer resistor
     - the above
   * - Holding mode
     - armed once T2 falls on a rail past the set path's; pulls Ih = Is
       ln^m(1 + exp((V - Vh)/Vs)) (1 + lambda (RC - V/2)) (2 - x) x, x =
       RC/Vdsat, out of RC, which holds the rail near V_hold, where Ih =
       (1 - k) V / R
     - the leaf armed (T2 at VSS, T1 at the rail), the rail swept from 0 to
       4 V with RC at half of it, and RC swept from 0 to 3 V on a 3 V rail
       (``hold_pull.sp``)
   * - Stress, ramp and glitch
     - one rail transient, source through its resistance into the rail
       with 100 pF + 0.5 ohm and 10 kohm, integrated with LSODA
     - the above

The model bench then runs ``bench/tlp.sp`` on the same leaves, with the top
level and the rail metal from ``src/``, and prints model.tlp_error, the
difference of the predicted peak from the transistors' in percent, and
model.t_on. ``bench/model/turn_off.sp`` is run and read too, as a check of
the trip fraction against a moving RC, and no parameter is taken from it.

The following table gives the model against the transistors at each corner,
from ``make test`` (``signoff/laiclamp.toml``, bench ``model`` beside the
benches ``tlp``, ``ontime`` and ``timer`` on the same extracted leaves).

.. list-table::
   :header-rows: 1

   * - Corner
     - TLP peak, model (V)
     - TLP peak, transistors (V)
     - model.tlp_error (%)
     - model.t_on (ns)
     - ontime.t_on (ns)
     - model tau (ns)
     - timer.tau (ns)
   * - tt
     - 2.011
     - 2.006
     - 0.25
     - 199.4
     - 214.1
     - 235.1
     - 224.3
   * - ss_cold
     - 2.088
     - 2.074
     - 0.65
     - 227.5
     - 251.5
     - 291.8
     - 280.3
   * - ss_hot
     - 2.135
     - 2.128
     - 0.35
     - 286.5
     - 291.5
     - 302.2
     - 290.3
   * - ff_cold
     - 1.809
     - 1.844
     - 1.92
     - 139.5
     - 150.4
     - 178.4
     - 168.8
   * - sf_cold_low
     - 2.011
     - 2.015
     - 0.20
     - 123.6
     - 138.6
     - 176.7
     - not run
   * - fs_hot_high
     - 2.039
     - 2.034
     - 0.28
     - 324.4
     - 319.4
     - 304.9
     - not run

The model's TLP peak lies within 1.9 % of the transistors' at every corner.
Its on-time reads 2 to 11 % short of the transistors' and 1.6 % long at
fs_hot_high, with 23.6 ns of margin to the 100 ns row at sf_cold_low, for the
reasons of section 4.23. Its tau counts inv1's gate as measured with RC at
VSS, where inv1's PMOS is on, and reads 4 to 6 % above the timer bench's.
The bench took 46 to 97 s a corner on one thread in that run, with the
sign-off's other runs beside it.

The planted fault ``short_timer_resistor`` takes the model's on-time to
18.2 to 45.5 ns (``make test``, signoff's fault check), and fails
``model_ontime`` at every corner.

The model bench also runs ``bench/hold.sp`` (29 V behind 50 ohm, 10 ns
rise, held 1 us, from an unpowered rail) on the same leaves, reads its
highest rail with the ``hold`` measure, and prints model.hold_error, which
the project's row ``model_hold`` holds to 10 %. The figures below come from
the extracted leaves in the sign-off run of ``make test``, the hold drawn.
V_hold is the static balance of the table's equation.

::

   ===========  =================  ===============  =====================  =========
   corner       V_hold, model (V)  peak, model (V)  peak, transistors (V)  error (%)
   ===========  =================  ===============  =====================  =========
   tt           3.041              3.068            3.085                  0.56
   ss_cold      3.169              3.199            3.211                  0.36
   ss_hot       2.871              2.900            2.933                  1.13
   ff_cold      3.147              3.166            3.184                  0.56
   sf_cold_low  3.270              3.296            3.311                  0.46
   fs_hot_high  2.733              2.760            2.861                  3.52
   ===========  =================  ===============  =====================  =========

The model reads 0.36 to 3.52 % low. At fs_hot_high the transistors' rail
overshoots as the latch resets, by about 45 mV on the schematic leaves, and
settles near 2.80 V. The model's latch leaves T2 part way once RC falls back
below invu's trip, so XPH still lifts T1, and the model settles about 42 mV
lower with no overshoot (schematic leaves, ``signoff sim
signoff/laiclamp.toml model --schematic``). A keeper that completes the reset
in the model took its peak there 5 % high, so it is not used. At tt the armed
hold's 19 nA at the 2.0 V rail of the TLP moved the model's on-time from
192.6 to 192.9 ns on the schematic leaves and left its TLP peak as it was.

9.1 Records
-----------

``make model-records`` fits the model at the four locked corners and the
project's two, runs the transistor benches that it is compared with, prints
the tables below and writes ``doc/plots/iv.png``,
``doc/plots/leakage_temperature.png`` and ``doc/plots/ramp_time.png``. The
figures are those of its run on the design with the keeper skewed to reset
(note 4.27), before the holding block was added; it was not rerun with the
hold, which a ramp or a glitch does not arm. Its transistor runs
are all on the extracted leaves joined as in the schematic of the top level:
``tlp_iv`` (TLP pulses of 5 to 55 V, rail and clamp current averaged over 80
to 100 ns), ``leak`` at 1.98 V and 70 C, ``ramp`` at 10, 3.16 and 1 us and
316 ns, and ``glitch`` of 1, 1.25 and 1.5 V from 1.62 V and 1.98 V. The fast
ramps and large glitches miss their benches' rows on purpose.

The fired clamp's I-V, with T1 at the rail and T2 at VSS, reads as follows
in the model.

::

   ===========  =====  ======  =====  ======  =====
   corner       0.1 A  0.25 A  0.5 A  0.75 A  1 A
   ===========  =====  ======  =====  ======  =====
   tt           1.083  1.406   1.919  2.459   3.044
   ss_cold      1.149  1.486   1.999  2.522   3.076
   ss_hot       1.127  1.490   2.051  2.627   3.238
   ff_cold      0.987  1.245   1.711  2.262   2.906
   sf_cold_low  1.071  1.393   1.891  2.425   3.017
   fs_hot_high  1.081  1.418   1.951  2.506   3.100
   ===========  =====  ======  =====  ======  =====

Against the 36 transistor points of ``tlp_iv`` the model's rail voltage
differs by -3.8 to +3.0 %, the largest at ff_cold (-3.8 % at 0.18 A,
-3.7 % at 0.37 A, +3.0 % at 1.04 A). The clamp carries 1.03 to 1.04 A at
2.93 to 3.28 V on the transistors.

The model's leakage at 1.98 V from 0 to 70 C reads as follows.

::

   ===========  =====  =====  =====  =====  ====  ====  ====  ====
   corner       0 C    10 C   20 C   30 C   40 C  50 C  60 C  70 C
   ===========  =====  =====  =====  =====  ====  ====  ====  ====
   tt           0.253  0.503  1      1.99   3.97  7.91  15.8  31.5
   ss_cold      0.237  0.355  0.534  0.811  1.24  1.93  3.04  4.88
   ss_hot       0.237  0.355  0.534  0.811  1.24  1.93  3.04  4.88
   ff_cold      2.13   4.56   9.76   20.9   44.8  96.1  206   442
   sf_cold_low  0.23   0.385  0.649  1.1    1.87  3.2   5.52  9.6
   fs_hot_high  0.717  1.54   3.32   7.14   15.4  33.1  71.2  153
   ===========  =====  =====  =====  =====  ====  ====  ====  ====

At 70 C the model reads 17 to 22 % above the leak bench (25.7 nA at tt,
368 nA at ff_cold on the transistors). The leakage bends away from a pure
exponential between 0 and 70 C, and the law fitted through 0, 27 and 70 C
overshoots at its end. The leak bench also runs at ngspice's default gmin,
the model's leakage deck at 1e-15 S.

The peak clamp current against the power-up ramp time to 1.98 V reads as
follows in the model.

::

   ===========  ========  ========  ========  ========  =======  =======  =======  =======  =====  =======  =======  =======  ======
   corner       100 ns    178 ns    316 ns    562 ns    1 us     1.78 us  3.16 us  5.62 us  10 us  17.8 us  31.6 us  56.2 us  100 us
   ===========  ========  ========  ========  ========  =======  =======  =======  =======  =====  =======  =======  =======  ======
   tt           3.56e+05  3.56e+05  3.21e+05  3.13e+03  7.33     3.86     2.16     1.22     0.684  0.385    0.217    0.123    0.0698
   ss_cold      3.3e+05   3.3e+05   3.27e+05  2.77e+04  7.57     4.15     2.33     1.31     0.738  0.415    0.233    0.131    0.074
   ss_hot       3.24e+05  3.24e+05  3.24e+05  1.51e+05  15.8     4.39     2.36     1.32     0.745  0.421    0.239    0.136    0.0788
   ff_cold      4.22e+05  4.22e+05  1.5e+05   14.5      6.35     3.54     1.99     1.12     0.631  0.356    0.201    0.114    0.065
   sf_cold_low  3.63e+05  3.51e+05  80.8      11.4      6.34     3.57     2.01     1.13     0.635  0.358    0.201    0.113    0.0637
   fs_hot_high  3.5e+05   3.5e+05   3.5e+05   2.91e+05  2.9e+04  6.01     2.67     1.5      0.903  0.573    0.389    0.285    0.228
   ===========  ========  ========  ========  ========  =======  =======  =======  =======  =====  =======  =======  =======  ======

The transistors were run at four of those ramp times, as the following table
gives.

::

   ===========  =======  ==============  =========  =============
   corner       ramp     transistor, uA  model, uA  difference, %
   ===========  =======  ==============  =========  =============
   tt           10 us    0.889           0.684      -23.1
   tt           3.16 us  3.48            2.16       -37.9
   tt           1 us     17.8            7.33       -58.9
   tt           316 ns   3.44e+05        3.21e+05   -6.6
   ss_cold      10 us    0.99            0.738      -25.5
   ss_cold      3.16 us  3.83            2.33       -39.0
   ss_cold      1 us     24.1            7.57       -68.6
   ss_cold      316 ns   3.25e+05        3.27e+05   +0.8
   ss_hot       10 us    0.923           0.745      -19.3
   ss_hot       3.16 us  4.55            2.36       -48.0
   ss_hot       1 us     14.9            15.8       +6.0
   ss_hot       316 ns   3.19e+05        3.24e+05   +1.5
   ff_cold      10 us    0.828           0.631      -23.8
   ff_cold      3.16 us  2.91            1.99       -31.5
   ff_cold      1 us     21.7            6.35       -70.8
   ff_cold      316 ns   333             1.5e+05    +44936.0
   sf_cold_low  10 us    0.818           0.635      -22.3
   sf_cold_low  3.16 us  2.53            2.01       -20.6
   sf_cold_low  1 us     11.7            6.34       -45.7
   sf_cold_low  316 ns   72.1            81.2       +12.6
   fs_hot_high  10 us    0.928           0.903      -2.6
   fs_hot_high  3.16 us  3.04            2.67       -12.3
   fs_hot_high  1 us     48.9            2.9e+04    +59205.4
   fs_hot_high  316 ns   3.43e+05        3.5e+05    +2.0
   ===========  =======  ==============  =========  =============

On the transistors a ramp of 3.16 us or slower draws at most 4.6 uA at
every corner, and a ramp of 1 us at most 48.9 uA (fs_hot_high). With the
keeper of one strength each way (same bench on the design before notes
4.27 and 4.28), the latch fell to set at a low rail, and the 1 us ramp drew
127 mA at fs_hot_high and the 316 ns ramp 270 mA at ff_cold. A 316 ns ramp
fires the clamp at tt, ss_cold, ss_hot and fs_hot_high (0.32 to 0.34 A),
and draws 0.33 mA at ff_cold and 72 uA at sf_cold_low. The model reads 3 to
48 % below the transistors on the 10 us and 3.16 us ramps and 46 to 71 %
below on the 1 us ramp (6 % above at ss_hot); the cause of the gap has not
been run down. It also misses the
point where the clamp fires: its latch sets wherever RC is
below invs' trip on a rail above the fitted set level, with no keeper to
hold it reset, so it reads 29 mA for the 1 us ramp at fs_hot_high against
48.9 uA, and 150 mA for the 316 ns ramp at ff_cold against 0.33 mA. Near
that point the model is a bound from above, not an estimate.

The peak clamp current during a 100 ns glitch, against its size and the
supply it starts from, was run on the transistors and the model as follows.

::

   ===========  =======  =======  ==============  =========  =============
   corner       from, V  step, V  transistor, mA  model, mA  difference, %
   ===========  =======  =======  ==============  =========  =============
   tt           1.62     1        0.94            0.909      -3.3
   tt           1.62     1.25     3.64            11.1       +206.5
   tt           1.62     1.5      168             199        +18.3
   tt           1.98     1        1.13            1.02       -10.3
   tt           1.98     1.25     2.93            2.66       -9.2
   tt           1.98     1.5      110             144        +30.8
   ss_cold      1.62     1        0.439           0.456      +4.0
   ss_cold      1.62     1.25     1.98            2.2        +11.1
   ss_cold      1.62     1.5      123             152        +23.9
   ss_cold      1.98     1        0.488           0.517      +6.0
   ss_cold      1.98     1.25     2.16            2.31       +6.8
   ss_cold      1.98     1.5      58.8            95.3       +62.1
   ss_hot       1.62     1        1.04            1.03       -0.7
   ss_hot       1.62     1.25     27.9            51.5       +84.5
   ss_hot       1.62     1.5      209             241        +15.3
   ss_hot       1.98     1        1.29            1.14       -11.5
   ss_hot       1.98     1.25     4.44            7.19       +61.9
   ss_hot       1.98     1.5      144             179        +24.4
   ff_cold      1.62     1        0.985           0.919      -6.7
   ff_cold      1.62     1.25     2.87            2.82       -1.6
   ff_cold      1.62     1.5      130             159        +22.4
   ff_cold      1.98     1        1.21            1.06       -12.6
   ff_cold      1.98     1.25     3.1             2.98       -4.1
   ff_cold      1.98     1.5      76.7            105        +36.8
   sf_cold_low  1.62     1        0.32            0.325      +1.5
   sf_cold_low  1.62     1.25     1.66            1.95       +16.9
   sf_cold_low  1.62     1.5      51.8            84.4       +62.9
   sf_cold_low  1.98     1        0.358           0.37       +3.5
   sf_cold_low  1.98     1.25     1.86            2.08       +11.8
   sf_cold_low  1.98     1.5      13.9            36.3       +160.8
   fs_hot_high  1.62     1        1.7             1.94       +14.3
   fs_hot_high  1.62     1.25     111             140        +26.8
   fs_hot_high  1.62     1.5      292             326        +11.4
   fs_hot_high  1.98     1        1.85            2.09       +13.4
   fs_hot_high  1.98     1.25     53.4            77.7       +45.5
   fs_hot_high  1.98     1.5      233             262        +12.4
   ===========  =======  =======  ==============  =========  =============

The 1 V glitch of the specification draws at most 1.85 mA (fs_hot_high, from
1.98 V) on the transistors, and the model reads -13 to +14 % from it. A
1.25 V glitch draws more than the 5 mA of the project's glitch row from
1.62 V at ss_hot and fs_hot_high (27.9 and 111 mA) and from 1.98 V at
fs_hot_high (53.4 mA), and a 1.5 V glitch fires inv1 and the NMOS array at
every corner (13.9 to 292 mA). In none of these runs does T2 fall below
99 % of the rail, so the latch stays reset and the PMOS array off. Near
the point where the clamp fires the model reads up to three times the
transistors' current (11.1 against 3.64 mA at tt, 1.25 V from 1.62 V,
and 36.3 against 13.9 mA at sf_cold_low, 1.5 V from 1.98 V), and
elsewhere within 85 %. The model's full tables for the three
supplies are printed by ``make model-records``.
