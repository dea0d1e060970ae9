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
     - 15.32 um x 15.32 um each, 1.92 pF at tt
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
     - latch keeper
     - 1 um inverter at L = 0.18 um, feedback inverter 0.42 um at L = 1 um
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
the driver alone on fixed rails of 1.8 V, 2.98 V and the corner's supply, RC
swept, trip where T1 crosses half the rail), which ``make trip`` runs through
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
corners of the project, from a clean-clone run of ``.ci/run``
(``signoff/laiclamp.toml``, extracted leaves). The rows of tau and the loop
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
     - 230.4
     - 287.8
     - 298.0
     - 173.3
     -
     -
   * - t_on (ns)
     - 220.0
     - 258.2
     - 299.4
     - 154.5
     - 142.3
     - 328.1
   * - glitch ipeak (mA)
     - 1.14
     - 0.49
     - 1.30
     - 1.22
     - 0.36
     - 1.86
   * - loop ring (%)
     - 12.5
     - 15.5
     - 14.9
     - 10.1
     -
     -
   * - loop_pm (deg)
     - 55.0
     - 53.6
     - 54.0
     - 57.3
     - 54.0
     - 54.9

Over 20 mismatch samples in the same run, the on-time at sf_cold_low lies
between 140.6 and 144.9 ns, the glitch current at fs_hot_high between 1.84
and 1.88 mA, and the ramp current at ss_hot between 0.92 and 1.00 uA.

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
MIM's sides to 1 %. The MIM is now a 2 x 2 array of 15.32 um units. The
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
late for a 600 ns hold to leave any span, so the ripple bench holds its
sources 800 ns.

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

5. Waveforms
============

The waveforms below were read on the present design from the data that the
sign-off run of ``make test`` saved, at tt except for the ramp. The on-time
reading is from the extracted leaves (``signoff/laiclamp.toml``) and the
others are from the whole extracted clamp (``signoff/laiclamp_top.toml``).
The stress benches save the rail, the clamp current, RC, T1 and T2, the
on-time bench the rail and T1, and the glitch and ramp benches the supply,
the rail and the clamp current.

TLP (tlp bench, extracted clamp)
   The rail passes 1 V at 2.0 ns, and T1 follows it within 0.3 V from 2.5 ns,
   so the NMOS array takes the current as the source rises. T2 is lifted to
   1.1 V by the PMOS array's gate coupling while the source rises, and then
   falls slowly behind its 8.1 kohm damping resistor, to 0.8 V at 11.5 ns and
   below 0.1 V at 25 ns, so the PMOS array joins about 20 ns after the NMOS
   array. The rail peaks at 2.31 V at 10.3 ns, the end of the source's rise,
   while the NMOS array carries most of the 0.52 A, and settles at 2.00 V
   with 0.54 A in the clamp once the PMOS array has joined. RC charges to
   0.80 V by the end of the pulse. As the rail collapses, T2 is pulled to
   -1.0 V by coupling through the PMOS array for a few nanoseconds, which
   stresses no oxide.

VF-TLP (vftlp bench, extracted clamp)
   The rail passes 1 V at 0.37 ns and T1 reaches 1.38 V at 0.7 ns, against
   1.73 V on the rail. The rail peaks at 1.79 V at 1.09 ns and falls back to
   1.71 V by the end of the flat top, with 0.30 A in the clamp. T2 is lifted
   to 1.40 V at 0.7 ns and only falls to 0.73 V by the end of the 5 ns pulse,
   so the NMOS array carries the pulse nearly alone, as the plan intends.

On-time (ontime bench, extracted leaves)
   The rail settles at 2.00 V by 50 ns and holds there while T1 follows it.
   T1 starts to drop away from the rail near 140 ns and falls below 0.9 of
   the rail at 168 ns, an on-time of 165.8 ns from the rail's crossing of
   1 V. It then settles near 1.04 V, while the rail climbs smoothly at about
   6.5 mV/ns to 4.26 V at 500 ns. The regulation loop after the timeout does
   not ring. Note that a stress held this long takes the rail past 3.6 V
   after about 400 ns, outside the specification's 100 ns TLP pulse and
   outside the range in which the MOS models are valid.

