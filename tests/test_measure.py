#==============================================================================
# test_measure.py   known-answer tests of the bench measures
#==============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from laiclamp import measure
from laiclamp.measure import MeasureError


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

NS = 1e-9
US = 1e-6


def sample(grid, *waves):
    """Time axis and values of piecewise-linear waves given as (time, value) corners."""
    corners = np.concatenate([np.array(wave)[:, 0] for wave in waves])
    time = np.unique(np.concatenate([grid, corners]))
    return (time, *[np.interp(time, *np.array(wave).T) for wave in waves])


def write(path, header, *columns):
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "laiclamp.measure", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines())}


#------------------------------------------------------------------------------
# wrdata reader
#------------------------------------------------------------------------------

def test_reader_returns_named_columns(tmp_path):
    path = write(tmp_path / "good.dat", ["time", "v(a)", "i(b)"],
                 [0, 1, 2, 3], [0.5, 1.5, 2.5, 3.5], [-1, -2, -3, -4])
    data = measure.read_wrdata(path, ["i(b)", "v(a)"])
    assert list(data["time"]) == [0, 1, 2, 3]
    assert list(data["v(a)"]) == [0.5, 1.5, 2.5, 3.5]
    assert list(data["i(b)"]) == [-1, -2, -3, -4]


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("v(a) time\n1 0\n2 1\n3 2\n", "header"),
    ("time v(a) v(a)\n0 1 1\n1 2 2\n2 3 3\n", "repeats"),
    ("time v(b)\n0 1\n1 2\n2 3\n", "no column"),
    ("time v(a)\n0 1\n1 2\n", "fewer"),
    ("time v(a)\n0 1\n1 2 5\n2 3\n", "fields"),
    ("time v(a)\n0 1\n1 abc\n2 3\n", "not a number"),
    ("time v(a)\n0 1\n1 nan\n2 3\n", "not finite"),
    ("time v(a)\n0 1\n2 2\n1 3\n", "not increasing"),
    ("time v(a)\n0 1\n1 2\n1 3\n", "not increasing"),
])
def test_reader_rejects_garbled_file(tmp_path, text, problem):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=problem):
        measure.read_wrdata(path, ["v(a)"])


def test_reader_rejects_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        measure.read_wrdata(tmp_path / "absent.dat", ["v(a)"])


#------------------------------------------------------------------------------
# Leakage
#------------------------------------------------------------------------------

def leak_case(end=40 * US, supply_end=1.8):
    grid = np.concatenate([np.linspace(0, 30 * US, 301), [30.1 * US, 30.2 * US, 31 * US, 35 * US]])
    supply = [(0, 0), (10 * US, 1.8), (30 * US, 1.8), (40 * US, supply_end)]
    current = [(0, 0), (29.9 * US, 1e-6), (30 * US, 1e-9), (40 * US, 3e-9)]
    time, supply, current = sample(grid[grid <= end], supply, current)
    keep = time <= end
    return time[keep], supply[keep], current[keep]


def test_leakage_is_time_weighted_mean_of_last_window():
    time, supply, current = leak_case()
    assert measure.leakage(time, supply, current) == pytest.approx(2e-9, rel=1e-9)


def test_leakage_fails_on_moving_supply():
    time, supply, current = leak_case(supply_end=1.8 * 1.002)
    with pytest.raises(MeasureError, match="not flat"):
        measure.leakage(time, supply, current)


def test_leakage_fails_on_short_run():
    time, supply, current = leak_case()
    keep = time <= 8 * US
    with pytest.raises(MeasureError, match="outside"):
        measure.leakage(time[keep], supply[keep], current[keep])


#------------------------------------------------------------------------------
# TLP and VF-TLP peak
#------------------------------------------------------------------------------

SOURCE_TLP = [(0, 0), (10 * NS, 29), (110 * NS, 29), (120 * NS, 0), (300 * NS, 0)]


@pytest.mark.parametrize("first, second", [(2.2, 2.5), (2.5, 2.2)])
def test_peak_voltage_takes_highest(first, second):
    rail = [(0, 0), (15 * NS, first), (50 * NS, 1.9), (100 * NS, second), (130 * NS, 0), (300 * NS, 0)]
    time, source, rail = sample(np.linspace(0, 300 * NS, 61), SOURCE_TLP, rail)
    assert measure.peak_voltage(time, source, rail) == pytest.approx(max(first, second))


def test_peak_voltage_fails_on_unfinished_pulse():
    rail = [(0, 0), (15 * NS, 2.2), (300 * NS, 2.0)]
    time, source, rail = sample(np.linspace(0, 300 * NS, 61), SOURCE_TLP, rail)
    keep = time <= 115 * NS
    with pytest.raises(MeasureError, match="does not"):
        measure.peak_voltage(time[keep], source[keep], rail[keep])


def test_peak_voltage_fails_without_pulse():
    time = np.linspace(0, 300 * NS, 61)
    with pytest.raises(MeasureError, match="never rises"):
        measure.peak_voltage(time, np.zeros_like(time), np.zeros_like(time))


#------------------------------------------------------------------------------
# Power-up ramp
#------------------------------------------------------------------------------

SUPPLY_RAMP = [(0, 0), (10 * US, 1.98), (20 * US, 1.98)]


@pytest.mark.parametrize("first, second", [(0.6e-6, 0.9e-6), (0.9e-6, 0.6e-6)])
def test_ramp_peak_takes_highest_positive(first, second):
    current = [(0, 0), (5 * US, first), (6 * US, 0.1e-6), (9 * US, second),
               (10 * US, 0), (12 * US, -2e-6), (13 * US, 0), (20 * US, 0)]
    time, supply, current = sample(np.linspace(0, 20 * US, 201), SUPPLY_RAMP, current)
    assert measure.ramp_peak_current(time, supply, current) == pytest.approx(max(first, second))


def test_ramp_peak_fails_without_hold():
    current = [(0, 0), (20 * US, 0)]
    time, supply, current = sample(np.linspace(0, 20 * US, 201), SUPPLY_RAMP, current)
    keep = time <= 10.5 * US
    with pytest.raises(MeasureError, match="not held"):
        measure.ramp_peak_current(time[keep], supply[keep], current[keep])


#------------------------------------------------------------------------------
# Supply glitch
#------------------------------------------------------------------------------

