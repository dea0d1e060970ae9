#==============================================================================
# test_fit.py   known-answer tests of the model fits
#==============================================================================

import math

import numpy as np
import pytest

from laiclamp import fit, model
from laiclamp.fit import FitError
from laiclamp.model import Array, Holding, Leakage


NS = 1e-9
ARRAY = Array(beta=0.12, vt=0.55, alpha=1.35, slope=0.06, vdsat=0.9, dibl=0.05, theta=0.3)


def iv_table(array):
    vg = np.arange(0.4, 3.61, 0.2)
    vd = np.arange(0.0, 3.61, 0.05)
    gate, drain = np.meshgrid(vg, vd, indexing="ij")
    return {"vg": vg, "vd": vd, "id": model.array_current(array, gate, drain)}


def trip_curve(rail, trip, width):
    rc = np.linspace(0, rail, 2001)
    return {"rc": rc, "t1": rail / (1 + np.exp((rc / rail - trip) / width))}


#------------------------------------------------------------------------------
# Arrays
#------------------------------------------------------------------------------

def test_array_fit_recovers_parameters():
    table = iv_table(ARRAY)
    fitted, rms = fit.fit_array("n", table)
    assert rms < 1e-3
    assert fitted.vt == pytest.approx(ARRAY.vt, abs=0.01)
    assert fitted.alpha == pytest.approx(ARRAY.alpha, rel=0.01)
    assert fitted.vdsat == pytest.approx(ARRAY.vdsat, rel=0.02)
    assert model.array_current(fitted, 2.4, 2.4) == pytest.approx(model.array_current(ARRAY, 2.4, 2.4), rel=1e-3)


def test_array_fit_wrong_shape_fails():
    table = iv_table(ARRAY)
    table["id"] = table["id"][:, :-1]
    with pytest.raises(FitError):
        fit.fit_array("n", table)


def test_array_fit_without_current_fails():
    table = iv_table(ARRAY)
    table["id"] = np.zeros_like(table["id"])
    with pytest.raises(FitError):
        fit.fit_array("n", table)


def test_pullup_fit_recovers_law():
    pullup = Array(beta=0.05, vt=0.6, alpha=1.4, slope=0.05, vdsat=1.0, dibl=0.03, theta=0.2)
    curves = []
    for rail in model.TRIP_RAILS:
        curve = trip_curve(rail, 0.5, 0.01)
        curve["i"] = model.array_current(pullup, rail - curve["rc"], rail - curve["t1"])
        curves.append((rail, curve))
    fitted, rms = fit.fit_pullup("inv1", curves)
    assert rms < 1e-2
    for rail in model.TRIP_RAILS:
        assert model.array_current(fitted, 1.0, rail) == pytest.approx(model.array_current(pullup, 1.0, rail), rel=1e-2)


def test_pullup_fit_without_current_fails():
    curve = trip_curve(1.8, 0.5, 0.01)
    curve["i"] = np.zeros_like(curve["rc"])
    with pytest.raises(FitError):
        fit.fit_pullup("inv1", [(1.8, curve)])


#------------------------------------------------------------------------------
# Leakage
#------------------------------------------------------------------------------

def leak_table(law):
    vdd, temp = np.array([1.62, 1.8, 1.98]), np.array([0.0, 27.0, 70.0])
    supply, heat = np.meshgrid(vdd, temp, indexing="ij")
    return {"vdd": vdd, "temp": temp, "i": model.block_leakage(law, supply, heat)}


def test_leakage_fit_recovers_law():
    law = Leakage(current=2e-9, volts=0.25, kelvin=14.0)
    fitted = fit.fit_leakage("n", leak_table(law))
    assert fitted.current == pytest.approx(2e-9, rel=1e-6)
    assert fitted.volts == pytest.approx(0.25, rel=1e-6)
    assert fitted.kelvin == pytest.approx(14.0, rel=1e-6)


def test_leakage_fit_of_a_block_without_dc_path():
    table = leak_table(Leakage(1e-9, 0.2, 10.0))
    table["i"] = np.zeros_like(table["i"])
    assert fit.fit_leakage("timer", table).current == 0
    table["i"][0, 0], table["i"][2, 2] = 1e-18, -1e-18
    assert fit.fit_leakage("timer", table).current == 0


def test_leakage_fit_negative_fails():
    table = leak_table(Leakage(1e-9, 0.2, 10.0))
    table["i"][1, 1] = -1e-12
    with pytest.raises(FitError):
        fit.fit_leakage("n", table)


def test_leakage_falling_with_temperature_fails():
    table = leak_table(Leakage(1e-9, 0.2, -10.0))
    with pytest.raises(FitError):
        fit.fit_leakage("n", table)


#------------------------------------------------------------------------------
# Trigger
#------------------------------------------------------------------------------

