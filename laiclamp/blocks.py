#==============================================================================
# blocks.py   block simulations for the behavioural model
#==============================================================================

import argparse
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from laiclamp import fit, measure


ROOT   = Path(__file__).resolve().parent.parent
BODIES = ROOT / "bench" / "model"

NGSPICE_SECONDS   = 600        # s, time-out of one ngspice run
AC_HERTZ          = 10e6       # Hz, frequency of the driver and array capacitance runs
TIMER_HERTZ       = 100e6      # Hz, frequency of the timer's capacitance run
SUSCEPTANCE_RATIO = 10         # least wC over the conductance at RC
VOLT_TOLERANCE    = 1e-6       # V, a held voltage against its set value
SPAN_TOLERANCE    = 1e-3       # of a step, ends of a sweep against their set values
STANDBY_MARGIN    = 0.1        # V, T1 above VSS and T2 below the rail in standby
RC_SETTLED        = 1e-3       # V, the timer's RC below its rail in standby

TRIP_STEP         = 0.5e-3     # V, RC step of the trip sweeps
TRIP_RAILS        = {"trip_1v8": 1.8, "trip_2v98": 2.98}
LATCH_RAILS       = {"latch_1v8": 1.8, "latch_2v98": 2.98}

TURN_ON_STOP      = 60e-9      # s
TURN_ON_TOP       = 2.4        # V, rail after its edge
TURN_OFF_STOP     = 250e-9     # s
TURN_OFF_RAIL     = 2.2        # V, rail and the end of the RC ramp
TIME_STEP         = 0.1e-9     # s, longest step of the transients

HOLD_STEP         = 5e-3       # V, rail and RC step of the hold's sweeps
HOLD_TOP          = 4.0        # V, top of the hold's rail sweep
HOLD_RAIL         = 3.0        # V, held rail of the hold's RC sweep
HOLD_ARMED        = 1.0        # V, least rail at which XPAR holds F at the rail

IV_GATE           = np.round(np.arange(0.4, 3.6 + 1e-9, 0.2), 9)     # V
IV_DRAIN          = np.round(np.arange(0.0, 3.6 + 1e-9, 0.05), 9)    # V

LEAK_SUPPLIES     = (1.62, 1.8, 1.98)     # V
LEAK_TEMPS        = (0, 27, 70)           # C

# convergence aids that ngspice reports, counted in the notes of a run
NOTES = {
    "transient op":    re.compile(r"transient op started", re.IGNORECASE),
    "gmin stepping":   re.compile(r"starting (dynamic|true) gmin stepping", re.IGNORECASE),
    "source stepping": re.compile(r"starting source stepping", re.IGNORECASE),
}


class BlockError(Exception):
    pass


#------------------------------------------------------------------------------
# Command benches
#------------------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise BlockError(f"{name} is not set: run this bench through signoff")
    return value


def print_figures(label, compute, errors):
    """Figures of a command bench as name = value, or its error and exit 1"""
    try:
        lines = compute()
    except (BlockError, OSError, ValueError, *errors) as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------

# deck name and the files it writes
DECKS = {
    "timer":     ["timer.out"],
    "trip":      ["trip_1v8.dat", "trip_2v98.dat", "latch_1v8.dat", "latch_2v98.dat"],
    "driver_ac": ["driver_ac.out"],
    "turn_on":   ["turn_on.dat"],
    "turn_off":  ["turn_off.dat"],
    "nclamp_iv": ["nclamp_iv.dat"],
    "pclamp_iv": ["pclamp_iv.dat"],
    "arrays_ac": ["arrays_ac.out"],
    "hold_pull": ["hold_law.dat", "hold_output.dat"],
    "leak":      [f"leak_{temp}.out" for temp in LEAK_TEMPS],
}


