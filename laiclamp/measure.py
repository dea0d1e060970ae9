#==============================================================================
# measure.py   bench figures from ngspice wrdata files
#==============================================================================

import argparse
import math
import sys

import numpy as np
from scipy.interpolate import BSpline
from scipy.optimize import least_squares


MIN_ROWS       = 3        # rows of data a file must hold
LEAK_SPAN      = 10e-6    # s, window at the end of the leak run
FLATNESS       = 1e-3     # relative supply spread allowed in a window
EDGE_FRACTION  = 1e-3     # of an edge's swing, marks where it starts
RAMP_HOLD      = 1e-6     # s, least hold after the power-up ramp
STEADY_SPAN    = 5e-6     # s, steady mean before the glitch
GLITCH_START   = 2e-6     # s after the falling edge
GLITCH_STOP    = 3e-6     # s after the falling edge
STEP_FLAT      = 1e-6     # s, least flat supply before the timer step
TAU_SETTLE     = 5.0      # time constants of data after the timer step
RAIL_ARMED     = 1.0      # V, rail level that starts the on-time
TRIGGER_HIGH   = 0.9      # of the rail, T1 counted as on
STRESS_TOP     = 0.99     # of the source top, stress counted as held
STEP_FIT       = 10e-9    # s, straight-line trend of T1 before a disturbance
RING_LEAST     = 10e-9    # s, shortest response read after a disturbance
# The spline trend takes up any ring slower than one cycle a knot, so the
# ring is looked for only above 1 / RING_TREND, some 67 MHz.
RING_TREND     = 15e-9    # s, knot spacing of the spline trend under the ring
RING_CYCLES    = 1.5      # least ring cycles within the span read
RING_TURN      = 0.005    # of the response's range, least reversal counted as a turn
RING_CLEAR     = 3.0      # error ratio that shows a ring over real poles
RING_NOISE     = 1e-4     # of the response, error taken as numerical noise
RING_MISFIT    = 0.02     # of the response, largest error of a fit that explains T1
RING_STARTS    = 4        # best grid points refined by least squares
MIN_SWING      = 1e-4     # V, least swing of T1 after a disturbance
TRIGGER_IDLE   = 0.1      # of the rail, T1 counted as off
RIPPLE_MEAN    = 20e-9    # s, running mean taken off the rail
RIPPLE_ARMED   = 0.5      # V, the clamp holds a 2.5 V source's rail near 0.9 V
RIPPLE_SETTLE  = 50e-9    # s after the timeout, see rail_ripple
RELEASE_LEVEL  = 0.5      # of the rail, T2 counted as released
HOLD_SHARE     = 0.5      # of the rail, inv1's trip at tt and F's switching level
HOLD_ARMED     = 0.9      # of the rail, F counted as armed


class MeasureError(Exception):
    pass


#------------------------------------------------------------------------------
# wrdata reader
#------------------------------------------------------------------------------

def read_wrdata(path, names, scale="time", least=MIN_ROWS, increasing=True):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames,
    its scale first. A nested DC sweep repeats its scale, so it passes
    increasing=False."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0]
    if header[0] != scale:
        raise MeasureError(f"{path} has no header starting with '{scale}'")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} repeats a column name")
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)}")

    rows = lines[1:]
    if len(rows) < least:
        raise MeasureError(f"{path} has {len(rows)} rows, fewer than {least}")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    columns = {name: table[:, header.index(name)] for name in [scale, *names]}
    if increasing and np.any(np.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path} has {scale} not increasing")
    return columns


#------------------------------------------------------------------------------
# Waveform helpers
#------------------------------------------------------------------------------

def segment(time, wave, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, wave)], wave[inside],
                             [np.interp(stop, time, wave)]))
    return times, values


def mean(time, wave, start, stop):
    times, values = segment(time, wave, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def crossings(time, wave, level, rising):
    above = wave >= level
    if rising:
        index = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0] + 1
    before, after = wave[index - 1], wave[index]
    return time[index - 1] + (level - before) / (after - before) * (time[index] - time[index - 1])


def crossing(time, wave, level, rising, after=None):
    times = crossings(time, wave, level, rising)
    if after is not None:
        times = times[times >= after]
    return float(times[0]) if len(times) else None


def last_crossing(time, wave, level, rising, before):
    times = crossings(time, wave, level, rising)
    times = times[times <= before]
    return float(times[-1]) if len(times) else None


