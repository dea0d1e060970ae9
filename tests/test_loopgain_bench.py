#==============================================================================
# test_loopgain_bench.py   deck of the whole clamp's loop gain
#==============================================================================

from pathlib import Path

import pytest

from laiclamp import loopgain_bench, split


CLAMP = (Path(__file__).resolve().parent / "cases" / "split_clamp.spice").read_text()
WITH_LATCH = CLAMP.replace("Cw2 VDD VSS", "Cw3 t1 xdriver_lb 2.4e-15\nCw2 VDD VSS")

@pytest.fixture
def files(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(WITH_LATCH)
    folder = tmp_path / "run"
    folder.mkdir()
    return header, netlist, folder


def test_deck_takes_the_shared_points_and_the_split_clamp(files):
    header, netlist, folder = files
    points = loopgain_bench.KINDS["timeout"][0]
    deck, result = loopgain_bench.write_deck(header, netlist, folder, points)
    text = deck.read_text()

    assert text.splitlines()[0] == loopgain_bench.TITLE
    assert f'.include "{points}"' in text
    assert f'.include "{loopgain_bench.SPLIT_FILE}"' in text
    assert ".nodeset v(xsplit.xdriver_lb)={latch}" in text
    assert text.index(".subckt loop_clamp") < text.index(f'.include "{points}"')

    ports, _ = split.read_cell((folder / loopgain_bench.SPLIT_FILE).read_text(), "laiclamp_split")
    assert ports == ["VDD", "VSS", "RC", "T1D", "T1N", "T2", "ARM"]
    assert set(result.fingers) == {"X0", "X1"}


def test_deck_needs_the_latch_node(files):
    header, netlist, folder = files
    netlist.write_text(CLAMP)
    with pytest.raises(loopgain_bench.BenchError, match="no net xdriver_lb"):
        loopgain_bench.write_deck(header, netlist, folder, loopgain_bench.KINDS["timeout"][0])


def test_bench_fails_on_unknown_points(capsys):
    assert loopgain_bench.main(["nokind"]) == 1
    assert "expected one of timeout, held" in capsys.readouterr().err


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert loopgain_bench.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