SUPPLY_GLITCH = [(0, 0), (10 * US, 1.98), (30 * US, 1.98), (30.01 * US, 2.98),
                 (30.11 * US, 2.98), (30.12 * US, 1.98), (34 * US, 1.98)]


def spike(at, height, base, width=10 * NS):
    return [(at - width, base), (at, base + height), (at + width, base)]


def glitch_case(current_marks=(), rail_marks=(), rise_peak=0.8e-3, fall_peak=-0.5e-3):
    steady = 20e-9
    current = ([(0, 0), (10 * US, 1e-6), (24 * US, 1e-6), (24.5 * US, steady), (30 * US, steady),
                (30.01 * US, rise_peak), (30.11 * US, fall_peak), (30.13 * US, steady)]
               + [point for at, height in current_marks for point in spike(at, height, steady)]
               + [(34 * US, steady)])
    level = 1.98 - 0.2e-3
    rail = ([(0, 0), (10 * US, level), (30 * US, level), (30.01 * US, level + 1),
             (30.11 * US, level + 1), (30.12 * US, level)]
            + [point for at, height in rail_marks for point in spike(at, height, level)]
            + [(34 * US, level)])
    current.sort()
    rail.sort()
    grid = np.arange(0, 34 * US, 10 * NS)
    return sample(grid, SUPPLY_GLITCH, rail, current)


# Decoys just outside the window. The first would fall inside a window counted
# from the rising edge, the second inside one running 3.1 us past the fall.
CURRENT_DECOYS = [(32.06 * US, 200e-9), (33.2 * US, 300e-9)]
RAIL_DECOYS = [(32.06 * US, 20e-3), (33.2 * US, -30e-3)]


@pytest.mark.parametrize("first, second", [(30e-9, -45e-9), (45e-9, -30e-9), (-30e-9, 45e-9)])
def test_glitch_current_delta(first, second):
    marks = [(32.5 * US, first), (32.9 * US, second)] + CURRENT_DECOYS
    time, supply, _, current = glitch_case(current_marks=marks)
    assert measure.glitch_current_delta(time, supply, current) == pytest.approx(
        max(abs(first), abs(second)), rel=1e-4)


@pytest.mark.parametrize("first, second", [(-3e-3, 5e-3), (5e-3, -3e-3)])
def test_glitch_rail_delta(first, second):
    marks = [(32.4 * US, first), (32.8 * US, second)] + RAIL_DECOYS
    time, supply, rail, _ = glitch_case(rail_marks=marks)
    expected = max(abs(first - 0.2e-3), abs(second - 0.2e-3))
    assert measure.glitch_rail_delta(time, supply, rail) == pytest.approx(expected, rel=1e-9)


def test_glitch_rail_delta_of_flat_rail_is_load_drop():
    time, supply, rail, _ = glitch_case()
    assert measure.glitch_rail_delta(time, supply, rail) == pytest.approx(0.2e-3, rel=1e-6)


@pytest.mark.parametrize("rise_peak, fall_peak", [(0.8e-3, 0.5e-3), (0.5e-3, 0.8e-3)])
def test_glitch_peak_current(rise_peak, fall_peak):
    marks = [(12 * US, 3e-3), (33.5 * US, 2e-3)]
    time, supply, _, current = glitch_case(current_marks=marks, rise_peak=rise_peak, fall_peak=fall_peak)
    assert measure.glitch_peak_current(time, supply, current) == pytest.approx(0.8e-3, rel=1e-9)


def test_glitch_fails_without_glitch():
    time, supply, rail, current = glitch_case()
    flat = np.minimum(supply, 1.98)
    with pytest.raises(MeasureError, match="no glitch"):
        measure.glitch_current_delta(time, flat, current)


def test_glitch_fails_when_window_leaves_data():
    time, supply, rail, current = glitch_case()
    keep = time <= 33 * US
    with pytest.raises(MeasureError, match="outside"):
        measure.glitch_rail_delta(time[keep], supply[keep], rail[keep])


def test_glitch_fails_when_supply_does_not_return():
    time, supply, rail, current = glitch_case()
    keep = time <= 30.1 * US
    with pytest.raises(MeasureError):
        measure.glitch_peak_current(time[keep], supply[keep], current[keep])


#------------------------------------------------------------------------------
# Release after a stress on a powered rail
#------------------------------------------------------------------------------

SUPPLY_HELD = [(0, 0), (10 * US, 1.98), (35 * US, 1.98)]
SOURCE_HELD = [(0, 0), (30 * US, 0), (30.01 * US, 29), (31.01 * US, 29), (31.02 * US, 0), (35 * US, 0)]


def release_case(current_marks=(), rail_marks=(), stress_current=0.1):
    steady, level = 20e-9, 1.98 - 0.2e-3
    current = ([(0, 0), (10 * US, steady), (30.01 * US, steady), (30.02 * US, stress_current),
                (31.01 * US, stress_current), (31.5 * US, steady)]
               + [point for at, height in current_marks for point in spike(at, height, steady)]
               + [(35 * US, steady)])
    rail = ([(0, 0), (10 * US, level), (30 * US, level), (30.02 * US, 2.5), (31.01 * US, 2.5),
             (31.2 * US, level)]
            + [point for at, height in rail_marks for point in spike(at, height, level)]
            + [(35 * US, level)])
    current.sort()
    rail.sort()
    grid = np.arange(0, 35 * US, 10 * NS)
    return sample(grid, SUPPLY_HELD, SOURCE_HELD, rail, current)


# Decoys just outside the window, which runs 2 to 3 us after the stress ends
RELEASE_CURRENT_DECOYS = [(32.96 * US, 400e-9), (34.1 * US, -300e-9)]
RELEASE_RAIL_DECOYS = [(32.96 * US, 30e-3), (34.1 * US, -40e-3)]


@pytest.mark.parametrize("first, second", [(60e-9, -90e-9), (90e-9, -60e-9), (-60e-9, 90e-9)])
def test_release_current_delta(first, second):
    marks = [(33.3 * US, first), (33.8 * US, second)] + RELEASE_CURRENT_DECOYS
    time, supply, source, _, current = release_case(current_marks=marks)
    assert measure.release_current_delta(time, supply, source, current) == pytest.approx(
        max(abs(first), abs(second)), rel=1e-4)


