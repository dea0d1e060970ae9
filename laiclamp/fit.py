#==============================================================================
# fit.py   model parameters from block simulations
#==============================================================================

import math
import re

import numpy as np
from scipy.optimize import least_squares

from laiclamp import model
from laiclamp.model import Array, Clamp, Holding, Leakage, Trigger


class FitError(Exception):
    pass


IV_FLOOR      = 1e-6    # A, least current of a point in the array fit
IV_GATE       = 0.6     # V, least gate voltage of a point in the array fit
IV_DRAIN      = 0.05    # V, least drain voltage of a point in the array fit
PULLUP_T1     = 0.1     # of the rail, highest T1 of a point in the pull-up fit
PULLUP_FLOOR  = 1e-7    # A, least current of a point in the pull-up fit
LEAK_FLOOR    = 1e-15   # A, a leakage below it at every point is rounding
TRANSFER_ENDS  = (0.001, 0.999)  # of the rail, T1 at the ends of the transfer curve
TRANSFER_STEP  = 0.002           # of the rail, RC step of the transfer curve
TRANSFER_NOISE = 1e-6            # of the rail, least rise of T1 counted
DETECTOR_ENDS  = (0.1, 0.9)      # of the rail, a detector's output at the ends of its sweep
HOLDING_FLOOR  = 1e-8            # A, least pull of a point in the hold's fit
FIT_TOLERANCE = 1e-10


def finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise FitError(f"{name}: the fit gave a value that is not finite")


#------------------------------------------------------------------------------
# Clamp arrays
#------------------------------------------------------------------------------

def fit_law(name, gate, drain, current, held_vdsat=None):
    """Alpha-power law through (Vgs, Vds, Id) points, least squares in the
    logarithm of the current, with the saturation voltage held if given."""
    def array(values):
        values = list(values)
        if held_vdsat is not None:
            values.insert(4, held_vdsat)
        return Array(*values)

    def residual(values):
        return np.log(model.array_current(array(values), gate, drain) + 1e-30) - np.log(current)

    start = [float(np.max(current)), 0.5, 1.3, 0.05, 0.8, 0.05, 0.1]
    lower = [1e-6, 0.0, 0.5, 0.01, 0.05, 0.0, 0.0]
    upper = [1e3, 1.5, 3.0, 0.3, 5.0, 0.5, 10.0]
    if held_vdsat is not None:
        del start[4], lower[4], upper[4]
    result = least_squares(residual, start, bounds=(lower, upper), xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE)
    if not result.success:
        raise FitError(f"{name}: {result.message}")
    finite(name, result.x)
    return array(map(float, result.x)), float(np.sqrt(np.mean(result.fun ** 2)))


def fit_array(name, table):
    """Alpha-power law of a clamp array from its gate and drain sweep. Points
    below 0.6 V of gate are left out, because the law's smooth overdrive
    cannot follow the subthreshold slope and the on-current together."""
    vg, vd, current = (np.asarray(table[key], dtype=float) for key in ("vg", "vd", "id"))
    if current.shape != (vg.size, vd.size):
        raise FitError(f"{name}: current table is {current.shape}, not {vg.size} x {vd.size}")
    gate, drain = np.meshgrid(vg, vd, indexing="ij")
    chosen = (current > IV_FLOOR) & (gate >= IV_GATE) & (drain >= IV_DRAIN)
    if np.count_nonzero(chosen) < 20:
        raise FitError(f"{name}: only {np.count_nonzero(chosen)} points above {IV_FLOOR} A")
    return fit_law(name, gate[chosen], drain[chosen], current[chosen])


def fit_pullup(name, curves):
    """Alpha-power law of inv1's PMOS from the driver's supply current where
    T1 is held low, Vsg = V - RC and Vsd = V - T1. Those points are all in
    saturation, so the saturation voltage is not seen and is held at 1."""
    gate, drain, current = [], [], []
    for rail, curve in curves:
        rc, t1, supply = (np.asarray(curve[key], dtype=float) for key in ("rc", "t1", "i"))
        chosen = (t1 < PULLUP_T1 * rail) & (supply > PULLUP_FLOOR)
        gate.append(rail - rc[chosen])
        drain.append(rail - t1[chosen])
        current.append(supply[chosen])
    gate, drain, current = (np.concatenate(values) for values in (gate, drain, current))
    if gate.size < 20:
        raise FitError(f"{name}: only {gate.size} points with T1 low and the pull-up on")
    return fit_law(name, gate, drain, current, held_vdsat=1.0)


