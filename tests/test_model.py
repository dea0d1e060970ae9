#==============================================================================
# test_model.py   known-answer tests of the behavioural model
#==============================================================================

import dataclasses
import math

import numpy as np
import pytest

from laiclamp import model
from laiclamp.model import Array, Clamp, Holding, Leakage, ModelError, Trigger


NS = 1e-9

# square law with a sharp threshold, 0.1 A at 1 V of overdrive
SQUARE = Array(beta=0.1, vt=0.5, alpha=2.0, slope=1e-3, vdsat=1.0, dibl=0.0, theta=0.0)
# an array that carries nothing
OFF = Array(beta=1e-15, vt=10.0, alpha=2.0, slope=1e-3, vdsat=1.0, dibl=0.0, theta=0.0)
# a pull-up that drives T1 within a ps and is off below 0.8 V of gate
STRONG = Array(beta=1.0, vt=0.8, alpha=1.0, slope=1e-3, vdsat=1.0, dibl=0.0, theta=0.0)
# a pull-up that drives T1 within a few ns and carries a few mA at most
MODEST = dataclasses.replace(STRONG, beta=1e-3)
# a hold that pulls nothing
NO_HOLD = Holding(current=0.0, knee=3.0, slope=0.2, power=2.0, output=0.0, vdsat=0.1)
# a pull of 0.1 mA/V above 3 V, in saturation from RC of 10 mV
LINEAR_HOLD = Holding(current=1e-6, knee=3.0, slope=0.01, power=1.0, output=0.0, vdsat=0.01)

def logistic(trip, width):
    """Transfer curve T1/V = 1 / (1 + exp((x - k) / w)), as fit.fit_trip gives it"""
    x = np.arange(trip - 12 * width, trip + 12 * width, width / 50)
    share = 1 / (1 + np.exp((x - trip) / width))
    share[0], share[-1] = 1.0, 0.0
    return tuple(map(float, x)), tuple(map(float, share))


def trigger(trip=(0.5, 0.5), width=1e-4, **changes):
    transfer = tuple(logistic(fraction, width) for fraction in trip)
    return dataclasses.replace(TRIGGER, trip=trip, transfer=transfer, **changes)


TRIGGER = Trigger(r=100e3, c=1e-12, c_gate=0.0, c_couple=0.0, trip=(0.5, 0.5),
                  transfer=(logistic(0.5, 1e-4), logistic(0.5, 1e-4)),
                  set_trip=(0.3, 0.3), reset_trip=(0.5, 0.5),
                  t1_node=1e-12, t1_fall=0.1 * NS, t2_couple=0.0, t2_fall=1 * NS, t2_rise=1 * NS,
                  set_volts=0.5)


def clamp(nclamp=SQUARE, pclamp=OFF, pullup=OFF, trigger=TRIGGER, holding=NO_HOLD, rail_ohm=0.0, c_rail=0.0,
          leakage=None):
    return Clamp(nclamp=nclamp, pclamp=pclamp, pullup=pullup, trigger=trigger, holding=holding, c_rail=c_rail,
                 rail_ohm=rail_ohm, leakage=leakage or {"nclamp": Leakage(1e-9, 0.2, 10.0)})


#------------------------------------------------------------------------------
# Leakage
#------------------------------------------------------------------------------

def test_leakage_law_at_known_point():
    law = Leakage(current=1e-9, volts=0.2, kelvin=10.0)
    assert model.block_leakage(law, 1.8, 27) == pytest.approx(1e-9)
    assert model.block_leakage(law, 2.0, 37) == pytest.approx(1e-9 * math.e ** 2)
    assert model.block_leakage(law, 1.8, 17) == pytest.approx(1e-9 / math.e)


def test_leakage_sums_blocks():
    laws = {"a": Leakage(1e-9, 0.2, 10.0), "b": Leakage(3e-9, 0.2, 10.0)}
    assert model.leakage(clamp(leakage=laws), 1.8, 27) == pytest.approx(4e-9)


#------------------------------------------------------------------------------
# Arrays
#------------------------------------------------------------------------------

def test_alpha_power_saturation():
    assert model.array_current(SQUARE, 1.5, 3.0) == pytest.approx(0.1, rel=1e-3)
    assert model.array_current(SQUARE, 2.5, 3.0) == pytest.approx(0.4, rel=1e-3)


