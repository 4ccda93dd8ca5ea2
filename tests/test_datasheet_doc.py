# ============================================================================
# tests/test_datasheet_doc.py   datasheet figures from run folders
# ============================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))

import datasheet  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402


@pytest.mark.parametrize("by_corner", [{"tt": 2.0, "slow_cold": 3.0, "fast_hot": 1.0},
                                       {"fast_hot": 3.0, "tt": 2.0, "slow_cold": 1.0}])
def test_characteristic_spans_every_corner(by_corner):
    cells = datasheet.characteristic("gain", "", "/V", by_corner, "", "model", "S1")
    assert cells[2:5] == ["1", "2", "3"]


def test_number_writes_a_true_minus():
    assert datasheet.number(-0.0713) == "−0.0713"
    assert datasheet.number(25.306, 4) == "25.31"


def test_log_reads_figures_and_refuses_garble(tmp_path, monkeypatch):
    monkeypatch.setitem(datasheet.RUNS, "S1", ("signoff run x", tmp_path))
    run = tmp_path / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    (run / "command.log").write_text("gain_lo = 20.5\nsfdr_db = 58.7\n")
    assert datasheet.figure("S1", "model", "tt", "gain_lo", "command.log") == pytest.approx(20.5)
    with pytest.raises(MeasureError):
        datasheet.figure("S1", "model", "tt", "gain_hi", "command.log")
    (run / "command.log").write_text("gain_lo = twenty\n")
    with pytest.raises(MeasureError):
        datasheet.figure("S1", "model", "tt", "gain_lo", "command.log")


def test_missing_runs_stop_the_datasheet(tmp_path, monkeypatch):
    for key in datasheet.RUNS:
        monkeypatch.setitem(datasheet.RUNS, key, ("nothing", tmp_path / key))
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "datasheet_template.rst").write_text("{runs}\n")
    assert datasheet.main() == 1
    assert not (tmp_path / "doc" / "datasheet.rst").exists()


def test_rows_keep_both_ends_of_a_mismatch_row(tmp_path, monkeypatch):
    monkeypatch.setitem(datasheet.RUNS, "S1", ("signoff run x", tmp_path))
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        'row,where,value,unit,netlist\noffset,"tt, 3sigma of 30 samples",-7.2,mV,schematic\n'
        'offset,"tt, 3sigma of 30 samples",8.1,mV,schematic\nbandwidth,slow_cold,472,kHz,schematic\n')
    found = datasheet.rows("S1")
    assert found["offset"]["tt"] == [-7.2, 8.1]
    assert np.isclose(found["bandwidth"]["slow_cold"][0], 472)


@pytest.mark.parametrize("lo, hi", [((7.9, 6.6), (15.1, 10.3)), ((15.1, 10.3), (7.9, 6.6))])
def test_least_of_takes_every_row_and_run(lo, hi):
    s1 = {"ripple_lo": {"fast_hot": [lo[0]]}, "ripple_hi": {"fast_hot": [hi[0]]}}
    s2 = {"ripple_lo": {"sf_cold_low_vdd": [lo[1]]}, "ripple_hi": {"sf_cold_low_vdd": [hi[1]]}}
    assert datasheet.least_of((s1, s2), ("ripple_lo", "ripple_hi")) == pytest.approx(6.6)


def test_least_of_a_missing_row_fails():
    with pytest.raises(MeasureError):
        datasheet.least_of(({"ripple_lo": {"tt": [9.0]}},), ("ripple_lo", "ripple_hi"))
