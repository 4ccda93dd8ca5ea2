# ============================================================================
# tests/test_model.py   model fit and spectrum against known answers
# ============================================================================
import numpy as np
import pytest

from measure import figures
from measure.wrdata import MeasureError
from model import __main__ as bench

from test_benches import garble_line, write


def grid(full_scale_x=0.1):
    x, y = np.meshgrid(np.linspace(-full_scale_x, full_scale_x, 11), np.linspace(-0.2, 0.2, 11))
    return x.ravel(), y.ravel()


# ---- cubic product fit -------------------------------------------------------

@pytest.mark.parametrize("gain, c3, offset, fy", [(20, -0.5, 0.003, 0.002), (-10, 2.0, -0.004, -0.001)])
def test_fit_recovers_every_term(gain, c3, offset, fy):
    x, y = grid()
    out = gain * (x * y + c3 * (x**3 * y + x * y**3)) + offset + fy * y
    found = figures.cubic_product_fit(x, y, out)
    assert found["gain"] == pytest.approx(gain, rel=1e-6)
    assert found["c3"] == pytest.approx(c3, rel=1e-4)
    assert found["offset"] == pytest.approx(offset, abs=1e-9)
    assert found["fy"] == pytest.approx(fy, abs=1e-9)
    assert found["worst"] < 1e-9


def test_fit_reports_what_it_cannot_model():
    x, y = grid()
    bump = 1e-3 * (x / 0.1) ** 2
    found = figures.cubic_product_fit(x, y, 20 * x * y + bump)
    assert found["gain"] == pytest.approx(20, rel=1e-6)
    assert 0.4e-3 < found["worst"] < 1e-3


@pytest.mark.parametrize("x, y, out", [
    ([0.1, -0.1, 0.1], [0.2, 0.2, -0.2], [0.4, -0.4, -0.4]),
    (np.zeros(121), np.linspace(-0.2, 0.2, 121), np.zeros(121)),
    (np.full(121, np.nan), np.ones(121), np.ones(121)),
])
def test_fit_refuses_a_bad_grid(x, y, out):
    with pytest.raises(MeasureError):
        figures.cubic_product_fit(x, y, out)


# ---- spectrum and SFDR -------------------------------------------------------

def record(spur_db, spur_frequency=3e3, points=4000, length=20e-3):
    time = length * np.arange(points + 1) / points
    values = 0.05 + 0.1 * np.sin(2 * np.pi * 1e3 * time) + 0.1 * 10 ** (spur_db / 20) * np.cos(2 * np.pi * spur_frequency * time)
    return time, values


@pytest.mark.parametrize("level", [-40, -66])
def test_sfdr_of_a_known_spur(level):
    time, values = record(level)
    frequency, amplitude = figures.spectrum(time, values, 0, 20e-3, 4000)
    assert amplitude[0] == pytest.approx(0.05, rel=1e-9)
    assert amplitude[20] == pytest.approx(0.1, rel=1e-9)
    assert figures.sfdr(frequency, amplitude, 1e3, 25e3) == pytest.approx(-level, abs=1e-6)


def test_sfdr_ignores_lines_above_the_band():
    time, values = record(-20, spur_frequency=40e3)
    time, more = record(-70, spur_frequency=5e3)
    frequency, amplitude = figures.spectrum(time, values + more - 0.05 - 0.1 * np.sin(2 * np.pi * 1e3 * time), 0, 20e-3, 4000)
    assert figures.sfdr(frequency, amplitude, 1e3, 25e3) == pytest.approx(70, abs=1e-6)


def test_sfdr_needs_the_tone_on_a_bin():
    time, values = record(-40)
    frequency, amplitude = figures.spectrum(time, values, 0, 20e-3, 4000)
    with pytest.raises(MeasureError):
        figures.sfdr(frequency, amplitude, 1025, 25e3)
    with pytest.raises(MeasureError):
        figures.sfdr(frequency, amplitude, 30e3, 25e3)