def test_alpha_power_index():
    linear = dataclasses.replace(SQUARE, alpha=1.0)
    assert model.array_current(linear, 2.5, 3.0) == pytest.approx(0.2, rel=1e-3)


def test_alpha_power_dibl_and_mobility():
    # 0.1 V/V of DIBL at 3 V lowers Vt by 0.3 V; theta = 1 halves Idsat at 1 V
    dibl = dataclasses.replace(SQUARE, dibl=0.1)
    assert model.array_current(dibl, 1.2, 3.0) == pytest.approx(0.1, rel=1e-3)
    mobility = dataclasses.replace(SQUARE, theta=1.0)
    assert model.array_current(mobility, 1.5, 3.0) == pytest.approx(0.05, rel=1e-3)


def test_alpha_power_linear_region():
    # Vdsat = 1 V at 1 V of overdrive, so half of it gives 3/4 of Idsat
    assert model.array_current(SQUARE, 1.5, 0.5) == pytest.approx(0.075, rel=1e-3)
    assert model.array_current(SQUARE, 1.5, 0.0) == 0


def test_point_form_equals_array_form():
    law = Array(beta=0.3, vt=0.7, alpha=1.4, slope=0.08, vdsat=0.9, dibl=0.06, theta=0.5)
    for vgs, vds in [(0.2, 1.8), (0.9, 0.1), (1.5, 0.6), (2.4, 2.4), (3.0, -0.2)]:
        vector = model.array_current(law, np.array([vgs]), np.array([vds]))[0]
        assert model.array_current(law, vgs, vds) == pytest.approx(vector, rel=1e-12, abs=1e-30)


def test_alpha_power_below_threshold_and_reversed():
    assert model.array_current(SQUARE, 0.3, 3.0) < 1e-12
    assert model.array_current(SQUARE, 1.5, -1.0) == 0


def test_clamp_iv_without_metal_is_the_arrays():
    both = clamp(pclamp=SQUARE)
    assert model.clamp_iv(both, 1.5)[0] == pytest.approx(0.2, rel=1e-3)


def test_clamp_iv_rail_metal_drop():
    metal = clamp(rail_ohm=1.0)
    current = model.clamp_iv(metal, 2.0)[0]
    core = 2.0 - current
    assert current == pytest.approx(0.1 * (core - 0.5) ** 2, rel=1e-4)
    assert current < model.clamp_iv(clamp(), 2.0)[0]


def test_driver_crowbar():
    # RC 1 V below a 2 V rail with T1 held low: 0.5 V of overdrive
    assert model.driver_current(clamp(pullup=SQUARE), 2.0, 1.0, 0.0) == pytest.approx(0.025, rel=1e-3)
    assert model.driver_current(clamp(pullup=SQUARE), 2.0, 2.0, 0.0) < 1e-12
    assert model.driver_current(clamp(pullup=SQUARE), 2.0, 0.0, 2.0) == 0


#------------------------------------------------------------------------------
# Trigger
#------------------------------------------------------------------------------

def test_time_constant_counts_gate():
    trigger = dataclasses.replace(TRIGGER, c_gate=1e-12)
    assert model.time_constant(trigger) == pytest.approx(200 * NS)


def test_trip_fraction_between_rails():
    shifted = trigger(trip=(0.5, 0.6))
    assert model.trip_fraction(shifted, 1.8) == pytest.approx(0.5)
    assert model.trip_fraction(shifted, 2.98) == pytest.approx(0.6)
    assert model.trip_fraction(shifted, 2.39) == pytest.approx(0.55)


def test_inverter_output_polarity():
    soft = trigger(width=0.02)
    assert model.inverter_output(soft, 0.0, 1.8) == pytest.approx(1.8)
    assert model.inverter_output(soft, 0.9, 1.8) == pytest.approx(0.9, rel=1e-3)
    assert model.inverter_output(soft, 1.8, 1.8) == 0


def test_inverter_output_moves_with_trip():
    # k from 0.5 at 1.8 V to 0.6 at 2.98 V: at 2.39 V, T1 crosses half the
    # rail where RC/V = 0.55, halfway between the curves' own crossings
    moved = trigger(trip=(0.5, 0.6), width=0.01)
    assert model.inverter_output(moved, 0.55 * 2.39, 2.39) == pytest.approx(2.39 / 2, rel=1e-3)
    assert model.inverter_output(moved, 0.52 * 2.39, 2.39) > 0.9 * 2.39


