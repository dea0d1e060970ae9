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

HOLDING_WIDTH   = 1e-6       # flat top of the stress that outlasts the timer
HOLDING_STOP    = 1.2e-6

TRIP_RAILS      = (1.8, 2.98)   # V, rails of the two trip fits
TRIGGER_HIGH    = 0.9           # of the rail, T1 counted as on
HOLD_SPAN       = (0.25, 0.75)  # of the rail, T2 with XPH fully on and fully off
DETECTOR_WIDTH  = 0.01          # of the rail, RC per e-fold of a detector's drive
SET_WIDTH       = 0.05          # V, rail per e-fold of the set path's drive
REFERENCE_VOLTS = 1.8           # V, of the leakage laws
REFERENCE_TEMP  = 27.0          # C
ARM_TIME        = 1e-9          # s, XPAR's charge of F once T2 is low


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
    trip:       tuple    # inv1's trip, fraction of the rail at 1.8 V and 2.98 V
    transfer:   tuple    # inv1's T1/V against RC/V at 1.8 V and 2.98 V
    set_trip:   tuple    # invs' trip, below which the latch sets, at 1.8 V and 2.98 V
    reset_trip: tuple    # invu's trip, above which the latch resets, at 1.8 V and 2.98 V
    t1_node:    float    # F, T1's node: NMOS array gate, snubber and XPH
    t1_fall:    float    # s, T1's fall through inv1's pull-down
    t2_couple:  float    # share of the rail's rise coupled onto T2
    t2_fall:    float    # s, T2 pulled low by XNSET
    t2_rise:    float    # s, T2 pulled high by XPRST after invu
    set_volts:  float    # V, least rail at which the set path pulls T2 low


@dataclasses.dataclass(frozen=True)
class Holding:
    current:    float    # A, scale of the pull out of RC
    knee:       float    # V, rail at the stack's knee
    slope:      float    # V, rail per e-fold of the pull below the knee
    power:      float    # index of the pull far above the knee
    output:     float    # 1/V, rise of the pull with RC, from half the rail
    vdsat:      float    # V, RC below which XNO leaves saturation


@dataclasses.dataclass(frozen=True)
class Clamp:
    nclamp:     Array
    pclamp:     Array
    pullup:     Array    # inv1's PMOS, RC to T1
    trigger:    Trigger
    holding:    Holding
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
                     holding=Holding(**data["holding"]),
                     trigger=Trigger(**{**data["trigger"],
                                        **{name: tuple(data["trigger"][name])
                                           for name in ("trip", "set_trip", "reset_trip")},
                                        "transfer": tuple((tuple(x), tuple(share)) for x, share in
                                                          data["trigger"]["transfer"])}),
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
    if isinstance(vgs, float) and isinstance(vds, float):
        return point_current(array, vgs, vds)
    vds = np.asarray(vds, dtype=float)
    vov = overdrive(array, vgs, vds)
    saturated = array.beta * vov ** array.alpha / (1 + array.theta * vov)
    knee = array.vdsat * vov ** (array.alpha / 2)
    # far below threshold the overdrive underflows to zero, and so does Idsat
    ratio = np.clip(np.divide(vds, knee, out=np.ones(np.broadcast(vds, knee).shape), where=knee > 1e-12), 0.0, 1.0)
    return saturated * (2 - ratio) * ratio


def point_current(array, vgs, vds):
    """array_current at one point, in plain floats, for the transient solver"""
    exponent = (vgs - array.vt + array.dibl * max(vds, 0.0)) / array.slope
    vov = array.slope * (exponent + math.log1p(math.exp(-exponent)) if exponent > 0 else math.log1p(math.exp(exponent)))
    if vov <= 0.0:
        return 0.0
    saturated = array.beta * vov ** array.alpha / (1 + array.theta * vov)
    knee = array.vdsat * vov ** (array.alpha / 2)
    ratio = min(max(vds / knee, 0.0), 1.0) if knee > 1e-12 else 1.0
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