def test_spectrum_needs_its_window_inside_the_run():
    time, values = record(-40)
    with pytest.raises(MeasureError):
        figures.spectrum(time, values, 0, 30e-3, 4000)


# ---- equations of the core ---------------------------------------------------

def test_degeneration_and_gain_by_hand():
    # 8 * 50u * 0.4 / (100u * 0.5) = 3.2, so A = sqrt(4.2)
    a = bench.degeneration(50e-6, 100e-6, 0.9, 1.0, 0.5)
    assert a == pytest.approx(np.sqrt(4.2))
    gain = bench.conversion_gain(50e-6, 400e3, a, 0.5)
    assert gain == pytest.approx(2 * 50e-6 * 400e3 * 3.2 / 4.2**1.5 * 0.5)


def test_gain_factor_peaks_at_root_three():
    a = np.linspace(1.2, 2.5, 1301)
    factor = bench.conversion_gain(1.0, 1.0, a, 0.5)
    assert a[np.argmax(factor)] == pytest.approx(np.sqrt(3), abs=1e-3)
    assert np.max(factor) == pytest.approx(2 / 3**1.5, rel=1e-6)


def test_square_law_of_the_replica():
    op = {"v(vq)": 0.86, "v(xdut.xrep.qs)": 0.06, "vth_square": 0.6, "v(xdut.vg)": 0.9,
          "vth_triode": 0.5, "id_square": 2.5e-6}
    kp, kt = bench.square_law(op)
    assert kp == pytest.approx(2.5e-6 / 0.2**2)
    assert kt == pytest.approx(5e-6 / (0.4 * 0.06))
    with pytest.raises(MeasureError):
        bench.square_law(dict(op, vth_square=0.9))


@pytest.mark.parametrize("values, expected", [((-0.5, 0.3), -0.5), ((0.3, -0.5), -0.5), ((2.0, -1.0), 2.0)])
def test_worst_magnitude_keeps_the_sign(values, expected):
    assert bench.worst_magnitude(*values) == expected


# ---- whole fit on synthetic run files ---------------------------------------

def write_runs(folder, gain_lo=20.0, gain_hi=10.0):
    op = {"v(vq)": 0.86, "v(xdut.vg)": 0.9, "v(xdut.xrep.qs)": 0.06, "v(iref)": 0.66,
          "vth_triode": 0.5, "vth_square": 0.6, "id_square": 2.5e-6, "idd": 45e-6}
    frequency = np.logspace(3, 8, 101)
    for name, gain, full_scale in (("lo", gain_lo, 0.1), ("hi", gain_hi, 0.2)):
        x, y = grid(full_scale)
        write(folder / f"grid_{name}.txt", {"v-sweep": x, "v(xd)": x, "v(yd)": y,
                                            "v(out)": 0.9 + gain * x * y + 1e-3, "v(vcm)": 0.9 + 0 * x})
        response = 4 / (1 + 1j * frequency / 600e3)
        write(folder / f"ac_{name}.txt", {"frequency": frequency, "real_out": response.real, "imag_out": response.imag})
        write(folder / f"op_{name}.txt", {name: [value, value] for name, value in op.items()})
    write_powerdown(folder, 0.4e-6, 0.001)


def write_powerdown(folder, current, output):
    """A power-down record that settles from the running current to the given one."""
    time = np.linspace(0, 200e-6, 2001)
    write(folder / "pd.txt", {"time": time, "v(out)": 0.9 + output * (1 - np.exp(-time / 5e-6)),
                              "v(vcm)": 0.9 + 0 * time, "i(vdd)": -(current + 45e-6 * np.exp(-time / 10e-6))})


