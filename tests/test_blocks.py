#==============================================================================
# test_blocks.py   parsing and failure tests of the block simulations
#==============================================================================

import subprocess
from pathlib import Path

import numpy as np
import pytest

from laiclamp import blocks
from laiclamp.blocks import BlockError


ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "blocks"


def write_table(path, header, *columns):
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_values(path, values):
    path.write_text("".join(f"{name} = {value:.10e}\n" for name, value in values.items()))
    return path


#------------------------------------------------------------------------------
# Readers
#------------------------------------------------------------------------------

def test_timer_known_answer():
    data = blocks.timer_data(CASES / "timer_good.out", 1.8)
    assert data["timer_r"] == pytest.approx(120e3, rel=1e-9)
    assert data["timer_c"] == pytest.approx(2e-12, rel=1e-9)


@pytest.mark.parametrize("case, problem", [
    ("timer_garbled.out", "not a number"),
    ("timer_no_hertz.out", "no value hertz"),
    ("timer_missing.out", "cannot read"),
])
def test_timer_rejects_bad_file(case, problem):
    with pytest.raises(BlockError, match=problem):
        blocks.timer_data(CASES / case, 1.8)


def test_timer_rejects_other_supply():
    with pytest.raises(BlockError, match="not held at 1.62 V"):
        blocks.timer_data(CASES / "timer_good.out", 1.62)


@pytest.mark.parametrize("text, problem", [
    ("a = 1\na = 2\n", "repeats a"),
    ("a = 1\nb\n", "not 'name = value'"),
    ("a = 1\nb = nan\n", "not finite"),
    ("a = 1\nb = 1,2\n", "not a number"),
])
def test_values_reject_garbled_file(tmp_path, text, problem):
    path = tmp_path / "bad.out"
    path.write_text(text)
    with pytest.raises(BlockError, match=problem):
        blocks.read_values(path, ["a", "b"])


def test_turn_on_rejects_missing_column():
    with pytest.raises(BlockError, match=r"no column v\(t2\)"):
        blocks.turn_on_data(CASES / "turn_on_no_t2.dat")


@pytest.mark.parametrize("text, problem", [
    ("", "empty"),
    ("time v(a)\n0 1\n", "fewer"),
    ("time v(a)\n0 1\n1 2 3\n2 3\n", "fields"),
    ("time v(a)\n0 1\n1 abc\n2 3\n", "not a number"),
    ("time v(a)\n0 1\n1 inf\n2 3\n", "not finite"),
    ("v-sweep v(a)\n0 1\n1 2\n2 3\n", "header"),
])
def test_table_rejects_garbled_file(tmp_path, text, problem):
    path = tmp_path / "bad.dat"
    path.write_text(text)
    with pytest.raises(BlockError, match=problem):
        blocks.read_table(path, "time", ["v(a)"], 2)


#------------------------------------------------------------------------------
# Trip sweeps
#------------------------------------------------------------------------------

def trip_file(path, rail, stop=None, step=blocks.TRIP_STEP):
    rc = np.arange(0, round((rail if stop is None else stop) / step) + 1) * step
    t1 = np.where(rc < rail / 2, rail, 0.0)
    current = np.where(rc < rail / 2, 0.0, -1e-3)
    return write_table(path, ["v-sweep", "v(rail)", "v(rc)", "v(t1)", "i(vrail)"],
                       rc, np.full_like(rc, rail), rc, t1, current)


def test_trip_known_answer(tmp_path):
    data = blocks.trip_data(trip_file(tmp_path / "trip.dat", 1.8), 1.8)
    assert len(data["rc"]) == 3601
    assert data["rc"][-1] == pytest.approx(1.8)
    assert data["t1"][0] == 1.8 and data["t1"][-1] == 0.0
    assert data["i"][0] == 0.0 and data["i"][-1] == pytest.approx(1e-3)


def test_trip_rejects_truncated_sweep(tmp_path):
    path = trip_file(tmp_path / "trip.dat", 2.98)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-10]) + "\n")
    with pytest.raises(BlockError, match="fewer than 5961"):
        blocks.trip_data(path, 2.98)


def test_trip_rejects_short_span(tmp_path):
    path = trip_file(tmp_path / "trip.dat", 1.8, stop=1.7, step=blocks.TRIP_STEP / 2)
    with pytest.raises(BlockError, match="not 0 to 1.8"):
        blocks.trip_data(path, 1.8)


def test_trip_rejects_coarse_sweep(tmp_path):
    path = trip_file(tmp_path / "trip.dat", 1.8, step=2 * blocks.TRIP_STEP)
    with pytest.raises(BlockError, match="fewer"):
        blocks.trip_data(path, 1.8)