def write_deck(name, header, netlist, folder):
    body = BODIES / f"{name}.sp"
    try:
        title, rest = body.read_text().split("\n", 1)
    except OSError as error:
        raise BlockError(f"cannot read {body}: {error.strerror}") from error
    except ValueError as error:
        raise BlockError(f"{body} holds no deck after its title line") from error

    deck = folder / f"{name}.sp"
    deck.write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{rest}')
    return deck


def check_userinit():
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise BlockError("SPICE_USERINIT_DIR is not set, so ngspice would run without the .spiceinit")
    if not (Path(folder) / ".spiceinit").is_file():
        raise BlockError(f"SPICE_USERINIT_DIR {folder} holds no .spiceinit")


#------------------------------------------------------------------------------
# ngspice log
#------------------------------------------------------------------------------

PROBLEMS = [
    (re.compile(r"^\s*error\b", re.IGNORECASE),             "error"),
    (re.compile(r"timestep too small", re.IGNORECASE),      "time step too small"),
    (re.compile(r"simulation\(s\) aborted", re.IGNORECASE), "simulation aborted"),
    (re.compile(r"^\s*meas\b.*\bfailed", re.IGNORECASE),    "measure failed"),
    (re.compile(r"warning from checkvalid", re.IGNORECASE), "vector missing"),
]


def check_log(path):
    """Notes of a clean log. Any line that shows a failed run raises."""
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from error

    for count, line in enumerate(lines, start=1):
        for pattern, what in PROBLEMS:
            if pattern.search(line):
                raise BlockError(f"{path} line {count}, {what}: {line.strip()}")

    notes = {}
    for what, pattern in NOTES.items():
        found = sum(1 for line in lines if pattern.search(line))
        if found:
            notes[what] = found
    return notes


def analysis_temperatures(path):
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from error
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)]


def run_deck(name, header, netlist, folder):
    """Seconds and log notes of one ngspice run of a deck."""
    return run_ngspice(name, write_deck(name, header, netlist, folder), DECKS[name], folder)


def run_ngspice(name, deck, outputs, folder):
    """Seconds and log notes of one ngspice run of a written deck."""
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    log = folder / f"{name}.log"

    start = time.monotonic()
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=NGSPICE_SECONDS)
    except FileNotFoundError as error:
        raise BlockError("ngspice is not on the path") from error
    except subprocess.TimeoutExpired as error:
        raise BlockError(f"{name}: ngspice ran longer than {NGSPICE_SECONDS} s") from error
    seconds = time.monotonic() - start

    if result.returncode != 0:
        try:
            check_log(log)
        except BlockError as error:
            raise BlockError(f"{name}: ngspice exited with {result.returncode}, {error}") from error
        raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log}")
    # A failed operating point falls back to a transient run without an
    # error, which would give a leakage that may not have settled.
    notes = check_log(log)
    if name == "leak" and "transient op" in notes:
        raise BlockError(f"{log}: the operating point did not converge and fell back to a transient op")
    return seconds, notes


def run_decks(header, netlist, folder):
    """Seconds of each deck and the notes of their logs."""
    check_userinit()
    header, netlist, folder = Path(header).resolve(), Path(netlist).resolve(), Path(folder).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BlockError(f"{path} does not exist")
    folder.mkdir(parents=True, exist_ok=True)

    seconds, notes = {}, []
    for name in DECKS:
        seconds[name], found = run_deck(name, header, netlist, folder)
        notes += [f"{name}: {what} reported {count} times" for what, count in found.items()]
    return seconds, notes


#------------------------------------------------------------------------------
# Output readers
#------------------------------------------------------------------------------

def number(text, path, where):
    try:
        value = float(text)
    except ValueError as error:
        raise BlockError(f"{path} {where} holds '{text}', not a number") from error
    if not math.isfinite(value):
        raise BlockError(f"{path} {where} holds a value that is not finite")
    return value