@pytest.mark.parametrize("first, second", [(-3e-3, 6e-3), (6e-3, -3e-3)])
def test_release_rail_delta(first, second):
    marks = [(33.3 * US, first), (33.8 * US, second)] + RELEASE_RAIL_DECOYS
    time, supply, source, rail, _ = release_case(rail_marks=marks)
    expected = max(abs(first - 0.2e-3), abs(second - 0.2e-3))
    assert measure.release_rail_delta(time, supply, source, rail) == pytest.approx(expected, rel=1e-9)


def test_release_figures_of_clean_release():
    time, supply, source, rail, current = release_case()
    data = {"time": time, measure.SUPPLY: supply, measure.SOURCE: source, measure.RAIL: rail,
            measure.SENSE: current}
    values = dict(measure.release_figures(data))
    assert values["idelta"] == pytest.approx(0.0, abs=1e-6)  # nA
    assert values["vdelta"] == pytest.approx(0.2, rel=1e-6)
    assert values["vmax"] == pytest.approx(2.5, rel=1e-9)


def test_release_fails_without_stress():
    time, supply, source, rail, current = release_case()
    with pytest.raises(MeasureError, match="never rises"):
        measure.release_current_delta(time, supply, 0 * source, current)


def test_release_fails_when_window_leaves_data():
    time, supply, source, rail, current = release_case()
    keep = time <= 33.5 * US
    with pytest.raises(MeasureError, match="outside"):
        measure.release_rail_delta(time[keep], supply[keep], source[keep], rail[keep])


def test_release_fails_on_unpowered_supply():
    time, supply, source, rail, current = release_case()
    with pytest.raises(MeasureError, match="not flat"):
        measure.release_current_delta(time, 0 * supply, source, current)


#------------------------------------------------------------------------------
# Hold alone
#------------------------------------------------------------------------------

HOLD_SWEEP = [(0, 3.6), (2 * US, 3.6), (102 * US, 1.8), (202 * US, 3.6)]


def hold_sweep_case(hold=3.0, off=2.5, armed_top=1.0, bump=50e-9):
    """Falling rail with RC rising through half of it at hold and F falling through it at off."""
    time, rail = sample(np.arange(0, 202 * US, 20 * NS), HOLD_SWEEP)
    falling = time <= 102 * US
    rc = rail * np.clip(0.5 + 2 * (hold - rail), 0.3, 1.0)
    armed = np.where(falling, rail * np.clip((rail - off) / 0.1 + 0.5, 0, 1) * armed_top, 0.0)
    current = np.where(falling, 10e-6 * np.clip(rail - hold + 0.2, 0, None), 2e-9)
    current = current + np.where((time > 150 * US) & (time < 150.1 * US), bump, 0.0)
    return time, rail, rc, armed, current


@pytest.mark.parametrize("hold, off", [(3.0, 2.5), (2.6, 2.2), (3.3, 2.9)])
def test_hold_levels_known_answer(hold, off):
    time, rail, rc, armed, _ = hold_sweep_case(hold, off)
    assert measure.hold_levels(time, rail, rc, armed) == pytest.approx((hold, off), abs=2e-3)


def test_hold_alone_figures():
    time, rail, rc, armed, current = hold_sweep_case()
    data = {"time": time, measure.HOLD_RAIL: rail, measure.HOLD_RC: rc,
            measure.HOLD_ARMED_NODE: armed, measure.SENSE: current}
    values = dict(measure.hold_alone_figures(data))
    assert values["vhold"] == pytest.approx(3.0, abs=2e-3)
    assert values["voff"] == pytest.approx(2.5, abs=2e-3)
    assert values["gap"] == pytest.approx(500, abs=4)
    assert values["iunarmed"] == pytest.approx(52, rel=1e-3)


def test_hold_levels_fail_when_not_armed():
    time, rail, rc, armed, _ = hold_sweep_case(armed_top=0.5)
    with pytest.raises(MeasureError, match="not armed"):
        measure.hold_levels(time, rail, rc, armed)


def test_hold_levels_fail_when_hold_never_lets_go():
    time, rail, rc, armed, _ = hold_sweep_case(off=1.0)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.hold_levels(time, rail, rc, armed)


def test_hold_levels_fail_without_sweep():
    time, rail, rc, armed, _ = hold_sweep_case()
    flat = np.full_like(rail, 3.6)
    with pytest.raises(MeasureError, match="not swept"):
        measure.hold_levels(time, flat, rc, armed)


#------------------------------------------------------------------------------
# On-time
#------------------------------------------------------------------------------

SOURCE_ONTIME = [(0, 0), (10 * NS, 29), (510 * NS, 29), (520 * NS, 0), (560 * NS, 0)]
ARMED = 10 * NS / 3.5
TIMEOUT = 152.5 * NS


def ontime_case(trigger_fall=175 * NS):
    """Rail overshoots, settles at 2.5 V and climbs to 3.0 V before the stress ends.

    T1 stays low for the first 5 ns, follows the rail from 6 ns and falls from 150 ns.
    """
    rail = [(0, 0), (10 * NS, 3.5), (20 * NS, 2.5), (200 * NS, 2.5), (250 * NS, 3.0),
            (512 * NS, 3.0), (520 * NS, 0), (560 * NS, 0)]
    trigger = [(0, 0), (5 * NS, 0), (6 * NS, 2.1), (10 * NS, 3.5), (20 * NS, 2.5),
               (150 * NS, 2.5), (trigger_fall, 0), (560 * NS, 0)]
    return sample(np.linspace(0, 560 * NS, 1121), SOURCE_ONTIME, rail, trigger)


def test_on_time_known_answer():
    time, _, rail, trigger = ontime_case()
    assert measure.on_time(time, rail, trigger) == pytest.approx(TIMEOUT - ARMED, abs=1e-12)


def test_on_time_is_rail_based_timeout_not_half_rail():
    time, _, rail, trigger = ontime_case(trigger_fall=250 * NS)
    expected = 150 * NS + 100 * NS * 0.1 - ARMED
    assert measure.on_time(time, rail, trigger) == pytest.approx(expected, abs=1e-12)


def test_on_time_fails_when_trigger_never_high():
    time, _, rail, _ = ontime_case()
    with pytest.raises(MeasureError, match="never reaches"):
        measure.on_time(time, rail, 0.5 * rail)