def settled_since(time, wave, tolerance):
    """Start of the final run of samples within tolerance of the last one."""
    away = np.nonzero(np.abs(wave - wave[-1]) > tolerance)[0]
    if len(away) == 0:
        return None
    return time[away[-1] + 1]


def check_flat(time, wave, start, stop, what):
    _, values = segment(time, wave, start, stop)
    level = np.mean(values)
    if np.ptp(values) > FLATNESS * abs(level) or level == 0:
        raise MeasureError(f"{what} is not flat within {FLATNESS:.1%} from {start:.6g} to {stop:.6g} s")
    return level


#------------------------------------------------------------------------------
# Stimulus events
#------------------------------------------------------------------------------

def source_falls(time, source, fraction):
    """First time after its peak that the source falls below a fraction of its top."""
    top = np.max(source)
    if top <= 0:
        raise MeasureError("the source never rises")
    peak = int(np.argmax(source))
    end = crossing(time, source, fraction * top, rising=False, after=time[peak])
    if end is None:
        raise MeasureError("the source pulse does not end within the data")
    return end


def pulse_end(time, source):
    """End of the stress, the last time the source is near its top."""
    return source_falls(time, source, STRESS_TOP)


def check_pulse_complete(time, source):
    end = pulse_end(time, source)
    top = np.max(source)
    if crossing(time, source, (1 - STRESS_TOP) * top, rising=False, after=end) is None:
        raise MeasureError("the source does not fall back within the data")


def glitch_edges(time, supply):
    """Start of the rise and start of the fall of the supply glitch."""
    base = supply[-1]
    peak = int(np.argmax(supply))
    top = supply[peak]
    swing = top - base
    if base <= 0 or swing <= FLATNESS * base:
        raise MeasureError("no glitch above the supply level was found")
    rise = last_crossing(time, supply, base + EDGE_FRACTION * swing, rising=True, before=time[peak])
    fall = crossing(time, supply, top - EDGE_FRACTION * swing, rising=False, after=time[peak])
    if rise is None or fall is None:
        raise MeasureError("the glitch edges were not found")
    if crossing(time, supply, base + EDGE_FRACTION * swing, rising=False, after=fall) is None:
        raise MeasureError("the supply does not return from the glitch")
    return rise, fall


def disturbance(time, source):
    """Start of the last rising edge of the source and where it leaves its top."""
    top = float(np.max(source))
    first = int(np.argmax(source >= top - EDGE_FRACTION * abs(top)))
    index = first
    while index > 0 and source[index - 1] < source[index]:
        index -= 1
    start, swing = time[index], top - source[index]
    if swing <= 0:
        raise MeasureError("the source has no rising step")
    if start - STEP_FIT < time[0]:
        raise MeasureError("the source is not held before its step")
    _, before = segment(time, source, start - STEP_FIT, start)
    if np.ptp(before) > EDGE_FRACTION * swing:
        raise MeasureError("the source is not held before its step")
    end = crossing(time, source, top - EDGE_FRACTION * swing, rising=False, after=time[first])
    return start, end


def supply_step(time, supply):
    """Start and middle of the last rising step of a held supply."""
    final = supply[-1]
    tolerance = FLATNESS * abs(final) / 10
    settled = settled_since(time, supply, tolerance)
    if settled is None:
        raise MeasureError("the supply has no step")
    if settled >= time[-1]:
        raise MeasureError("the supply is not flat after its step")

    bottom = int(np.searchsorted(time, settled)) - 1
    while bottom > 0 and supply[bottom - 1] < supply[bottom] - tolerance / 100:
        bottom -= 1
    low, start = supply[bottom], time[bottom]
    if final - low <= tolerance:
        raise MeasureError("the supply has no rising step")
    if low < final / 2:
        raise MeasureError("the supply is not powered before its step")
    if start - STEP_FLAT < time[0]:
        raise MeasureError("the supply is not flat before its step")
    _, before = segment(time, supply, start - STEP_FLAT, start)
    if np.ptp(before) > tolerance:
        raise MeasureError("the supply is not flat before its step")

    middle = crossing(time, supply, (low + final) / 2, rising=True, after=start)
    return start, middle


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def leakage(time, supply, current):
    start, stop = time[-1] - LEAK_SPAN, time[-1]
    check_flat(time, supply, start, stop, "the supply")
    return mean(time, current, start, stop)


def peak_voltage(time, source, rail):
    check_pulse_complete(time, source)
    return float(np.max(rail))