def read_values(path, names):
    """Values of the 'name = value' lines that print writes."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BlockError(f"cannot read {path}: {error.strerror}") from error

    values = {}
    for count, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split("=")
        if len(fields) != 2 or not fields[0].strip():
            raise BlockError(f"{path} line {count} is not 'name = value'")
        name = fields[0].strip()
        if name in values:
            raise BlockError(f"{path} repeats {name}")
        values[name] = number(fields[1].strip(), path, f"line {count}")

    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{path} has no value {', '.join(missing)}")
    return {name: values[name] for name in names}


def read_table(path, scale, names, least):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        return measure.read_wrdata(path, names, scale, least, increasing=False)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from error


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------

def check_level(value, level, path, what):
    if not np.all(np.abs(np.asarray(value) - level) <= VOLT_TOLERANCE):
        raise BlockError(f"{path}: {what} is not held at {level:g} V")


def check_sweep(values, start, stop, step, path, what):
    steps = np.diff(values)
    if len(values) < 2 or np.any(steps <= 0):
        raise BlockError(f"{path}: {what} does not rise through the sweep")
    tolerance = SPAN_TOLERANCE * step
    if abs(values[0] - start) > tolerance or abs(values[-1] - stop) > tolerance:
        raise BlockError(f"{path}: {what} spans {values[0]:.6g} to {values[-1]:.6g}, "
                         f"not {start:g} to {stop:g}")
    if np.max(steps) > step * (1 + 1e-6):
        raise BlockError(f"{path}: {what} steps by more than {step:g}")


def susceptance_to_farads(values, names, path, wanted=AC_HERTZ):
    hertz = values["hertz"]
    if abs(hertz - wanted) > 1e-6 * wanted:
        raise BlockError(f"{path}: AC run at {hertz:g} Hz, not {wanted:g} Hz")
    farads = {name: values[name] / (2 * math.pi * hertz) for name in names}
    for name, value in farads.items():
        if value <= 0:
            raise BlockError(f"{path}: {name} is {value:g}, not a positive capacitance")
    return farads


#------------------------------------------------------------------------------
# Blocks
#------------------------------------------------------------------------------

def timer_data(path, vdd):
    values = read_values(path, ["supply", "current", "hertz", "conductance", "susceptance"])
    check_level(values["supply"], vdd, path, "the supply")
    if values["current"] <= 0:
        raise BlockError(f"{path}: the supply current is {values['current']:g} A, not positive")
    if values["susceptance"] < SUSCEPTANCE_RATIO * values["conductance"]:
        raise BlockError(f"{path}: susceptance at RC is less than {SUSCEPTANCE_RATIO} times "
                         f"its conductance")
    farads = susceptance_to_farads(values, ["susceptance"], path, TIMER_HERTZ)
    return {"timer_r": values["supply"] / values["current"], "timer_c": farads["susceptance"]}


def trip_data(path, rail):
    table = read_table(path, "v-sweep", ["v(rail)", "v(rc)", "v(t1)", "i(vrail)"], round(rail / TRIP_STEP) + 1)
    check_level(table["v(rail)"], rail, path, "the rail")
    check_sweep(table["v(rc)"], 0.0, rail, TRIP_STEP, path, "RC")
    # the source's current flows into its positive node, so the driver draws its negative
    return {"rc": table["v(rc)"], "t1": table["v(t1)"], "i": -table["i(vrail)"]}


def latch_data(path, rail):
    """The free latch's sweep, with the outputs of its set and reset detectors"""
    table = read_table(path, "v-sweep", ["v(lrail)", "v(rc)", "v(lt2)", "v(xlatch.s0)", "v(xlatch.rb)"],
                       round(rail / TRIP_STEP) + 1)
    check_level(table["v(lrail)"], rail, path, "the latch's rail")
    check_sweep(table["v(rc)"], 0.0, rail, TRIP_STEP, path, "RC")
    return {"rc": table["v(rc)"], "t2": table["v(lt2)"], "s0": table["v(xlatch.s0)"], "rb": table["v(xlatch.rb)"]}