def test_on_time_fails_when_trigger_never_falls():
    time, _, rail, _ = ontime_case()
    with pytest.raises(MeasureError, match="never falls"):
        measure.on_time(time, rail, rail)


def test_on_time_ignores_fall_on_collapsed_rail():
    time, _, rail, _ = ontime_case()
    trigger = np.where(time > 518 * NS, 0.0, rail)
    with pytest.raises(MeasureError, match="never falls"):
        measure.on_time(time, rail, trigger)


def test_on_time_fails_when_rail_stays_low():
    time, _, rail, trigger = ontime_case()
    with pytest.raises(MeasureError, match="never rises"):
        measure.on_time(time, 0.2 * rail, 0.2 * trigger)


#------------------------------------------------------------------------------
# Loop ring
#------------------------------------------------------------------------------

STEP_AT = 150 * NS
STEP_END = 190 * NS
PULSE_HOLD = 15 * NS
STEP_GRID = np.arange(0, STEP_END, 0.05 * NS)
RING_HZ = 1e9


def second_order(elapsed, damping):
    """Unit step response of a second-order loop, zero before the step."""
    omega = 2 * math.pi * RING_HZ
    elapsed = np.clip(elapsed, 0, None)
    ringing = omega * math.sqrt(1 - damping ** 2)
    return 1 - np.exp(-damping * omega * elapsed) * (
        np.cos(ringing * elapsed) + damping / math.sqrt(1 - damping ** 2) * np.sin(ringing * elapsed))


def overshoot_percent(damping):
    return 100 * math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2))


def kick(elapsed, damping, height):
    """Impulse response of the same loop, as a kick coupled into T1 leaves it."""
    omega = 2 * math.pi * RING_HZ
    elapsed = np.clip(elapsed, 0, None)
    ringing = omega * math.sqrt(1 - damping ** 2)
    return height * np.exp(-damping * omega * elapsed) * np.sin(ringing * elapsed)


def feedthrough(elapsed, height, tau=0.3 * NS):
    """Part of a coupled kick that decays at T1's own node, outside the loop."""
    return np.where(elapsed > 0, height * np.exp(-np.clip(elapsed, 0, None) / tau), 0.0)


def held_case(response, drift=-1e6, bend=0.0, fall_at=40 * NS, step=1.0):
    """Stress held on an unpowered rail, T1 timed out and drifting, source stepped at STEP_AT.

    After the timeout T1 drifts by drift V/s, bending by bend V/s per second.
    """
    source = [(0, 0), (10 * NS, 16.5), (STEP_AT, 16.5), (STEP_AT + 0.2 * NS, 16.5 + step),
              (STEP_END, 16.5 + step)]
    rail = [(0, 0), (10 * NS, 2.0), (STEP_END, 2.4)]
    settled = fall_at + 40 * NS
    trigger = [(0, 0), (10 * NS, 2.0), (fall_at, 2.0 + 0.4 * (fall_at - 10 * NS) / (180 * NS)),
               (settled, 1.0), (STEP_END, 1.0)]
    time, source, rail, trigger = sample(STEP_GRID, source, rail, trigger)
    since = np.clip(time - settled, 0, None)
    return time, source, rail, trigger + drift * since + bend * since ** 2 + response(time - STEP_AT)


def powered_case(response, hold=PULSE_HOLD):
    """Rail held at 1.98 V with T1 low, then a pulse at STEP_AT held for hold."""
    top = STEP_AT + 0.2 * NS + hold
    source = [(0, 0), (STEP_AT, 0), (STEP_AT + 0.2 * NS, 16.5), (top, 16.5),
              (top + 0.2 * NS, 0), (STEP_END, 0)]
    rail = [(0, 0), (20 * NS, 1.98), (STEP_AT, 1.98), (STEP_AT + 0.5 * NS, 3.4),
            (top, 3.4), (top + 1 * NS, 1.98), (STEP_END, 1.98)]
    time, source, rail = sample(STEP_GRID, source, rail)
    return time, source, rail, response(time - STEP_AT)


def regulating(damping):
    """T1 on a powered rail: a ring on a climb of 0.9 V, sinking 40 mV/ns as RC charges."""
    def response(elapsed):
        return 0.9 * second_order(elapsed, damping) - 40e6 * np.clip(elapsed, 0, None)
    return response


def test_loop_ring_known_values():
    assert overshoot_percent(0.2) == pytest.approx(52.7, abs=0.05)
    assert overshoot_percent(0.4) == pytest.approx(25.4, abs=0.05)
    assert overshoot_percent(0.7) == pytest.approx(4.6, abs=0.05)


@pytest.mark.parametrize("damping", [0.2, 0.4, 0.7])
@pytest.mark.parametrize("change", [20e-3, -20e-3])
@pytest.mark.parametrize("drift, bend", [(-2e6, 2e13), (2e6, -2e13)])
def test_loop_ring_of_held_stress(damping, change, drift, bend):
    case = held_case(lambda elapsed: change * second_order(elapsed, damping), drift, bend)
    assert 100 * measure.loop_ring(*case, powered=False) == pytest.approx(
        overshoot_percent(damping), rel=0.03)


@pytest.mark.parametrize("damping", [0.2, 0.4, 0.7])
def test_loop_ring_ignores_coupled_kick(damping):
    """A kick four times the step, through the loop and at T1's node, leaves the figure alone."""
    def response(elapsed):
        return (10e-3 * second_order(elapsed, damping) + kick(elapsed, damping, 40e-3)
                + feedthrough(elapsed, 40e-3))
    case = held_case(response, bend=2e13)
    assert 100 * measure.loop_ring(*case, powered=False) == pytest.approx(
        overshoot_percent(damping), rel=0.03)


@pytest.mark.parametrize("damping", [0.2, 0.4, 0.7])
def test_loop_ring_of_powered_pulse(damping):
    case = powered_case(regulating(damping))
    assert 100 * measure.loop_ring(*case, powered=True) == pytest.approx(
        overshoot_percent(damping), rel=0.03)