def test_trip_rejects_other_rail(tmp_path):
    with pytest.raises(BlockError, match="rail is not held"):
        blocks.trip_data(trip_file(tmp_path / "trip.dat", 2.98), 1.8)


def latch_file(path, rail, reset=0.56):
    rc = np.arange(0, round(rail / blocks.TRIP_STEP) + 1) * blocks.TRIP_STEP
    rb = np.where(rc < reset * rail, rail, 0.0)
    s0 = np.where(rc < 0.35 * rail, rail, 0.0)
    return write_table(path, ["v-sweep", "v(lrail)", "v(rc)", "v(lt2)", "v(xlatch.s0)", "v(xlatch.rb)"],
                       rc, np.full_like(rc, rail), rc, rail - rb, s0, rb)


def test_latch_known_answer(tmp_path):
    data = blocks.latch_data(latch_file(tmp_path / "latch.dat", 2.98), 2.98)
    assert list(data) == ["rc", "t2", "s0", "rb"]
    assert len(data["rc"]) == 5961
    assert data["rb"][0] == 2.98 and data["rb"][-1] == 0.0
    assert data["t2"][-1] == 2.98


def test_latch_rejects_missing_detector(tmp_path):
    path = tmp_path / "latch.dat"
    rc = np.arange(0, 3601) * blocks.TRIP_STEP
    write_table(path, ["v-sweep", "v(lrail)", "v(rc)", "v(lt2)", "v(xlatch.s0)"], rc, np.full_like(rc, 1.8), rc, rc, rc)
    with pytest.raises(BlockError, match=r"no column v\(xlatch.rb\)"):
        blocks.latch_data(path, 1.8)


def test_latch_rejects_other_rail(tmp_path):
    with pytest.raises(BlockError, match="latch's rail is not held"):
        blocks.latch_data(latch_file(tmp_path / "latch.dat", 2.98), 1.8)


#------------------------------------------------------------------------------
# Hold sweeps
#------------------------------------------------------------------------------

def hold_law_file(path, armed=True, share=0.5):
    rail = np.arange(0, round(blocks.HOLD_TOP / blocks.HOLD_STEP) + 1) * blocks.HOLD_STEP
    flag = rail if armed else np.where(rail < 2.0, rail, 0.0)
    return write_table(path, ["v-sweep", "v(rail)", "v(rc)", "i(vrc)", "v(xlaw.f)"],
                       rail, rail, share * rail, 1e-6 * rail ** 2, flag)


def hold_output_file(path, rail=blocks.HOLD_RAIL):
    rc = np.arange(0, round(blocks.HOLD_RAIL / blocks.HOLD_STEP) + 1) * blocks.HOLD_STEP
    return write_table(path, ["v-sweep", "v(orail)", "v(orc)", "i(vorc)", "v(xout.f)"],
                       rc, np.full_like(rc, rail), rc, -1e-5 * np.minimum(rc / 0.1, 1.0), np.full_like(rc, rail))


def test_hold_law_known_answer(tmp_path):
    data = blocks.hold_law_data(hold_law_file(tmp_path / "hold_law.dat"))
    assert len(data["rail"]) == 801
    assert data["rail"][-1] == pytest.approx(4.0)
    assert data["i"][-1] == pytest.approx(16e-6)


def test_hold_law_rejects_unarmed_hold(tmp_path):
    with pytest.raises(BlockError, match="not armed"):
        blocks.hold_law_data(hold_law_file(tmp_path / "hold_law.dat", armed=False))


def test_hold_law_rejects_rc_off_half_rail(tmp_path):
    with pytest.raises(BlockError, match="RC less half the rail"):
        blocks.hold_law_data(hold_law_file(tmp_path / "hold_law.dat", share=0.45))


def test_hold_output_known_answer(tmp_path):
    data = blocks.hold_output_data(hold_output_file(tmp_path / "hold_output.dat"))
    assert data["rail"] == blocks.HOLD_RAIL
    assert data["i"][-1] == pytest.approx(1e-5)
    assert data["i"][2] == pytest.approx(1e-6)


def test_hold_output_rejects_other_rail(tmp_path):
    with pytest.raises(BlockError, match="rail is not held"):
        blocks.hold_output_data(hold_output_file(tmp_path / "hold_output.dat", rail=2.98))


#------------------------------------------------------------------------------
# I-V grids
#------------------------------------------------------------------------------

