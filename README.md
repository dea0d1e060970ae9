<!-- =========================================================================
     README.md   laiclamp power-rail ESD clamp, overview
     ========================================================================= -->

# laiclamp

laiclamp is a low-leakage RC-triggered power-rail ESD clamp for the 1.8 V core
domain of SKY130, delivered as a hard IP cell. It sits between VDD and VSS,
draws about 1 nA at 1.8 V and 27 C in normal operation, and holds the rail
near 2.0 V while it shunts a 0.5 A, 100 ns stress. A stress that outlasts its
timer is held at 2.9 to 3.3 V, through the 1 us stresses that the benches
apply. The cell is drawn,
153 um by 39 um, with VDD and VSS on metal5.

The trigger is the dual-polarity trigger of the low-leakage fast turn-on SCR
clamp (Ker, Lin, Wu and Wang, *ESD Protection Design with Low-Leakage
Consideration for Silicon Chips of IoT Applications*, section III). An R-C
timer (res_high_po and cap_mim_m3_1) and two inverters give a rising trigger T1
and a falling trigger T2. The kit has no SCR model, so T1 drives an NMOS clamp
array (nfet_01v8) and T2 drives a PMOS clamp array (pfet_01v8) in place of the
gates embedded in the SCR. The cell therefore has the area of two MOS arrays,
and a holding block restores the SCR's holding behaviour without its
latch-up hazard. The MOS models are not valid in snapback or breakdown, so no
HBM or CDM level is claimed.

## 1. Block diagram

The clamp contains five leaf blocks, which the figure below shows with their
nets.

```
  VDD ──┬──────────────────────────────────────────────┬──────────┬──── VDD
        │                                              │          │
   res_high_po      ┌──────┐           T1         ┌────┴────┐     │
        │     RC    │ inv1 ├───────────┬─────────►│ nclamp  │     │
        ├──────┬───►│      │           │          │  640 um │     │
        │      │    └──────┘    XPH: T1 held      └────┬────┘     │
   cap_mim_m3_1│                 at the rail           │     ┌────┴────┐
        │      │    ┌──────┐ S0  ┌───────┐ LB ┌──────┐ │ T2  │ pclamp  │
        │      ├───►│ invs ├────►│ latch ├───►│buffer├─┼────►│  800 um │
        │      │    └──────┘     │       │    └──────┘ │     └────┬────┘
        │      │    ┌──────┐ RS  │       │             │          │
        │      └───►│ invu ├────►│       │             │          │
        │           └──────┘     └───────┘             │          │
        │      ▲    ┌─────────────────────┐   T2, T1   │          │
        │      └────┤ hold: stack, F, IDLE│◄───────────┘          │
        │           └─────────────────────┘                       │
  VSS ──┴─────────────────────────────────────────────────────────┴──── VSS
    laiclamp_timer   laiclamp_driver, laiclamp_hold   laiclamp_nclamp, _pclamp
```

A fast rise of VDD leaves RC low, so inv1 drives T1 to the rail and a low-trip
detector of RC (invs) sets a latch that pulls T2 to VSS, and both arrays
conduct. While the latch is set, a PMOS (XPH) holds T1 at the rail. A
high-trip detector (invu, about 0.6 of the rail) resets the latch once RC has
charged past it, which ends the on-time. T2 then stays at the rail, and inv1
regulates the NMOS array alone against a stress that goes on. A 0.36 kohm,
1.83 pF snubber from T1 to VSS damps that loop. In normal operation RC sits at
VDD, T1 at VSS, the latch is reset and T2 at VDD, and both arrays are off.
The latch and its detectors read RC only, so T2 never depends on the value at
which T1 regulates. The latch's keeper is skewed to reset, so that on a slow
supply ramp, where both detectors sit in weak inversion below about 0.8 V,
the latch stays reset and only the set detector can set it.

The hold is armed only while the latch holds T2 low, that is by a real
trigger. Once armed, a stack of two PMOS diodes over an NMOS mirror pulls a
current out of RC that grows steeply with the rail, so inv1 keeps T1 up and
the NMOS array regulates the rail at V_hold, 2.8 to 3.3 V over the corners,
while the stress goes on. It disarms once T1 shows the clamp idle
and the rail stands below V_off, 0.24 to 0.52 V under V_hold, so a rail held
at 1.98 V always lets it go. Its own state powers up disarmed at every rail.

