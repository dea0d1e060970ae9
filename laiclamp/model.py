#==============================================================================
# model.py   behavioural model of the laiclamp rail clamp
#==============================================================================

import dataclasses
import json
import math

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq


class ModelError(Exception):
    pass


#------------------------------------------------------------------------------
# Stress, bench and reference conditions
#------------------------------------------------------------------------------

SOURCE_OHM      = 50.0       # stress source
DECAP_F         = 100e-12    # rail decoupling
DECAP_OHM       = 0.5
LOAD_OHM        = 10e3       # core load
SUPPLY_OHM      = 1.0        # glitch supply

TLP_VOLTS       = 29.0
TLP_RISE        = 10e-9
TLP_WIDTH       = 100e-9     # flat top
TLP_STOP        = 300e-9

GLITCH_RISE     = 10e-9
GLITCH_WIDTH    = 100e-9     # flat top

TRIP_RAILS      = (1.8, 2.98)   # V, rails of the two trip fits
TRIGGER_HIGH    = 0.9           # of the rail, T1 counted as on
REFERENCE_VOLTS = 1.8           # V, of the leakage laws
REFERENCE_TEMP  = 27.0          # C


#------------------------------------------------------------------------------
# Parameters
#------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Array:
    beta:   float    # A/V^alpha, saturation current at 1 V of overdrive
    vt:     float    # V, threshold
    alpha:  float    # velocity-saturation index
    slope:  float    # V, subthreshold smoothing of the overdrive
    vdsat:  float    # V^(1 - alpha/2), saturation voltage at 1 V of overdrive
    dibl:   float    # V/V, threshold drop with drain voltage
    theta:  float    # 1/V, mobility loss with overdrive


@dataclasses.dataclass(frozen=True)
class Leakage:
    current: float   # A at 1.8 V and 27 C
    volts:   float   # V per e-fold of supply
    kelvin:  float   # K per e-fold of temperature


@dataclasses.dataclass(frozen=True)
class Trigger:
    r:          float    # ohm, timer resistor
    c:          float    # F, timer MIM
    c_gate:     float    # F, inv1's gate at RC with the trigger on
    c_couple:   float    # F, inv1's gate from RC to VDD in standby
    trip:       tuple    # fraction of the rail at 1.8 V and 2.98 V
    width:      tuple    # fraction of the rail, logistic width of inv1
    t1_delay:   float    # s, inv1 into the NMOS array gate
    t2_delay:   float    # s, inv2 and its damping into the PMOS array gate
    t2_couple:  float    # share of the rail's rise coupled onto T2


@dataclasses.dataclass(frozen=True)
class Clamp:
    nclamp:     Array
    pclamp:     Array
    pullup:     Array    # inv1's PMOS, RC to T1
    trigger:    Trigger
    leakage:    dict     # block name to Leakage
    c_rail:     float    # F, standby capacitance of driver and arrays
    rail_ohm:   float    # ohm, VDD plus VSS rail metal


def to_json(clamp):
    return json.dumps(dataclasses.asdict(clamp), indent=2, sort_keys=True)


def from_json(text):
    try:
        data = json.loads(text)
        return Clamp(nclamp=Array(**data["nclamp"]),
                     pclamp=Array(**data["pclamp"]),
                     pullup=Array(**data["pullup"]),
                     trigger=Trigger(**{**data["trigger"],
                                        "trip": tuple(data["trigger"]["trip"]),
                                        "width": tuple(data["trigger"]["width"])}),
                     leakage={name: Leakage(**law) for name, law in data["leakage"].items()},
                     c_rail=data["c_rail"], rail_ohm=data["rail_ohm"])
    except (ValueError, KeyError, TypeError) as error:
        raise ModelError(f"parameters unreadable: {error}") from error


#------------------------------------------------------------------------------
# Leakage
#------------------------------------------------------------------------------

def block_leakage(law, vdd, temp):
    """I = I0 exp((V - 1.8 V) / Vl) exp((T - 27 C) / Tl)"""
    return law.current * np.exp((np.asarray(vdd) - REFERENCE_VOLTS) / law.volts) \
        * np.exp((np.asarray(temp) - REFERENCE_TEMP) / law.kelvin)