def conduction(clamp, core, rc, t1, t2):
    """I = I(V, RC, T1, T2) - I(V, V, 0, V), the current above standby.
    The laws are fitted in strong inversion, so their own current in the off
    state is left to the leakage laws."""
    standby = supply_current(clamp, core, core, 0.0, core)
    excess = supply_current(clamp, core, rc, t1, t2) - standby
    return max(excess, 0.0) if isinstance(excess, float) else np.maximum(excess, 0.0)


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


def line_fraction(fits, rail):
    """k(V), straight through the fits at 1.8 V and 2.98 V, held within 0 and 1"""
    (low, high), (k_low, k_high) = TRIP_RAILS, fits
    return np.clip(k_low + (k_high - k_low) * (np.asarray(rail) - low) / (high - low), 0.0, 1.0)


def trip_fraction(trigger, rail):
    """k1(V), inv1's trip"""
    return line_fraction(trigger.trip, rail)


def set_fraction(trigger, rail):
    """ks(V), invs' trip: the latch sets with RC below ks V"""
    return line_fraction(trigger.set_trip, rail)


def reset_fraction(trigger, rail):
    """ku(V), invu's trip: the latch resets with RC above ku V"""
    return line_fraction(trigger.reset_trip, rail)


def rail_share(rail):
    """a = (V - 1.8 V) / (2.98 V - 1.8 V), held within 0 and 1"""
    low, high = TRIP_RAILS
    return np.clip((np.asarray(rail, dtype=float) - low) / (high - low), 0.0, 1.0)


def inverter_output(trigger, rc, rail):
    """T1 = V [(1 - a) s1(x - k(V) + k1) + a s2(x - k(V) + k2)],  x = RC/V

    s1 and s2 are inv1's transfer curves measured at 1.8 V and 2.98 V, each
    moved along x to the trip fraction of the rail V."""
    rail = np.maximum(np.asarray(rail, dtype=float), 1e-6)
    fraction = np.asarray(rc) / rail
    shift = fraction - trip_fraction(trigger, rail)
    shares = [np.interp(shift + trip, x, share) for trip, (x, share) in zip(trigger.trip, trigger.transfer)]
    weight = rail_share(rail)
    return rail * ((1 - weight) * shares[0] + weight * shares[1])


def release_fraction(trigger, rail):
    """x = k(V) + (1 - a)(x1 - k1) + a (x2 - k2), where x1 and x2 are the
    points of the measured curves at which T1 leaves 0.9 of the rail"""
    offsets = [np.interp(TRIGGER_HIGH, share[::-1], x[::-1]) - trip
               for trip, (x, share) in zip(trigger.trip, trigger.transfer)]
    weight = rail_share(rail)
    return trip_fraction(trigger, rail) + (1 - weight) * offsets[0] + weight * offsets[1]


def stress_rail(clamp, volts):
    """Rail under a sustained stress from 50 ohm with the clamp fired:
    (Vs - V) / Rs = V / Rl + I(V)"""
    def excess(rail):
        return (volts - rail) / SOURCE_OHM - rail / LOAD_OHM - clamp_iv(clamp, rail)[0]
    return brentq(excess, 0.0, volts, xtol=1e-7)


def on_time(clamp, volts=TLP_VOLTS):
    """t_on = tau ln((1 - d - gamma) / (1 - d - ku(V))) + t2r ln 2 + t1f ln(1/0.9),
    d = R Ih(V, ku V) / V, V the rail under the stress with both arrays on.

    RC steps to gamma V with the rail, then charges toward V less the drop
    that the armed hold's pull makes across the timer resistor. The latch
    holds T1 at the rail until RC reaches ku(V) V, then T2 rises to half the
    rail, XPH lets go, and inv1, well past its trip, pulls T1 below 0.9 of
    the rail.
    """
    trigger = clamp.trigger
    rail = stress_rail(clamp, volts)
    reset = float(reset_fraction(trigger, rail))
    drop = trigger.r * holding_current(clamp.holding, rail, reset * rail) / rail
    if not coupling(trigger) < reset < 1 - drop:
        raise ModelError(f"reset fraction {reset:.3f} leaves no on-time with the hold's drop of {drop:.3f}")
    return (time_constant(trigger) * math.log((1 - drop - coupling(trigger)) / (1 - drop - reset))
            + trigger.t2_rise * math.log(2) + trigger.t1_fall * math.log(1 / TRIGGER_HIGH))