| Cell | Ports | Contents |
|---|---|---|
| laiclamp_timer | VDD VSS RC | res_high_po_1p41 in 17 segments, 110.8 kohm, and cap_mim_m3_1 in four units, 1.87 pF |
| laiclamp_driver | VDD VSS RC T1 T2 | inv1 (RC to T1), the T1 hold device, the two RC detectors, the T2 latch and its buffer, and the T1 snubber |
| laiclamp_nclamp | VDD VSS T1 | nfet_01v8, 640 um in 8 units, L = 0.15 um |
| laiclamp_pclamp | VDD VSS T2 | pfet_01v8, 800 um in 10 units, L = 0.17 um |
| laiclamp_hold | VDD VSS RC T1 T2 | the level stack and its pull on RC, the armed node F with its arming PMOS, keeper and idle sink, and the idle detector on T1 |
| laiclamp | VDD VSS | the five leaves |
| laiclamp_metal | VDD VSS | laiclamp behind its rail metal resistance, computed from the layout |

## 2. Results

Every figure below is the worst over the sign-off corners from `make test`.
Rows that the specification requires on the extracted layout come from the
whole extracted clamp (`signoff/laiclamp_top.toml`, tt, ss_cold, ss_hot,
ff_cold). The others come from `signoff/laiclamp.toml`, which simulates the
extracted leaves joined as in the schematic of the top level, at those four
corners and at the project's corners sf_cold_low (sf, 0 C, low passives) and
fs_hot_high (fs, 70 C, high passives). Extraction gives capacitance only, and
every bench adds the rail metal resistance that the layout script computes.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Leakage, 1.8 V, 27 C, tt | at most 50 nA | 1.10 nA | tt | extracted leaves |
| Leakage, 1.98 V, 70 C | at most 5 uA | 368 nA | ff_cold | whole extracted clamp |
| Rail during the TLP pulse | at most 3.6 V | 2.13 V | ss_hot | whole extracted clamp |
| Rail peak under the VF-TLP pulse | at most 3.6 V | 1.91 V | ss_hot | whole extracted clamp |
| Peak clamp current, 10 us ramp to 1.98 V | at most 100 uA | 1.07 uA | ss_cold | whole extracted clamp |
| Same, 20 mismatch samples at ss_hot | at most 100 uA | 1.01 uA | ss_hot | extracted leaves |
| Clamp current 2 us after the 1 V glitch, from its steady value | at most 100 nA | 2.9 nA | ss_hot | whole extracted clamp |
| Rail 2 us after the 1 V glitch, from the supply | at most 10 mV | 0.20 mV | every corner | whole extracted clamp |
| Rail during the TLP pulse, whole clamp at tt | at most 3.6 V | 2.01 V | tt | extracted leaves |
| Trigger on-time under a sustained stress | at least 100 ns | 149.5 ns | sf_cold_low | extracted leaves |
| On-time to the end of the TLP's fall | at least 118 ns | 149.5 ns | sf_cold_low | extracted leaves |
| Same, 20 mismatch samples at sf_cold_low | at least 118 ns | 146.3 ns | sf_cold_low | extracted leaves |
| Highest clamp current during the 1 V glitch | at most 5 mA | 1.23 mA | ss_hot | whole extracted clamp |
| Same, at the project's corners and 20 mismatch samples at fs_hot_high | at most 5 mA | 1.89 mA | fs_hot_high | extracted leaves |
| Peak clamp current, 3 us ramp to 1.98 V, at 0, 27 and 70 C | at most 100 uA | 4.81 uA | ss_cold at 27 C | whole extracted clamp |
| Same, at the project's corners and 20 mismatch samples at fs_hot_high | at most 100 uA | 5.70 uA | fs_hot_high at 0 C | extracted leaves |
| Lowest T2 during the 1 V glitch, of the rail | at least 90 % | 99.7 % | ss_hot | whole extracted clamp |
| Loop phase margin at T1, 20 mA to 0.52 A and a powered rail | at least 45 deg | 53.6 deg | ss_cold | whole extracted clamp |
| Same, at the project's corners | at least 45 deg | 53.5 deg | ss_cold | extracted leaves |
| Same, 20 mismatch samples at ss_cold | at least 45 deg | 53.3 deg | ss_cold | extracted leaves |
| Loop gain at T1 at 100 GHz, same points, a bound on the gain margin | at least 10 dB | 39.6 dB | ss_hot | whole extracted clamp |
| Loop phase margin with the hold regulating, 20 mA to 0.52 A | at least 45 deg | 53.7 deg | ss_hot | whole extracted clamp |
| Same, at the project's corners and 20 mismatch samples at ss_cold | at least 45 deg | 53.5 deg | ss_hot | extracted leaves |
| Loop gain at 100 GHz with the hold regulating, a bound on the gain margin | at least 10 dB | 39.2 dB | ff_cold | whole extracted clamp |
| Rail ripple after the timeout, sources of 2.5 to 29 V held 1 us | at most 20 mV | 6.1 mV | ff_cold | whole extracted clamp |
| Same, at the project's corners | at most 20 mV | 7.1 mV | sf_cold_low | extracted leaves |
| Lowest T2 at the end of those sources, of the rail | at least 90 % | 99.6 % | ss_hot | whole extracted clamp |
| Same, at the project's corners | at least 90 % | 99.6 % | fs_hot_high | extracted leaves |
| Ring of the clamp loop, as a step overshoot | at most 20 % | 15.7 % | ss_cold | whole extracted clamp |
| Timer time constant | 150 to 300 ns | 169.2 to 291.0 ns | ff_cold, ss_hot | extracted leaves |
| Highest rail, 29 V behind 50 ohm held 1 us | at most 3.6 V | 3.21 V | ss_cold | whole extracted clamp |
| Same, at the project's corners | at most 3.6 V | 3.31 V | sf_cold_low | extracted leaves |
| Rail ripple, sources of 2.5 to 29 V held 1 us, the hold's engagement included | at most 20 mV | 6.1 mV | ff_cold | whole extracted clamp |
| Same, at the project's corners | at most 20 mV | 7.1 mV | sf_cold_low | extracted leaves |
| Highest rail at each of those sources | at most 3.6 V | 3.21 V | ss_cold | whole extracted clamp |
| Same, at the project's corners | at most 3.6 V | 3.31 V | sf_cold_low | extracted leaves |
| Clamp current 2 us after the 1 us stress on a rail held at 1.98 V | at most 100 nA | 12.5 nA | tt | whole extracted clamp |
| Rail 2 us after the same stress, from the supply | at most 10 mV | 0.20 mV | every corner | whole extracted clamp |
| Peak clamp current, supply ramped to 2.98 V in 10 us and held 10 us | at most 100 uA | 1.66 uA | ss_cold | whole extracted clamp |
| Same, at the project's corners and 20 mismatch samples at fs_hot_high | at most 100 uA | 1.67 uA | fs_hot_high | extracted leaves |
| V_hold, hold alone, every corner and 20 mismatch samples at sf_cold_low and fs_hot_high | 2.3 to 3.4 V | 2.83 to 3.29 V | fs_hot_high, sf_cold_low | extracted hold |
| V_off, same | above 2.1 V | 2.21 V | fs_hot_high | extracted hold |
| V_hold less V_off, same | above 0 mV | 180 mV | sf_cold_low | extracted hold |
| Current of the disarmed hold, rail alone from 1.8 to 3.6 V | at most 100 nA | 4.3 nA | fs_hot_high | extracted hold |
| Leakage of the hold, 1.8 V, 27 C, tt | at most 5 nA | 0.024 nA | tt | extracted hold |
| Leakage of the hold, 1.98 V, 70 C | at most 1 uA | 0.27 nA | fs_hot_high | extracted hold |
| Model against transistors, TLP peak | at most 10 % | 1.6 % | ff_cold | model, fitted from the extracted leaves |
| Model's own on-time under a sustained stress | at least 100 ns | 123.7 ns | sf_cold_low | model, fitted from the extracted leaves |
| Model against transistors, highest rail of the 1 us stress | at most 10 % | 3.5 % | fs_hot_high | model, fitted from the extracted leaves |