def test_trip_fit_recovers_logistic():
    trip, (x, share) = fit.fit_trip("t", trip_curve(1.8, 0.48, 0.015), 1.8)
    assert trip == pytest.approx(0.48, abs=1e-4)
    assert np.interp(0.48 + 0.015 * math.log(4), x, share) == pytest.approx(0.2, abs=2e-3)
    assert np.interp(0.48 - 0.015 * math.log(9), x, share) == pytest.approx(0.9, abs=2e-3)
    assert share[0] == 1.0 and share[-1] == 0.0


def test_trip_fit_of_a_rising_output_fails():
    curve = trip_curve(1.8, 0.48, 0.015)
    curve["t1"] = curve["t1"][::-1]
    with pytest.raises(FitError):
        fit.fit_trip("t", curve, 1.8)


def test_trip_fit_of_a_short_sweep_fails():
    curve = trip_curve(1.8, 0.48, 0.015)
    short = {key: values[:1200] for key, values in curve.items()}
    with pytest.raises(FitError):
        fit.fit_trip("t", short, 1.8)


def test_lag_response_of_a_ramp():
    # a first-order lag trails a ramp of slope a by a tau
    time = np.linspace(0, 20 * NS, 401)
    output = fit.lag_response(time, 1e8 * time, 1 * NS, 0.0)
    assert output[-1] == pytest.approx(1e8 * (20 * NS - 1 * NS), rel=1e-6)


def test_driven_response_of_a_constant_drive():
    # G/C = 1/ns on a step: the exact first-order lag
    time = np.linspace(0, 5 * NS, 501)
    output = fit.driven_response(time, np.ones_like(time), np.full_like(time, 1e-3), 1e-12, 0.0)
    assert output[-1] == pytest.approx(1 - math.exp(-5), rel=1e-6)


def test_set_response_couples_below_the_set_rail():
    # pure coupling up to 1 V of rail, then a 1 ns decay toward VSS
    time = np.linspace(0, 20 * NS, 2001)
    rail = np.interp(time, [0, 10 * NS, 20 * NS], [0, 2.0, 2.0])
    output = fit.set_response(time, rail, 0.8, 1 * NS, 1.0, 0.0)
    assert output[500] == pytest.approx(0.8, rel=1e-9)
    assert output[-1] < 1e-4


def turn_on_wave(node, fall, couple, set_tau, reset_tau, least, pullup):
    time = np.linspace(0, 60 * NS, 6001)
    rail = np.interp(time, [0, 10 * NS, 60 * NS], [0, 2.4, 2.4])
    rc = np.where(time < 40 * NS, 0.0, 2.4)
    drive = model.array_current(pullup, rail, rail) / np.maximum(rail, 1e-6)
    step = int(np.argmax(rc > 1.2))
    t1 = fit.driven_response(time, rail, drive, node, 0.0)
    t1[step:] = fit.lag_response(time[step:], np.zeros(time.size - step), fall, t1[step])
    t2 = fit.set_response(time, rail, couple, set_tau, least, 0.0)
    t2[step:] = fit.lag_response(time[step:], rail[step:], reset_tau, t2[step])
    return {"time": time, "rail": rail, "rc": rc, "t1": t1, "t2": t2}


PULLUP = Array(beta=0.02, vt=0.6, alpha=1.3, slope=0.05, vdsat=1.0, dibl=0.0, theta=0.0)


def test_turn_on_fit_recovers_delays():
    wave = turn_on_wave(2e-12, 0.3 * NS, 0.7, 0.2 * NS, 1.5 * NS, 1.0, PULLUP)
    delays = fit.fit_turn_on("on", wave, PULLUP)
    assert delays["t1_node"] == pytest.approx(2e-12, rel=1e-3)
    assert delays["t1_fall"] == pytest.approx(0.3 * NS, rel=1e-3)
    assert delays["t2_couple"] == pytest.approx(0.7, rel=1e-3)
    assert delays["t2_fall"] == pytest.approx(0.2 * NS, rel=1e-2)
    assert delays["t2_rise"] == pytest.approx(1.5 * NS, rel=1e-3)
    assert delays["set_volts"] == pytest.approx(1.0, abs=0.01)


def test_turn_on_without_rc_step_fails():
    wave = turn_on_wave(2e-12, 0.3 * NS, 0.7, 0.2 * NS, 1.5 * NS, 1.0, PULLUP)
    wave["rc"] = np.zeros_like(wave["rc"])
    with pytest.raises(FitError):
        fit.fit_turn_on("on", wave, PULLUP)


def test_turn_on_without_set_fails():
    # T2 left high with the rail, as with the latch never set
    wave = turn_on_wave(2e-12, 0.3 * NS, 0.7, 0.2 * NS, 1.5 * NS, 1.0, PULLUP)
    wave["t2"] = wave["rail"].copy()
    with pytest.raises(FitError, match="T2 does not"):
        fit.fit_turn_on("on", wave, PULLUP)