def leakage(clamp, vdd, temp):
    """I = sum of the blocks' leakages"""
    return sum(block_leakage(law, vdd, temp) for law in clamp.leakage.values())


#------------------------------------------------------------------------------
# Clamp arrays
#------------------------------------------------------------------------------

def overdrive(array, vgs, vds):
    """Vov = s ln(1 + exp((Vgs - Vt + eta Vds) / s))"""
    lowered = array.vt - array.dibl * np.maximum(np.asarray(vds, dtype=float), 0.0)
    return array.slope * np.logaddexp(0.0, (np.asarray(vgs, dtype=float) - lowered) / array.slope)


def array_current(array, vgs, vds):
    """Alpha-power law, in magnitudes.

    Idsat = beta Vov^alpha / (1 + theta Vov)
    Vdsat = kv Vov^(alpha/2)
    Id    = Idsat (2 - Vds/Vdsat) Vds/Vdsat  below Vdsat, Idsat above
    """
    vds = np.asarray(vds, dtype=float)
    vov = overdrive(array, vgs, vds)
    saturated = array.beta * vov ** array.alpha / (1 + array.theta * vov)
    knee = array.vdsat * vov ** (array.alpha / 2)
    # far below threshold the overdrive underflows to zero, and so does Idsat
    ratio = np.clip(np.divide(vds, knee, out=np.ones(np.broadcast(vds, knee).shape), where=knee > 1e-12), 0.0, 1.0)
    return saturated * (2 - ratio) * ratio


def arrays_current(clamp, core, t1, t2):
    """I = In(T1, V) + Ip(V - T2, V), V the rail at the arrays"""
    return array_current(clamp.nclamp, t1, core) + array_current(clamp.pclamp, core - t2, core)


def driver_current(clamp, core, rc, t1):
    """Crowbar of inv1 while RC sits between its trip and the rail:
    I = Ipu(V - RC, V - T1)"""
    return array_current(clamp.pullup, core - rc, core - t1)


def supply_current(clamp, core, rc, t1, t2):
    """I = In(T1, V) + Ip(V - T2, V) + Ipu(V - RC, V - T1)"""
    return arrays_current(clamp, core, t1, t2) + driver_current(clamp, core, rc, t1)


def core_voltage(clamp, rail, current_of_core):
    """Rail at the arrays: Vc = V - Rm I(Vc), with Rm the VDD and VSS rail metal"""
    if rail <= 0:
        return rail
    return brentq(lambda core: core + clamp.rail_ohm * current_of_core(core) - rail, 0.0, rail, xtol=1e-9)


def clamp_iv(clamp, rail):
    """Static I-V of the fired clamp: T1 at the rail and T2 at VSS, I = In(Vc, Vc) + Ip(Vc, Vc)"""
    def current(core):
        return float(arrays_current(clamp, core, core, 0.0))
    return np.array([current(core_voltage(clamp, volts, current)) for volts in np.atleast_1d(rail)])


#------------------------------------------------------------------------------
# Trigger
#------------------------------------------------------------------------------

def time_constant(trigger):
    """tau = R (C + Cg)"""
    return trigger.r * (trigger.c + trigger.c_gate)


def coupling(trigger):
    """gamma = Cc / (C + Cg), the share of a rail step that reaches RC at once"""
    return trigger.c_couple / (trigger.c + trigger.c_gate)


def trip_fraction(trigger, rail):
    """k(V), straight through the fits at 1.8 V and 2.98 V, held within 0 and 1"""
    (low, high), (k_low, k_high) = TRIP_RAILS, trigger.trip
    return np.clip(k_low + (k_high - k_low) * (np.asarray(rail) - low) / (high - low), 0.0, 1.0)


def trip_width(trigger, rail):
    """w(V), straight through the fits at 1.8 V and 2.98 V, held positive"""
    (low, high), (w_low, w_high) = TRIP_RAILS, trigger.width
    return np.maximum(w_low + (w_high - w_low) * (np.asarray(rail) - low) / (high - low), 1e-4)