#------------------------------------------------------------------------------
# Leakage
#------------------------------------------------------------------------------

def fit_leakage(name, table):
    """ln I = ln I0 + (V - 1.8)/Vl + (T - 27)/Tl, least squares.

    A block with no DC path (the timer) reads zero to rounding at every
    point, and gets a zero law."""
    vdd, temp, current = (np.asarray(table[key], dtype=float) for key in ("vdd", "temp", "i"))
    if current.shape != (vdd.size, temp.size):
        raise FitError(f"{name}: leakage table is {current.shape}, not {vdd.size} x {temp.size}")
    if vdd.size < 2 or temp.size < 2:
        raise FitError(f"{name}: leakage needs two supplies and two temperatures")
    if np.all(np.abs(current) < LEAK_FLOOR):
        return Leakage(0.0, 1.0, 1.0)
    if np.any(current <= 0):
        raise FitError(f"{name}: leakage is not positive at every point")

    supply, heat = np.meshgrid(vdd, temp, indexing="ij")
    design = np.column_stack([np.ones(supply.size),
                              (supply.ravel() - model.REFERENCE_VOLTS),
                              (heat.ravel() - model.REFERENCE_TEMP)])
    (log_current, per_volt, per_kelvin), *_ = np.linalg.lstsq(design, np.log(current.ravel()), rcond=None)
    if per_volt == 0 or per_kelvin <= 0:
        raise FitError(f"{name}: leakage does not grow with temperature")
    finite(name, log_current, per_volt, per_kelvin)
    return Leakage(float(math.exp(log_current)), float(1 / per_volt), float(1 / per_kelvin))


#------------------------------------------------------------------------------
# Trigger
#------------------------------------------------------------------------------

def fit_trip(name, curve, rail):
    """Trip fraction k where T1 crosses half the rail, and the transfer curve
    T1/V against x = RC/V from T1 at 0.999 of the rail to 0.001, on steps of
    0.002 in x."""
    rc, t1 = (np.asarray(curve[key], dtype=float) for key in ("rc", "t1"))
    if rc.size < 10 or np.any(np.diff(rc) <= 0):
        raise FitError(f"{name}: RC sweep is short or not increasing")
    if rc[0] > rail * 0.001 or rc[-1] < rail * 0.999:
        raise FitError(f"{name}: RC sweep does not span 0 to {rail} V")
    share = t1 / rail
    if share[0] <= TRANSFER_ENDS[1] or share[-1] >= TRANSFER_ENDS[0]:
        raise FitError(f"{name}: T1 does not fall from the rail to VSS")
    if np.any(np.diff(share) > TRANSFER_NOISE):
        raise FitError(f"{name}: T1 rises somewhere as RC rises")
    fraction = rc / rail

    # the curve is flat at its ends, so each crossing is taken from the far side
    def crossing(level):
        index = int(np.argmax(share < level))
        return float(np.interp(level, [share[index], share[index - 1]], [fraction[index], fraction[index - 1]]))

    trip = crossing(0.5)
    start, stop = crossing(TRANSFER_ENDS[1]), crossing(TRANSFER_ENDS[0])
    grid = np.arange(start, stop + TRANSFER_STEP, TRANSFER_STEP)
    if grid.size < 4:
        raise FitError(f"{name}: the edge of T1 is narrower than {4 * TRANSFER_STEP} of the rail")
    transfer = np.interp(grid, fraction, share)
    transfer[0], transfer[-1] = 1.0, 0.0
    return trip, (tuple(map(float, grid)), tuple(map(float, transfer)))


