#==============================================================================
# records.py   model sweeps too long for CI, against transistor runs
#==============================================================================

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from laiclamp import model


ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff"
PLOTS = ROOT / "doc" / "plots"

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "sf_cold_low", "fs_hot_high"]

IV_CURRENTS    = [0.1, 0.25, 0.5, 0.75, 1.0]          # A
IV_PULSES      = [5, 10, 20, 29, 40, 55]              # V, tlp_iv source heights
LEAK_TEMPS     = np.arange(0, 71, 10)                 # C
RAMP_TIMES     = np.logspace(-7, -4, 13)              # s
GLITCH_STEPS   = [0.25, 0.5, 0.75, 1.0, 1.25, 1.5]    # V
GLITCH_SUPPLY  = [1.62, 1.8, 1.98]                    # V
RAMP_RUNS      = [(10e-6, "10u"), (3.16e-6, "3.16u"), (1e-6, "1u"), (316e-9, "316n")]   # transistor runs
GLITCH_RUNS    = [1.0, 1.25, 1.5]                                   # V, transistor runs


class RecordError(Exception):
    pass


#------------------------------------------------------------------------------
# Run folders
#------------------------------------------------------------------------------

def run_folder(config, bench, point):
    return RUNS / f"{config}.sim.{bench}" / "spec" / bench / point


def printed(path):
    """name = number lines of a log"""
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    values = {}
    for name, value in re.findall(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$", text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values


def figure(path, name):
    values = printed(path)
    if name not in values or not math.isfinite(values[name]):
        raise RecordError(f"{path} prints no {name}")
    return values[name]


def transistor_leak(corner):
    return figure(run_folder("laiclamp", "leak", f"{corner}_temp_70.0_vdd_1.98") / "post.log", "ileak")


def transistor_ramp(corner, tag):
    return figure(run_folder("laiclamp", "ramp", f"{corner}_ramp_time_{tag}_vdd_1.98") / "post.log", "ipeak")


def new_plot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6.4, 4.4))


def save_plot(figure_, axis, path, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, which="both", linewidth=0.4)
    axis.legend(fontsize="small")
    figure_.tight_layout()
    figure_.savefig(path, dpi=100)


def fitted(corner):
    path = run_folder("laiclamp", "model", corner) / "params.json"
    try:
        return model.from_json(path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: run make model-records") from error


def table(title, header, rows):
    """An RST simple table"""
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[column]) for row in cells) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [title, "", rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in cells[1:]]
    return "\n".join(lines + [rule, ""])


#------------------------------------------------------------------------------
# I-V
#------------------------------------------------------------------------------

def voltage_at(clamp, current):
    """Rail voltage where the fired clamp carries the given current"""
    return brentq(lambda rail: model.clamp_iv(clamp, rail)[0] - current, 0.0, 10.0, xtol=1e-6)


def transistor_iv(corner):
    log = run_folder("laiclamp_sweep", "tlp_iv", corner) / "run.log"
    return [(figure(log, f"v_{volts}"), figure(log, f"i_{volts}")) for volts in IV_PULSES]


def iv_record(corners):
    rows, compared = [], []
    for corner in corners:
        clamp = fitted(corner)
        rows.append([corner, *(f"{voltage_at(clamp, current):.3f}" for current in IV_CURRENTS)])
        for volts, current in transistor_iv(corner):
            if current > 0.05:
                compared.append((corner, volts, current, voltage_at(clamp, current)))
    _, worst = model.worst((abs(row[3] - row[1]) / row[1], row) for row in compared)
    lines = [table("Rail voltage (V) of the fired clamp at each current, model",
                   ["corner", *(f"{current:g} A" for current in IV_CURRENTS)], rows)]
    lines.append(table("TLP I-V points of the transistors (tlp_iv, flat top 80 to 100 ns) against the model",
                       ["corner", "current, A", "transistor, V", "model, V", "difference, %"],
                       [[corner, f"{current:.3f}", f"{volts:.3f}", f"{predicted:.3f}",
                         f"{100 * (predicted - volts) / volts:+.1f}"] for corner, volts, current, predicted in compared]))
    lines.append(f"Largest difference: {100 * (worst[3] - worst[1]) / worst[1]:+.1f} % at {worst[0]}, "
                 f"{worst[2]:.3f} A.\n")
    return "\n".join(lines)


def iv_plot(corners, path):
    figure_, axis = new_plot()
    rails = np.linspace(0.0, 3.4, 171)
    for number, corner in enumerate(corners):
        colour = f"C{number}"
        axis.plot(rails, model.clamp_iv(fitted(corner), rails), color=colour, linewidth=1.2, label=corner)
        points = np.array(transistor_iv(corner))
        axis.plot(points[:, 0], points[:, 1], "o", color=colour, markersize=4, markerfacecolor="none")
    axis.set_ylim(0, 1.2)
    save_plot(figure_, axis, path, "rail voltage, V", "clamp current, A",
              "Fired clamp: model (lines), extracted leaves under TLP (circles)")


#------------------------------------------------------------------------------
# Leakage against temperature
#------------------------------------------------------------------------------

def leakage_record(corners):
    rows = [[corner, *(f"{1e9 * float(model.leakage(fitted(corner), 1.98, temp)):.3g}" for temp in LEAK_TEMPS)]
            for corner in corners]
    lines = [table("Clamp leakage (nA) at 1.98 V, model", ["corner", *(f"{temp} C" for temp in LEAK_TEMPS)], rows)]

    compared = []
    for corner in corners:
        transistor = transistor_leak(corner)
        predicted = 1e9 * float(model.leakage(fitted(corner), 1.98, 70))
        compared.append([corner, f"{transistor:.3g}", f"{predicted:.3g}", f"{100 * (predicted - transistor) / transistor:+.1f}"])
    lines.append(table("Leakage at 1.98 V, 70 C: transistors (leak bench) against the model",
                       ["corner", "transistor, nA", "model, nA", "difference, %"], compared))
    return "\n".join(lines)