Glitch (glitch bench, 1.98 V, extracted clamp)
   The clamp current peaks at 0.87 mA at the end of the 10 ns rising edge,
   which is the charging current of the timer and the gate capacitance, and
   falls to 0.02 mA by the end of the 100 ns flat top, so the clamp does not
   fire. In the window 2 to 3 us after the falling edge the current stays
   within 0.63 nA of its steady mean, and the rail sits 0.198 mV below the
   supply, which is the 10 kohm load's drop across the 1 ohm supply
   resistance.

Ramp (ramp bench, read at ss_hot, 1.98 V, extracted clamp)
   The clamp current during the 10 us ramp is the charging current of the
   timer and the gate capacitance, about 0.75 uA, with one bump to 0.83 uA
   near 3.1 us, where the rail is near 0.6 V. It falls to the 4 nA leakage
   within about 2 us of the end of the ramp. The run saves no driver node, so
   the bump is read from the current alone, and it is far from a false
   trigger.

6. Recorded runs outside the sign-off
=====================================

``make powered-rail`` runs the VF-TLP pulse on a rail held at 1.62 V and at
1.98 V behind 1 ohm and 100 nH, and the 1 V glitch from 1.62 V, at the four
corners (``signoff/laiclamp.toml``, extracted leaves). The following table
gives the run of its two commands on the present design, with the 8.1 kohm
T2 damping resistor, the T1 snubber and the timer of section 4.11. The
glitch was written to its own run folder (``--out``), because the target's
default folder for it is shared with the model's glitch runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - VF-TLP peak from 1.62 V (V)
     - VF-TLP peak from 1.98 V (V)
     - Glitch from 1.62 V, ipeak (mA)
     - Glitch from 1.62 V, idelta (nA)
   * - tt
     - 3.292
     - 3.667
     - 0.79
     - 0.61
   * - ss_cold
     - 3.386
     - 3.767
     - 0.42
     - 2.54
   * - ss_hot
     - 3.321
     - 3.698
     - 0.93
     - 3.00
   * - ff_cold
     - 3.228
     - 3.603
     - 0.78
     - 0.06

On a powered rail inv1 cannot switch until the rail reaches the supply over
its trip fraction, so the peak is set by the turn-on and not by the loop,
which now settles within a cycle. From 1.98 V the peak passes 3.6 V at every
corner, by 3 to 167 mV. The first cut's run gave 3.53 to 3.68 V there, and
the T1 snubber, which slows T1's first rise, costs 0.08 to 0.09 V. From
1.62 V the peak stays at or below 3.39 V. No row of the specification covers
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
that run on the present design, with the timer of section 4.11 and the
8.1 kohm damping resistor of section 4.12, worst of the bench where a bench
prints more than one (hot leakage at 1.98 V and 70 C, ramp and glitch at
1.98 V).