#------------------------------------------------------------------------------
# Holding mode
#------------------------------------------------------------------------------

def holding_current(holding, rail, rc):
    """Pull of the armed hold out of RC:
    Ih = Is ln^m(1 + exp((V - Vh) / Vs)) (1 + lambda (RC - V/2)) (2 - x) x,
    x = RC / Vdsat held within 0 and 1

    The first factor is the stack's current against the rail, mirrored by
    XNO and measured with RC at half the rail; the others are XNO's output
    conductance and its edge of saturation."""
    rail, rc = np.asarray(rail, dtype=float), np.asarray(rc, dtype=float)
    stack = holding.current * np.logaddexp(0.0, (rail - holding.knee) / holding.slope) ** holding.power
    ratio = np.clip(rc / holding.vdsat, 0.0, 1.0)
    pull = stack * np.maximum(1 + holding.output * (rc - rail / 2), 0.0) * (2 - ratio) * ratio
    return float(pull) if pull.ndim == 0 else pull


def holding_level(clamp):
    """V_hold: Ih(V, k(V) V) = (1 - k(V)) V / R, where the armed hold's pull
    takes all of the timer resistor's current with RC at inv1's trip"""
    trigger = clamp.trigger

    def excess(rail):
        trip = float(trip_fraction(trigger, rail))
        return holding_current(clamp.holding, rail, trip * rail) - (1 - trip) * rail / trigger.r

    low, high = TRIP_RAILS[0], 3 * TRIP_RAILS[1]
    if not excess(low) < 0 < excess(high):
        raise ModelError(f"the hold's pull does not meet the timer's current between {low:g} and {high:g} V")
    return brentq(excess, low, high, xtol=1e-6)


#------------------------------------------------------------------------------
# Stress transient
#------------------------------------------------------------------------------

def pulse(time, top, rise, width):
    """Trapezoid source: rises in `rise`, flat for `width`, falls in `rise`"""
    return top * np.interp(time, [0, rise, rise + width, 2 * rise + width], [0, 1, 1, 0])


def pullup_conductance(clamp, core, rc):
    """G = Ipu(V - RC, V) / V, inv1's drive of T1 at the rail V"""
    return float(array_current(clamp.pullup, float(core - rc), float(core))) / max(float(core), 1e-6)


def logistic(value):
    return 0.5 * (1 + math.tanh(value / 2))


def latch_drives(trigger, core, rc):
    """Shares of full drive of the reset and set paths:
    r = L((RC - ku V) / wV),  s = L((ks V - RC) / wV) L((V - Vs) / wv)

    The detectors switch within a few % of the rail. They are drawn as
    smooth steps, because with hard ones the latch chatters on the edge of
    a reset as the rail moves with it, and the solver stalls."""
    width = DETECTOR_WIDTH * max(core, 1e-6)
    reset = logistic((rc - float(reset_fraction(trigger, core)) * core) / width)
    armed = logistic((core - trigger.set_volts) / SET_WIDTH)
    return reset, armed * logistic((float(set_fraction(trigger, core)) * core - rc) / width)


def hold_share(core, t2):
    """h = 1 with T2 below 0.25 of the rail, 0 above 0.75, straight between"""
    low, high = HOLD_SPAN
    return min(max((high - t2 / max(core, 1e-6)) / (high - low), 0.0), 1.0)