Both stretch rows are met: 2.13 V against 3.0 V under the TLP pulse, and
1.10 nA against 20 nA of leakage at tt. The timer's tau at ss_hot is 9 ns
below the top of its window. The crossings (`make crossings`) were last run
before the hold was added, when the worst crossing, ff_hot_high, was 5 ns
below it. Each leaf's own row is met at the four corners on its extraction:
timer tau alone 161.2 to 280.8 ns (146 to 294 ns), T1 rise and T2 fall into
the arrays at most 0.62 ns (each at most 1 ns), and 0.63 A and 0.31 A of NMOS
and PMOS array current at 3 V (at least 0.35 A and 0.2 A). The hold's own
rows run on its extraction at the four corners and the project's two. The
five planted circuit faults and the layout fault are caught. The loop's phase
never reaches -180 degrees below 100 GHz, the top of the loop-gain sweep, so
the gain margin rows read the loop gain there, a bound that holds while the
gain keeps falling.

The three model rows come from the command bench `model`, which simulates the
timer, the driver, the hold and both arrays at the corner it is given, fits
the behavioural model of `laiclamp/model.py` from those runs, and compares its
TLP peak and its highest rail under the 1 us stress with `bench/tlp.sp` and
`bench/hold.sp` on the same extracted leaves. The laiclamp
datasheet (`doc/datasheet.rst`) gives the cell's electrical table, its
curves and its integration notes.

