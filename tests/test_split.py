#==============================================================================
# test_split.py   known-answer tests of the T1 split
#==============================================================================

from pathlib import Path

import pytest

from laiclamp import split
from laiclamp.split import SplitError


#------------------------------------------------------------------------------
# Netlists
#------------------------------------------------------------------------------

# two array fingers (one continued on a second line), inv1, the hold device,
# the snubber, a route capacitor and a coupling capacitor
CLAMP = (Path(__file__).resolve().parent / "cases" / "split_clamp.spice").read_text()

FINGERS = {"X0", "X1"}
DRIVER = {"X3", "X4", "X6"}


def elements(text, cell="laiclamp_split"):
    """Nodes of each element of a subcircuit, by name"""
    _, found = split.read_cell(text, cell)
    return {element.name: [node.upper() for node in element.nodes] for element in found}


def replaced(old, new):
    assert old in CLAMP
    return CLAMP.replace(old, new)


#------------------------------------------------------------------------------
# Known answer
#------------------------------------------------------------------------------

def test_fingers_move_to_the_array_side():
    result = split.split_t1(CLAMP)
    assert set(result.fingers) == FINGERS
    assert set(result.driver) == DRIVER

    nodes = elements(result.text)
    assert nodes["X0"] == ["VDD", "T1N", "VSS", "VSS"]
    assert nodes["X1"] == ["VSS", "T1N", "VDD", "VSS"]


def test_everything_else_stays_on_the_driver_side():
    nodes = elements(split.split_t1(CLAMP).text)
    assert nodes["X3"] == ["T1D", "RC", "VDD", "VDD"]
    assert nodes["X4"] == ["T1D", "RC", "XDRIVER_NS1", "VSS"]
    assert nodes["X6"] == ["VDD", "T2", "T1D", "VDD"]
    assert nodes["X7"] == ["XDRIVER_TZ", "T1D", "VSS"]
    assert nodes["Cw0"] == ["VSS", "T1D"]
    assert nodes["Cw1"] == ["RC", "T1D"]
    assert nodes["Cw2"] == ["VDD", "VSS"]
    assert nodes["X2"] == ["VDD", "T2", "VSS", "VDD"]


def test_split_keeps_every_element_and_its_parameters():
    text = split.split_t1(CLAMP).text
    _, before = split.read_cell(CLAMP, "laiclamp")
    _, after = split.read_cell(text, "laiclamp_split")
    assert [element.name for element in after] == [element.name for element in before]
    assert [(element.model, element.rest) for element in after] == \
           [(element.model, element.rest) for element in before]


def test_split_ports():
    ports, _ = split.read_cell(split.split_t1(CLAMP).text, "laiclamp_split")
    assert ports == ["VDD", "VSS", "RC", "T1D", "T1N", "T2", "ARM"]


def test_the_arming_gate_moves_to_arm():
    nodes = elements(split.split_t1(CLAMP).text)
    assert [node.lower() for node in nodes["X20"][:3]] == ["xhold_f", "arm", "vdd"]
    assert nodes["X2"][1] == "T2"
    assert nodes["X21"][1].lower() == "xhold_f"


@pytest.mark.parametrize("change, count", [(("X20 xhold_f t2", "X20 xhold_f rc"), 0),
                                           (("X21 xhold_y xhold_f", "X21 xhold_f t2"), 2)])
def test_one_arming_device_or_fail(change, count):
    with pytest.raises(split.SplitError, match=f"{count} devices in laiclamp have their gate on t2"):
        split.split_t1(replaced(*change))


def test_nets_are_matched_without_case():
    result = split.split_t1(replaced("X0 VDD t1 VSS", "X0 VDD T1 VSS"))
    assert set(result.fingers) == FINGERS


def test_an_nmos_gated_by_t1_off_the_rails_stays_with_the_driver():
    text = replaced("X5 xdriver_ns1 rc VSS", "X5 t2 t1 VSS")
    result = split.split_t1(text)
    assert set(result.fingers) == FINGERS
    assert elements(result.text)["X5"] == ["T2", "T1D", "VSS", "VSS"]


#------------------------------------------------------------------------------
# Failures
#------------------------------------------------------------------------------

@pytest.mark.parametrize("net", ["t1", "rc", "t2"])
def test_missing_net_fails(net):
    text = CLAMP.replace(f" {net} ", " other ")
    with pytest.raises(SplitError, match=f"no net {net}"):
        split.split_t1(text)


def test_no_array_finger_fails():
    text = CLAMP.replace("X0 VDD t1 VSS", "X0 VDD rc VSS").replace("X1 VSS t1 VDD", "X1 VSS rc VDD")
    with pytest.raises(SplitError, match="no NMOS array finger"):
        split.split_t1(text)


def test_no_driver_device_fails():
    text = (CLAMP.replace("X3 t1 rc VDD", "X3 xdriver_p rc VDD")
                 .replace("X4 t1 rc", "X4 xdriver_p rc")
                 .replace("X6 VDD t2 t1", "X6 VDD t2 xdriver_p"))
    with pytest.raises(SplitError, match="no driver device"):
        split.split_t1(text)


@pytest.mark.parametrize("finger", [
    "X10 VDD t1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15",
    "X10 VDD__1 t1 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15",
])
def test_a_finger_left_on_t1_fails(finger):
    text = replaced("Cw2 VDD VSS", f"{finger}\nCw2 VDD VSS")
    with pytest.raises(SplitError, match="array fingers left on the driver's side of t1: X10"):
        split.split_t1(text)


def test_missing_cell_fails():
    with pytest.raises(SplitError, match="no subcircuit laiclamp"):
        split.split_t1(CLAMP.replace(".subckt laiclamp ", ".subckt other "))


def test_missing_ends_fails():
    with pytest.raises(SplitError, match="has no .ends"):
        split.split_t1(CLAMP.replace(".ends laiclamp\n", ""))


def test_taken_name_fails():
    with pytest.raises(SplitError, match="already has a net T1D"):
        split.split_t1(replaced("Cw2 VDD VSS", "Cw2 VDD t1d"))


@pytest.mark.parametrize("garbled", [
    "X11 VDD",
    "Cw3 VDD 1e-15",
    "X11 VDD t1 w=10 VSS VSS sky130_fd_pr__nfet_01v8",
    "M11 VDD t1 VSS sky130_fd_pr__nfet_01v8 w=10",
    "V11 VDD VSS 1.8",
    "?11 VDD VSS",
    ".param w=1",
])
def test_a_garbled_line_fails(garbled):
    with pytest.raises(SplitError, match="line 1[0-9]"):
        split.split_t1(replaced("Cw2 VDD VSS", f"{garbled}\nCw2 VDD VSS"))


def test_a_repeated_name_fails():
    with pytest.raises(SplitError, match="names X0 more than once"):
        split.split_t1(replaced("Cw2 VDD VSS", "X0 VDD t1 VSS VSS sky130_fd_pr__nfet_01v8\nCw2 VDD VSS"))


def test_a_stray_continuation_fails():
    with pytest.raises(SplitError, match="line 1 continues no statement"):
        split.split_t1("+ w=10\n" + CLAMP)