def arming_rate(trigger, core, t2, armed):
    """dA/dt = h L((V - Vs) / wv) (1 - A) / ta, h the share of XPAR's drive
    set by T2 as XPH's is, on a rail past the one that sets the latch.

    T2 starts at VSS on an unpowered rail, which is not a set latch, hence
    the rail's term. The hold releases only once the clamp is idle and the
    rail has fallen below V_off, which no stress of the model reaches while
    it is held, so A never falls."""
    powered = logistic((core - trigger.set_volts) / SET_WIDTH)
    return hold_share(core, t2) * powered * (1 - armed) / ARM_TIME


def trigger_rates(clamp, core, rail_rate, rc, t1, t2, armed):
    """dRC/dt = (V - RC)/tau + gamma dV/dt - A Ih(V, RC) / (C + Cg)
    dT1/dt = (u1 - T1) G / C1 rising, (u1 - T1) / t1f falling,
             u1 = T1(RC, V) + h (V - T1(RC, V)), XPH's hold h set by T2
    dT2/dt = c2 dV/dt + r (V - T2) / t2r - s T2 / t2f, the keeper holding
             T2 where neither path drives it
    dA/dt = arming by the latch's set state"""
    trigger = clamp.trigger
    pull = armed * holding_current(clamp.holding, core, rc) / (trigger.c + trigger.c_gate)
    rc_rate = (core - rc) / time_constant(trigger) + coupling(trigger) * rail_rate - pull
    inverter = float(inverter_output(trigger, rc, core))
    target = inverter + hold_share(core, t2) * (core - inverter)
    if target > t1:
        # XPH's drive taken as the pull-up law with its gate at T2
        t1_rate = (target - t1) * pullup_conductance(clamp, core, min(rc, t2)) / trigger.t1_node
    else:
        t1_rate = (target - t1) / trigger.t1_fall

    reset, latch_set = latch_drives(trigger, core, rc)
    t2_rate = reset * (core - t2) / trigger.t2_rise - latch_set * t2 / trigger.t2_fall
    return rc_rate, t1_rate, trigger.t2_couple * rail_rate + t2_rate, arming_rate(trigger, core, t2, armed)


def rail_transient(clamp, source, source_ohm, stop, edges, start, max_step):
    """Rail fed from a source through its resistance, with 100 pF + 0.5 ohm and 10 kohm.

    At the rail:  (Vs - V)/Rs = (V - Vd)/Rd + V/Rl + I
    Clamp:        I = conduction at Vc + (V - RC)/R + Cr dVd/dt,  V = Vc + Rm I
    Decoupling:   dVd/dt = (V - Vd) / (Rd Cd)

    The rail follows the decoupling within a few ps, so the clamp's own
    capacitance and the coupling terms take the decoupling node's slope.
    `source` gives the source voltage at a time, `start` the decoupling, RC,
    T1, T2 and the hold's arming at time 0. Returns the nodes and the clamp
    current.
    """
    trigger = clamp.trigger

    def rail_of(time, decap, rc, t1, t2):
        volts = float(source(time))

        def currents(core):
            conducted = float(conduction(clamp, core, min(rc, core), min(t1, core), min(t2, core)))
            rail = core + clamp.rail_ohm * conducted
            charging = clamp.c_rail * (rail - decap) / (DECAP_OHM * DECAP_F)
            return rail, conducted + (rail - rc) / trigger.r + charging

        def excess(core):
            rail, clamp_current = currents(core)
            return (volts - rail) / source_ohm - (rail - decap) / DECAP_OHM - rail / LOAD_OHM - clamp_current

        low, high = min(decap, rc, volts, 0.0) - 1.0, max(volts, decap, rc, 1e-9) + 1.0
        core = brentq(excess, low, high, xtol=1e-9)
        return (*currents(core), core)

    def rates(time, state):
        decap, rc, t1, t2, armed = state
        rail, _, core = rail_of(time, decap, rc, t1, t2)
        decap_rate = (rail - decap) / (DECAP_OHM * DECAP_F)
        return [decap_rate, *trigger_rates(clamp, core, decap_rate, rc, t1, t2, armed)]

    # Solved one stretch of the source at a time. A step across a corner of
    # the source, taken stiff once T2's fast set joined, read the decoupling
    # off at the corner and showed a false peak of current there.
    # rounded to the fs, so that an edge one ulp from the stop makes no stretch
    times = np.unique(np.round(np.clip(np.concatenate([np.linspace(0, stop, 3001), edges]), 0, stop), 15))
    corners = np.unique(np.round(np.clip(np.concatenate([[0, stop], edges]), 0, stop), 15))
    pieces, state = [], list(start)
    for begin, end in zip(corners[:-1], corners[1:]):
        chosen = times[(times >= begin) & (times <= end)]
        solution = solve_ivp(rates, (begin, end), state, method="LSODA", max_step=max_step,
                             rtol=1e-6, atol=1e-9, t_eval=chosen)
        if not solution.success:
            raise ModelError(f"rail transient failed: {solution.message}")
        state = list(solution.y[:, -1])
        pieces.append((solution.t, solution.y) if not pieces else (solution.t[1:], solution.y[:, 1:]))

    time = np.concatenate([piece[0] for piece in pieces])
    decap, rc, t1, t2, armed = np.concatenate([piece[1] for piece in pieces], axis=1)
    nodes = np.array([rail_of(*point) for point in zip(time, decap, rc, t1, t2)])
    return {"time": time, "rail": nodes[:, 0], "current": nodes[:, 1], "core": nodes[:, 2],
            "rc": rc, "t1": t1, "t2": t2, "armed": armed}