.. list-table::
   :header-rows: 1

   * - Crossing
     - tau (ns)
     - t_on (ns)
     - TLP (V)
     - VF-TLP (V)
     - hot leak (nA)
     - ramp (uA)
     - glitch (mA)
     - idelta (nA)
     - ring (%)
   * - ff_hot_low
     - 176.5
     - 135.9
     - 2.24
     - 1.72
     - 364
     - 0.97
     - 1.56
     - 0.09
     - 0.0
   * - sf_cold_high
     - 286.2
     - 184.5
     - 2.28
     - 1.78
     - 8
     - 0.78
     - 0.39
     - 2.65
     - 15.8
   * - sf_cold_low
     - 169.0
     - 108.3
     - 2.23
     - 1.80
     - 8
     - 0.68
     - 0.34
     - 0.06
     - 0.0
   * - sf_hot_high
     - 296.4
     - 212.6
     - 2.37
     - 1.79
     - 8
     - 0.79
     - 0.91
     - 3.13
     - 15.0
   * - sf_hot_low
     - 175.1
     - 124.9
     - 2.31
     - 1.80
     - 8
     - 0.68
     - 0.82
     - 0.08
     - 3.1
   * - fs_cold_high
     - 286.2
     - 219.2
     - 2.32
     - 1.79
     - 126
     - 0.85
     - 1.10
     - 2.63
     - 15.4
   * - fs_cold_low
     - 169.0
     - 128.9
     - 2.26
     - 1.79
     - 126
     - 0.76
     - 0.98
     - 0.06
     - 9.0
   * - fs_hot_high
     - 296.4
     - 249.8
     - 2.41
     - 1.85
     - 126
     - 0.85
     - 1.82
     - 3.14
     - 12.7
   * - fs_hot_low
     - 175.1
     - 147.0
     - 2.34
     - 1.84
     - 126
     - 0.74
     - 1.68
     - 0.08
     - 3.3
   * - tt_high
     - 289.7
     - 212.4
     - 2.34
     - 1.79
     - 25
     - 0.81
     - 0.92
     - 2.80
     - 15.4
   * - tt_low
     - 171.1
     - 124.9
     - 2.28
     - 1.79
     - 25
     - 0.71
     - 0.82
     - 0.07
     - 6.4
   * - ss_cold_low
     - 167.7
     - 119.1
     - 2.32
     - 1.87
     - 4
     - 0.71
     - 0.41
     - 0.06
     - 7.3
   * - ss_hot_low
     - 173.7
     - 136.2
     - 2.41
     - 1.90
     - 4
     - 0.72
     - 0.92
     - 0.08
     - 6.1
   * - ff_cold_high
     - 288.4
     - 195.6
     - 2.14
     - 1.62
     - 364
     - 0.79
     - 0.99
     - 2.74
     - 14.3
   * - ff_hot_high
     - 298.7
     - 231.1
     - 2.30
     - 1.72
     - 364
     - 1.08
     - 1.71
     - 3.26
     - 11.9

Every row of the specification and of the project is met at every crossing.
The run prints ``leak_typ`` and ``leak_typ_stretch`` as missed at seven and
nine crossings, because it forces these rows of the typical corner at 27 C
onto the crossings at 70 C. They are met in the sign-off. The timer's tau
lies between 167.7 ns (ss_cold_low) and 298.7 ns (ff_hot_high), 1.3 ns below
the top of its window (section 4.11). The loop ring is highest at sf, 0 C,
high passives, 15.8 % after the timeout at 29 V, against 17.1 % at worst at
the four sign-off corners on the whole extracted clamp. At fs, 0 C, low
passives it reads 9.0 % (section 4.12). The TLP peak is highest at
fs_hot_high (2.41 V) and the VF-TLP peak at ss_hot_low (1.90 V). The
shortest on-time, 108.3 ns at sf_cold_low, is kept as a corner of the
sign-off, and the highest glitch current, 1.82 mA at fs_hot_high, too, each
with a row over 20 mismatch samples.

``make trip`` runs the trip bench at the sign-off corners and every crossing.
The following table gives the figures of its run on the present design at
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

``layout/laiclamp.tcl`` draws the four leaves and the assembled clamp in Magic
from the kit's device generators, and ``make layout`` runs it into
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
     - 71.17 x 38.44
     - 2736
   * - laiclamp_driver
     - 59.68 x 24.09
     - 1438
   * - laiclamp_nclamp
     - 39.08 x 14.95
     - 584
   * - laiclamp_pclamp
     - 48.23 x 15.10
     - 728
   * - laiclamp
     - 185.01 x 38.95
     - 7206