def driver_ac_data(path, vdd):
    names = ["gate_rail", "gate_t1", "standby_rail", "standby_rc", "standby_t1", "standby_t2",
             "hertz", "gate_susceptance", "couple_susceptance", "supply_susceptance"]
    values = read_values(path, names)
    check_level(values["gate_rail"], vdd, path, "the rail of the active copy")
    check_level(values["standby_rail"], vdd, path, "the rail of the standby copy")
    check_level(values["standby_rc"], vdd, path, "RC of the standby copy")
    if values["gate_t1"] < vdd - STANDBY_MARGIN:
        raise BlockError(f"{path}: T1 is not high with RC at 0 V")
    if values["standby_t1"] > STANDBY_MARGIN or values["standby_t2"] < vdd - STANDBY_MARGIN:
        raise BlockError(f"{path}: the driver is not in standby with RC at the rail")
    farads = susceptance_to_farads(
        values, ["gate_susceptance", "couple_susceptance", "supply_susceptance"], path)
    return {"gate_c":   farads["gate_susceptance"],
            "couple_c": farads["couple_susceptance"],
            "driver_c": farads["supply_susceptance"]}


def transient_data(path, names, stop):
    table = read_table(path, "time", names, round(stop / TIME_STEP) + 1)
    check_sweep(table["time"], 0.0, stop, TIME_STEP, path, "time")
    return table


def turn_on_data(path):
    table = transient_data(path, ["v(rail)", "v(rc)", "v(t1)", "v(t2)"], TURN_ON_STOP)
    check_level(table["v(rail)"][-1], TURN_ON_TOP, path, "the rail at the end")
    check_level(table["v(rc)"][-1], TURN_ON_TOP, path, "RC at the end")
    return {"time": table["time"], "rail": table["v(rail)"], "rc": table["v(rc)"],
            "t1": table["v(t1)"], "t2": table["v(t2)"]}


def turn_off_data(path):
    table = transient_data(path, ["v(rail)", "v(rc)", "v(t1)", "v(t2)"], TURN_OFF_STOP)
    check_level(table["v(rail)"], TURN_OFF_RAIL, path, "the rail")
    check_level(table["v(rc)"][0], 0.0, path, "RC at the start of its ramp")
    check_level(table["v(rc)"][-1], TURN_OFF_RAIL, path, "RC at the end of its ramp")
    return {"time": table["time"], "rail": table["v(rail)"], "rc": table["v(rc)"],
            "t1": table["v(t1)"], "t2": table["v(t2)"]}


def iv_grid(path, vg, vd, current):
    """Gate and drain magnitudes and |Id| on the grid, gate outer and drain inner."""
    shape = (len(IV_GATE), len(IV_DRAIN))
    if len(current) != shape[0] * shape[1]:
        raise BlockError(f"{path} has {len(current)} rows, not {shape[0] * shape[1]}")
    if np.any(np.abs(vg.reshape(shape) - IV_GATE[:, None]) > VOLT_TOLERANCE):
        raise BlockError(f"{path}: the gate sweep is not {IV_GATE[0]:g} to {IV_GATE[-1]:g} V "
                         f"in {len(IV_GATE)} steps")
    if np.any(np.abs(vd.reshape(shape) - IV_DRAIN[None, :]) > VOLT_TOLERANCE):
        raise BlockError(f"{path}: the drain sweep is not {IV_DRAIN[0]:g} to {IV_DRAIN[-1]:g} V "
                         f"in {len(IV_DRAIN)} steps")
    return {"vg": IV_GATE.copy(), "vd": IV_DRAIN.copy(), "id": np.abs(current).reshape(shape)}


def nclamp_iv_data(path):
    table = read_table(path, "v-sweep", ["v(gate)", "v(drain)", "i(vd)"], 1)
    return iv_grid(path, table["v(gate)"], table["v(drain)"], table["i(vd)"])


def pclamp_iv_data(path):
    table = read_table(path, "v-sweep", ["v(source)", "v(gate)", "i(vsd)"], 1)
    return iv_grid(path, table["v(source)"] - table["v(gate)"], table["v(source)"], table["i(vsd)"])