def stress(clamp, volts=TLP_VOLTS, rise=TLP_RISE, width=TLP_WIDTH, stop=TLP_STOP):
    """Stress from 50 ohm on an unpowered rail"""
    edges = [0, rise, rise + width, 2 * rise + width, stop]
    return rail_transient(clamp, lambda time: pulse(time, volts, rise, width), SOURCE_OHM, stop, edges,
                          (0.0, 0.0, 0.0, 0.0, 0.0), rise / 50)


def tlp_peak(clamp):
    """Highest rail voltage over the TLP pulse and its fall"""
    return float(np.max(stress(clamp)["rail"]))


def holding_peak(clamp, width=HOLDING_WIDTH, stop=HOLDING_STOP):
    """Highest rail voltage over the stress that outlasts the timer and its fall"""
    return float(np.max(stress(clamp, width=width, stop=stop)["rail"]))


#------------------------------------------------------------------------------
# False triggering
#------------------------------------------------------------------------------

def ramp_peak_current(clamp, ramp_time, vdd, temp):
    """Highest clamp current while the supply ramps from 0 to vdd in
    ramp_time through 1 ohm, leakage included"""
    stop = 2 * ramp_time
    response = rail_transient(clamp, lambda time: vdd * min(time / ramp_time, 1.0), SUPPLY_OHM, stop,
                              [ramp_time], (0.0, 0.0, 0.0, 0.0, 0.0), ramp_time / 200)
    return float(np.max(response["current"] + leakage(clamp, response["rail"], temp)))


def glitch_peak_current(clamp, step, vdd, temp):
    """Highest clamp current while the supply steps from vdd by `step` in
    10 ns for 100 ns, through 1 ohm, leakage included"""
    stop = 2 * GLITCH_RISE + GLITCH_WIDTH + 500e-9
    edges = [0, GLITCH_RISE, GLITCH_RISE + GLITCH_WIDTH, 2 * GLITCH_RISE + GLITCH_WIDTH]
    powered = vdd * LOAD_OHM / (LOAD_OHM + SUPPLY_OHM)
    response = rail_transient(clamp, lambda time: vdd + pulse(time, step, GLITCH_RISE, GLITCH_WIDTH), SUPPLY_OHM,
                              stop, edges, (powered, powered, 0.0, powered, 0.0), GLITCH_RISE / 50)
    return float(np.max(response["current"] + leakage(clamp, response["rail"], temp)))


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