def fit_detector(name, curve, rail, node):
    """Fraction of the rail at which a detector's output, S0 of invs or RB
    of invu, falls through half the rail as RC rises"""
    rc, output = (np.asarray(curve[key], dtype=float) for key in ("rc", node))
    if rc.size < 10 or np.any(np.diff(rc) <= 0):
        raise FitError(f"{name}: RC sweep is short or not increasing")
    if rc[0] > rail * 0.001 or rc[-1] < rail * 0.999:
        raise FitError(f"{name}: RC sweep does not span 0 to {rail} V")
    share = output / rail
    if share[0] < DETECTOR_ENDS[1] or share[-1] > DETECTOR_ENDS[0]:
        raise FitError(f"{name}: {node} does not fall from the rail to VSS")
    below = share < 0.5
    if np.count_nonzero(np.diff(below.astype(int)) != 0) != 1:
        raise FitError(f"{name}: {node} crosses half the rail more than once")
    index = int(np.argmax(below))
    return float(np.interp(0.5, [share[index], share[index - 1]], [rc[index] / rail, rc[index - 1] / rail]))


def lag_response(time, target, tau, start):
    """y' = (u - y)/tau, stepped exactly with u straight between samples"""
    output = np.empty_like(target)
    output[0] = start
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        decay = math.exp(-step / tau)
        # exact for a straight u over the step
        ramp = (target[index] - target[index - 1]) / step
        output[index] = (target[index] - ramp * tau) + (output[index - 1] - target[index - 1] + ramp * tau) * decay
    return output


def set_response(time, rail, couple, tau, least, start):
    """y' = c V' - y/tau with the rail above Vs, y' = c V' below it"""
    output = np.empty_like(rail)
    output[0] = start
    for index in range(1, time.size):
        coupled = output[index - 1] + couple * (rail[index] - rail[index - 1])
        if rail[index] > least:
            coupled *= math.exp(-(time[index] - time[index - 1]) / tau)
        output[index] = coupled
    return output


def driven_response(time, target, conductance, node, start):
    """y' = (u - y) G / C, stepped with G and u held at each step's end"""
    output = np.empty_like(target)
    output[0] = start
    for index in range(1, time.size):
        decay = math.exp(-(time[index] - time[index - 1]) * conductance[index] / node)
        output[index] = target[index] + (output[index - 1] - target[index]) * decay
    return output


def fit_turn_on(name, wave, pullup):
    """T1's node capacitance and fall, and the latch's coupling, set and
    reset, from the driver's turn-on with RC at VSS and then stepped to the
    rail:
    C1 T1' = (V - T1) Ipu(V, V)/V while RC is low, T1' = -T1/t1f once RC is
    high, T2' = c2 V' - T2/t2f while RC is low, with the pull-down only once
    the rail passes Vs, and T2' = (V - T2)/t2r once RC is high. Vs is the
    rail at T2's peak before the set path takes over."""
    time, rail, rc, t1, t2 = (np.asarray(wave[key], dtype=float) for key in ("time", "rail", "rc", "t1", "t2"))
    if time.size < 20 or np.any(np.diff(time) <= 0):
        raise FitError(f"{name}: turn-on wave is short or its time not increasing")
    if rail[-1] - rail[0] < 1.0:
        raise FitError(f"{name}: the rail does not rise in the turn-on wave")
    high = rc > rail / 2
    if not high[-1] or high[0] or np.count_nonzero(~high) < 10 or np.count_nonzero(high) < 10:
        raise FitError(f"{name}: RC does not step from VSS to the rail within the wave")
    step = int(np.argmax(high))
    rising, falling = slice(0, step), slice(step, None)

    drive = model.array_current(pullup, rail, rail) / np.maximum(rail, 1e-6)

    def node_residual(values):
        return driven_response(time[rising], rail[rising], drive[rising], values[0], t1[0]) - t1[rising]

    def fall_residual(values):
        return lag_response(time[falling], np.zeros(time[falling].size), values[0], t1[step]) - t1[falling]

    peak = int(np.argmax(t2[rising]))
    if peak == 0 or t2[step - 1] > DETECTOR_ENDS[0] * rail[step - 1]:
        raise FitError(f"{name}: T2 does not rise with the rail and then fall to VSS")
    least = float(rail[peak])

    def set_residual(values):
        couple, tau = values
        return set_response(time[rising], rail[rising], couple, tau, least, t2[0]) - t2[rising]

    def reset_residual(values):
        return lag_response(time[falling], rail[falling], values[0], t2[step]) - t2[falling]

    fits = [least_squares(node_residual, [1e-12], bounds=([1e-15], [1e-9]), x_scale=[1e-12], xtol=FIT_TOLERANCE),
            least_squares(fall_residual, [1e-10], bounds=([1e-13], [1e-7]), x_scale=[1e-10], xtol=FIT_TOLERANCE),
            least_squares(set_residual, [0.5, 1e-10], bounds=([0.0, 1e-13], [1.0, 1e-7]),
                          x_scale=[0.1, 1e-10], xtol=FIT_TOLERANCE),
            least_squares(reset_residual, [1e-9], bounds=([1e-13], [1e-7]), x_scale=[1e-9], xtol=FIT_TOLERANCE)]
    for what, result in zip(("T1 node", "T1 fall", "T2 set", "T2 reset"), fits):
        if not result.success:
            raise FitError(f"{name}: {what}: {result.message}")
        finite(name, result.x)
    (node,), (fall,), (couple, set_tau), (reset_tau,) = (result.x for result in fits)
    return {"t1_node": float(node), "t1_fall": float(fall), "t2_couple": float(couple),
            "t2_fall": float(set_tau), "t2_rise": float(reset_tau), "set_volts": least}