def slewing(damping, slew=3e9, until=0.4 * NS, final=0.9):
    """T1 slews at slew V/s to until, then rings freely toward final from where it got to."""
    omega = 2 * math.pi * RING_HZ
    sigma, ringing = damping * omega, omega * math.sqrt(1 - damping ** 2)
    start = slew * until - final
    sine = (slew + sigma * start) / ringing

    def response(elapsed):
        elapsed = np.clip(elapsed, 0, None)
        after = np.clip(elapsed - until, 0, None)
        free = final + np.exp(-sigma * after) * (start * np.cos(ringing * after) + sine * np.sin(ringing * after))
        return np.where(elapsed < until, slew * elapsed, free) - 40e6 * elapsed
    return response


@pytest.mark.parametrize("damping", [0.2, 0.4])
def test_loop_ring_skips_slewing_rise(damping):
    """inv1 slews T1 up on a powered rail before the loop takes over, so the span starts at T1's first turn."""
    case = powered_case(slewing(damping))
    assert 100 * measure.loop_ring(*case, powered=True) == pytest.approx(
        overshoot_percent(damping), rel=0.03)


def test_loop_ring_of_lasting_ring():
    case = powered_case(regulating(0.05))
    assert 100 * measure.loop_ring(*case, powered=True) == pytest.approx(
        overshoot_percent(0.05), rel=0.03)


def test_loop_ring_of_sustained_ring_is_whole():
    case = held_case(lambda elapsed: 20e-3 * second_order(elapsed, 0.0))
    assert measure.loop_ring(*case, powered=False) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("damping, height", [(-0.02, 2e-3), (-0.05, 1e-6)])
def test_loop_ring_of_growing_ring_fails_the_row(damping, height):
    """Swings that grow by exp(pi |z| / sqrt(1 - z^2)) a half cycle, to some 0.3 V, read above 100 %."""
    case = held_case(lambda elapsed: height * second_order(elapsed, damping), bend=2e13)
    figure = 100 * measure.loop_ring(*case, powered=False)
    assert figure > 100
    assert figure == pytest.approx(overshoot_percent(damping), rel=0.01)


def test_loop_ring_of_late_growing_ring_fails_the_row():
    """The damped fast loop rings first, then a slow ring grows out of 0.1 mV to some 0.1 V."""
    def response(elapsed):
        slow = np.where(elapsed > 0, 1e-4 * np.exp(elapsed / (6 * NS)) * np.sin(2 * math.pi * elapsed / (8 * NS)), 0)
        return 20e-3 * second_order(elapsed, 0.4) + slow
    case = held_case(response)
    assert measure.loop_ring(*case, powered=False) > 1.0


def relaxation(envelope_ns, height=20e-3):
    """A square-shouldered swing at 100 MHz whose size changes by exp(t / envelope_ns)."""
    def response(elapsed):
        swing = height * np.exp(elapsed / (envelope_ns * NS)) * np.tanh(3 * np.sin(2 * math.pi * elapsed / (10 * NS)))
        return np.where(elapsed > 0, swing, 0.0)
    return response


@pytest.mark.xfail(reason="no single ring explains a limit cycle's square swings, so a growing "
                          "one fails as an undecided fit rather than reading above 100 %",
                   raises=MeasureError, strict=True)
def test_loop_ring_of_growing_relaxation_fails_the_row():
    case = held_case(relaxation(20.0, 1e-3), bend=2e13)
    assert measure.loop_ring(*case, powered=False) > 1.0


def test_loop_ring_fails_on_decaying_relaxation():
    case = held_case(relaxation(-20.0), bend=2e13)
    with pytest.raises(MeasureError, match="neither a ring nor real poles"):
        measure.loop_ring(*case, powered=False)


def test_loop_ring_fails_on_two_decaying_rings():
    """A second ring at 0.4 GHz, as a second loop through the PMOS array would give, is no single ring."""
    def response(elapsed):
        slow = kick(elapsed * 0.4, 0.1, 10e-3)
        return 20e-3 * second_order(elapsed, 0.2) + slow
    case = held_case(response)
    with pytest.raises(MeasureError, match="neither a ring nor real poles"):
        measure.loop_ring(*case, powered=False)


@pytest.mark.parametrize("tau", [0.3 * NS, 3 * NS])
@pytest.mark.parametrize("change", [20e-3, -20e-3])
def test_loop_ring_of_overdamped_loop_is_zero(tau, change):
    def response(elapsed):
        elapsed = np.clip(elapsed, 0, None)
        return change * (1 - np.exp(-elapsed / tau))
    case = held_case(response, bend=2e13)
    assert measure.loop_ring(*case, powered=False) == 0.0


def test_loop_ring_of_two_real_poles_is_zero():
    def response(elapsed):
        elapsed = np.clip(elapsed, 0, None)
        return 20e-3 * (1 - 1.5 * np.exp(-elapsed / (1 * NS)) + 0.5 * np.exp(-elapsed / (0.2 * NS)))
    case = held_case(response, bend=2e13)
    assert measure.loop_ring(*case, powered=False) == 0.0


def test_loop_ring_fails_when_nothing_explains_response():
    """T1 falls to VSS within the span, which opens the loop: no fit can be trusted."""
    def response(elapsed):
        collapse = 1.2 / (1 + np.exp(-(elapsed - 20 * NS) / (1 * NS)))
        return regulating(0.4)(elapsed) + 40e6 * np.clip(elapsed - 20 * NS, 0, None) - collapse
    case = powered_case(response, hold=35 * NS)
    with pytest.raises(MeasureError, match="neither a ring nor real poles"):
        measure.loop_ring(*case, powered=True)


def test_loop_ring_fails_before_timeout():
    case = held_case(lambda elapsed: 20e-3 * second_order(elapsed, 0.2), fall_at=140 * NS)
    with pytest.raises(MeasureError, match="before the trigger times out"):
        measure.loop_ring(*case, powered=False)


def test_loop_ring_fails_without_response():
    case = held_case(lambda elapsed: 0 * elapsed)
    with pytest.raises(MeasureError, match="does not follow"):
        measure.loop_ring(*case, powered=False)


def test_loop_ring_fails_without_step():
    time, source, rail, trigger = held_case(lambda elapsed: 0 * elapsed, step=0.0)
    with pytest.raises(MeasureError, match="not held"):
        measure.loop_ring(time, source, rail, trigger, powered=False)
    with pytest.raises(MeasureError, match="no rising step"):
        measure.loop_ring(time, 0 * source, rail, trigger, powered=False)


