# ============================================================================
# tests/test_samples.py   statistics of mismatch samples on synthetic runs
# ============================================================================
import subprocess
import sys

import numpy as np
import pytest

from measure import samples
from measure.wrdata import MeasureError

OFFSETS = np.linspace(-3, 3, 30) ** 3 / 9
FEEDTHROUGH = 0.1 + 0.01 * np.arange(30)
TRIMS = 0.5 - 0.002 * np.arange(30)


def write_run(folder, first=1, count=30, corner="tt"):
    folder.mkdir(exist_ok=True)
    for index in range(count):
        sample = folder / f"{corner}_sample_{first + index}"
        sample.mkdir()
        (sample / "post.log").write_text(f"offset_mv = {OFFSETS[index]:.9g}\nfeedthrough_pct = {FEEDTHROUGH[index]:.9g}\n"
                                         f"trim_min_ua = {TRIMS[index]:.9g}\ntrim_sweep_min_ua = 1\n")
    return folder


def table(lines):
    rows = {}
    for line in lines:
        words = line.split()
        if words and not line.startswith("#") and words[0] != "sample":
            rows[words[0]] = [float(word) for word in words[1:]]
    return rows


@pytest.mark.parametrize("first", [1, 70001])
def test_samples_in_numeric_order_with_mean_and_sigma(tmp_path, first):
    lines = samples.report(write_run(tmp_path / "mismatch", first))
    rows = table(lines)
    assert [rows[str(index)][0] for index in range(1, 31)] == list(range(first, first + 30))
    assert [rows[str(index)][1] for index in range(1, 31)] == pytest.approx(OFFSETS, abs=1e-4)
    assert rows["mean"] == pytest.approx([0, 0.245, 0.471], abs=1e-9)
    sigma = np.sqrt(np.sum((OFFSETS - OFFSETS.mean()) ** 2) / 29)
    assert rows["sigma"][0] == pytest.approx(sigma, rel=1e-4)
    assert rows["sigma"][1] == pytest.approx(0.01 * np.sqrt(30 * 31 / 12), rel=1e-4)
    assert rows["mean+3sigma"][2] == pytest.approx(0.471 + 3 * 0.002 * np.sqrt(30 * 31 / 12), rel=1e-4)
    assert rows["mean-3sigma"][0] == pytest.approx(-3 * sigma, rel=1e-4)
    assert any("ddof=1" in line for line in lines)


def test_spread_is_the_sample_deviation():
    found = samples.spread([1.0, 3.0])
    assert found["mean"] == 2
    assert found["sigma"] == pytest.approx(np.sqrt(2))
    assert found["mean-3sigma"] == pytest.approx(2 - 3 * np.sqrt(2))


def test_fewer_samples_fail(tmp_path):
    with pytest.raises(MeasureError, match="29 sample folders, 30 expected"):
        samples.report(write_run(tmp_path / "mismatch", count=29))


def test_a_gap_in_the_samples_fails(tmp_path):
    folder = write_run(tmp_path / "mismatch", count=29)
    write_run(folder, first=31, count=1)
    with pytest.raises(MeasureError, match="gap"):
        samples.report(folder)


def test_a_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such folder"):
        samples.report(tmp_path / "mismatch")


def test_a_missing_figure_fails(tmp_path):
    folder = write_run(tmp_path / "mismatch")
    log = folder / "tt_sample_17" / "post.log"
    log.write_text(log.read_text().replace("feedthrough_pct", "feedthrough"))
    with pytest.raises(MeasureError, match="tt_sample_17.*no feedthrough_pct"):
        samples.report(folder)


def test_a_missing_log_fails(tmp_path):
    folder = write_run(tmp_path / "mismatch")
    (folder / "tt_sample_3" / "post.log").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        samples.report(folder)


@pytest.mark.parametrize("value", ["-1.2.3", "nan", "12mv"])
def test_a_garbled_value_fails(tmp_path, value):
    folder = write_run(tmp_path / "mismatch")
    (folder / "tt_sample_9" / "post.log").write_text(f"offset_mv = {value}\nfeedthrough_pct = 0.1\ntrim_min_ua = 0.5\n")
    with pytest.raises(MeasureError, match="offset_mv"):
        samples.report(folder)


def test_command_line_exits_non_zero(tmp_path):
    folder = write_run(tmp_path / "mismatch", count=2)
    done = subprocess.run([sys.executable, "-m", "measure.samples", str(folder)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "2 sample folders, 30 expected" in done.stderr
    done = subprocess.run([sys.executable, "-m", "measure.samples", str(folder), "--samples", "2"], capture_output=True, text=True)
    assert done.returncode == 0
    assert done.stdout.splitlines()[1].split()[:2] == ["1", "1"]
