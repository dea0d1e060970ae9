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
RAIL   = ROOT / "src" / "laiclamp_rail.spice"

# points file, measure bench and its points, by the argument the bench is run with
KINDS = {
    "timeout": (ROOT / "bench" / "loopgain_points.sp", "loopgain", measure.LOOP_POINTS),
    "held":    (ROOT / "bench" / "loopgain_held.sp", "loopgain_held", measure.HELD_POINTS),
}

TITLE      = "laiclamp loop gain bench, whole extracted clamp"
SPLIT_FILE = "laiclamp_split.spice"
LATCH_NET  = "xdriver_lb"

# loop_clamp of the shared points, on the split netlist, where the flat
# extraction names the driver's latch node xdriver_lb
CLAMP = f"""\
.subckt loop_clamp VDD VSS RC T1D T1N T2 ARM latch=3
XSPLIT  VDD  VSS  RC  T1D  T1N  T2  ARM  laiclamp_split
.nodeset v(xsplit.{LATCH_NET})={{latch}}
.ends loop_clamp
"""


class BenchError(Exception):
    pass


#------------------------------------------------------------------------------
# Deck
#------------------------------------------------------------------------------

def write_deck(header, netlist, folder, points):
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchError(f"cannot read {netlist}: {error.strerror}") from error
    for path in (Path(header), points, RAIL):
        if not path.is_file():
            raise BenchError(f"{path} does not exist")

    result = split.split_t1(text)
    if LATCH_NET not in result.nets:
        raise BenchError(f"{netlist} has no net {LATCH_NET}, so the T2 latch cannot be started reset")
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
        f'.include "{points}"',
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


def currents(log, points):
    text = Path(log).read_text(errors="replace")
    found = []
    for point in points:
        values = re.findall(rf"^current_{point} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{log} gives {len(values)} values of current_{point}, not one")
        found.append((f"current_{point}", blocks.number(values[0], log, f"current_{point}")))
    return found


def run(header, netlist, folder, temp, kind="timeout"):
    started = time.monotonic()
    points, bench, names = KINDS[kind]
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    blocks.check_userinit()
    deck, result = write_deck(header, netlist, folder, points)
    print(f"loopgain: {len(result.fingers)} array fingers on T1N, "
          f"{len(result.driver)} driver devices on T1D", file=sys.stderr)

    log = folder / "loopgain.log"
    try:
        _, notes = blocks.run_ngspice("loopgain", deck, [f"{bench}.dat"], folder)
    except blocks.BlockError as error:
        raise BenchError("; ".join([str(error), *deck_messages(log)])) from error
    for what, count in notes.items():
        print(f"loopgain: {what} reported {count} times", file=sys.stderr)
    blocks.check_temperature(log, temp)

    lines = currents(log, names) + measure.bench_figures(bench, folder / f"{bench}.dat")
    return lines + [("bench_seconds", time.monotonic() - started)]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    kind = arguments[0] if arguments else "timeout"
    if kind not in KINDS or len(arguments) > 1:
        print(f"loopgain bench: expected one of {', '.join(KINDS)}, not {' '.join(arguments)}",
              file=sys.stderr)
        return 1

    def compute():
        return run(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                   Path(environment("SIGNOFF_DIR")), float(environment("SIGNOFF_TEMP")), kind)
    return blocks.print_figures("loopgain bench", compute,
                                (BenchError, split.SplitError, measure.MeasureError))


if __name__ == "__main__":
    sys.exit(main())