def arrays_ac_data(path):
    values = read_values(path, ["hertz", "nclamp_susceptance", "pclamp_susceptance"])
    farads = susceptance_to_farads(values, ["nclamp_susceptance", "pclamp_susceptance"], path)
    return {"nclamp_c": farads["nclamp_susceptance"], "pclamp_c": farads["pclamp_susceptance"]}


def check_armed(path, rail, flag):
    """F within the standby margin of the rail wherever XPAR can hold it there"""
    powered = rail >= HOLD_ARMED
    if not np.any(powered) or np.any(flag[powered] < rail[powered] - STANDBY_MARGIN):
        raise BlockError(f"{path}: F of the hold is not armed at the rail")


def hold_law_data(path):
    """The armed hold's pull out of RC, the rail swept with RC at half of it"""
    table = read_table(path, "v-sweep", ["v(rail)", "v(rc)", "i(vrc)", "v(xlaw.f)"],
                       round(HOLD_TOP / HOLD_STEP) + 1)
    check_sweep(table["v(rail)"], 0.0, HOLD_TOP, HOLD_STEP, path, "the rail")
    check_level(table["v(rc)"] - table["v(rail)"] / 2, 0.0, path, "RC less half the rail")
    check_armed(path, table["v(rail)"], table["v(xlaw.f)"])
    return {"rail": table["v(rail)"], "i": table["i(vrc)"]}


def hold_output_data(path):
    """The armed hold's pull out of RC, RC swept on a held rail"""
    table = read_table(path, "v-sweep", ["v(orail)", "v(orc)", "i(vorc)", "v(xout.f)"],
                       round(HOLD_RAIL / HOLD_STEP) + 1)
    check_level(table["v(orail)"], HOLD_RAIL, path, "the rail")
    check_sweep(table["v(orc)"], 0.0, HOLD_RAIL, HOLD_STEP, path, "RC")
    check_armed(path, table["v(orail)"], table["v(xout.f)"])
    # the pull leaves the source's positive node
    return {"rail": HOLD_RAIL, "rc": table["v(orc)"], "i": -table["i(vorc)"]}


LEAK_BLOCKS = {"nclamp_leak": "vn", "pclamp_leak": "vp", "driver_leak": "vd", "timer_leak": "vt"}


def supply_tag(supply):
    return f"{round(100 * supply):d}"


def leak_data(paths, log):
    """Standby supply current of each block, [supply, temperature], from one file a temperature."""
    temperatures = analysis_temperatures(log)
    if temperatures != [float(temp) for temp in LEAK_TEMPS]:
        raise BlockError(f"{log}: analyses ran at {temperatures} C, not {list(LEAK_TEMPS)} C")

    currents = {key: np.empty((len(LEAK_SUPPLIES), len(LEAK_TEMPS))) for key in LEAK_BLOCKS}
    for column, path in enumerate(paths):
        names = []
        for supply in LEAK_SUPPLIES:
            tag = supply_tag(supply)
            names += [f"{source}{tag}#branch" for source in LEAK_BLOCKS.values()]
            names += [f"t1d{tag}", f"t2d{tag}", f"rct{tag}"]
        values = read_values(path, names)

        for row, supply in enumerate(LEAK_SUPPLIES):
            tag = supply_tag(supply)
            if values[f"t1d{tag}"] > STANDBY_MARGIN or values[f"t2d{tag}"] < supply - STANDBY_MARGIN:
                raise BlockError(f"{path}: the driver at {supply:g} V is not in standby")
            if abs(values[f"rct{tag}"] - supply) > RC_SETTLED:
                raise BlockError(f"{path}: the timer's RC at {supply:g} V is not at its rail")
            # The timer has no DC path, so its current is zero to rounding
            # and may come out with either sign.
            for key, source in LEAK_BLOCKS.items():
                current = -values[f"{source}{tag}#branch"]
                if key != "timer_leak" and current <= 0:
                    raise BlockError(f"{path}: {key} at {supply:g} V is {current:g} A, not positive")
                currents[key][row, column] = current

    return {key: {"vdd": np.array(LEAK_SUPPLIES), "temp": np.array(LEAK_TEMPS, dtype=float),
                  "i": currents[key]} for key in LEAK_BLOCKS}