#------------------------------------------------------------------------------
# Holding mode
#------------------------------------------------------------------------------

def fit_holding(name, law, output):
    """The armed hold's pull out of RC. The stack's law comes from the sweep
    of the rail with RC at half of it, least squares in the logarithm of the
    pull over the points above 10 nA. XNO's output conductance and its edge
    of saturation come from the sweep of RC on a held rail, as shares of the
    pull at half that rail."""
    rail, current = (np.asarray(law[key], dtype=float) for key in ("rail", "i"))
    if rail.shape != current.shape or np.any(np.diff(rail) <= 0):
        raise FitError(f"{name}: rail sweep is not increasing or its pull has another length")
    chosen = current > HOLDING_FLOOR
    if np.count_nonzero(chosen) < 20:
        raise FitError(f"{name}: only {np.count_nonzero(chosen)} points with a pull above {HOLDING_FLOOR} A")
    rail, current = rail[chosen], current[chosen]

    def stack(values):
        return Holding(*values, output=0.0, vdsat=1e-3)

    def law_residual(values):
        return np.log(model.holding_current(stack(values), rail, rail / 2) + 1e-30) - np.log(current)

    knee, slope, power = 3.0, 0.2, 2.0
    start = [current[-1] / math.log1p(math.exp((rail[-1] - knee) / slope)) ** power, knee, slope, power]
    result = least_squares(law_residual, start, bounds=([1e-12, 0.0, 0.01, 0.5], [1.0, 10.0, 2.0, 4.0]),
                           x_scale=[start[0], 1.0, 0.1, 1.0], xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE)
    if not result.success:
        raise FitError(f"{name}: {result.message}")
    finite(name, result.x)
    scale, knee, slope, power = map(float, result.x)
    residual = float(np.sqrt(np.mean(result.fun ** 2)))

    held = float(output["rail"])
    rc, pull = (np.asarray(output[key], dtype=float) for key in ("rc", "i"))
    if rc.shape != pull.shape or rc.size < 10 or np.any(np.diff(rc) <= 0):
        raise FitError(f"{name}: RC sweep is short, not increasing or its pull has another length")
    if not rc[0] <= held / 2 <= rc[-1]:
        raise FitError(f"{name}: RC sweep does not pass half the {held:g} V rail")
    middle = float(np.interp(held / 2, rc, pull))
    if middle <= HOLDING_FLOOR:
        raise FitError(f"{name}: no pull at half the {held:g} V rail")

    def output_residual(values):
        holding = Holding(scale, knee, slope, power, *values)
        return model.holding_current(holding, held, rc) / model.holding_current(holding, held, held / 2) \
            - pull / middle

    result = least_squares(output_residual, [0.05, 0.1], bounds=([0.0, 1e-3], [1.0, 1.0]),
                           xtol=FIT_TOLERANCE, ftol=FIT_TOLERANCE)
    if not result.success:
        raise FitError(f"{name}: {result.message}")
    finite(name, result.x)
    return Holding(scale, knee, slope, power, *map(float, result.x)), residual