def leakage_plot(corners, path):
    figure_, axis = new_plot()
    temps = np.linspace(0, 70, 71)
    for number, corner in enumerate(corners):
        axis.semilogy(temps, 1e9 * model.leakage(fitted(corner), 1.98, temps), color=f"C{number}", label=corner)
        axis.semilogy([70], [transistor_leak(corner)], "o", color=f"C{number}", markerfacecolor="none")
    save_plot(figure_, axis, path, "temperature, C", "leakage at 1.98 V, nA",
              "Leakage: model (lines), extracted leaves at 70 C (circles)")


#------------------------------------------------------------------------------
# False triggering
#------------------------------------------------------------------------------

def ramp_record(corners):
    rows = []
    for corner in corners:
        clamp = fitted(corner)
        temp = corner_temperature(corner)
        rows.append([corner, *(f"{1e6 * model.ramp_peak_current(clamp, ramp, 1.98, temp):.3g}" for ramp in RAMP_TIMES)])
    lines = [table("Peak clamp current (uA) on a power-up ramp to 1.98 V, model, against the ramp time",
                   ["corner", *(duration(ramp) for ramp in RAMP_TIMES)], rows)]

    compared = []
    for corner in corners:
        for ramp, tag in RAMP_RUNS:
            transistor = transistor_ramp(corner, tag)
            predicted = 1e6 * model.ramp_peak_current(fitted(corner), ramp, 1.98, corner_temperature(corner))
            compared.append([corner, duration(ramp), f"{transistor:.3g}", f"{predicted:.3g}",
                             f"{100 * (predicted - transistor) / transistor:+.1f}"])
    lines.append(table("Peak current on a ramp to 1.98 V: transistors (ramp bench) against the model",
                       ["corner", "ramp", "transistor, uA", "model, uA", "difference, %"], compared))
    return "\n".join(lines)


def ramp_plot(corners, path):
    figure_, axis = new_plot()
    ramps = np.logspace(-7, -4, 31)
    for number, corner in enumerate(corners):
        clamp, temp = fitted(corner), corner_temperature(corner)
        axis.loglog(1e6 * ramps, [1e6 * model.ramp_peak_current(clamp, ramp, 1.98, temp) for ramp in ramps],
                    color=f"C{number}", label=corner)
        points = [(1e6 * ramp, transistor_ramp(corner, tag)) for ramp, tag in RAMP_RUNS]
        axis.loglog(*zip(*points), "o", color=f"C{number}", markerfacecolor="none")
    axis.axhline(100, color="black", linewidth=0.8, linestyle="--")
    save_plot(figure_, axis, path, "ramp time from 0 to 1.98 V, us", "peak clamp current, uA",
              "Power-up ramp: model (lines), extracted leaves (circles)")


def glitch_record(corners):
    lines = []
    for supply in GLITCH_SUPPLY:
        rows = []
        for corner in corners:
            clamp, temp = fitted(corner), corner_temperature(corner)
            rows.append([corner, *(f"{1e3 * model.glitch_peak_current(clamp, step, supply, temp):.3g}"
                                   for step in GLITCH_STEPS)])
        lines.append(table(f"Peak clamp current (mA) during a 100 ns glitch from {supply} V, model, against its size",
                           ["corner", *(f"{step:g} V" for step in GLITCH_STEPS)], rows))

    compared = []
    for corner in corners:
        for supply in (1.62, 1.98):
            for step in GLITCH_RUNS:
                log = run_folder("laiclamp", "glitch", f"{corner}_glitch_volts_{step}_vdd_{supply}") / "post.log"
                transistor = figure(log, "ipeak")
                predicted = 1e3 * model.glitch_peak_current(fitted(corner), step, supply, corner_temperature(corner))
                compared.append([corner, f"{supply}", f"{step:g}", f"{transistor:.3g}", f"{predicted:.3g}",
                                 f"{100 * (predicted - transistor) / transistor:+.1f}"])
    lines.append(table("Peak current during a glitch: transistors (glitch bench) against the model",
                       ["corner", "from, V", "step, V", "transistor, mA", "model, mA", "difference, %"], compared))
    return "\n".join(lines)


def duration(seconds):
    return f"{seconds * 1e6:.3g} us" if seconds >= 1e-6 else f"{seconds * 1e9:.3g} ns"


def corner_temperature(corner):
    path = run_folder("laiclamp", "model", corner) / "header.spice"
    try:
        found = re.search(r"(?m)^\.temp\s+(\S+)", path.read_text())
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from error
    if not found:
        raise RecordError(f"{path} sets no temperature")
    return float(found[1])


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

RECORDS = {"iv": iv_record, "leakage": leakage_record, "ramp": ramp_record, "glitch": glitch_record}
PLOTTERS = {"iv": (iv_plot, "iv.png"), "leakage": (leakage_plot, "leakage_temperature.png"),
            "ramp": (ramp_plot, "ramp_time.png")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m laiclamp.records",
                                     description="Print the model's long records and write their plots.")
    parser.add_argument("records", nargs="*", choices=[[], *sorted(RECORDS)], help="default: every record")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--plots", action="store_true", help="write the datasheet plots too")
    arguments = parser.parse_args(argv)
    corners = arguments.corners.split(",")
    records = arguments.records or sorted(RECORDS)

    try:
        for name in records:
            print(RECORDS[name](corners))
            if arguments.plots and name in PLOTTERS:
                plotter, file = PLOTTERS[name]
                plotter(corners, PLOTS / file)
    except (RecordError, model.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