def iv_case():
    vg, vd = np.meshgrid(blocks.IV_GATE, blocks.IV_DRAIN, indexing="ij")
    current = 0.1 * np.clip(vg - 0.5, 0, None) * vd
    return vg.ravel(), vd.ravel(), current.ravel()


def test_nclamp_iv_known_answer(tmp_path):
    vg, vd, current = iv_case()
    path = write_table(tmp_path / "nclamp_iv.dat", ["v-sweep", "v(gate)", "v(drain)", "i(vd)"],
                       vd, vg, vd, -current)
    data = blocks.nclamp_iv_data(path)
    assert data["id"].shape == (17, 73)
    assert data["vg"][10] == pytest.approx(2.4) and data["vd"][48] == pytest.approx(2.4)
    assert data["id"][10, 48] == pytest.approx(0.1 * 1.9 * 2.4)


def test_pclamp_iv_known_answer(tmp_path):
    vsg, vsd, current = iv_case()
    path = write_table(tmp_path / "pclamp_iv.dat", ["v-sweep", "v(source)", "v(gate)", "i(vsd)"],
                       vsd, vsd, vsd - vsg, -current)
    data = blocks.pclamp_iv_data(path)
    assert data["id"][16, 72] == pytest.approx(0.1 * 3.1 * 3.6)
    assert data["id"][0, 0] == 0.0


def test_iv_rejects_truncated_grid(tmp_path):
    vg, vd, current = iv_case()
    keep = len(vg) - 5
    path = write_table(tmp_path / "nclamp_iv.dat", ["v-sweep", "v(gate)", "v(drain)", "i(vd)"],
                       vd[:keep], vg[:keep], vd[:keep], current[:keep])
    with pytest.raises(BlockError, match="not 1241"):
        blocks.nclamp_iv_data(path)


def test_iv_rejects_other_grid(tmp_path):
    vg, vd, current = iv_case()
    path = write_table(tmp_path / "nclamp_iv.dat", ["v-sweep", "v(gate)", "v(drain)", "i(vd)"],
                       vd, vg, 0.5 * vd, current)
    with pytest.raises(BlockError, match="drain sweep"):
        blocks.nclamp_iv_data(path)


#------------------------------------------------------------------------------
# Transients
#------------------------------------------------------------------------------

def test_turn_on_known_answer(tmp_path):
    time = np.linspace(0, blocks.TURN_ON_STOP, 3001)
    rail = np.clip(time / 10e-9, 0, 1) * 2.4
    rc = np.where(time < 40e-9, 0.0, 2.4)
    path = write_table(tmp_path / "turn_on.dat", ["time", "v(rail)", "v(rc)", "v(t1)", "v(t2)"],
                       time, rail, rc, 0.9 * rail, 0.1 * rail)
    data = blocks.turn_on_data(path)
    assert list(data) == ["time", "rail", "rc", "t1", "t2"]
    assert data["rc"][0] == 0 and data["rc"][-1] == 2.4
    assert data["t1"][-1] == pytest.approx(2.16)


def test_turn_on_rejects_coarse_time_step(tmp_path):
    time = np.linspace(0, blocks.TURN_ON_STOP, 601)
    time = np.delete(time, 300)
    rail = np.clip(time / 10e-9, 0, 1) * 2.4
    path = write_table(tmp_path / "turn_on.dat", ["time", "v(rail)", "v(rc)", "v(t1)", "v(t2)"],
                       time, rail, rail, rail, rail)
    with pytest.raises(BlockError, match="fewer|steps by more"):
        blocks.turn_on_data(path)


def test_turn_off_rejects_short_run(tmp_path):
    time = np.linspace(0, 200e-9, 2001)
    ramp = 2.2 * time / 200e-9
    path = write_table(tmp_path / "turn_off.dat", ["time", "v(rail)", "v(rc)", "v(t1)", "v(t2)"],
                       time, np.full_like(time, 2.2), ramp, 2.2 - ramp, ramp)
    with pytest.raises(BlockError, match="fewer|not 0 to"):
        blocks.turn_off_data(path)


#------------------------------------------------------------------------------
# Leakage
#------------------------------------------------------------------------------

def leak_files(folder, standby_t1=1e-9):
    """One file a temperature, each block's current 1 nA times (row + 1) times (column + 1)."""
    paths = []
    for column, temp in enumerate(blocks.LEAK_TEMPS):
        values = {}
        for row, supply in enumerate(blocks.LEAK_SUPPLIES):
            tag = blocks.supply_tag(supply)
            for source in blocks.LEAK_BLOCKS.values():
                values[f"{source}{tag}#branch"] = -1e-9 * (row + 1) * (column + 1)
            values.update({f"t1d{tag}": standby_t1, f"t2d{tag}": supply, f"rct{tag}": supply})
        paths.append(write_values(folder / f"leak_{temp}.out", values))
    return paths