#------------------------------------------------------------------------------
# Rail metal
#------------------------------------------------------------------------------

def rail_resistance(text):
    """VDD plus VSS rail metal from the generated rail file"""
    values = dict(re.findall(r"(?m)^\.param\s+(rail_v(?:dd|ss)_ohm)\s*=\s*([0-9.eE+-]+)\s*$", text))
    if set(values) != {"rail_vdd_ohm", "rail_vss_ohm"}:
        raise FitError("rail file lacks rail_vdd_ohm or rail_vss_ohm")
    return sum(float(value) for value in values.values())


#------------------------------------------------------------------------------
# Whole clamp
#------------------------------------------------------------------------------

def fit_clamp(raw, rail_ohm):
    """Every parameter of the model from one corner's block simulations.
    Returns the clamp and the fit residuals, by name."""
    needed = ["nclamp_iv", "pclamp_iv", "trip_1v8", "trip_2v98", "latch_1v8", "latch_2v98", "turn_on", "timer_r", "timer_c", "gate_c",
              "couple_c", "nclamp_c", "pclamp_c", "driver_c", "hold_law", "hold_output",
              *(f"{name}_leak" for name in ("timer", "driver", "nclamp", "pclamp"))]
    if missing := [name for name in needed if name not in raw]:
        raise FitError(f"block results lack {', '.join(missing)}")

    residuals = {}
    arrays = {}
    for name in ("nclamp", "pclamp"):
        arrays[name], residuals[f"{name}_rms_log"] = fit_array(name, raw[f"{name}_iv"])

    sweeps = [(rail, raw[key]) for rail, key in zip(model.TRIP_RAILS, ("trip_1v8", "trip_2v98"))]
    pullup, residuals["pullup_rms_log"] = fit_pullup("inv1 pull-up", sweeps)
    trips = [fit_trip(f"trip at {rail} V", sweep, rail) for rail, sweep in sweeps]
    latches = [(rail, raw[key]) for rail, key in zip(model.TRIP_RAILS, ("latch_1v8", "latch_2v98"))]
    detectors = {node: tuple(fit_detector(f"{node} at {rail} V", sweep, rail, node) for rail, sweep in latches)
                 for node in ("s0", "rb")}
    delays = fit_turn_on("turn-on", raw["turn_on"], pullup)
    holding, residuals["holding_rms_log"] = fit_holding("hold", raw["hold_law"], raw["hold_output"])
    for name in ("timer_r", "timer_c", "gate_c", "couple_c", "nclamp_c", "pclamp_c", "driver_c"):
        if not (math.isfinite(raw[name]) and raw[name] > 0):
            raise FitError(f"{name} is {raw[name]}, not a positive number")

    trigger = Trigger(r=raw["timer_r"], c=raw["timer_c"], c_gate=raw["gate_c"], c_couple=raw["couple_c"],
                      trip=tuple(trip for trip, _ in trips), transfer=tuple(curve for _, curve in trips),
                      set_trip=detectors["s0"], reset_trip=detectors["rb"], **delays)
    leakage = {name: fit_leakage(name, raw[f"{name}_leak"]) for name in ("timer", "driver", "nclamp", "pclamp")}
    clamp = Clamp(nclamp=arrays["nclamp"], pclamp=arrays["pclamp"], pullup=pullup, trigger=trigger,
                  holding=holding, leakage=leakage,
                  c_rail=raw["nclamp_c"] + raw["pclamp_c"] + raw["driver_c"], rail_ohm=rail_ohm)
    return clamp, residuals
