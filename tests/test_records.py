#==============================================================================
# test_records.py   tests of the model record readers
#==============================================================================

import pytest

from laiclamp import records
from laiclamp.records import RecordError
from tests.test_model import OFF, SQUARE, clamp


def test_figure_reads_a_printed_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: tlp_iv\nv_29 = 2.0046\ni_29 = 5.397e-01\n")
    assert records.figure(log, "v_29") == pytest.approx(2.0046)
    assert records.figure(log, "i_29") == pytest.approx(0.5397)


def test_figure_missing_or_garbled_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("v_29 = nan\ni_29 = 0.5x\n")
    with pytest.raises(RecordError):
        records.figure(log, "v_29")
    with pytest.raises(RecordError):
        records.figure(log, "i_29")
    with pytest.raises(RecordError):
        records.figure(log, "v_40")
    with pytest.raises(RecordError):
        records.figure(tmp_path / "absent.log", "v_29")


def test_voltage_at_inverts_the_iv():
    # one square-law array, 0.1 A at 1 V of overdrive: 0.4 A at 2.5 V
    fired = clamp(nclamp=SQUARE, pclamp=OFF)
    assert records.voltage_at(fired, 0.4) == pytest.approx(2.5, abs=1e-4)
    assert records.voltage_at(fired, 0.1) == pytest.approx(1.5, abs=1e-4)


def test_fitted_without_a_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "RUNS", tmp_path)
    with pytest.raises(RecordError):
        records.fitted("tt")


def test_table_lines_up_columns():
    text = records.table("Title", ["corner", "value"], [["tt", "1.5"], ["ss_cold", "12"]])
    lines = text.split("\n")
    assert lines[2] == "=======  =====" and lines[3] == "corner   value"
    assert lines[5] == "tt       1.5" and lines[6] == "ss_cold  12"


def test_duration_units():
    assert records.duration(316e-9) == "316 ns"
    assert records.duration(10e-6) == "10 us"