def test_latch_fractions_between_rails():
    latch = dataclasses.replace(TRIGGER, set_trip=(0.4, 0.3), reset_trip=(0.56, 0.68))
    assert model.set_fraction(latch, 2.39) == pytest.approx(0.35)
    assert model.reset_fraction(latch, 1.8) == pytest.approx(0.56)
    assert model.reset_fraction(latch, 2.98) == pytest.approx(0.68)


def test_latch_drives():
    # half drive on a trip, none a few widths away, no set below Vs
    reset, latch_set = model.latch_drives(TRIGGER, 2.0, 1.0)
    assert reset == pytest.approx(0.5)
    assert latch_set < 1e-6
    reset, latch_set = model.latch_drives(TRIGGER, 2.0, 0.0)
    assert reset < 1e-6 and latch_set == pytest.approx(1.0, rel=1e-6)
    assert model.latch_drives(TRIGGER, 0.2, 0.0)[1] == pytest.approx(1 / (1 + math.exp(6)), rel=1e-3)


def test_on_time_is_reset_crossing():
    # RC crosses half the rail after tau ln 2, tau = 100 ns, then T2 rises
    # to half the rail and T1 falls to 0.9 of it
    delays = 1 * NS * math.log(2) + 0.1 * NS * math.log(1 / 0.9)
    assert model.on_time(clamp()) == pytest.approx(100 * NS * math.log(2) + delays, rel=1e-3)
    late = dataclasses.replace(TRIGGER, reset_trip=(0.6, 0.6), t2_rise=10 * NS)
    expected = 100 * NS * math.log(1 / 0.4) + 10 * NS * math.log(2) + 0.1 * NS * math.log(1 / 0.9)
    assert model.on_time(clamp(trigger=late)) == pytest.approx(expected, rel=1e-3)


def test_on_time_ignores_inv1():
    assert model.on_time(clamp(trigger=trigger(trip=(0.3, 0.3), width=0.05))) == pytest.approx(
        model.on_time(clamp()), rel=1e-9)


def test_on_time_without_room_fails():
    with pytest.raises(ModelError):
        model.on_time(clamp(trigger=dataclasses.replace(TRIGGER, reset_trip=(0.0, 0.0))))
    with pytest.raises(ModelError):
        model.on_time(clamp(trigger=dataclasses.replace(TRIGGER, reset_trip=(1.0, 1.0))))


def test_sustained_stress_matches_on_time():
    # both arrays on from the start, T1 held until the latch resets. A short
    # rise keeps RC from lagging the step that on_time takes; the smooth
    # detectors still add a few ns.
    both = clamp(pclamp=SQUARE, pullup=STRONG, trigger=trigger(trip=(0.4, 0.4), width=0.02))
    response = model.stress(both, rise=1 * NS, width=300 * NS, stop=320 * NS)
    time, rail, t1, t2 = (response[key] for key in ("time", "rail", "t1", "t2"))
    armed = int(np.argmax(rail >= 1.0))
    timeout = armed + int(np.argmax(t1[armed:] < 0.9 * rail[armed:]))
    assert time[timeout] - time[armed] == pytest.approx(model.on_time(both), rel=0.06)
    early = np.searchsorted(time, 20 * NS)
    assert t2[early] < 0.01 * rail[early]
    later = np.searchsorted(time, time[timeout] + 10 * NS)
    assert t2[later] > 0.5 * rail[later]


def test_on_time_with_the_hold_drop():
    # 10 uA/V above 3 V on the 3.3 V rail of an array with Vt = 1 V, about a
    # tenth of the rail dropped across the 100 kohm timer: RC charges toward
    # 0.9 of the rail
    weak = dataclasses.replace(SQUARE, vt=1.0)
    held = clamp(nclamp=weak, holding=dataclasses.replace(LINEAR_HOLD, current=1e-7))
    rail = model.stress_rail(held, 29.0)
    drop = 1e-5 * (rail - 3.0) * 100e3 / rail
    assert drop == pytest.approx(0.1, abs=0.02)
    delays = 1 * NS * math.log(2) + 0.1 * NS * math.log(1 / 0.9)
    assert model.on_time(held) == pytest.approx(100 * NS * math.log((1 - drop) / (0.5 - drop)) + delays, rel=1e-3)
    assert model.on_time(clamp(nclamp=weak)) == pytest.approx(100 * NS * math.log(2) + delays, rel=1e-3)