def test_leak_known_answer(tmp_path):
    data = blocks.leak_data(leak_files(tmp_path), CASES / "clean.log")
    assert sorted(data) == sorted(blocks.LEAK_BLOCKS)
    leak = data["pclamp_leak"]
    assert list(leak["vdd"]) == [1.62, 1.8, 1.98]
    assert list(leak["temp"]) == [0, 27, 70]
    assert leak["i"][2, 1] == pytest.approx(6e-9)


def test_leak_rejects_driver_out_of_standby(tmp_path):
    with pytest.raises(BlockError, match="not in standby"):
        blocks.leak_data(leak_files(tmp_path, standby_t1=1.0), CASES / "clean.log")


def test_leak_rejects_temperature_not_moved(tmp_path):
    log = tmp_path / "leak.log"
    log.write_text((CASES / "clean.log").read_text().replace("TEMP = 0.000000", "TEMP = 27.000000"))
    with pytest.raises(BlockError, match="analyses ran at"):
        blocks.leak_data(leak_files(tmp_path), log)


def test_leak_rejects_missing_file(tmp_path):
    paths = leak_files(tmp_path)
    paths[1].unlink()
    with pytest.raises(BlockError, match="cannot read"):
        blocks.leak_data(paths, CASES / "clean.log")


#------------------------------------------------------------------------------
# ngspice logs and runs
#------------------------------------------------------------------------------

def test_clean_log_notes_gmin_stepping():
    assert blocks.check_log(CASES / "clean.log") == {"gmin stepping": 1}


def test_transient_op_is_noted():
    notes = blocks.check_log(CASES / "transient_op.log")
    assert notes == {"transient op": 1, "gmin stepping": 2, "source stepping": 1}


@pytest.mark.parametrize("case, problem", [
    ("error.log", "error"),
    ("timestep.log", "time step too small"),
    ("meas_failed.log", "measure failed"),
    ("missing_vector.log", "vector missing"),
])
def test_log_with_ngspice_error_raises(case, problem):
    with pytest.raises(BlockError, match=problem):
        blocks.check_log(CASES / case)


@pytest.fixture
def spiceinit(tmp_path, monkeypatch):
    folder = tmp_path / "init"
    folder.mkdir()
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(folder))
    return folder


def fake_ngspice(monkeypatch, log, returncode=0):
    def run(command, cwd, stdout, **options):
        stdout.write(log)
        return subprocess.CompletedProcess(command, returncode)
    monkeypatch.setattr(blocks.subprocess, "run", run)


def test_run_rejects_nonzero_exit(tmp_path, monkeypatch, spiceinit):
    fake_ngspice(monkeypatch, (CASES / "clean.log").read_text(), returncode=1)
    with pytest.raises(BlockError, match="exited with 1"):
        blocks.run_deck("timer", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_run_rejects_error_in_log(tmp_path, monkeypatch, spiceinit):
    fake_ngspice(monkeypatch, (CASES / "error.log").read_text())
    with pytest.raises(BlockError, match="unknown subckt"):
        blocks.run_deck("timer", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_run_rejects_transient_op_in_leak(tmp_path, monkeypatch, spiceinit):
    fake_ngspice(monkeypatch, (CASES / "transient_op.log").read_text())
    with pytest.raises(BlockError, match="did not converge"):
        blocks.run_deck("leak", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_run_removes_stale_output(tmp_path, monkeypatch, spiceinit):
    stale = write_values(tmp_path / "timer.out", {"supply": 1.8})
    fake_ngspice(monkeypatch, "")
    blocks.run_deck("timer", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    assert not stale.exists()


def test_deck_is_title_includes_and_body(tmp_path):
    deck = blocks.write_deck("timer", Path("/corner/header.spice"), Path("/corner/cells.spice"), tmp_path)
    lines = deck.read_text().splitlines()
    assert lines[0] == "laiclamp model timer bench"
    assert lines[1:3] == ['.include "/corner/header.spice"', '.include "/corner/cells.spice"']
    assert lines[3].startswith("*====")
    assert "set num_threads=1" in lines[lines.index(".control") + 1]


def test_run_needs_spiceinit(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    with pytest.raises(BlockError, match="SPICE_USERINIT_DIR"):
        blocks.run_decks(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
