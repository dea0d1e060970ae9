#==============================================================================
# model_bench.py   model fitted at one corner, against the stress benches
#==============================================================================

import re
import sys
import time
from pathlib import Path

from laiclamp import blocks, fit, measure, model
from laiclamp.blocks import environment


ROOT = Path(__file__).resolve().parent.parent
TLP_DECK = ROOT / "bench" / "tlp.sp"
ONTIME_DECK = ROOT / "bench" / "ontime.sp"
HOLD_DECK = ROOT / "bench" / "hold.sp"
TOP_FILES = [ROOT / "src" / "laiclamp_rail.spice", ROOT / "src" / "laiclamp_metal.spice", ROOT / "src" / "laiclamp.spice"]


#------------------------------------------------------------------------------
# Transistor stress runs
#------------------------------------------------------------------------------

def without_includes(text):
    return "\n".join(line for line in text.split("\n") if not re.match(r"(?i)\s*\.include\b", line))


def stress_deck(bench, header, netlist):
    """A stress bench on the corner's leaves, the top level and rail metal taken from src/"""
    title, _, body = bench.read_text().partition("\n")
    top = "\n".join(without_includes(path.read_text()) for path in TOP_FILES)
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', top, without_includes(body)])


def run_stress(name, bench, header, netlist, folder, temp, names):
    deck = folder / f"{name}.sp"
    deck.write_text(stress_deck(bench, header, netlist))
    blocks.run_ngspice(name, deck, [f"{name}.dat"], folder)
    blocks.check_temperature(folder / f"{name}.log", temp)
    return measure.read_wrdata(folder / f"{name}.dat", names)


def transistor_peak(bench, deck, header, netlist, folder, temp):
    """Highest rail of a stress bench, read by the bench's own measure"""
    names, figures, _ = measure.BENCHES[bench]
    data = run_stress(bench, deck, header, netlist, folder, temp, names)
    return dict(figures(data))["vmax"]


def transistor_on_time(header, netlist, folder, temp):
    data = run_stress("ontime", ONTIME_DECK, header, netlist, folder, temp, [measure.RAIL, measure.T1])
    (_, value), = measure.ontime_figures(data)
    return value


#------------------------------------------------------------------------------
# Figures
#------------------------------------------------------------------------------

def parameter_lines(clamp, residuals):
    trigger = clamp.trigger
    lines = [("timer_r", trigger.r), ("timer_c", trigger.c), ("gate_c", trigger.c_gate),
             ("couple_c", trigger.c_couple), ("tau_ns", 1e9 * model.time_constant(trigger)),
             ("trip_1v8", trigger.trip[0]), ("release_1v8", float(model.release_fraction(trigger, 1.8))),
             ("trip_2v98", trigger.trip[1]), ("release_2v98", float(model.release_fraction(trigger, 2.98))),
             ("set_1v8", trigger.set_trip[0]), ("set_2v98", trigger.set_trip[1]),
             ("reset_1v8", trigger.reset_trip[0]), ("reset_2v98", trigger.reset_trip[1]),
             ("t1_node", trigger.t1_node), ("t1_fall_ns", 1e9 * trigger.t1_fall),
             ("t2_couple", trigger.t2_couple), ("t2_fall_ns", 1e9 * trigger.t2_fall),
             ("t2_rise_ns", 1e9 * trigger.t2_rise), ("set_volts", trigger.set_volts),
             ("c_rail", clamp.c_rail), ("rail_ohm", clamp.rail_ohm)]
    holding = clamp.holding
    lines += [("hold_current_ua", 1e6 * holding.current), ("hold_knee", holding.knee),
              ("hold_slope", holding.slope), ("hold_power", holding.power), ("hold_output", holding.output),
              ("hold_vdsat", holding.vdsat), ("hold_rms_log", residuals["holding_rms_log"])]
    for name in ("nclamp", "pclamp", "pullup"):
        array = getattr(clamp, name)
        lines += [(f"{name}_{field}", getattr(array, field)) for field in ("beta", "vt", "alpha", "slope", "vdsat", "dibl", "theta")]
        lines.append((f"{name}_rms_log", residuals[f"{name}_rms_log"]))
    for name, law in clamp.leakage.items():
        lines += [(f"{name}_leak_na", 1e9 * law.current), (f"{name}_leak_volts", law.volts),
                  (f"{name}_leak_kelvin", law.kelvin)]
    return lines


def run(header, netlist, folder, vdd, temp):
    started = time.monotonic()
    folder = Path(folder).resolve()
    raw = blocks.simulate_blocks(header, netlist, folder, vdd, temp)
    clamp, residuals = fit.fit_clamp(raw, fit.rail_resistance((ROOT / "src" / "laiclamp_rail.spice").read_text()))
    (folder / "params.json").write_text(model.to_json(clamp) + "\n")
    lines = parameter_lines(clamp, residuals)
    # check only: the reset fraction read from a slow RC ramp on a 2.2 V rail
    rail = float(raw["turn_off"]["rail"][-1])
    lines += [("reset_ramp_sim", float(blocks.moving_trip(raw["turn_off"]))),
              ("reset_ramp_model", float(model.reset_fraction(clamp.trigger, rail)))]

    predicted = model.tlp_peak(clamp)
    simulated = transistor_peak("tlp", TLP_DECK, header, netlist, folder, temp)
    lines += [("vmax_model", predicted), ("vmax_transistor", simulated),
              ("tlp_error", model.error_percent(predicted, simulated)),
              ("t_on", 1e9 * model.on_time(clamp)),
              ("t_on_transistor", transistor_on_time(header, netlist, folder, temp))]

    predicted = model.holding_peak(clamp)
    simulated = transistor_peak("hold", HOLD_DECK, header, netlist, folder, temp)
    lines += [("hold_level_model", model.holding_level(clamp)),
              ("hold_vmax_model", predicted), ("hold_vmax_transistor", simulated),
              ("hold_error", model.error_percent(predicted, simulated)),
              ("leak_model_na", 1e9 * float(model.leakage(clamp, vdd, temp))),
              ("ramp_ipeak_model_ua", 1e6 * model.ramp_peak_current(clamp, 10e-6, 1.98, temp)),
              ("glitch_ipeak_model_ma", 1e3 * model.glitch_peak_current(clamp, 1.0, 1.98, temp)),
              ("bench_seconds", time.monotonic() - started)]
    return lines


def main():
    def compute():
        return run(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   Path(environment("SIGNOFF_DIR")),
                   float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP")))
    return blocks.print_figures("model bench", compute,
                                (fit.FitError, model.ModelError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