def ramp_peak_current(time, supply, current):
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    settled = settled_since(time, supply, FLATNESS * final)
    if settled is None:
        raise MeasureError("the supply has no ramp")
    if time[-1] - settled < RAMP_HOLD:
        raise MeasureError("the supply is not held after its ramp")
    return float(np.max(current))


def glitch_window(time, supply):
    rise, fall = glitch_edges(time, supply)
    return rise, fall + GLITCH_START, fall + GLITCH_STOP


def current_delta(time, supply, current, window, event):
    """Largest distance of the current in the window from its steady mean
    before the event, window being (event start, window start, window stop)"""
    rise, start, stop = window
    check_flat(time, supply, rise - STEADY_SPAN, rise, f"the supply before the {event}")
    steady = mean(time, current, rise - STEADY_SPAN, rise)
    _, values = segment(time, current, start, stop)
    return float(np.max(np.abs(values - steady)))


def rail_delta(time, supply, rail, window, event):
    """Largest distance of the rail in the window from the supply there"""
    _, start, stop = window
    level = check_flat(time, supply, start, stop, f"the supply after the {event}")
    _, values = segment(time, rail, start, stop)
    return float(np.max(np.abs(values - level)))


def glitch_current_delta(time, supply, current):
    return current_delta(time, supply, current, glitch_window(time, supply), "glitch")


def glitch_rail_delta(time, supply, rail):
    return rail_delta(time, supply, rail, glitch_window(time, supply), "glitch")


def glitch_peak_current(time, supply, current):
    rise, start, _ = glitch_window(time, supply)
    _, values = segment(time, current, rise, start)
    return float(np.max(values))


def stress_window(time, source):
    """Start of the stress and the window 2 to 3 us after it ends."""
    top = float(np.max(source))
    if top <= 0:
        raise MeasureError("the source never rises")
    peak = time[int(np.argmax(source))]
    rise = last_crossing(time, source, EDGE_FRACTION * top, rising=True, before=peak)
    end = crossing(time, source, EDGE_FRACTION * top, rising=False, after=peak)
    if rise is None or end is None:
        raise MeasureError("the stress edges were not found")
    return rise, end + GLITCH_START, end + GLITCH_STOP


def release_current_delta(time, supply, source, current):
    return current_delta(time, supply, current, stress_window(time, source), "stress")


def release_rail_delta(time, supply, source, rail):
    return rail_delta(time, supply, rail, stress_window(time, source), "stress")


def trigger_timeout(time, rail, trigger, level=RAIL_ARMED):
    """Rail crossing level and the later fall of T1 from the rail."""
    armed = crossing(time, rail, level, rising=True)
    if armed is None:
        raise MeasureError(f"the rail never rises through {level:g} V")

    # Crossings on a rail below the level are left out, because T1 and the
    # rail meet near zero once the stress is over.
    margin = trigger - TRIGGER_HIGH * rail

    def powered(times):
        times = times[times >= armed]
        return times[np.interp(times, time, rail) >= level]

    if np.interp(armed, time, margin) >= 0:
        high = armed
    else:
        highs = powered(crossings(time, margin, 0.0, rising=True))
        if len(highs) == 0:
            raise MeasureError(f"T1 never reaches {TRIGGER_HIGH:g} of the rail")
        high = highs[0]
    timeouts = powered(crossings(time, margin, 0.0, rising=False))
    timeouts = timeouts[timeouts >= high]
    if len(timeouts) == 0:
        raise MeasureError(f"T1 never falls below {TRIGGER_HIGH:g} of the powered rail")
    return armed, float(timeouts[0])


def on_time(time, rail, trigger):
    armed, timeout = trigger_timeout(time, rail, trigger)
    return timeout - armed


def turning_points(wave, least):
    """Indices of the start, the alternating extremes and the end of a wave.

    A reversal counts as a turn only once the wave has come back by more
    than least, so that sampling noise on a flat stretch makes no turns.
    """
    points, extreme, rising = [0], 0, None
    for index in range(1, len(wave)):
        if rising is None:
            if abs(wave[index] - wave[0]) > least:
                rising, extreme = bool(wave[index] > wave[0]), index
        elif (wave[index] > wave[extreme]) == rising:
            extreme = index
        elif abs(wave[index] - wave[extreme]) > least:
            points.append(extreme)
            rising, extreme = not rising, index
    if rising is not None:
        points.append(extreme)
    return points