The timer sits at the left, the driver beside it, and the arrays at the right,
the PMOS array below the NMOS array, so that T1 and T2 run some 5 um on 2 um
metal3 and metal2 from the driver's right edge to the arrays' gate ports. VDD
and VSS are 3.2 um metal5 stripes along the top and the bottom of the cell,
with five comb fingers of each net over the arrays, which land on their
metal4 rails through 18 via4 arrays of eight cuts. The cell is 1206 um2 over
the 6000 um2 of the architecture's budget. The T1 snubber's MIM costs 84 um2
of this, and the timer's 1.41 um resistor segments (section 4.11) the rest.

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
     - 166.2 (ff_cold)
     - 289.3 (ss_hot)
   * - laiclamp_driver
     - T1 rise under VF-TLP into the arrays (ns)
     - 0.41 (ff_cold)
     - 0.44 (ss_cold)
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
     - tau ln((1 - Cc/(C + Cg)) / (1 - x(V))) + t1, x(V) where T1 leaves
       0.9 of the rail V under a sustained 29 V, 50 ohm stress
     - the above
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
     - 2.326
     - 2.310
     - 0.70
     - 156.7
     - 165.8
     - 237.4
     - 226.9
   * - ss_cold
     - 2.396
     - 2.381
     - 0.62
     - 188.6
     - 202.6
     - 295.2
     - 284.0
   * - ss_hot
     - 2.485
     - 2.475
     - 0.42
     - 218.2
     - 231.5
     - 305.8
     - 294.1
   * - ff_cold
     - 2.101
     - 2.090
     - 0.50
     - 109.6
     - 114.9
     - 179.7
     - 170.4
   * - sf_cold_low
     - 2.239
     - 2.228
     - 0.52
     - 101.2
     - 108.3
     - 178.1
     - not run
   * - fs_hot_high
     - 2.424
     - 2.410
     - 0.54
     - 239.1
     - 249.8
     - 308.4
     - not run

The model's TLP peak lies within 0.8 % of the transistors' at every corner.
Its on-time reads 4 to 7 % short of the transistors', with 1.2 ns of margin
to the 100 ns row at sf_cold_low. Two causes were read from the bench's own
log. The model's tau counts inv1's gate as measured with RC at VSS, where
inv1's PMOS is on, which is 4 to 6 % above the timer bench's tau, and the
trip fraction read from a slow RC ramp on a 2.2 V rail (turn_off.sp) lies
0.012 to 0.022 above the model's DC trip fraction at that rail, so the
transistors release later than the model. The bench takes 27 to 37 s a
corner on one thread.