def test_turn_on_without_rise_fails():
    time = np.linspace(0, 60 * NS, 100)
    flat = np.zeros_like(time)
    wave = {"time": time, "rail": flat, "rc": flat, "t1": flat, "t2": flat}
    with pytest.raises(FitError):
        fit.fit_turn_on("on", wave, ARRAY)


#------------------------------------------------------------------------------
# Latch detectors
#------------------------------------------------------------------------------

def detector_curve(rail, trip, width):
    rc = np.linspace(0, rail, 2001)
    return {"rc": rc, "rb": rail / (1 + np.exp((rc / rail - trip) / width))}


def test_detector_fit_recovers_trip():
    assert fit.fit_detector("u", detector_curve(2.98, 0.66, 0.01), 2.98, "rb") == pytest.approx(0.66, abs=1e-4)


def test_detector_that_never_falls_fails():
    curve = detector_curve(1.8, 0.56, 0.01)
    curve["rb"] = np.full_like(curve["rc"], 1.8)
    with pytest.raises(FitError, match="does not fall"):
        fit.fit_detector("u", curve, 1.8, "rb")


def test_detector_crossing_twice_fails():
    curve = detector_curve(1.8, 0.56, 0.01)
    curve["rb"][1300:1310] = 1.8
    with pytest.raises(FitError, match="more than once"):
        fit.fit_detector("u", curve, 1.8, "rb")


def test_detector_short_sweep_fails():
    curve = detector_curve(1.8, 0.56, 0.01)
    short = {key: values[:1500] for key, values in curve.items()}
    with pytest.raises(FitError, match="does not span"):
        fit.fit_detector("u", short, 1.8, "rb")


#------------------------------------------------------------------------------
# Holding mode
#------------------------------------------------------------------------------

HOLDING = Holding(current=1.6e-5, knee=3.0, slope=0.23, power=1.6, output=0.08, vdsat=0.13)


def hold_sweeps(holding):
    rail = np.linspace(0, 4, 801)
    rc = np.linspace(0, 3, 601)
    return ({"rail": rail, "i": model.holding_current(holding, rail, rail / 2)},
            {"rail": 3.0, "rc": rc, "i": model.holding_current(holding, 3.0, rc)})


def test_holding_fit_recovers_law():
    fitted, rms = fit.fit_holding("hold", *hold_sweeps(HOLDING))
    assert rms < 1e-3
    assert fitted.knee == pytest.approx(HOLDING.knee, abs=0.01)
    assert fitted.slope == pytest.approx(HOLDING.slope, rel=0.01)
    assert fitted.power == pytest.approx(HOLDING.power, rel=0.01)
    assert fitted.output == pytest.approx(HOLDING.output, rel=0.01)
    assert fitted.vdsat == pytest.approx(HOLDING.vdsat, rel=0.01)
    for rail, rc in [(2.5, 1.4), (3.1, 1.8), (3.5, 0.05)]:
        assert model.holding_current(fitted, rail, rc) == pytest.approx(model.holding_current(HOLDING, rail, rc),
                                                                         rel=1e-3)


def test_holding_fit_scales_with_the_pull():
    law, output = hold_sweeps(HOLDING)
    law["i"] = 2 * law["i"]
    fitted, _ = fit.fit_holding("hold", law, output)
    assert model.holding_current(fitted, 3.0, 1.5) == pytest.approx(2 * model.holding_current(HOLDING, 3.0, 1.5),
                                                                     rel=1e-3)


def test_holding_fit_without_pull_fails():
    law, output = hold_sweeps(HOLDING)
    law["i"] = np.zeros_like(law["i"])
    with pytest.raises(FitError, match="only 0 points"):
        fit.fit_holding("hold", law, output)


def test_holding_fit_without_half_rail_fails():
    law, output = hold_sweeps(HOLDING)
    short = {"rail": 3.0, "rc": output["rc"][:200], "i": output["i"][:200]}
    with pytest.raises(FitError, match="does not pass half"):
        fit.fit_holding("hold", law, short)


#------------------------------------------------------------------------------
# Rail metal
#------------------------------------------------------------------------------

def test_rail_resistance_sums_both_rails():
    text = ".param rail_vdd_ohm = 0.0230\n.param rail_vss_ohm = 0.0425\n"
    assert fit.rail_resistance(text) == pytest.approx(0.0655)


def test_rail_resistance_missing_rail_fails():
    with pytest.raises(FitError):
        fit.rail_resistance(".param rail_vdd_ohm = 0.0230\n")


def test_fit_clamp_missing_block_fails():
    with pytest.raises(FitError):
        fit.fit_clamp({"nclamp_iv": iv_table(ARRAY)}, 0.05)