def test_loop_ring_fails_on_step_during_rise():
    time, _, rail, trigger = held_case(lambda elapsed: 20e-3 * second_order(elapsed, 0.2))
    source = np.interp(time, [0, STEP_AT - 2 * NS, STEP_AT + 0.2 * NS, STEP_END], [0, 16.5, 17.5, 17.5])
    with pytest.raises(MeasureError, match="not held"):
        measure.loop_ring(time, source, rail, trigger, powered=False)


def test_loop_ring_fails_on_short_run():
    time, source, rail, trigger = held_case(lambda elapsed: 20e-3 * second_order(elapsed, 0.2))
    keep = time <= STEP_AT + 8 * NS
    with pytest.raises(MeasureError, match="of response follows"):
        measure.loop_ring(time[keep], source[keep], rail[keep], trigger[keep], powered=False)


def test_loop_ring_fails_on_short_pulse():
    case = powered_case(regulating(0.2), hold=5 * NS)
    with pytest.raises(MeasureError, match="of response follows"):
        measure.loop_ring(*case, powered=True)


def test_loop_ring_fails_when_clamp_not_idle():
    time, source, rail, trigger = powered_case(regulating(0.2))
    with pytest.raises(MeasureError, match="not idle"):
        measure.loop_ring(time, source, rail, trigger + 0.5, powered=True)


def test_loop_ring_fails_on_coarse_samples():
    time, source, rail, trigger = held_case(lambda elapsed: 20e-3 * second_order(elapsed, 0.2))
    coarse = np.arange(0, STEP_END, 4 * NS)
    coarse = np.unique(np.concatenate([coarse, [STEP_AT, STEP_AT + 0.2 * NS]]))
    waves = [np.interp(coarse, time, wave) for wave in (source, rail, trigger)]
    with pytest.raises(MeasureError, match="too coarsely"):
        measure.loop_ring(coarse, *waves, powered=False)


def test_turning_points_skip_small_reversals():
    wave = np.array([0.0, 1.0, 0.99, 1.0, 0.2, 0.21, 0.6, 0.59])
    assert measure.turning_points(wave, 0.05) == [0, 1, 4, 6]


def stability_data(dampings):
    cases = {}
    for (_, copy, powered), damping in zip(measure.LOOPS, dampings):
        if powered:
            cases[copy] = powered_case(regulating(damping))
        else:
            cases[copy] = held_case(lambda elapsed: 20e-3 * second_order(elapsed, damping))
    time = np.unique(np.round(np.concatenate([case[0] for case in cases.values()]), 15))
    data = {"time": time}
    for copy, case in cases.items():
        for node, wave in zip(measure.loop_nodes(copy), case[1:]):
            data[node] = np.interp(time, case[0], wave)
    return data


@pytest.mark.parametrize("dampings", [(0.2, 0.4, 0.7), (0.7, 0.2, 0.4), (0.4, 0.7, 0.2), (0.7, 0.4, 0.2)])
def test_stability_figures_take_worst(dampings):
    values = dict(measure.stability_figures(stability_data(dampings)))
    for (name, _, _), damping in zip(measure.LOOPS, dampings):
        assert values[name] == pytest.approx(overshoot_percent(damping), rel=0.03)
    assert values["overshoot"] == pytest.approx(overshoot_percent(0.2), rel=0.03)


#------------------------------------------------------------------------------
# Timer time constant
#------------------------------------------------------------------------------

TAU = 220 * NS
STEP_MIDDLE = 20.0005 * US


def timer_case(tau=TAU, end=22 * US):
    supply = [(0, 0), (10 * US, 1.8), (20 * US, 1.8), (20.001 * US, 1.85), (22 * US, 1.85)]
    grid = np.concatenate([np.linspace(0, 19.9 * US, 200), np.arange(19.9 * US, 22 * US, 0.5 * NS)])
    time, supply = sample(grid, supply)
    elapsed = np.clip(time - STEP_MIDDLE, 0, None)
    node = np.where(time < 10 * US, supply, 1.8 + 0.05 * (1 - np.exp(-elapsed / tau)))
    keep = time <= end
    return time[keep], supply[keep], node[keep]


@pytest.mark.parametrize("tau", [TAU, TAU / 2])
def test_timer_tau_known_answer(tau):
    time, supply, node = timer_case(tau)
    assert measure.timer_tau(time, supply, node) == pytest.approx(tau, abs=0.5 * NS)


def test_timer_tau_fails_without_step():
    time, supply, node = timer_case()
    ramp_only = np.minimum(supply, 1.8)
    with pytest.raises(MeasureError, match="before its step"):
        measure.timer_tau(time, ramp_only, node)


def test_timer_tau_fails_on_short_run():
    time, supply, node = timer_case(end=20.6 * US)
    with pytest.raises(MeasureError, match="time constants"):
        measure.timer_tau(time, supply, node)