def test_on_time_with_the_hold_above_the_reset_fails():
    weak = dataclasses.replace(SQUARE, vt=1.0)
    with pytest.raises(ModelError, match="hold"):
        model.on_time(clamp(nclamp=weak, holding=dataclasses.replace(LINEAR_HOLD, current=1e-6)))


#------------------------------------------------------------------------------
# Holding mode
#------------------------------------------------------------------------------

def test_holding_current_known_points():
    holding = Holding(current=1e-5, knee=3.0, slope=0.2, power=2.0, output=0.1, vdsat=0.2)
    assert model.holding_current(holding, 3.0, 1.5) == pytest.approx(1e-5 * math.log(2) ** 2, rel=1e-9)
    assert model.holding_current(holding, 4.0, 2.0) == pytest.approx(1e-5 * math.log1p(math.exp(5)) ** 2, rel=1e-9)
    assert model.holding_current(holding, 3.0, 2.5) == pytest.approx(1.1 * 1e-5 * math.log(2) ** 2, rel=1e-9)
    assert model.holding_current(holding, 3.0, 0.1) == pytest.approx(0.75 * 0.86 * 1e-5 * math.log(2) ** 2,
                                                                     rel=1e-9)
    assert model.holding_current(holding, 3.0, 0.0) == 0
    assert model.holding_current(holding, 3.0, -0.1) == 0


def test_holding_current_vector_form():
    rails = np.array([2.0, 3.0, 3.5])
    pulls = model.holding_current(LINEAR_HOLD, rails, rails / 2)
    assert list(pulls) == [pytest.approx(model.holding_current(LINEAR_HOLD, rail, rail / 2)) for rail in rails]


def test_holding_level_balances_the_timer():
    # 0.1 mA (V - 3 V) = (1 - 0.4) V / 100 kohm at V = 300/94 V
    held = clamp(trigger=trigger(trip=(0.4, 0.4)), holding=LINEAR_HOLD)
    assert model.holding_level(held) == pytest.approx(300 / 94, rel=1e-5)


def test_holding_level_without_pull_fails():
    with pytest.raises(ModelError, match="does not meet"):
        model.holding_level(clamp())


def held_stress(holding, **changes):
    """Rail and nodes while the stress is held 500 ns, up to the start of its fall"""
    both = clamp(pclamp=SQUARE, pullup=MODEST, trigger=trigger(trip=(0.4, 0.4), width=0.02, **changes),
                 holding=holding)
    return both, model.stress(both, width=500 * NS, stop=510 * NS)


def test_hold_regulates_the_rail():
    held, response = held_stress(LINEAR_HOLD)
    time, rail = response["time"], response["rail"]
    assert np.min(response["armed"][time > 20 * NS]) > 0.999
    assert rail[-1] == pytest.approx(model.holding_level(held), rel=0.01)
    assert np.ptp(rail[time > 400 * NS]) < 2e-3
    _, free = held_stress(NO_HOLD)
    assert free["rail"][-1] > rail[-1] + 1.0


def test_hold_is_armed_only_by_the_latch():
    # with no rail that sets the latch, the hold stays unarmed and the rail
    # climbs as it does without the hold
    _, response = held_stress(LINEAR_HOLD, set_volts=100.0)
    _, free = held_stress(NO_HOLD, set_volts=100.0)
    assert np.max(response["armed"]) < 1e-6
    assert response["rail"][-1] == pytest.approx(free["rail"][-1], rel=1e-6)


def test_holding_peak_is_the_regulated_rail():
    held, response = held_stress(LINEAR_HOLD)
    peak = model.holding_peak(held, width=500 * NS, stop=600 * NS)
    assert peak == pytest.approx(np.max(response["rail"]), rel=1e-6)
    assert peak == pytest.approx(model.holding_level(held), rel=0.01)


#------------------------------------------------------------------------------
# Stress
#------------------------------------------------------------------------------

def test_stress_without_clamp_is_the_divider():
    flat = model.stress(clamp(nclamp=OFF), stop=120 * NS)
    top = 29 * model.LOAD_OHM / (model.LOAD_OHM + model.SOURCE_OHM)
    assert np.max(flat["rail"]) == pytest.approx(top, rel=1e-3)


def test_stress_flat_top_meets_static_balance():
    slow = dataclasses.replace(TRIGGER, r=1e9)
    held = clamp(pullup=STRONG, trigger=slow)
    response = model.stress(held, stop=110 * NS)
    index = np.searchsorted(response["time"], 100 * NS)
    assert response["rail"][index] == pytest.approx(model.stress_rail(held, 29.0), abs=2e-3)
    assert response["current"][index] == pytest.approx((29 - response["rail"][index]) / 50, rel=1e-2)