def inverter_output(trigger, rc, rail):
    """T1 = V / (1 + exp((RC/V - k(V)) / w(V)))"""
    rail = np.maximum(np.asarray(rail, dtype=float), 1e-6)
    exponent = np.clip((np.asarray(rc) / rail - trip_fraction(trigger, rail)) / trip_width(trigger, rail), -60, 60)
    return rail / (1 + np.exp(exponent))


def release_fraction(trigger, rail):
    """x = k(V) - w(V) ln(1/0.9 - 1)^-1, where T1 leaves 0.9 of the rail"""
    return trip_fraction(trigger, rail) - trip_width(trigger, rail) * math.log(TRIGGER_HIGH / (1 - TRIGGER_HIGH))


def stress_rail(clamp, volts):
    """Rail under a sustained stress from 50 ohm with the clamp fired:
    (Vs - V) / Rs = V / Rl + I(V)"""
    def excess(rail):
        return (volts - rail) / SOURCE_OHM - rail / LOAD_OHM - clamp_iv(clamp, rail)[0]
    return brentq(excess, 0.0, volts, xtol=1e-7)


def on_time(clamp, volts=TLP_VOLTS):
    """t_on = tau ln((1 - gamma) / (1 - x(V))) + t1, V the rail under the stress.

    RC steps to gamma V with the rail, then charges toward V, and T1 leaves
    0.9 of the rail where RC reaches x(V) V.
    """
    trigger = clamp.trigger
    rail = stress_rail(clamp, volts)
    release = float(release_fraction(trigger, rail))
    if not coupling(trigger) < release < 1:
        raise ModelError(f"release fraction {release:.3f} leaves no on-time")
    return time_constant(trigger) * math.log((1 - coupling(trigger)) / (1 - release)) + trigger.t1_delay


#------------------------------------------------------------------------------
# Stress transient
#------------------------------------------------------------------------------

def pulse(time, top, rise, width):
    """Trapezoid source: rises in `rise`, flat for `width`, falls in `rise`"""
    return top * np.interp(time, [0, rise, rise + width, 2 * rise + width], [0, 1, 1, 0])


def trigger_rates(clamp, core, rail_rate, rc, t1, t2):
    """dRC/dt = (V - RC)/tau + gamma dV/dt
    dT1/dt = (T1(RC, V) - T1) / t1
    dT2/dt = c2 dV/dt + (V - T1 - T2) / t2"""
    trigger = clamp.trigger
    rc_rate = (core - rc) / time_constant(trigger) + coupling(trigger) * rail_rate
    t1_rate = (inverter_output(trigger, rc, core) - t1) / trigger.t1_delay
    t2_rate = trigger.t2_couple * rail_rate + (core - t1 - t2) / trigger.t2_delay
    return rc_rate, t1_rate, t2_rate


def stress(clamp, volts=TLP_VOLTS, rise=TLP_RISE, width=TLP_WIDTH, stop=TLP_STOP):
    """Rail under a stress from 50 ohm on an unpowered rail, with 100 pF + 0.5 ohm and 10 kohm.

    At the rail:  (Vs - V)/Rs = (V - Vd)/Rd + V/Rl + I,  V = Vc + Rm I,  I = I(Vc, RC, T1, T2)
    Decoupling:   dVd/dt = (V - Vd) / (Rd Cd)
    Returns time, rail, core, RC, T1, T2 and the clamp current.
    """
    def rail_of(time, decap, rc, t1, t2):
        source = float(pulse(time, volts, rise, width))

        def currents(core):
            clamp_current = float(supply_current(clamp, core, min(rc, core), min(t1, core), min(t2, core)))
            rail = core + clamp.rail_ohm * clamp_current
            return rail, clamp_current

        def excess(core):
            rail, clamp_current = currents(core)
            return (source - rail) / SOURCE_OHM - (rail - decap) / DECAP_OHM - rail / LOAD_OHM - clamp_current

        core = brentq(excess, min(decap, 0.0) - 1e-9, max(source, decap, 1e-9), xtol=1e-9)
        return (*currents(core), core)

    def rates(time, state):
        decap, rc, t1, t2 = state
        rail, _, core = rail_of(time, decap, rc, t1, t2)
        decap_rate = (rail - decap) / (DECAP_OHM * DECAP_F)
        # The rail follows the decoupling within a few ps, so its slope is
        # taken as the decoupling node's for the coupling terms.
        return [decap_rate, *trigger_rates(clamp, core, decap_rate, rc, t1, t2)]

    edges = [0, rise, rise + width, 2 * rise + width, stop]
    solution = solve_ivp(rates, (0, stop), [0.0, 0.0, 0.0, 0.0], method="LSODA",
                         max_step=rise / 50, rtol=1e-6, atol=1e-9, dense_output=False,
                         t_eval=np.unique(np.clip(np.concatenate([np.linspace(0, stop, 3001), edges]), 0, stop)))
    if not solution.success:
        raise ModelError(f"stress transient failed: {solution.message}")

    time = solution.t
    decap, rc, t1, t2 = solution.y
    nodes = np.array([rail_of(*point) for point in zip(time, decap, rc, t1, t2)])
    return {"time": time, "rail": nodes[:, 0], "current": nodes[:, 1], "core": nodes[:, 2],
            "rc": rc, "t1": t1, "t2": t2}


