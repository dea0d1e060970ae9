#==============================================================================
# split.py   T1 split between the driver and the NMOS array
#==============================================================================

import re
from dataclasses import dataclass


FINGER_MODEL = "nfet_01v8"
RAILS        = ("vdd", "vss")

# element letter and its least count of fields ahead of the parameters
ELEMENTS = {"x": 3, "m": 6, "c": 4, "r": 4, "l": 4, "d": 4}


class SplitError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list


@dataclass
class Split:
    text: str
    fingers: list
    driver: list
    nets: set


#------------------------------------------------------------------------------
# Netlist reading
#------------------------------------------------------------------------------

def statements(text):
    """(line number, text) of each statement, continuation lines joined"""
    found = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise SplitError(f"line {number} continues no statement")
            start, previous = found[-1]
            found[-1] = (start, f"{previous} {line[1:].strip()}")
            continue
        found.append((number, line))
    return found


def parse_element(number, line):
    tokens = line.split()
    name = tokens[0]
    letter = name[0].lower()
    if letter not in ELEMENTS or not re.fullmatch(r"[A-Za-z]\w*", name):
        raise SplitError(f"line {number}: '{name}' is not an element that the extractor writes")

    positional = []
    for token in tokens:
        if "=" in token:
            break
        positional.append(token)
    if any("=" not in token for token in tokens[len(positional):]):
        raise SplitError(f"line {number}: a node or model follows the parameters: {line}")
    if len(positional) < ELEMENTS[letter]:
        raise SplitError(f"line {number}: too few fields for {name}: {line}")

    # A passive or diode takes two nodes and then its value or model, and
    # anything after that is kept as it stands.
    if letter in "crld":
        return Element(name, positional[1:3], positional[3], positional[4:] + tokens[len(positional):])
    nodes = positional[1:-1]
    if letter == "m" and len(nodes) != 4:
        raise SplitError(f"line {number}: MOSFET {name} has {len(nodes)} nodes, not 4")
    return Element(name, nodes, positional[-1], tokens[len(positional):])