The drawn clamp, holding block included, is 153.3 um by 38.95 um, 5972 um2,
within the 6000 um2 that the architecture budgets: the timer's MIM lies over
its resistor and the snubber's MIM over the driver. The rail metal from the
metal5 pins to the farthest array finger is 0.023 ohm on VDD and 0.043 ohm on
VSS, and the narrowest rail holds 27.6 um of metal width per ampere of the
0.52 A stress current. `signoff/pending`, which CI prints, lists the parts
still open. The laiclamp design notes hold the sizing runs, the crossings, the
model's records, the design failures met so far and the layout.

## 3. Usage

The commands below set up their own Python environment in `build/venv` from
`requirements.txt` on first use, and draw the layout into `build/layout`
first where they need it.

| Command | Does |
|---|---|
| `make` | draws the layout, runs `signoff run` on each configuration in `signoff/`, then prints each specification table and the pending list |
| `make test` | runs the unit tests of the measures, then the same sign-off; this is what CI runs |
| `make layout` | draws the leaves and the assembled clamp, and prints the area and the rail metal |

While designing, `make sim BENCH=tlp CORNER=tt` runs one bench at one corner.
Runs too long for CI are make targets whose results are recorded in the
laiclamp design notes: `make crossings` (the short benches at the corner
crossings), `make trip` (the trip fraction of inv1 at every corner and
crossing), `make sweep-arrays` (the channel-length sweep of the arrays) and
`make powered-rail` (stresses on a powered rail) and `make model-records`
(the model's I-V, leakage against temperature and false triggering against
ramp time and glitch size, beside the transistor runs they are compared
with, with their datasheet plots). `make plots` redraws the waveform and
layout plots in `doc/plots/`. After a layout change, copy
`build/layout/laiclamp_rail.spice` over `src/laiclamp_rail.spice`, which the
sign-off holds equal to a fresh build.

## 4. Required tools

The project needs the tools below on the machine. `.ci/run` installs the
Debian packages that are missing and stops with a message where a tool of
the machine image is missing.

| Tool | Use |
|---|---|
| signoff | the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list |
| ngspice (45) | every simulation |
| Magic (8.3) and netgen | layout, extraction and LVS, through the kit's device generators |
| KLayout | the kit's DRC deck, and the layout plot |
| SKY130 PDK (sky130A under `$PDK_ROOT`) | device models, generators and rule decks |
| Python 3 with venv | measures, model, tests and plots (numpy, scipy, matplotlib and pytest from `requirements.txt`) |
| GNU make, patch, git | build and the planted faults |

## 5. Repository

The sources are laid out as follows.

| Folder | Contents |
|---|---|
| `src/` | one SPICE subcircuit a block, the top level, the rail metal wrapper and the rail resistance that the layout script writes |
| `layout/` | the Magic scripts: one a leaf (the two arrays share one), their shared drawing procedures, and `laiclamp.tcl`, which sources them and draws the clamp |
| `bench/` | one ngspice testbench a bench of the sign-off, the model's block decks in `bench/model/`, and design sweeps in `bench/sweep/` |
| `laiclamp/` | Python measures that turn bench waveforms into figures, the behavioural model with its block runs and fits, the model's long records, and the table of the crossings |
| `signoff/` | the sign-off configurations (the whole clamp on extracted leaves, each leaf, and the whole extracted clamp), the locked limits, the pending list, the shared corners and benches in `include/` and the crossings in `sweep/` |
| `tests/` | unit tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design notes and plots |