def running_mean(time, wave, span):
    """Centred running mean over span, on the samples whose span lies in the data."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(time) * (wave[1:] + wave[:-1]) / 2)))
    inside = (time - span / 2 >= time[0]) & (time + span / 2 <= time[-1])
    if not np.any(inside):
        raise MeasureError(f"the data is shorter than a {span:.3g} s running mean")
    centre = time[inside]
    high = np.interp(centre + span / 2, time, area)
    low = np.interp(centre - span / 2, time, area)
    return centre, (high - low) / span


def detrended(time, wave, start, stop, span):
    """Wave less its centred running mean, from start to stop."""
    times, values = segment(time, wave, max(time[0], start - span), min(time[-1], stop + span))
    centre, average = running_mean(times, values, span)
    keep = (centre >= start) & (centre <= stop)
    if np.count_nonzero(keep) < MIN_ROWS:
        raise MeasureError(f"fewer than {MIN_ROWS} samples from {start:.6g} to {stop:.6g} s")
    return centre[keep], np.interp(centre[keep], times, values) - average[keep]


def sample_weights(time):
    """Square roots of the trapezoid widths, so that a fit weighs time evenly."""
    steps = np.diff(time)
    widths = np.concatenate(([steps[0]], steps[:-1] + steps[1:], [steps[-1]])) / 2
    return np.sqrt(widths / np.mean(widths))


def spline_trend(elapsed, spacing):
    """Cubic B-spline columns with knots about spacing apart."""
    intervals = max(1, math.ceil(elapsed[-1] / spacing))
    inner = np.linspace(0.0, elapsed[-1], intervals + 1)
    knots = np.concatenate(([0.0] * 3, inner, [elapsed[-1]] * 3))
    return BSpline.design_matrix(elapsed, knots, 3).toarray()


def ring_columns(elapsed, ratio, omega):
    """Damped cosine and sine at omega, decaying by exp(-pi ratio) a half cycle.

    A growing ring is scaled to 1 at the end of the span, so that it cannot overflow.
    """
    reference = elapsed[-1] if ratio < 0 else 0.0
    envelope = np.exp(-ratio * omega * (elapsed - reference))
    return np.column_stack((envelope * np.cos(omega * elapsed), envelope * np.sin(omega * elapsed)))


def decay_columns(elapsed, rates):
    return np.column_stack([np.exp(-rate * elapsed) for rate in rates])


def projected(columns, values, weights):
    """Linear least squares, returning the coefficients and the weighted residual."""
    coefficients = np.linalg.lstsq(columns * weights[:, None], values * weights, rcond=None)[0]
    return coefficients, (values - columns @ coefficients) * weights


def best_fit(trend, modes, grid, values, weights):
    """Parameters of the modes that leave the least residual with the trend, and its largest error.

    The trend is projected out once, so that a grid point costs a fit of
    the modes alone. Every grid point is scored, and the best few are
    refined, because a damped ring has many local minima.
    """
    basis = np.linalg.qr(trend * weights[:, None])[0]
    target = values * weights
    target = target - basis @ (basis.T @ target)
    target = target / max(np.sqrt(np.mean(target ** 2)), np.finfo(float).tiny)

    def residual(parameters):
        columns = modes(parameters) * weights[:, None]
        columns = columns - basis @ (basis.T @ columns)
        return target - columns @ np.linalg.lstsq(columns, target, rcond=None)[0]

    scored = sorted(grid, key=lambda parameters: float(np.sum(residual(parameters) ** 2)))
    best = None
    for start in scored[:RING_STARTS]:
        solution = least_squares(residual, start, ftol=1e-12, xtol=1e-12, gtol=1e-12)
        if best is None or solution.cost < best.cost:
            best = solution
    _, residue = projected(np.column_stack((trend, modes(best.x))), values, weights)
    return best.x, float(np.max(np.abs(residue / weights)))


def ring_figure(elapsed, values):
    """Step overshoot of a second-order loop that decays as T1's ring does.

    T1 is fitted with a spline trend, one damped ring and one real pole, and
    again with the trend and two real poles. The ring's figure is
    exp(-pi sigma / omega), above 1 when it grows. A response that the real
    poles explain as well reads 0, and one that neither explains fails.
    Each fit is judged by its largest error, because the ring dies out
    within a few percent of the span and an rms over the span would hide it.
    """
    span, weights = elapsed[-1], sample_weights(elapsed)
    trend = spline_trend(elapsed, RING_TREND)
    lowest = max(1 / RING_TREND, RING_CYCLES / span)
    highest = 1 / (4 * np.median(np.diff(elapsed)))
    if lowest >= highest:
        raise MeasureError("T1 is sampled too coarsely for a ring to be read")
    line = np.polyval(np.polyfit(elapsed, values, 1), elapsed)
    scale = np.ptp(values - line)

    # ring and one real pole: sigma / omega, log omega, log rate
    def ringing(parameters):
        ratio, omega, rate = parameters[0], math.exp(parameters[1]), math.exp(parameters[2])
        return np.column_stack((ring_columns(elapsed, ratio, omega), decay_columns(elapsed, [rate])))

    omegas = 2 * np.pi * np.geomspace(lowest, highest, 40)
    rates = 2 * np.pi * np.geomspace(1 / span, highest, 8)
    ratios = np.linspace(-0.3, 2.5, 15)  # growth of 2.6 to decay of 4e-4 a half cycle
    grid = [(ratio, math.log(omega), math.log(rate)) for omega in omegas
            for ratio in ratios for rate in rates]
    ring, ring_error = best_fit(trend, ringing, grid, values, weights)

    # two real poles: log rates
    def settling(parameters):
        return decay_columns(elapsed, np.exp(parameters))

    rates = 2 * np.pi * np.geomspace(1 / span, highest, 16)
    grid = [(math.log(slow), math.log(fast)) for index, slow in enumerate(rates) for fast in rates[index + 1:]]
    _, real_error = best_fit(trend, settling, grid, values, weights)

    if real_error <= max(RING_CLEAR * ring_error, RING_NOISE * scale):
        if real_error <= RING_MISFIT * scale:
            return 0.0
    elif ring_error <= RING_MISFIT * scale:
        return math.exp(-math.pi * ring[0])

    raise MeasureError(f"neither a ring nor real poles explain T1's response (largest error "
                       f"{ring_error:.3g} V and {real_error:.3g} V on {scale:.3g} V)")


def loop_ring(time, source, rail, trigger, powered):
    """Ring of T1 from its first turn after the disturbance to where the source leaves its top.

    The first swing starts at the disturbance, so it is left out: the kick
    that the disturbance couples into T1 through the arrays' gate
    capacitance sets its height, not the loop.
    """
    start, end = disturbance(time, source)
    stop = time[-1] if end is None else end
    fit = start - STEP_FIT

    if powered:
        times, idle = segment(time, trigger, fit, start)
        supply = np.interp(times, time, rail)
        if np.any(supply < RAIL_ARMED) or np.any(idle > TRIGGER_IDLE * supply):
            raise MeasureError("the clamp is not idle on a powered rail before the disturbance")
    else:
        _, timeout = trigger_timeout(time, rail, trigger)
        if timeout > fit:
            raise MeasureError("the disturbance comes before the trigger times out")

    if stop - start < RING_LEAST:
        raise MeasureError(f"less than {RING_LEAST:.3g} s of response follows the disturbance")
    times, values = segment(time, trigger, fit, start)
    slope, offset = np.polyfit(times - start, values, 1)
    times, values = segment(time, trigger, start, stop)
    response = values - (offset + slope * (times - start))
    if np.ptp(response) < MIN_SWING:
        raise MeasureError("T1 does not follow the disturbance")

    points = turning_points(response, RING_TURN * np.ptp(response))
    if len(points) > 2:
        first = times[points[1]]
    else:
        first = crossing(time, source, np.max(source) * (1 - EDGE_FRACTION), rising=True, after=start)
        if first is None:
            raise MeasureError("the source does not reach its top after its step")
    if stop - first < RING_LEAST:
        raise MeasureError(f"less than {RING_LEAST:.3g} s of response follows T1's first turn")
    times, values = segment(time, trigger, first, stop)
    return ring_figure(times - first, values)


def rail_ripple(time, source, rail, trigger, latch):
    """Largest distance of the rail from its running mean after the timeout.

    The timeout is the later of T1 leaving the rail and the latch's release,
    T2 rising through half the rail, since at low rails XPH cannot hold T1
    above 0.9 of the rail up to the release, whose step of the rail would
    read as ripple. A latch that never releases while the source is held
    makes no step, and the span then starts from T1 alone; latch_end
    judges that latch. After the release the rail climbs at the source's
    rate to the level where inv1 regulates, up to 25 ns at 2.5 V, and the
    kink where it meets that level reads as ripple for half a running mean
    more, so the span starts RIPPLE_SETTLE after the timeout.
    """
    armed, timeout = trigger_timeout(time, rail, trigger, RIPPLE_ARMED)
    release = crossing(time, latch - RELEASE_LEVEL * rail, 0.0, rising=True, after=armed)
    end = pulse_end(time, source)
    if release is not None and release <= end:
        timeout = max(timeout, release)
    start, stop = timeout + RIPPLE_SETTLE, end - RIPPLE_MEAN
    if stop <= start:
        raise MeasureError("the source ends before the regulated span after the timeout")
    _, residue = detrended(time, rail, start, stop, RIPPLE_MEAN)
    return float(np.max(np.abs(residue)))


def latch_end(time, source, rail, latch):
    """Lowest T2 as a fraction of the rail over the last running mean of the held source."""
    end = pulse_end(time, source)
    times, values = segment(time, latch, end - RIPPLE_MEAN, end)
    supply = np.interp(times, time, rail)
    if np.any(supply < RIPPLE_ARMED):
        raise MeasureError("the rail is not powered at the end of the held source")
    return float(np.min(values / supply))


def glitch_latch_low(time, supply, rail, latch):
    """Lowest T2 as a fraction of the rail, from the glitch's rise to the window."""
    rise, start, _ = glitch_window(time, supply)
    times, values = segment(time, latch, rise, start)
    return float(np.min(values / np.interp(times, time, rail)))