#------------------------------------------------------------------------------
# Whole run
#------------------------------------------------------------------------------

def check_temperature(log, temp):
    temperatures = analysis_temperatures(log)
    if not temperatures or any(abs(value - temp) > 1e-6 for value in temperatures):
        raise BlockError(f"{log}: analyses ran at {temperatures} C, not {temp:g} C")


def collect(folder, vdd, temp):
    folder = Path(folder)
    for name in DECKS:
        if name != "leak":
            check_temperature(folder / f"{name}.log", temp)

    data = timer_data(folder / "timer.out", vdd)
    for key, rail in TRIP_RAILS.items():
        data[key] = trip_data(folder / f"{key}.dat", rail)
    for key, rail in LATCH_RAILS.items():
        data[key] = latch_data(folder / f"{key}.dat", rail)
    data.update(driver_ac_data(folder / "driver_ac.out", vdd))
    data["turn_on"] = turn_on_data(folder / "turn_on.dat")
    data["turn_off"] = turn_off_data(folder / "turn_off.dat")
    data["nclamp_iv"] = nclamp_iv_data(folder / "nclamp_iv.dat")
    data["pclamp_iv"] = pclamp_iv_data(folder / "pclamp_iv.dat")
    leaks = [folder / f"leak_{degrees}.out" for degrees in LEAK_TEMPS]
    data.update(leak_data(leaks, folder / "leak.log"))
    data.update(arrays_ac_data(folder / "arrays_ac.out"))
    data["hold_law"] = hold_law_data(folder / "hold_law.dat")
    data["hold_output"] = hold_output_data(folder / "hold_output.dat")
    data["vdd"] = float(vdd)
    data["temp"] = float(temp)
    return data


def simulate_blocks(header, netlist, folder, vdd, temp):
    _, notes = run_decks(header, netlist, folder)
    for note in notes:
        print(f"blocks: {note}", file=sys.stderr)
    return collect(folder, vdd, temp)


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def first(condition, what):
    if not np.any(condition):
        raise BlockError(f"{what} is never seen")
    return int(np.argmax(condition))


def moving_trip(off):
    """RC/V where T1 first falls below half the rail as RC ramps. The latch
    holds T1 up to there, so this is invu's trip under a ramp."""
    timeout = first(off["t1"] < off["rail"] / 2, "T1 below half the rail")
    return off["rc"][timeout] / off["rail"][timeout]