#------------------------------------------------------------------------------
# False triggering
#------------------------------------------------------------------------------

def test_ramp_current_of_capacitance():
    # slope 0.198 V/us on 10 pF of rail plus the 1 pF timer
    quiet = clamp(nclamp=OFF, c_rail=10e-12, leakage={"none": Leakage(0.0, 1.0, 1.0)})
    peak = model.ramp_peak_current(quiet, 10e-6, 1.98, 27)
    assert peak == pytest.approx(11e-12 * 1.98 / 10e-6, rel=2e-2)


def test_glitch_current_of_capacitance():
    # 1 V in 10 ns on 10 pF, timer held off by a huge resistor
    quiet = clamp(nclamp=OFF, c_rail=10e-12, trigger=dataclasses.replace(TRIGGER, r=1e12),
                  leakage={"none": Leakage(0.0, 1.0, 1.0)})
    assert model.glitch_peak_current(quiet, 1.0, 1.98, 27) == pytest.approx(1e-3, rel=2e-2)


def test_glitch_crowbar_of_inv1():
    # RC held at its standby level by a huge resistor, so on a 1 V glitch the
    # pull-up sees about 1 V of gate and carries 0.1 A (V - RC - 0.5 V)^2,
    # less the drop of the rail across the supply's 1 ohm
    held = trigger(trip=(0.3, 0.3), width=0.02, r=1e12)
    peak = model.glitch_peak_current(clamp(nclamp=OFF, pullup=SQUARE, trigger=held), 1.0, 1.98, 27)
    divider = model.LOAD_OHM / (model.LOAD_OHM + model.SUPPLY_OHM)
    current = 0.0
    for _ in range(50):
        rail = 2.98 * divider - current * model.SUPPLY_OHM * divider
        current = 0.1 * (rail - 1.98 * divider - 0.5) ** 2
    assert current == pytest.approx(0.0227, abs=1e-4)
    assert peak == pytest.approx(current, rel=2e-2)


def test_glitch_fires_a_low_trip():
    # RC held at standby. A trip fraction above the rail's share at the
    # glitch fires the NMOS array. Below it, T1 stays low, and only the
    # pull-up's crowbar at 1 V of gate flows: 0.1 A x (0.2 V)^2 = 4 mA.
    pullup = dataclasses.replace(SQUARE, vt=0.8)
    low = trigger(trip=(0.9, 0.9), width=0.02, r=1e12)
    high = trigger(trip=(0.3, 0.3), width=0.02, r=1e12)
    fired = model.glitch_peak_current(clamp(pullup=pullup, trigger=low), 1.0, 1.98, 27)
    quiet = model.glitch_peak_current(clamp(pullup=pullup, trigger=high), 1.0, 1.98, 27)
    assert fired > 0.1
    assert quiet == pytest.approx(4e-3, rel=0.1)


def test_t1_rise_limited_by_pullup():
    # with no pull-up drive T1 cannot rise, and the stress meets no clamp
    weak = model.stress(clamp(pullup=OFF), stop=120 * NS)
    strong = model.stress(clamp(pullup=STRONG), stop=120 * NS)
    assert np.max(weak["t1"]) < 1e-6
    assert np.max(weak["rail"]) > 20
    assert np.max(strong["rail"]) < 5


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def test_error_percent():
    assert model.error_percent(2.2, 2.0) == pytest.approx(10.0)
    assert model.error_percent(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        model.error_percent(float("nan"), 2.0)


def test_worst_both_orders():
    pairs = [(1.0, "a"), (3.0, "b"), (2.0, "c")]
    assert model.worst(pairs) == (3.0, "b")
    assert model.worst(reversed(pairs)) == (3.0, "b")
    assert model.worst(pairs, lowest=True) == (1.0, "a")
    assert model.worst(reversed(pairs), lowest=True) == (1.0, "a")


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ModelError):
        model.worst([])
    with pytest.raises(ModelError):
        model.worst([(float("nan"), "a")])


def test_parameters_round_trip():
    original = clamp()
    assert model.from_json(model.to_json(original)) == original


def test_garbled_parameters_fail():
    with pytest.raises(ModelError):
        model.from_json("{not json")
    with pytest.raises(ModelError):
        model.from_json('{"nclamp": {}}')