def test_timer_tau_fails_when_node_does_not_follow():
    time, supply, _ = timer_case()
    with pytest.raises(MeasureError, match="does not follow"):
        measure.timer_tau(time, supply, np.full_like(time, 1.8))


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def test_cli_ontime():
    result = run_cli("ontime", CASES / "ontime_small.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["t_on"]
    assert values["t_on"] == pytest.approx((TIMEOUT - ARMED) / NS, rel=1e-5)


def test_cli_glitch():
    result = run_cli("glitch", CASES / "glitch_small.dat")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["idelta"] == pytest.approx(45, rel=1e-4)
    assert values["vdelta"] == pytest.approx(4.7, rel=1e-5)
    assert values["ipeak"] == pytest.approx(0.8, rel=1e-5)


def stability_file(path, columns):
    data = stability_data((0.2, 0.4, 0.7))
    header = ["time", *columns]
    return write(path, header, *(data[name] for name in header))


def test_cli_stability(tmp_path):
    names = measure.BENCHES["stability"][0]
    result = run_cli("stability", stability_file(tmp_path / "stability.dat", names))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["os_low", "os_high", "os_powered", "overshoot"]
    assert values["os_low"] == pytest.approx(52.7, rel=0.03)
    assert values["os_high"] == pytest.approx(25.4, rel=0.03)
    assert values["os_powered"] == pytest.approx(4.6, rel=0.03)
    assert values["overshoot"] == pytest.approx(52.7, rel=0.03)


def test_cli_stability_fails_on_missing_copy(tmp_path):
    names = [name for name in measure.BENCHES["stability"][0] if name != "v(xc.xclamp.t1)"]
    result = run_cli("stability", stability_file(tmp_path / "stability.dat", names))
    assert result.returncode != 0
    assert "v(xc.xclamp.t1)" in result.stderr
    assert result.stdout == ""


def test_cli_stability_fails_on_garbled_value(tmp_path):
    path = stability_file(tmp_path / "stability.dat", measure.BENCHES["stability"][0])
    lines = path.read_text().splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run_cli("stability", path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_cli_fails_on_missing_node():
    result = run_cli("ontime", CASES / "ontime_no_t1.dat")
    assert result.returncode != 0
    assert "v(xdut.xclamp.t1)" in result.stderr
    assert result.stdout == ""


def test_cli_fails_on_missing_file(tmp_path):
    result = run_cli("tlp", tmp_path / "tlp.dat")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_cli_fails_on_unknown_bench():
    result = run_cli("noise", CASES / "ontime_small.dat")
    assert result.returncode != 0


#------------------------------------------------------------------------------
# Rail ripple
#------------------------------------------------------------------------------

RIPPLE_GRID = np.arange(0, 700 * NS, 0.1 * NS)
RELEASE_AT = 300 * NS


def ripple_case(amplitude, period=10 * NS, release_at=RELEASE_AT):
    """Rail held at 2 V, released at release_at, then climbing 5 V/us with a sine on it."""
    source = [(0, 0), (10 * NS, 29.0), (610 * NS, 29.0), (620 * NS, 0), (700 * NS, 0)]
    rail = [(0, 0), (10 * NS, 2.0), (release_at, 2.0), (release_at + 1 * NS, 2.6),
            (610 * NS, 2.6 + 5e6 * (610 * NS - release_at)), (620 * NS, 0), (700 * NS, 0)]
    trigger = [(0, 0), (10 * NS, 2.0), (release_at, 2.0), (release_at + 1 * NS, 1.5),
               (620 * NS, 1.5), (630 * NS, 0), (700 * NS, 0)]
    latch = [(0, 0), (10 * NS, 0.0), (release_at, 0.0), (release_at + 1 * NS, 2.6),
             (610 * NS, 2.6 + 5e6 * (610 * NS - release_at)), (620 * NS, 0), (700 * NS, 0)]
    time, source, rail, trigger, latch = sample(RIPPLE_GRID, source, rail, trigger, latch)
    after = (time > release_at + 1 * NS) & (time < 610 * NS)
    rail = rail + np.where(after, amplitude * np.sin(2 * math.pi * (time - release_at) / period), 0)
    return time, source, rail, trigger, latch


@pytest.mark.parametrize("amplitude", [5e-3, 40e-3])
def test_rail_ripple_known_answer(amplitude):
    assert measure.rail_ripple(*ripple_case(amplitude)) == pytest.approx(amplitude, rel=0.05)


def test_rail_ripple_of_clean_climb_is_small():
    assert measure.rail_ripple(*ripple_case(0.0)) < 1e-4


def test_rail_ripple_skips_release_step():
    """The 0.6 V step at the release is not ripple."""
    assert measure.rail_ripple(*ripple_case(2e-3)) < 3e-3


def test_rail_ripple_without_release_starts_at_timeout():
    """A latch held low makes no release step, and the span starts at T1's timeout."""
    time, source, rail, trigger, latch = ripple_case(5e-3)
    assert measure.rail_ripple(time, source, rail, trigger, 0 * latch) == pytest.approx(5e-3, rel=0.05)


def test_rail_ripple_fails_on_late_release():
    with pytest.raises(MeasureError, match="source ends before"):
        measure.rail_ripple(*ripple_case(5e-3, release_at=560 * NS))


def test_latch_end_known_answer():
    time, source, rail, trigger, latch = ripple_case(0.0)
    assert measure.latch_end(time, source, rail, latch) == pytest.approx(1.0, abs=1e-3)
    assert measure.latch_end(time, source, rail, 0.25 * latch) == pytest.approx(0.25, abs=1e-3)


def test_latch_end_reads_the_end_of_the_held_source():
    """T2 pulled down only after the source has ended does not count."""
    time, source, rail, trigger, latch = ripple_case(0.0)
    late = np.where(time > 615 * NS, 0.0, latch)
    assert measure.latch_end(time, source, rail, late) == pytest.approx(1.0, abs=1e-3)
    early = np.where((time > 600 * NS) & (time < 605 * NS), 0.1 * latch, latch)
    assert measure.latch_end(time, source, rail, early) == pytest.approx(0.1, abs=1e-3)


def test_latch_end_fails_on_unpowered_rail():
    time, source, rail, trigger, latch = ripple_case(0.0)
    with pytest.raises(MeasureError, match="not powered"):
        measure.latch_end(time, source, 0 * rail, latch)


@pytest.mark.parametrize("first, second", [(5e-3, 30e-3), (30e-3, 5e-3)])
def test_ripple_figures_take_worst(first, second):
    data = {}
    for index, level in enumerate(measure.RIPPLE_LEVELS):
        amplitude = first if index == 1 else second if index == 4 else 1e-3
        time, *waves = ripple_case(amplitude)
        data["time"] = time
        data.update(zip(measure.ripple_nodes(level), waves))
    values = dict(measure.ripple_figures(data))
    assert values["ripple"] == pytest.approx(1e3 * max(first, second), rel=0.05)
    assert values["ripple_3v"] == pytest.approx(1e3 * first, rel=0.05)


def ripple_levels(change):
    """Data of every source level, the ripple case changed by change(index, time, *waves)."""
    data = {}
    for index, level in enumerate(measure.RIPPLE_LEVELS):
        time, *waves = ripple_case(1e-3)
        data["time"] = time
        data.update(zip(measure.ripple_nodes(level), change(index, time, *waves)))
    return data


@pytest.mark.parametrize("low, high", [(1.2, 1.5), (1.5, 1.2)])
def test_ripple_figures_take_highest_rail(low, high):
    def bumped(index, time, source, rail, trigger, latch):
        bump = low if index == 0 else high if index == 5 else 0.0
        return source, rail + np.where((time > 400 * NS) & (time < 401 * NS), bump, 0.0), trigger, latch

    at_bump = 2.6 + 5e6 * (400 * NS - RELEASE_AT)
    values = dict(measure.ripple_figures(ripple_levels(bumped)))
    assert values["vmax"] == pytest.approx(at_bump + max(low, high), abs=0.01)


def ripple_data(latch_share=1.0, held_level=None):
    """The ripple bench's columns, T2 scaled at every level and T1 held at the rail at one."""
    data = {}
    for level in measure.RIPPLE_LEVELS:
        time, source, rail, trigger, latch = ripple_case(1e-3)
        if level == held_level:
            trigger = rail.copy()
        data["time"] = time
        data.update(zip(measure.ripple_nodes(level), (source, rail, trigger, latch_share * latch)))
    return data


def test_ripple_figures_without_timeout_keep_latch():
    values = dict(measure.ripple_figures(ripple_data(0.02, held_level="16v5")))
    assert isinstance(values["ripple_16v5"], MeasureError)
    assert isinstance(values["ripple"], MeasureError)
    assert values["ripple_3v"] == pytest.approx(1.0, rel=0.05)
    assert values["t2_end"] == pytest.approx(2.0, abs=0.1)


def write_ripple(path, data):
    header = ["time"] + [node for level in measure.RIPPLE_LEVELS for node in measure.ripple_nodes(level)]
    rows = np.column_stack([data[name] for name in header])
    rows = rows[np.concatenate(([True], np.diff(rows[:, 0]) > 1e-15))]
    lines = [" ".join(header)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_cli_prints_latch_without_ripple(tmp_path):
    path = write_ripple(tmp_path / "ripple.dat", ripple_data(0.02, held_level="16v5"))
    result = run_cli("ripple", path)
    assert result.returncode == 0
    values = figures(result.stdout)
    assert "ripple" not in values and "ripple_16v5" not in values
    assert values["t2_end"] == pytest.approx(2.0, abs=0.1)
    assert "no ripple_16v5" in result.stderr and "no ripple:" in result.stderr


def test_cli_fails_on_ripple_without_source(tmp_path):
    data = ripple_data()
    data[measure.ripple_nodes("2v5")[0]] = 0 * data["time"]
    path = write_ripple(tmp_path / "ripple.dat", data)
    result = run_cli("ripple", path)
    assert result.returncode != 0
    assert "never rises" in result.stderr


@pytest.mark.parametrize("first, second", [(0.3, 0.8), (0.8, 0.3)])
def test_ripple_figures_take_lowest_latch(first, second):
    def scaled(index, time, source, rail, trigger, latch):
        share = first if index == 0 else second if index == 5 else 1.0
        return source, rail, trigger, share * latch

    values = dict(measure.ripple_figures(ripple_levels(scaled)))
    assert values["t2_end"] == pytest.approx(100 * min(first, second), abs=0.1)
    assert values["t2_end_2v5"] == pytest.approx(100 * first, abs=0.1)
    assert values["t2_end_29v"] == pytest.approx(100 * second, abs=0.1)


#------------------------------------------------------------------------------
# Loop gain
#------------------------------------------------------------------------------

LOOP_FREQUENCY = np.logspace(7, 11, 161)


def two_pole_loop(gain, first_hz, second_hz):
    s = 1j * LOOP_FREQUENCY
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def test_middlebrook_recovers_loop_gain():
    """A driver of gain A and output impedance into a load, z = Zo Ya."""
    loop, load = 30.0, 0.4
    voltage_ratio = loop + load
    current_ratio = (1 + loop) / load
    assert measure.middlebrook(voltage_ratio, current_ratio) == pytest.approx(loop / (1 + load))


def test_loop_margins_known_answer():
    # unity crossing of 100 / ((1 + s)(1 + s / 10)) in units of the first pole
    gain = two_pole_loop(100.0, 1e7, 1e8)
    magnitude = np.abs(gain)
    crossing = np.interp(0.0, -np.log10(magnitude), np.log10(LOOP_FREQUENCY))
    expected = 180 - np.degrees(np.arctan(10 ** crossing / 1e7) + np.arctan(10 ** crossing / 1e8))
    phase, margin = measure.loop_margins(LOOP_FREQUENCY, gain)
    assert phase == pytest.approx(expected, abs=0.5)
    assert 15 < phase < 25


def test_loop_margins_gain_margin_at_phase_crossing():
    s = 1j * LOOP_FREQUENCY
    gain = 10.0 / (1 + s / 1e8) ** 3
    phase, margin = measure.loop_margins(LOOP_FREQUENCY, gain)
    # -180 degrees at sqrt(3) times the pole, where |T| = 10 / 8
    assert margin == pytest.approx(-20 * math.log10(10 / 8), abs=0.2)
    assert phase < 0


def test_loop_margins_fail_without_crossing():
    with pytest.raises(MeasureError, match="does not fall below one"):
        measure.loop_margins(LOOP_FREQUENCY[:20], two_pole_loop(100.0, 1e9, 1e10)[:20])


def test_loop_margins_fail_on_positive_feedback():
    with pytest.raises(MeasureError, match="not negative feedback"):
        measure.loop_margins(LOOP_FREQUENCY, -two_pole_loop(100.0, 1e7, 1e8))


def test_loop_margins_fail_on_garbled_frequency():
    with pytest.raises(MeasureError, match="not increasing"):
        measure.loop_margins(LOOP_FREQUENCY[::-1], two_pole_loop(100.0, 1e7, 1e8))


#------------------------------------------------------------------------------
# T2 figures
#------------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [(0.85, 0.95), (0.95, 0.85)])
def test_glitch_latch_low_takes_lowest(first, second):
    time = np.arange(0, 40e-6, 10e-9)
    supply = np.interp(time, [0, 10e-6, 30e-6, 30.01e-6, 30.11e-6, 30.12e-6, 40e-6],
                       [0, 1.98, 1.98, 2.98, 2.98, 1.98, 1.98])
    fraction = np.where((time > 30.02e-6) & (time < 30.05e-6), first,
                        np.where((time > 30.06e-6) & (time < 30.1e-6), second, 1.0))
    assert measure.glitch_latch_low(time, supply, supply, fraction * supply) == pytest.approx(
        min(first, second), abs=1e-3)