def sweep_turn(time, rail):
    """Time of the lowest rail of a sweep that falls from its top and rises again."""
    bottom = int(np.argmin(rail))
    if not 0 < bottom < len(rail) - 1:
        raise MeasureError("the rail is not swept down from its top and up again")
    highest = np.max(rail[:bottom])
    top = int(np.nonzero(rail[:bottom] >= highest - EDGE_FRACTION * abs(highest))[0][-1])
    if rail[bottom] >= rail[top] or np.max(rail[bottom:]) <= rail[bottom]:
        raise MeasureError("the rail is not swept down from its top and up again")
    return time[top], time[bottom]


def sweep_level(time, rail, wave, fraction, rising, start, stop):
    """Rail at the first crossing of wave, as a fraction of the rail, between start and stop."""
    times, share = segment(time, wave / rail, start, stop)
    at = crossing(times, share, fraction, rising)
    if at is None:
        raise MeasureError(f"the node never crosses {fraction:g} of the rail on the sweep")
    return float(np.interp(at, time, rail))


def hold_levels(time, rail, rc, armed):
    """V_hold, where RC rises through half the falling rail, and V_off, where F falls through it."""
    top, bottom = sweep_turn(time, rail)
    if np.interp(top, time, armed) < HOLD_ARMED * np.max(rail):
        raise MeasureError("the hold is not armed at the top of the sweep")
    return (sweep_level(time, rail, rc, HOLD_SHARE, True, top, bottom),
            sweep_level(time, rail, armed, HOLD_SHARE, False, top, bottom))