def test_fit_puts_each_gain_in_the_equations(tmp_path):
    write_runs(tmp_path, 20.0, 10.0)
    parameters, found = bench.fit(tmp_path)
    assert found["gain_lo"] == pytest.approx(20.0, rel=1e-6)
    assert found["gain_hi"] == pytest.approx(10.0, rel=1e-6)
    assert found["offset_lo_mv"] == pytest.approx(1.0, abs=1e-6)
    assert found["fp_lo_khz"] == pytest.approx(600, rel=0.01)
    a = bench.degeneration(parameters["kp"], parameters["kt"], 0.86, 0.9, 0.5)
    assert bench.conversion_gain(parameters["kp"], parameters["rl"], a, 1.0) == pytest.approx(20.0, rel=1e-9)
    assert parameters["tap_hi"] == pytest.approx(0.5, rel=1e-9)
    assert parameters["idd_pd"] == pytest.approx(0.4e-6, rel=1e-3)
    assert found["pd_out_mv"] == pytest.approx(1.0, rel=1e-3)


def test_powered_down_reads_the_settled_level(tmp_path):
    write_powerdown(tmp_path, 2e-6, -0.003)
    found = bench.powered_down(tmp_path)
    assert found["idd"] == pytest.approx(2e-6, rel=1e-3)
    assert found["out"] == pytest.approx(-0.003, rel=1e-3)


def test_powered_down_fails_on_a_garbled_record(tmp_path):
    write_powerdown(tmp_path, 2e-6, 0.0)
    garble_line(tmp_path / "pd.txt", 50)
    with pytest.raises(MeasureError, match="not numeric"):
        bench.powered_down(tmp_path)


def test_fit_fails_on_a_missing_run(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "op_hi.txt").unlink()
    with pytest.raises(MeasureError):
        bench.fit(tmp_path)


def test_fit_fails_on_a_garbled_grid(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "grid_lo.txt").write_text("v(xd) v(yd) v(out) v(vcm)\n0.1 0.2 nonsense 0.9\n")
    with pytest.raises(MeasureError):
        bench.fit(tmp_path)


def test_compare_takes_the_worse_range(tmp_path):
    time = np.linspace(0, 120e-6, 6001)
    for folder in (tmp_path, tmp_path / "model"):
        folder.mkdir(exist_ok=True)
    for name, transistors, model in (("lo", 0.200, 0.202), ("hi", 0.200, 0.195)):
        write(tmp_path / f"demod_{name}.txt", {"time": time, "v(out)": 0.9 + transistors + 0 * time, "v(vcm)": 0.9 + 0 * time})
        write(tmp_path / "model" / f"demod_{name}.txt", {"time": time, "v(out)": 0.9 + model + 0 * time, "v(vcm)": 0.9 + 0 * time})
    found = bench.compare(tmp_path)
    assert found["gain_err_lo_pct"] == pytest.approx(1.0)
    assert found["gain_err_hi_pct"] == pytest.approx(-2.5)
    assert found["gain_err_pct"] == pytest.approx(-2.5)


def test_bench_refuses_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 2


@pytest.mark.parametrize("spur_lo, spur_hi", [(-60, -45), (-45, -60)])
def test_record_takes_the_worse_range(tmp_path, monkeypatch, spur_lo, spur_hi):
    monkeypatch.setattr(bench, "RECORD_START", 0.0)
    monkeypatch.setattr(bench, "RECORD_STOP", 20e-3)
    monkeypatch.setattr(bench, "RECORD_STEP", 5e-6)
    for name, level in (("lo", spur_lo), ("hi", spur_hi)):
        time, values = record(level)
        write(tmp_path / f"record_{name}.txt", {"time": time, "v(out)": 0.9 + values, "v(vcm)": 0.9 + 0 * time})
    found = bench.record(tmp_path)
    assert found["sfdr_lo_db"] == pytest.approx(-spur_lo, abs=1e-3)
    assert found["sfdr_hi_db"] == pytest.approx(-spur_hi, abs=1e-3)
    assert found["sfdr_db"] == pytest.approx(45, abs=1e-3)
    assert (tmp_path / "spectrum_lo.txt").read_text().startswith("frequency_hz amplitude_v")
