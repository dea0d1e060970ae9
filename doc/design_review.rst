.. ============================================================================
.. design_review.rst   failing cases found in the plan, and their fixes
.. ============================================================================

==========================
laiclamp design review
==========================

1. Method
=========

Before design work the plan of the clamp (laiclamp architecture) was checked
against the laiclamp specification by working concrete failing cases through it
by hand: headroom, range, turn-on and recovery at the worst corner with the real
loads, and the CPU time of the longest run. Nothing was simulated at that stage.
Each case that held for the plan is listed below with the fix that was taken
into the plan and the test or run that now covers it. A case covered by a part
that is not built yet names that part, which stands in the pending list of the
sign-off (``signoff/pending``) until it is built.

Findings 10 to 12 come from a second review, of the first cut as landed, which
read its netlists, benches and measures and reran single benches at crossings
outside the four sign-off corners. Findings 13 to 26 come from later
reviews of the drawn clamp, of the plan beyond the specification and of the
latch driver, which also drove the extracted clamp with stresses outside the
project's benches. Findings 17 to 19 concern the holding mode, which is now
built, and finding 22 the pad diodes, which are not built and are not
listed here yet.

2. Findings
===========

The following table lists every case that held for the plan or the first cut.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A supply step from 1.98 V to 2.98 V in 10 ns through 1 ohm fires the
       clamp when inv1 trips at 0.60 to 0.65 of a 1.8 V rail, because the
       trip fraction of a PMOS-strong inverter rises with the rail. RC sits
       near 0.67 of the rail at the end of the edge, and the clamp then draws
       about 0.13 A for some 20 ns. The locked glitch rows look only 2 to 3 us
       later and would not see it.
     - medium
     - inv1 trips near 0.55 of a 1.8 V rail (P to N near 5), which keeps the
       trip fraction below about 0.62 at 2.98 V. The glitch bench prints
       ipeak, the highest clamp current during the glitch.
     - Row ``glitch_ipeak`` (at most 5 mA) at every corner. The model fits
       inv1's transfer curve at 1.8 V and 2.98 V at every corner, and
       ``make model-records`` compares its glitch current with the
       transistors' for steps of 1 to 1.5 V (laiclamp design notes,
       section 9).
   * - 2
     - A top level that holds ideal rail resistors fails LVS once drawn, and
       without a layout key the drawn T1 and T2 routes, rail straps and
       guard rings are never checked, so a T1/T2 swap in the routing would
       pass.
     - medium
     - ``laiclamp`` holds only the four leaf instances and, until it is
       drawn, estimated wire loads on RC, T1 and T2. The rail resistance sits
       one level up in ``laiclamp_metal``. Once drawn, ``laiclamp`` gets an
       analog configuration of its own.
     - ``signoff/laiclamp_top.toml`` (DRC, LVS and extraction of the drawn
       clamp, and its rows), and the layout fault ``open_gate_feed``, which
       fails LVS of the NMOS array.
   * - 3
     - Under a sustained stress the timed-out trigger and the NMOS array form
       a regulation loop that holds T1 above half the rail long after the
       timeout. An on-time read at "T1 below half the rail" is about
       1.58 tau, so a timer of half the planned tau reads 126 ns and passes.
     - medium
     - ``t_on`` ends where T1 falls below 0.9 of the rail. The stress is held
       for 500 ns. The loop that forms after the timeout is judged by the
       stability bench (finding 11).
     - Row ``func_ontime`` with this measure at every corner and the
       known-answer tests of the ``t_on`` measure.
   * - 4
     - The 10 kohm core load holds the glitch bench's rail 0.198 mV below the
       supply. Against a 10 mV limit the sign-off reads 0.0198 as a figure
       printed without its unit prefix, so the row gets no value on a good
       circuit. A small ``idelta`` in nA has the same hazard.
     - medium
     - The glitch bench lists ``vdelta`` and ``idelta`` as printed in their
       units.
     - Rows ``glitch_vdelta`` and ``glitch_idelta`` at every corner.
   * - 5
     - At ss_cold with the clamp off, the 100 pF rail reaches 3.6 V 1.29 ns
       into the VF-TLP pulse, so a clamp that carries only half the source
       current within 1 ns lets the rail peak near 7.4 V. On an unpowered
       rail the PMOS array's gate coupling to its well lifts T2 to about 0.8
       of the rail, so that array does not turn on by itself.
     - low
     - The NMOS array alone carries the whole source current (about 0.26 A)
       with the rail at or below 3.4 V by 1.2 ns at ss_cold. The PMOS array
       is taken to join two inverter delays later, and later still behind
       the T2 damping resistor of finding 11.
     - Row ``vftlp_vmax`` at every corner. The T1 and T2 waveforms under the
       VF-TLP pulse were read at tt (laiclamp design notes, section 5) and
       are plotted at ss_cold in the datasheet. The model delays the PMOS
       array by T2's fitted coupling and fall.
   * - 6
     - The gate of inv1 adds 0.13 to 0.25 pF on RC. With the MIM at 2.24 pF
       at ss_hot the time constant reaches 298 to 319 ns, at or past the top
       of the 150 to 300 ns window.
     - low
     - The time constant is budgeted as R times the MIM plus the gate of
       inv1, with the MIM near 1.9 pF.
     - The timer bench, which prints ``tau`` at every corner, and rows
       ``ramp_ipeak`` and ``glitch_idelta`` at ss_hot.
   * - 7
     - The planned fault that shortens the timer resistor tenfold was to move
       a figure of the model, but the model bench printed only its error
       against a transistor run of the same faulted circuit.
     - low
     - The model bench prints its own on-time, held by a row of the project
       at 100 ns, and the fault names that row.
     - Row ``model_ontime`` (model.t_on, at least 100 ns) at every corner,
       and the fault ``short_timer_resistor``, which fails it.
   * - 8
     - With the rail already at 1.98 V, inv1 cannot switch until the rail
       reaches 1.98 V / k, near 3.2 to 3.6 V, and a VF-TLP pulse carries the
       rail past 3.6 V within about 0.15 ns of that. The 1 V glitch from
       1.62 V fires the clamp. No locked row covers a powered rail or the
       glitch from 1.62 V.
     - low
     - A VF-TLP pulse on a powered rail and the glitch from 1.62 V are make
       targets whose results are recorded, and the datasheet states the
       powered-rail limit.
     - ``make powered-rail``, recorded in the laiclamp design notes,
       section 6, and the powered-rail limit in the laiclamp datasheet,
       section 8.
   * - 9
     - Once drawn, the rows required on the extracted clamp would run on
       extracted leaves joined by ideal wires, except the TLP row on the
       assembly. Under the VF-TLP pulse the rail slews about 2.7 V/ns near
       3 V, so the 0.2 V between the 3.4 V budget and the 3.6 V limit is only
       about 75 ps of trigger delay, which the routing of T1 can take up
       unseen.
     - medium
     - The analog configuration of the assembled clamp runs every row that
       the specification requires extracted (hot leakage, TLP, VF-TLP, ramp,
       both glitch rows) at its locked corners and conditions, together with
       ``glitch_ipeak`` and ``loop_overshoot``.
     - ``signoff/laiclamp_top.toml``, on the whole extracted clamp.
   * - 10
     - The timer's 30.8 um MIM is wider than the kit generator's 30 um, so it
       would be drawn 5 % small and fail LVS. With a 30 um cap the on-time at
       sf, 0 C, low passives falls to 101.2 ns, and to 99.8 ns over
       mismatch. A resistor drawn in segments adds the head resistance of
       each segment in simulation only.
     - serious
     - The MIM is a 2 x 2 array of units (15.32 um then, 15.1 um since
       design notes 4.28) and the resistor four
       segments of 28.35 um, both written in the schematic as drawn. R grows
       by 2 %, which moves the on-time at that corner to 106.6 ns on the
       schematic and keeps tau at ss_hot below 300 ns.
     - Row ``ontime_mismatch`` (20 samples at sf_cold_low), the corner
       sf_cold_low for every locked row, and the leaf configuration of the
       timer (DRC, LVS, tau).
   * - 11
     - The ring figure of the ontime bench cannot fail, because the rail
       climbs faster than any ring that it looks for. A source step after the
       timeout rings T1 near 1 GHz with a damping ratio near 0.2, and near
       0.05 on a rail held at 1.98 V.
     - serious
     - A stability bench disturbs the regulating clamp at three bias points
       and prints the ratio of successive swings of T1, which equals the step
       overshoot of a second-order loop. A 6 kohm resistor on T2 keeps inv2
       and the PMOS array out of the fast loop, and a 0.6 kohm, 0.87 pF
       snubber from T1 to VSS damps the loop of inv1 and the NMOS array.
     - Row ``loop_overshoot`` (at most 20 %) at every corner, on the
       schematic in ``signoff/laiclamp.toml`` and on the extracted clamp in
       ``signoff/laiclamp_top.toml``, and row ``vftlp_vmax``.
   * - 12
     - The trip-fraction sweep named the kit by an absolute path and ran at
       tt alone, while the trip fraction is lowest at sf and highest at fs
       and ff, hot, at 2.98 V.
     - low
     - The trip bench runs through the sign-off at every corner and
       crossing.
     - ``make trip``, recorded in the laiclamp design notes, section 7.
   * - 13
     - After a timeout at 40 to 70 mA, T1 regulates where inv2 is linear,
       and inv2 and the PMOS array close a second loop that swings the rail
       by up to 0.5 V.
     - serious
     - T2 is driven by a latch that two detectors of RC set and reset, so it
       no longer depends on T1, and the NMOS array regulates alone after the
       reset.
     - Rows ``loop_ripple`` (sources of 2.5 to 29 V held 800 ns) and
       ``loop_t2_off`` (T2 at the rail at the end of each source) on the
       whole extracted clamp and at the project's corners, and ``loop_pm``
       and ``loop_gm``. The planted fault ``t2_from_t1``, which feeds the
       T2 buffer's output stage from T1, fails ``loop_t2_off``.
   * - 14
     - The step measure read only 12 ns after its step, missed a ring that
       grew after 20 ns, and never visited 20 to 100 mA.
     - serious
     - A loop-gain bench with a Middlebrook probe at T1 at 20 mA to 0.52 A
       and on a powered rail, with RC held through 1 kH and its MIM in
       place, and a ripple bench over the whole hold. The ring measure
       fits a damped ring and a real pole to T1 over the whole span after
       its step, and reads above 100 % for a ring that grows.
     - Rows ``loop_pm`` (at least 45 degrees) and ``loop_gm`` (at least
       10 dB) on the whole extracted clamp and on the extracted leaves,
       ``loop_ripple`` and ``loop_overshoot``.
   * - 15
     - The PMOS array turned on 5 ns late under the VF-TLP, behind the
       8.1 kohm T2 resistor.
     - serious
     - The resistor is gone, and the latch's buffer pulls T2 down.
     - Row ``driver_t2_fall`` (at most 1 ns) in the driver's configuration.
   * - 16
     - The on-time cleared the TLP's flat top by 0.25 ns at sf, 0 C, low
       passives.
     - medium
     - XPH holds T1 at the rail until the reset detector's higher trip, so
       the trip that ends the on-time is decoupled from inv1's, which a
       glitch meets.
     - Rows ``ontime_pulse`` (at least 118 ns) at every corner and
       ``ontime_mismatch`` raised to 118 ns.
   * - 17 to 19
     - A stress held past the timeout carried the rail past 3.6 V near
       265 ns and to 5.57 V at 500 ns, since the MOS port only limits the
       rail's slew after its timer. No free-standing level fits between the
       glitch's 2.98 V and 3.4 V over corners, and a release level above the
       clamp's own on-voltage makes a sawtooth.
     - serious
     - laiclamp_hold is armed only by the latch's set state, through T2. Once
       armed, a stack pulls current out of RC that grows with the rail, so
       inv1 and the NMOS array regulate the rail linearly at V_hold (2.83 to
       3.29 V over corners and mismatch on the extracted hold), with no
       hysteresis in the loop. It disarms once T1 shows the clamp idle and
       the rail is below V_off (2.21 V at the lowest), so a rail held at
       1.98 V lets it go (laiclamp design notes, 4.30 to 4.36). The 1 us,
       29 V stress holds the rail at 3.31 V at worst.
     - Rows ``hold_vmax``, ``hold_ripple``, ``hold_levels_vmax``,
       ``hold_release_idelta`` and ``_vdelta``, ``hold_static`` with its
       mismatch row, ``loop_pm_hold`` and ``loop_gm_hold`` on both
       configurations of the clamp, the hold's own rows in
       ``signoff/laiclamp_hold.toml``, ``model_hold``, and the planted fault
       ``hold_armed_by_rail``, which ties the stack's enable to VDD and is
       caught by ``hold_static``.
   * - 20
     - Hysteresis in inv1 would sit inside the regulation loop.
     - serious
     - The latch and both detectors sit outside the loop, and inv1 stays a
       plain inverter.
     - Row ``loop_ripple``.
   * - 21
     - No static inv2 stays out of its linear region while T1 regulates.
     - serious
     - T2 comes from the latch, and a project row holds T2 at the rail
       during the glitch.
     - Row ``glitch_t2`` (at least 90 % of the rail) at every corner, and
       ``loop_t2_off`` after a timeout.
   * - 23
     - A supply ramped from 0 to 1.98 V in 3 us draws 1.24 mA at ff, 70 C
       and 5.99 mA at fs, 70 C, because the latch has no defined state
       while neither detector acts at low rails.
     - serious
     - The keeper is skewed to reset: each of its inverters pulls to the
       reset state with about 13 times the W/L of its other side, so the
       latch stays reset while neither detector acts, and only the set
       detector overturns it (laiclamp design notes, 4.27). The 3 us ramp
       draws at most 6.2 uA on the extracted leaves and 5.0 uA on the
       whole extracted clamp.
     - Rows ``ramp_3us`` (every corner of both configurations at 0, 27
       and 70 C) and ``ramp_3us_mismatch`` (20 samples at fs_hot_high),
       and the planted fault ``set_dominant_keeper``, which swaps the
       keeper's skew and is caught by ``ramp_3us``.
   * - 24
     - loop_pm cleared its row by 0.2 degrees on the extracted leaves,
       without the drawn T1 route.
     - serious
     - A command bench splits the whole extracted clamp's T1 at the NMOS
       array's gate fingers and runs the same probe. The snubber is
       0.36 kohm and 1.83 pF, which gives 53.9 degrees at ss_cold on the
       whole extracted clamp.
     - Rows ``loop_pm`` and ``loop_gm`` in ``signoff/laiclamp_top.toml``
       and ``signoff/laiclamp.toml``, and ``loop_pm_mismatch`` over 20
       samples at ss_cold, the corner of the lowest margin, on the
       extracted leaves (53.4 degrees at worst).
   * - 25
     - With XPH, T1 at the rail means the latch is set, false sets
       included, so a hold armed by T1 would arm on them.
     - low
     - The holding mode is armed by the latch's set state through T2, which
       the keeper's skew keeps for a real trigger.
     - Rows ``ramp_3us`` and ``glitch_t2`` hold the latch reset on a slow
       ramp and a glitch, ``hold_static`` holds the supply at 2.98 V, and
       ``hold_unarmed`` sweeps the disarmed hold's rail to 3.6 V.
   * - 26
     - The block diagram, the datasheet's figures and the sizing table
       described the earlier driver.
     - low
     - The README's diagram, the sizing table of the laiclamp design notes
       and the datasheet's tables and plots were redrawn from the present
       driver and its sign-off run.
     - The datasheet's tables and plots name the run that made each; the
       crossing and powered-rail tables were rerun on the present
       driver.