The planted fault ``short_timer_resistor`` takes the model's on-time to
14.3 to 33.1 ns (``make test``, signoff's fault check), and fails
``model_ontime`` at every corner.

9.1 Records
-----------

``make model-records`` fits the model at the four locked corners and the
project's two, runs the transistor benches that it is compared with, prints
the tables below and writes ``doc/plots/iv.png``,
``doc/plots/leakage_temperature.png`` and ``doc/plots/ramp_time.png``. The
figures are those of its run on the design as drawn now. Its transistor runs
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
differs by -3.8 to +2.6 %, the largest at ff_cold (-3.8 % at 0.18 and
0.37 A, +2.6 % at 1.04 A). The clamp carries 1 A at 2.94 to 3.28 V on
the transistors.

The model's leakage at 1.98 V from 0 to 70 C reads as follows.

::

   ===========  =====  =====  =====  =====  ====  ====  ====  ====
   corner       0 C    10 C   20 C   30 C   40 C  50 C  60 C  70 C
   ===========  =====  =====  =====  =====  ====  ====  ====  ====
   tt           0.243  0.484  0.967  1.93   3.86  7.7   15.4  30.8
   ss_cold      0.23   0.344  0.516  0.782  1.2   1.86  2.93  4.72
   ss_hot       0.23   0.344  0.516  0.782  1.2   1.86  2.93  4.72
   ff_cold      2.08   4.47   9.59   20.6   44.2  94.8  203   437
   sf_cold_low  0.22   0.371  0.626  1.06   1.82  3.12  5.41  9.44
   fs_hot_high  0.69   1.49   3.21   6.92   14.9  32.2  69.3  149
   ===========  =====  =====  =====  =====  ====  ====  ====  ====

At 70 C the model reads 17 to 22 % above the leak bench (25.1 nA at tt,
364 nA at ff_cold on the transistors). The leakage bends away from a pure
exponential between 0 and 70 C, and the law fitted through 0, 27 and 70 C
overshoots at its end. The leak bench also runs at ngspice's default gmin,
the model's leakage deck at 1e-15 S.

The peak clamp current against the power-up ramp time to 1.98 V reads as
follows in the model.

::

   ===========  ========  ========  ========  ========  ====  =======  =======  =======  =====  =======  =======  =======  ======
   corner       100 ns    178 ns    316 ns    562 ns    1 us  1.78 us  3.16 us  5.62 us  10 us  17.8 us  31.6 us  56.2 us  100 us
   ===========  ========  ========  ========  ========  ====  =======  =======  =======  =====  =======  =======  =======  ======
   tt           3.56e+05  3.55e+05  2.57e+05  54.2      7.15  3.78     2.11     1.19     0.678  0.382    0.222    0.126    0.0712
   ss_cold      3.3e+05   3.3e+05   3.13e+05  69.8      7.41  4.06     2.3      1.3      0.734  0.409    0.239    0.13     0.0795
   ss_hot       3.24e+05  3.24e+05  3.18e+05  9.91e+04  15.8  4.3      2.31     1.3      0.729  0.422    0.246    0.149    0.0791
   ff_cold      4.21e+05  4.05e+05  3.25e+04  13.7      6.16  3.45     1.94     1.1      0.618  0.355    0.207    0.129    0.0666
   sf_cold_low  3.62e+05  3.12e+05  81.8      11.1      6.17  3.48     1.96     1.11     0.637  0.353    0.207    0.112    0.066
   fs_hot_high  3.5e+05   3.5e+05   3.46e+05  2.01e+05  662   5.81     2.61     1.47     0.889  0.561    0.391    0.279    0.23
   ===========  ========  ========  ========  ========  ====  =======  =======  =======  =====  =======  =======  =======  ======

The transistors were run at four of those ramp times, as the following table
gives.

::

   ===========  =======  ==============  =========  =============
   corner       ramp     transistor, uA  model, uA  difference, %
   ===========  =======  ==============  =========  =============
   tt           10 us    0.758           0.678      -10.5
   tt           3.16 us  2.5             2.13       -15.1
   tt           1 us     7.3             7.15       -2.0
   tt           316 ns   2.61e+05        2.58e+05   -1.4
   ss_cold      10 us    0.803           0.734      -8.6
   ss_cold      3.16 us  2.73            2.28       -16.5
   ss_cold      1 us     7.68            7.41       -3.6
   ss_cold      316 ns   3.18e+05        3.13e+05   -1.3
   ss_hot       10 us    0.815           0.729      -10.6
   ss_hot       3.16 us  2.48            2.31       -6.8
   ss_hot       1 us     14.7            15.8       +7.1
   ss_hot       316 ns   3.16e+05        3.18e+05   +0.6
   ff_cold      10 us    0.693           0.618      -10.8
   ff_cold      3.16 us  2.25            1.94       -13.8
   ff_cold      1 us     6.89            6.16       -10.6
   ff_cold      316 ns   5.2e+04         3.29e+04   -36.7
   sf_cold_low  10 us    0.684           0.637      -6.9
   sf_cold_low  3.16 us  2.18            1.96       -10.1
   sf_cold_low  1 us     7.47            6.17       -17.4
   sf_cold_low  316 ns   72.9            82.3       +12.8
   fs_hot_high  10 us    0.849           0.889      +4.7
   fs_hot_high  3.16 us  2.58            2.6        +0.5
   fs_hot_high  1 us     3.47e+04        662        -98.1
   fs_hot_high  316 ns   3.42e+05        3.46e+05   +1.4
   ===========  =======  ==============  =========  =============

On the transistors a ramp of 3.16 us or slower draws at most 2.7 uA at
every corner, and a ramp of 1 us at most 14.7 uA, except at fs_hot_high,
where it fires the clamp (34.7 mA). A 316 ns ramp fires the clamp at every
corner but sf_cold_low. The model follows within 17 % away from the point
where the clamp fires, and misses that point at fs_hot_high, where it reads
0.66 mA for the 1 us ramp against 34.7 mA, so the model is not a safe bound
near it.

The peak clamp current during a 100 ns glitch, against its size and the
supply it starts from, was run on the transistors and the model as follows.

::

   ===========  =======  =======  ==============  =========  =============
   corner       from, V  step, V  transistor, mA  model, mA  difference, %
   ===========  =======  =======  ==============  =========  =============
   tt           1.62     1        0.792           0.84       +6.1
   tt           1.62     1.25     7.8             16.2       +107.7
   tt           1.62     1.5      200             205        +2.6
   tt           1.98     1        0.878           0.937      +6.8
   tt           1.98     1.25     3.03            3.02       -0.5
   tt           1.98     1.5      134             149        +11.8
   ss_cold      1.62     1        0.42            0.424      +0.8
   ss_cold      1.62     1.25     1.96            2.03       +3.7
   ss_cold      1.62     1.5      153             157        +2.8
   ss_cold      1.98     1        0.468           0.478      +2.2
   ss_cold      1.98     1.25     2.13            2.17       +1.8
   ss_cold      1.98     1.5      73.4            99.2       +35.1
   ss_hot       1.62     1        0.929           0.983      +5.8
   ss_hot       1.62     1.25     41              58.7       +43.1
   ss_hot       1.62     1.5      246             247        +0.0
   ss_hot       1.98     1        1.01            1.08       +6.8
   ss_hot       1.98     1.25     6.51            9.97       +53.3
   ss_hot       1.98     1.5      184             185        +0.2
   ff_cold      1.62     1        0.779           0.838      +7.5
   ff_cold      1.62     1.25     2.85            2.83       -0.9
   ff_cold      1.62     1.5      148             166        +12.0
   ff_cold      1.98     1        0.872           0.95       +8.9
   ff_cold      1.98     1.25     3.08            2.99       -2.9
   ff_cold      1.98     1.5      93.8            110        +16.9
   sf_cold_low  1.62     1        0.303           0.303      -0.0
   sf_cold_low  1.62     1.25     1.65            1.75       +6.1
   sf_cold_low  1.62     1.5      69.2            91.3       +31.8
   sf_cold_low  1.98     1        0.339           0.344      +1.4
   sf_cold_low  1.98     1.25     1.8             1.88       +4.9
   sf_cold_low  1.98     1.5      22.9            45.8       +99.8
   fs_hot_high  1.62     1        1.67            1.88       +12.3
   fs_hot_high  1.62     1.25     141             145        +2.6
   fs_hot_high  1.62     1.5      336             331        -1.4
   fs_hot_high  1.98     1        1.82            2.04       +12.1
   fs_hot_high  1.98     1.25     65.9            82         +24.4
   fs_hot_high  1.98     1.5      279             267        -4.3
   ===========  =======  =======  ==============  =========  =============

The 1 V glitch of the specification draws at most 1.82 mA (fs_hot_high, from
1.98 V) on the transistors, and the model reads 0 to 12 % above. A 1.25 V
glitch draws more than the 5 mA of the project's glitch row from 1.62 V at
tt, ss_hot and fs_hot_high (7.8, 41 and 141 mA) and from 1.98 V at ss_hot
and fs_hot_high (6.5 and 65.9 mA), and a 1.5 V glitch fires the clamp at
every corner (22.9 to 336 mA). Near the point where the clamp fires the model reads up to
twice the transistors' current (7.8 against 16.2 mA at tt, 1.25 V from
1.62 V), and elsewhere within 35 %. The model's full tables for the three
supplies are printed by ``make model-records``.