def summary(data):
    on = data["turn_on"]
    armed = first(on["rail"] >= 1.0, "the rail at 1 V")
    high = first((on["time"] >= on["time"][armed]) & (on["t1"] >= 0.9 * on["rail"]), "T1 at 0.9 of the rail")

    gate = first(np.isclose(data["nclamp_iv"]["vg"], 2.4), "a gate at 2.4 V")
    drain = first(np.isclose(data["nclamp_iv"]["vd"], 2.4), "a drain at 2.4 V")
    row = LEAK_SUPPLIES.index(1.8), LEAK_SUPPLIES.index(1.98)
    column = LEAK_TEMPS.index(27), LEAK_TEMPS.index(70)
    clamp = sum(data[key]["i"] for key in LEAK_BLOCKS)
    hot = {key: data[key]["i"][row[1], column[1]] for key in LEAK_BLOCKS}

    return [
        ("timer_r",         data["timer_r"] / 1e3,                               "kohm"),
        ("timer_c",         data["timer_c"] * 1e12,                              "pF"),
        ("timer_tau",       data["timer_r"] * data["timer_c"] * 1e9,             "ns"),
        ("gate_c",          data["gate_c"] * 1e15,                               "fF"),
        ("couple_c",        data["couple_c"] * 1e15,                             "fF"),
        ("driver_c",        data["driver_c"] * 1e15,                             "fF"),
        ("nclamp_c",        data["nclamp_c"] * 1e15,                             "fF"),
        ("pclamp_c",        data["pclamp_c"] * 1e15,                             "fF"),
        ("trip_1v8",        fit.fit_trip("trip_1v8", data["trip_1v8"], 1.8)[0],       "of the rail"),
        ("trip_2v98",       fit.fit_trip("trip_2v98", data["trip_2v98"], 2.98)[0],    "of the rail"),
        ("set_1v8",         fit.fit_detector("set_1v8", data["latch_1v8"], 1.8, "s0"),      "of the rail"),
        ("reset_1v8",       fit.fit_detector("reset_1v8", data["latch_1v8"], 1.8, "rb"),    "of the rail"),
        ("set_2v98",        fit.fit_detector("set_2v98", data["latch_2v98"], 2.98, "s0"),   "of the rail"),
        ("reset_2v98",      fit.fit_detector("reset_2v98", data["latch_2v98"], 2.98, "rb"), "of the rail"),
        ("reset_ramp",      moving_trip(data["turn_off"]),                       "of the rail"),
        ("t1_rise",         (on["time"][high] - on["time"][armed]) * 1e9,        "ns"),
        ("t2_peak",         np.max(on["t2"]),                                    "V"),
        ("t2_peak_rail",    on["rail"][int(np.argmax(on["t2"]))],                "V"),
        ("nclamp_id_2v4",   data["nclamp_iv"]["id"][gate, drain],                "A"),
        ("pclamp_id_2v4",   data["pclamp_iv"]["id"][gate, drain],                "A"),
        ("nclamp_id_max",   np.max(data["nclamp_iv"]["id"]),                     "A"),
        ("pclamp_id_max",   np.max(data["pclamp_iv"]["id"]),                     "A"),
        ("hold_pull_3v",    np.interp(3.0, data["hold_law"]["rail"], data["hold_law"]["i"]) * 1e6, "uA"),
        ("leak_1v8_27",     clamp[row[0], column[0]] * 1e9,                      "nA"),
        ("leak_1v98_70",    clamp[row[1], column[1]] * 1e9,                      "nA"),
        ("nclamp_1v98_70",  hot["nclamp_leak"] * 1e9,                            "nA"),
        ("pclamp_1v98_70",  hot["pclamp_leak"] * 1e9,                            "nA"),
        ("driver_1v98_70",  hot["driver_leak"] * 1e9,                            "nA"),
        ("timer_1v98_70",   hot["timer_leak"],                                   "A"),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laiclamp.blocks",
                                     description="Run the block simulations of the laiclamp model.")
    parser.add_argument("--header", required=True, help="SPICE file with the corner's models")
    parser.add_argument("--netlist", required=True, help="SPICE file with the four leaf cells")
    parser.add_argument("--dir", required=True, help="run folder")
    parser.add_argument("--vdd", required=True, type=float, help="corner supply in V")
    parser.add_argument("--temp", required=True, type=float, help="corner temperature in C")
    arguments = parser.parse_args(argv)

    try:
        seconds, notes = run_decks(arguments.header, arguments.netlist, arguments.dir)
        data = collect(arguments.dir, arguments.vdd, arguments.temp)
        figures = summary(data)
    except (BlockError, fit.FitError) as error:
        print(f"blocks: {error}", file=sys.stderr)
        return 1

    for name, value in seconds.items():
        print(f"{name:<16} {value:8.2f} s")
    print(f"{'all decks':<16} {sum(seconds.values()):8.2f} s")
    for note in notes:
        print(f"note: {note}")
    for name, value, unit in figures:
        print(f"{name:<16} {value:12.5g} {unit}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