def tlp_peak(clamp):
    """Highest rail voltage over the TLP pulse and its fall"""
    return float(np.max(stress(clamp)["rail"]))


#------------------------------------------------------------------------------
# False triggering
#------------------------------------------------------------------------------

def supply_response(clamp, time, supply, start_rc, start_t1, start_t2):
    """Clamp current under a supply forced through the given waveform:
    I = C dV/dt + (V - RC)/R + In(T1, V) + Ip(V - T2, V) + Ipu(V - RC, V - T1)"""
    trigger = clamp.trigger
    slope = np.gradient(supply, time)

    def rates(now, state):
        rail = float(np.interp(now, time, supply))
        rail_rate = float(np.interp(now, time, slope))
        return list(trigger_rates(clamp, rail, rail_rate, *state))

    steps = np.diff(time)
    solution = solve_ivp(rates, (time[0], time[-1]), [start_rc, start_t1, start_t2], method="LSODA",
                         t_eval=time, max_step=max(float(np.min(steps[steps > 0])), 1e-12) * 4,
                         rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise ModelError(f"supply transient failed: {solution.message}")

    rc, t1, t2 = solution.y
    t1, t2 = np.minimum(t1, supply), np.clip(t2, 0, supply)
    current = (clamp.c_rail * slope + (supply - rc) / trigger.r
               + supply_current(clamp, supply, rc, t1, t2))
    return {"time": time, "rail": supply, "rc": rc, "t1": t1, "t2": t2, "current": current}


def ramp_peak_current(clamp, ramp_time, vdd, temp, points=4000):
    """Highest clamp current on a power-up ramp from 0 to vdd in ramp_time"""
    time = np.linspace(0, ramp_time * 1.5, points)
    supply = vdd * np.clip(time / ramp_time, 0, 1)
    response = supply_response(clamp, time, supply, 0.0, 0.0, 0.0)
    return float(np.max(response["current"] + leakage(clamp, supply, temp)))


def glitch_peak_current(clamp, step, vdd, temp, points=4000):
    """Highest clamp current while the supply steps from vdd by `step` in 10 ns, for 100 ns"""
    stop = 2 * GLITCH_RISE + GLITCH_WIDTH + 500e-9
    time = np.linspace(0, stop, points)
    supply = vdd + pulse(time, step, GLITCH_RISE, GLITCH_WIDTH)
    response = supply_response(clamp, time, supply, vdd, 0.0, vdd)
    return float(np.max(np.abs(response["current"]) + leakage(clamp, supply, temp)))


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def error_percent(predicted, measured):
    """|predicted - measured| / |measured|, in %"""
    if not (math.isfinite(predicted) and math.isfinite(measured)) or measured == 0:
        raise ModelError(f"cannot compare {predicted} with {measured}")
    return 100 * abs(predicted - measured) / abs(measured)


def worst(values, lowest=False):
    """The worst of (value, where) pairs: the highest, or the lowest where a minimum binds"""
    values = list(values)
    if not values:
        raise ModelError("no values to pick a worst from")
    if any(not math.isfinite(value) for value, _ in values):
        raise ModelError("a value is not finite")
    return (min if lowest else max)(values, key=lambda pair: pair[0])
