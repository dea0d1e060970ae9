#==============================================================================
# loopgain_bench.py   loop gain at T1 on the whole extracted clamp
#==============================================================================

import re
import sys
import time
from pathlib import Path

from laiclamp import blocks, measure, split
from laiclamp.blocks import environment


ROOT   = Path(__file__).resolve().parent.parent
POINTS = ROOT / "bench" / "loopgain_points.sp"
RAIL   = ROOT / "src" / "laiclamp_rail.spice"

TITLE      = "laiclamp loop gain bench, whole extracted clamp"
SPLIT_FILE = "laiclamp_split.spice"
LATCH_NET  = "xdriver_lb"
HOLD_NETS  = ("xhold_f", "xhold_idle", "xhold_fb")

# loop_clamp of the shared points, on the split netlist, where the flat
# extraction names the driver's latch node xdriver_lb and the hold's nodes
# xhold_f, xhold_idle and xhold_fb
CLAMP = f"""\
.subckt loop_clamp VDD VSS RC T1D T1N T2 latch=3 hold=3
XSPLIT  VDD  VSS  RC  T1D  T1N  T2  laiclamp_split
.nodeset v(xsplit.{LATCH_NET})={{latch}} v(xsplit.{HOLD_NETS[0]})={{hold}} v(xsplit.{HOLD_NETS[1]})=0 v(xsplit.{HOLD_NETS[2]})=0
.ends loop_clamp
"""


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def write_deck(header, netlist, folder):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from error
    for path in (Path(header), POINTS, RAIL):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")

    result = split.split_t1(text)
    if LATCH_NET not in result.nets:
        raise BenchError(f"{netlist} has no net {LATCH_NET}, so the T2 latch cannot be started reset")
    for net in HOLD_NETS:
        if net not in result.nets:
            raise BenchError(f"{netlist} has no net {net}, so the hold cannot be started armed")
    (folder / SPLIT_FILE).write_text(f"* {netlist} with t1 split at the NMOS array's gates, "
                                     f"written by laiclamp.loopgain_bench\n{result.text}")

    deck = folder / "loopgain.sp"
    deck.write_text("\n".join([
        TITLE,
        f'.include "{header}"',
        f'.include "{Path(netlist).resolve()}"',
        f'.include "{SPLIT_FILE}"',
        f'.include "{RAIL}"',
        "",
        CLAMP,
        f'.include "{POINTS}"',
        "",
        ".end",
        ""]))
    return deck, result


#------------------------------------------------------------------------------
# Run
#------------------------------------------------------------------------------

def deck_messages(log):
    """Lines that the deck's own checks echo before they quit"""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return []
    return [line.strip() for line in lines if line.strip().startswith("loopgain:")]


def currents(log):
    text = Path(log).read_text(errors="replace")
    found = []
    for point in measure.LOOP_POINTS:
        values = re.findall(rf"^current_{point} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{log} gives {len(values)} values of current_{point}, not one")
        found.append((f"current_{point}", blocks.number(values[0], log, f"current_{point}")))
    return found


def run(header, netlist, folder, temp):
    started = time.monotonic()
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks.check_userinit()
    deck, result = write_deck(header, netlist, folder)
    print(f"loopgain: {len(result.fingers)} array fingers on T1N, "
          f"{len(result.driver)} driver devices on T1D", file=sys.stderr)

    log = folder / "loopgain.log"
    try:
        _, notes = blocks.run_ngspice("loopgain", deck, ["loopgain.dat"], folder)
    except blocks.BlockError as error:
        raise BenchError("; ".join([str(error), *deck_messages(log)])) from error
    for what, count in notes.items():
        print(f"loopgain: {what} reported {count} times", file=sys.stderr)
    blocks.check_temperature(log, temp)

    lines = currents(log) + measure.bench_figures("loopgain", folder / "loopgain.dat")
    return lines + [("bench_seconds", time.monotonic() - started)]


def main():
    def compute():
        return run(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_TEMP")))
    return blocks.print_figures("loopgain bench", compute,
                                (BenchError, split.SplitError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