def read_cell(text, cell):
    """Ports and elements of a flat subcircuit"""
    found = statements(text)
    starts = [index for index, (_, line) in enumerate(found)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise SplitError(f"no subcircuit {cell} in the netlist")
    if len(starts) > 1:
        raise SplitError(f"subcircuit {cell} is defined {len(starts)} times")

    ports = found[starts[0]][1].split()[2:]
    elements = []
    for number, line in found[starts[0] + 1:]:
        keyword = line.split()[0].lower()
        if keyword == ".ends":
            break
        if keyword.startswith("."):
            raise SplitError(f"line {number}: {keyword} inside {cell}, which should be flat")
        elements.append(parse_element(number, line))
    else:
        raise SplitError(f"subcircuit {cell} has no .ends")

    names = [element.name.lower() for element in elements]
    repeated = sorted({element.name for element in elements if names.count(element.name.lower()) > 1})
    if repeated:
        raise SplitError(f"{cell} names {', '.join(repeated)} more than once")
    return ports, elements


#------------------------------------------------------------------------------
# Devices
#------------------------------------------------------------------------------

def is_mosfet(element):
    letter = element.name[0].lower()
    if letter == "m":
        return True
    return letter == "x" and len(element.nodes) == 4 and re.search(r"[np]fet", element.model.lower()) is not None


def model_base(element):
    return element.model.lower().split("__")[-1]


def is_finger(element, gate_net):
    """An array finger: nfet_01v8, gate on the net, drain and source on the two rails"""
    if not is_mosfet(element) or model_base(element) != FINGER_MODEL:
        return False
    drain, gate, source, _ = (node.lower() for node in element.nodes)
    return gate == gate_net and sorted([drain, source]) == sorted(RAILS)


def is_rail(node):
    return re.fullmatch(r"(vdd|vss)(__\w+)?", node.lower()) is not None


def looks_like_finger(element, gate_net):
    """Any NMOS with its gate on the net and its channel between rail pieces"""
    if not is_mosfet(element) or "nfet" not in model_base(element):
        return False
    drain, gate, source, _ = element.nodes
    return gate.lower() == gate_net and is_rail(drain) and is_rail(source)


def holds_channel(element, net):
    return is_mosfet(element) and net in (element.nodes[0].lower(), element.nodes[2].lower())


#------------------------------------------------------------------------------
# Split
#------------------------------------------------------------------------------

def split_t1(text, cell="laiclamp", name="laiclamp_split", rc="rc", t1="t1", t2="t2", armed="xhold_f"):
    """The cell as subcircuit NAME with ports (its own) RC T1D T1N T2 ARM: the
    array fingers' gates on T1N, every other element on T1 at T1D, and the
    gate of the hold's arming device, on T2 with its channel on the armed
    node, at ARM."""
    ports, elements = read_cell(text, cell)
    rc, t1, t2, armed = rc.lower(), t1.lower(), t2.lower(), armed.lower()
    nets = {node.lower() for element in elements for node in element.nodes}

    for net in (rc, t1, t2):
        if net not in nets:
            raise SplitError(f"no net {net} in {cell}")
    if {port.lower() for port in ports} & {rc, t1, t2}:
        raise SplitError(f"{cell} has RC, T1 or T2 as a port, so it cannot be split inside")
    if {"t1d", "t1n", "arm"} & (nets | {port.lower() for port in ports}):
        raise SplitError(f"{cell} already has a net T1D, T1N or ARM")

    fingers = {element.name for element in elements if is_finger(element, t1)}
    driver = [element.name for element in elements if holds_channel(element, t1)]
    if not fingers:
        raise SplitError(f"no NMOS array finger in {cell} ({FINGER_MODEL}, gate on {t1}, "
                         f"drain and source on the rails)")
    if not driver:
        raise SplitError(f"no driver device in {cell} with its drain or source on {t1}")
    arming = [element.name for element in elements
              if is_mosfet(element) and element.nodes[1].lower() == t2 and holds_channel(element, armed)]
    if len(arming) != 1:
        raise SplitError(f"{len(arming)} devices in {cell} have their gate on {t2} and their "
                         f"drain or source on {armed}, not one")

    names = {rc: "RC", t1: "T1D", t2: "T2"}
    lines = [f".subckt {name} {' '.join(ports)} RC T1D T1N T2 ARM"]
    for element in elements:
        nodes = [names.get(node.lower(), node) for node in element.nodes]
        if element.name in fingers:
            nodes[1] = "T1N"
        if element.name in arming:
            nodes[1] = "ARM"
        lines.append(" ".join([element.name, *nodes, element.model, *element.rest]))
    lines.append(f".ends {name}")
    split = "\n".join(lines) + "\n"

    check_split(split, name, len(elements), len(fingers), t1)
    return Split(split, sorted(fingers), driver, nets)


def check_split(text, name, count, fingers, t1):
    """The written subcircuit read back: T1 gone, and T1N on the fingers' gates alone"""
    _, elements = read_cell(text, name)
    if len(elements) != count:
        raise SplitError(f"the split netlist holds {len(elements)} elements, not {count}")
    if any(node.lower() == t1 for element in elements for node in element.nodes):
        raise SplitError(f"the split netlist still holds net {t1}")

    # Wider than the rule that moves a finger, so that a finger of another
    # NMOS model or on a piece of a rail is caught rather than left behind.
    left = [element.name for element in elements if looks_like_finger(element, "t1d")]
    if left:
        raise SplitError(f"array fingers left on the driver's side of {t1}: {', '.join(left)}")

    on_array = [element for element in elements if "t1n" in (node.lower() for node in element.nodes)]
    stray = [element.name for element in on_array if not is_finger(element, "t1n")]
    if stray:
        raise SplitError(f"T1N reaches more than the fingers' gates: {', '.join(stray)}")
    if len(on_array) != fingers:
        raise SplitError(f"{len(on_array)} fingers on T1N, not {fingers}")