def unarmed_current(time, rail, current):
    """Largest supply current on the rising half of the sweep."""
    _, bottom = sweep_turn(time, rail)
    _, values = segment(time, current, bottom, time[-1])
    return float(np.max(np.abs(values)))


#------------------------------------------------------------------------------
# Loop gain
#------------------------------------------------------------------------------

def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and current injection ratios Tv and Ti."""
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margins(frequency, gain):
    """Phase margin in degrees and gain margin in dB of a complex loop gain.

    The phase margin is the least over every unity crossing, and the gain
    margin the least over every crossing of the phase through -180 degrees.
    Where the phase never lags that far within the data, the gain margin is
    read at the highest frequency, which bounds it only while the gain falls.
    """
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("the frequency is not increasing")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below one at the lowest frequency")
    if magnitude[-1] >= 1:
        raise MeasureError("the loop gain does not fall below one within the data")
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise MeasureError("the loop gain is not negative feedback at the lowest frequency")
    phase = phase - 360 * np.round(phase[0] / 360)

    log_gain = np.log10(magnitude)
    index = np.nonzero((log_gain[:-1] > 0) & (log_gain[1:] <= 0)
                       | (log_gain[:-1] <= 0) & (log_gain[1:] > 0))[0]
    margins = []
    for k in index:
        share = log_gain[k] / (log_gain[k] - log_gain[k + 1])
        margins.append(180 + phase[k] + share * (phase[k + 1] - phase[k]))

    lag = np.nonzero((phase[:-1] > -180) & (phase[1:] <= -180))[0]
    if len(lag):
        readings = []
        for k in lag:
            share = (phase[k] + 180) / (phase[k] - phase[k + 1])
            readings.append(-20 * (log_gain[k] + share * (log_gain[k + 1] - log_gain[k])))
        gain_margin = min(readings)
    else:
        gain_margin = -20 * log_gain[-1]
    return float(min(margins)), float(gain_margin)


def timer_tau(time, supply, node):
    start, middle = supply_step(time, supply)
    initial = np.interp(start, time, node)
    final = node[-1]
    step = final - initial
    if step <= 0:
        raise MeasureError("RC does not follow the supply step")
    reached = crossing(time, node, initial + (1 - math.exp(-1)) * step, rising=True, after=middle)
    if reached is None:
        raise MeasureError("RC never covers 63.2 % of its step")
    tau = reached - middle
    if time[-1] - middle < TAU_SETTLE * tau:
        raise MeasureError(f"the data ends less than {TAU_SETTLE:g} time constants after the step")
    return tau


#------------------------------------------------------------------------------
# Benches
#------------------------------------------------------------------------------

SENSE  = "i(vsense)"
RAIL   = "v(rail)"
SUPPLY = "v(sup)"
SOURCE = "v(src)"
T1     = "v(xdut.xclamp.t1)"
T2     = "v(xdut.xclamp.t2)"
RC     = "v(xdut.xclamp.rc)"
HOLD_RAIL       = "v(vdd)"
HOLD_RC         = "v(rc)"
HOLD_ARMED_NODE = "v(xdut.f)"

# stability bench, one copy of the clamp for each bias point
LOOPS = [("os_low", "a", False), ("os_high", "b", False), ("os_powered", "c", True)]


def loop_nodes(copy):
    return f"v(src{copy})", f"v(rail{copy})", f"v(x{copy}.xclamp.t1)"


def leak_figures(data):
    return [("ileak", 1e9 * leakage(data["time"], data[SUPPLY], data[SENSE]))]


def stress_figures(data):
    return [("vmax", peak_voltage(data["time"], data[SOURCE], data[RAIL]))]


def ramp_figures(data):
    return [("ipeak", 1e6 * ramp_peak_current(data["time"], data[SUPPLY], data[SENSE]))]


def glitch_figures(data):
    time, supply = data["time"], data[SUPPLY]
    return [("idelta", 1e9 * glitch_current_delta(time, supply, data[SENSE])),
            ("vdelta", 1e3 * glitch_rail_delta(time, supply, data[RAIL])),
            ("ipeak",  1e3 * glitch_peak_current(time, supply, data[SENSE])),
            ("t2_low", 100 * glitch_latch_low(time, supply, data[RAIL], data[T2]))]


def release_figures(data):
    time, supply, source = data["time"], data[SUPPLY], data[SOURCE]
    return [("idelta", 1e9 * release_current_delta(time, supply, source, data[SENSE])),
            ("vdelta", 1e3 * release_rail_delta(time, supply, source, data[RAIL])),
            ("vmax",   peak_voltage(time, source, data[RAIL]))]


def hold_alone_figures(data):
    time, rail = data["time"], data[HOLD_RAIL]
    hold, off = hold_levels(time, rail, data[HOLD_RC], data[HOLD_ARMED_NODE])
    return [("vhold", hold), ("voff", off), ("gap", 1e3 * (hold - off)),
            ("iunarmed", 1e9 * unarmed_current(time, rail, data[SENSE]))]


def ontime_figures(data):
    return [("t_on", 1e9 * on_time(data["time"], data[RAIL], data[T1]))]


def stability_figures(data):
    figures = []
    for name, copy, powered in LOOPS:
        source, rail, trigger = (data[node] for node in loop_nodes(copy))
        figures.append((name, 100 * loop_ring(data["time"], source, rail, trigger, powered)))
    return figures + [("overshoot", max(value for _, value in figures))]


RIPPLE_LEVELS = ["2v5", "3v", "5v", "8v", "16v5", "29v"]


def ripple_nodes(level):
    return (f"v(src_{level})", f"v(rail_{level})", f"v(x{level}.xclamp.t1)",
            f"v(x{level}.xclamp.t2)")


def ripple_figures(data):
    """Ripple and end level of T2 at each source level, and the highest rail.

    A trigger that never times out while its source is held leaves no span
    for the ripple. That level's ripple, and the worst over the levels, are
    then returned as the error that stopped them, so that T2's figures are
    still printed and the ripple row fails for want of a value.
    """
    ripples, latches, peaks = [], [], []
    for level in RIPPLE_LEVELS:
        source, rail, trigger, latch = (data[node] for node in ripple_nodes(level))
        peaks.append(peak_voltage(data["time"], source, rail))
        try:
            ripple = 1e3 * rail_ripple(data["time"], source, rail, trigger, latch)
        except MeasureError as error:
            ripple = error
        ripples.append((f"ripple_{level}", ripple))
        latches.append((f"t2_end_{level}", 100 * latch_end(data["time"], source, rail, latch)))

    missing = [value for _, value in ripples if isinstance(value, MeasureError)]
    worst = MeasureError(f"{len(missing)} of {len(ripples)} levels have no ripple") if missing \
        else max(value for _, value in ripples)
    return (ripples + [("ripple", worst)]
            + latches + [("t2_end", min(value for _, value in latches))]
            + [("vmax", max(peaks))])


# loop-gain bench, one operating point a copy
LOOP_POINTS = ["20ma", "50ma", "100ma", "260ma", "520ma", "powered"]
HELD_POINTS = ["h20ma", "h50ma", "h100ma", "h260ma", "h520ma"]


def loopgain_nodes(point):
    return [f"tv_re_{point}", f"tv_im_{point}", f"ti_re_{point}", f"ti_im_{point}"]


def loopgain_figures(data, points=LOOP_POINTS):
    frequency, figures = data["frequency"], []
    for point in points:
        tv_re, tv_im, ti_re, ti_im = (data[name] for name in loopgain_nodes(point))
        gain = middlebrook(tv_re + 1j * tv_im, ti_re + 1j * ti_im)
        phase, margin = loop_margins(frequency, gain)
        figures += [(f"pm_{point}", phase), (f"gm_{point}", margin)]
    return figures + [("pm", min(value for name, value in figures if name.startswith("pm_"))),
                      ("gm", min(value for name, value in figures if name.startswith("gm_")))]


def held_figures(data):
    return loopgain_figures(data, HELD_POINTS)


def timer_figures(data):
    return [("tau", 1e9 * timer_tau(data["time"], data[SUPPLY], data[RC]))]


# bench: columns read, figures, and the scale of its wrdata file
BENCHES = {
    "leak":   ([SUPPLY, SENSE],       leak_figures,   "time"),
    "tlp":    ([SOURCE, RAIL],        stress_figures, "time"),
    "vftlp":  ([SOURCE, RAIL],        stress_figures, "time"),
    "vftlp_powered": ([SOURCE, RAIL], stress_figures, "time"),
    "hold":   ([SOURCE, RAIL],        stress_figures, "time"),
    "ramp":   ([SUPPLY, SENSE],       ramp_figures,   "time"),
    "glitch": ([SUPPLY, RAIL, SENSE, T2], glitch_figures, "time"),
    "ontime": ([RAIL, T1],            ontime_figures, "time"),
    "hold_release": ([SUPPLY, SOURCE, RAIL, SENSE], release_figures, "time"),
    "hold_alone": ([HOLD_RAIL, HOLD_RC, HOLD_ARMED_NODE, SENSE], hold_alone_figures, "time"),
    "hold_leak": ([SUPPLY, SENSE],   leak_figures,   "time"),
    "timer":  ([SUPPLY, RC],          timer_figures,  "time"),
    "ripple": ([node for level in RIPPLE_LEVELS for node in ripple_nodes(level)], ripple_figures, "time"),
    "stability": ([node for _, copy, _ in LOOPS for node in loop_nodes(copy)], stability_figures, "time"),
    "loopgain": ([name for point in LOOP_POINTS for name in loopgain_nodes(point)], loopgain_figures,
                 "frequency"),
    "loopgain_held": ([name for point in HELD_POINTS for name in loopgain_nodes(point)], held_figures,
                      "frequency"),
}


def bench_figures(bench, path):
    names, figures, scale = BENCHES[bench]
    return figures(read_wrdata(path, names, scale=scale))


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laiclamp.measure",
                                     description="Print the figures of one laiclamp bench.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("file", help="wrdata file written by the bench")
    arguments = parser.parse_args(argv)

    try:
        results = bench_figures(arguments.bench, arguments.file)
    except MeasureError as error:
        print(f"measure {arguments.bench}: {error}", file=sys.stderr)
        return 1

    # A figure returned as an error is left unprinted, so its row fails for
    # want of a value while the bench's other figures are still judged.
    printed = 0
    for name, value in results:
        if isinstance(value, MeasureError):
            print(f"measure {arguments.bench}: no {name}: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
            printed += 1
    return 0 if printed else 1


if __name__ == "__main__":
    sys.exit(main())
