# ============================================================================
# tests/test_plots.py   datasheet plots on synthetic runs
# ============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import MeasureError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)

CORNERS = ("tt", "slow_cold", "fast_hot")
LARGEST_PNG = 80 * 1024


# ---- synthetic runs --------------------------------------------------------------

def write(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def grid(full_scale_x):
    x, y = np.meshgrid(np.linspace(-full_scale_x, full_scale_x, 11), np.linspace(-0.2, 0.2, 11))
    return x.ravel(), y.ravel()


def write_grid(folder, name, output):
    x, y = grid(0.1 if name == "lo" else 0.2)
    write(folder / f"grid_{name}.txt", {"v(xd)": x, "v(yd)": y, "v(out)": 0.9 + output(x, y),
                                        "v(vcm)": 0.9 + 0 * x, "trim_a": 1e-6 + 0 * x, "trim_b": 1e-6 + 0 * x})


def write_dcgrid(folder, bump=0.0):
    for name in ("lo", "hi"):
        write_grid(folder, name, lambda x, y: 20 * x * y + bump * x**3 * (y > 0.19))


def write_ac(folder, pole_hz):
    frequency = np.logspace(3, 8, 51)
    response = 4 / (1 + 1j * frequency / pole_hz)
    for name in ("lo", "hi"):
        write(folder / f"ac_{name}.txt", {"frequency": frequency, "real_out": response.real, "imag_out": response.imag})


def write_samples(folder, count=6):
    for number in range(1, count + 1):
        sample = folder / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"offset_mv = {number - 3.5:.3f}\nfeedthrough_pct = {2 + 0.1 * number:.3f}\n")


def write_spectrum(path, lines):
    frequency = np.arange(0, 40e3, 250.0)
    amplitude = np.full(frequency.size, 1e-7)
    for at, level in lines.items():
        amplitude[np.argmin(np.abs(frequency - at))] = level
    path.write_text("frequency_hz amplitude_v\n" + "".join(f"{f:.6e} {a:.6e}\n" for f, a in zip(frequency, amplitude)))


def check_png(path):
    assert path.is_file() and 0 < path.stat().st_size < LARGEST_PNG
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# ---- log reading -------------------------------------------------------------------

def test_log_values_are_read_among_other_lines(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("Circuit: x\nNo. of Data Rows : 12\noffset_mv = -1.25\nfeedthrough_pct = 3e-1\n")
    assert plots.read_log(log, ["offset_mv", "feedthrough_pct"]) == {"offset_mv": -1.25, "feedthrough_pct": 0.3}


@pytest.mark.parametrize("text", ["offset_mv = 1.2.3\n", "offset_mv = nan\n", "offset_mv =\n",
                                  "offset_mv = 1\noffset_mv = 2\n", "offset = 1\n"])
def test_bad_logs_fail(tmp_path, text):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(MeasureError):
        plots.read_log(log, ["offset_mv"])


# ---- figures behind the plots --------------------------------------------------------

def test_grid_error_is_the_fit_residual(tmp_path):
    write_grid(tmp_path, "lo", lambda x, y: 20 * x * y + 0.004 * x)
    rows = plots.grid_rows(tmp_path / "grid_lo.txt")
    assert len(rows) == 11 and rows[0].y == pytest.approx(-0.2) and rows[-1].y == pytest.approx(0.2)
    for row in rows:
        assert row.error_pct == pytest.approx(100 * 0.004 * row.x / 0.4, abs=1e-6)
        assert row.output == pytest.approx(20 * row.x * row.y + 0.004 * row.x, abs=1e-9)


@pytest.mark.parametrize("worst_y", [0.2, -0.2])
def test_worst_row_in_both_orders(tmp_path, worst_y):
    write_grid(tmp_path, "lo", lambda x, y: 20 * x * y + 5 * x**3 * (np.abs(y - worst_y) < 1e-9))
    assert plots.worst_row(plots.grid_rows(tmp_path / "grid_lo.txt")).y == pytest.approx(worst_y)


def test_grid_with_a_missing_point_fails(tmp_path):
    x, y = grid(0.1)
    write(tmp_path / "grid_lo.txt", {"v(xd)": x[:-1], "v(yd)": y[:-1], "v(out)": x[:-1] * y[:-1], "v(vcm)": 0 * x[:-1]})
    with pytest.raises(MeasureError, match="full X-Y grid"):
        plots.grid_rows(tmp_path / "grid_lo.txt")


def test_harmonic_levels(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("h1_mv = -200\nh3_mv = 20\nh5_mv = -2\nh7_mv = 0\n")
    assert plots.harmonic_levels(log) == pytest.approx([0, -20, -40, -100])


def test_harmonics_need_a_carrier_response(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("h1_mv = 0\nh3_mv = 20\nh5_mv = 2\nh7_mv = 0\n")
    with pytest.raises(MeasureError, match="carrier"):
        plots.harmonic_levels(log)


@pytest.mark.parametrize("tone_hz, spur_hz", [(1e3, 3e3), (3e3, 1e3)])
def test_spectrum_lines_in_both_orders(tmp_path, tone_hz, spur_hz):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, {0: 5.0, 250: 2.0, tone_hz: 0.1, spur_hz: 1e-4, 20e3: 1e-5, 35e3: 1e-2})
    frequency, amplitude = plots.read_spectrum(path)
    tone, spur = plots.spectrum_lines(frequency, amplitude)
    assert frequency[tone] == tone_hz and frequency[spur] == spur_hz
    assert -plots.relative_db(amplitude[spur], amplitude[tone]) == pytest.approx(60)


def test_ac_response_finds_the_pole(tmp_path):
    write_ac(tmp_path, 800e3)
    frequency, response, corner_hz = plots.ac_response(tmp_path / "ac_lo.txt")
    assert corner_hz == pytest.approx(800e3, rel=0.01)
    assert abs(response[0]) == pytest.approx(4, rel=1e-3)


def test_spread_is_the_sample_sigma():
    centre, sigma = plots.spread([1.0, 3.0])
    assert centre == pytest.approx(2.0) and sigma == pytest.approx(np.sqrt(2))


# ---- plots ------------------------------------------------------------------------------

def test_transfer_and_linearity(tmp_path):
    for corner, bump in zip(CORNERS, (5, -8, 3)):
        write_dcgrid(tmp_path / corner, bump)
    check_png(plots.transfer(tmp_path / "tt", tmp_path / "transfer.png"))
    check_png(plots.linearity([tmp_path / corner for corner in CORNERS], tmp_path / "linearity.png"))


def test_frequency(tmp_path):
    for corner, pole in zip(CORNERS, (800e3, 500e3, 1.1e6)):
        write_ac(tmp_path / corner, pole)
    check_png(plots.frequency([tmp_path / corner for corner in CORNERS], tmp_path / "frequency.png"))


def write_psrr(folder, leak):
    folder.mkdir(parents=True, exist_ok=True)
    frequency = np.logspace(0, 7, 141)
    for name in ("lo", "hi"):
        from_vdd = leak * (1 + 1j * frequency / 300e3)
        lines = ["frequency real_x imag_x real_vdd imag_vdd"]
        lines += [f"{f:.6e} 4 0 {v.real:.6e} {v.imag:.6e}" for f, v in zip(frequency, from_vdd)]
        (folder / f"psrr_{name}.txt").write_text("\n".join(lines) + "\n")


def test_supply_response_is_the_attenuation(tmp_path):
    write_psrr(tmp_path, 1e-3)
    sweep, attenuation = plots.supply_response(tmp_path / "psrr_lo.txt")
    assert attenuation[0] == pytest.approx(60, abs=0.01)
    index = np.argmin(abs(sweep - 3e6))
    assert attenuation[index] == pytest.approx(60 - 20 * np.log10(abs(1 + 1j * sweep[index] / 300e3)), abs=0.01)
    assert attenuation[index] < 45


def test_rejection(tmp_path):
    for corner, leak in zip(CORNERS, (1e-3, 3e-3, 2e-3)):
        write_psrr(tmp_path / corner, leak)
    check_png(plots.rejection([tmp_path / corner for corner in CORNERS], tmp_path / "rejection.png"))


def test_histograms(tmp_path):
    write_samples(tmp_path)
    check_png(plots.histograms(tmp_path, tmp_path / "histograms.png"))


def test_noise(tmp_path):
    check_png(plots.noise(CASES / "noise_blocks.log", tmp_path / "noise.png"))


def test_harmonics(tmp_path):
    channel, model = tmp_path / "channel.log", tmp_path / "model.log"
    channel.write_text("h1_mv = 200\nh3_mv = 0.5\nh5_mv = -0.02\nh7_mv = 0\n")
    model.write_text("h1_mv = 198\nh3_mv = 0.3\nh5_mv = 0.01\nh7_mv = 0.001\n")
    check_png(plots.harmonics(channel, tmp_path / "harmonics.png"))
    check_png(plots.harmonics(channel, tmp_path / "harmonics_model.png", model_log=model))


def test_spectrum(tmp_path):
    path = tmp_path / "spectrum.txt"
    write_spectrum(path, {0: 0.05, 1e3: 0.1, 3e3: 1e-4, 5e3: 3e-5})
    check_png(plots.spectrum(path, tmp_path / "spectrum.png"))
    check_png(plots.spectrum(path, tmp_path / "spectrum_given.png", sfdr_db=55.0))


# ---- missing and garbled inputs ------------------------------------------------------------

def plot_calls(folder):
    return {"transfer": lambda: plots.transfer(folder, folder / "out.png"),
            "linearity": lambda: plots.linearity([folder], folder / "out.png"),
            "frequency": lambda: plots.frequency([folder], folder / "out.png"),
            "rejection": lambda: plots.rejection([folder], folder / "out.png"),
            "histograms": lambda: plots.histograms(folder, folder / "out.png"),
            "noise": lambda: plots.noise(folder / "run.log", folder / "out.png"),
            "harmonics": lambda: plots.harmonics(folder / "run.log", folder / "out.png"),
            "spectrum": lambda: plots.spectrum(folder / "spectrum.txt", folder / "out.png")}


def garble(folder, plot):
    garbled = (CASES / "garbled.txt").read_text()
    if plot in ("transfer", "linearity"):
        write_dcgrid(folder)
        (folder / "grid_hi.txt").write_text(garbled)
    elif plot == "frequency":
        write_ac(folder, 800e3)
        (folder / "ac_lo.txt").write_text(garbled)
    elif plot == "rejection":
        write_psrr(folder, 1e-3)
        (folder / "psrr_hi.txt").write_text(garbled)
    elif plot == "histograms":
        write_samples(folder)
        (folder / "tt_sample_4" / "post.log").write_text("offset_mv = 0.4x\nfeedthrough_pct = 2\n")
    elif plot == "noise":
        (folder / "run.log").write_text((CASES / "noise_blocks.log").read_text().replace("vn_amp_nv = ", "vn_amp_nv = x"))
    elif plot == "harmonics":
        (folder / "run.log").write_text("h1_mv = 200\nh3_mv = 0.5\nh5_mv = --0.02\nh7_mv = 0\n")
    else:
        (folder / "spectrum.txt").write_text("frequency_hz amplitude_v\n0 1\n1e3 0.1 7\n2e3 1e-4\n")


@pytest.mark.parametrize("plot", list(plot_calls(Path("."))))
def test_missing_input_fails(tmp_path, plot):
    with pytest.raises(MeasureError):
        plot_calls(tmp_path)[plot]()
    assert not (tmp_path / "out.png").exists()


@pytest.mark.parametrize("plot", list(plot_calls(Path("."))))
def test_garbled_input_fails(tmp_path, plot):
    garble(tmp_path, plot)
    with pytest.raises(MeasureError):
        plot_calls(tmp_path)[plot]()
    assert not (tmp_path / "out.png").exists()


def test_histograms_fail_on_a_sample_without_log(tmp_path):
    write_samples(tmp_path)
    (tmp_path / "tt_sample_2" / "post.log").unlink()
    with pytest.raises(MeasureError, match="tt_sample_2"):
        plots.histograms(tmp_path, tmp_path / "out.png")


def test_command_line_fails_on_a_missing_input(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), "noise", str(tmp_path / "absent.log"),
                             str(tmp_path / "noise.png")], capture_output=True, text=True)
    assert result.returncode == 1 and "absent.log" in result.stderr
    assert not (tmp_path / "noise.png").exists()


# ---- node common mode ---------------------------------------------------------

def write_sine(folder, swing):
    """An electrode record: pins' common mode at 50 Hz, nodes swinging by +-swing at 100 kHz."""
    time = np.linspace(0, 2e-3, 20001)
    pins = 0.05 * np.sin(2 * np.pi * 50 * time)
    common = swing * np.sin(2 * np.pi * 100e3 * time) + 0.01
    write(folder / "sine.txt", {"time": time, "v(out)": 1.1 + 0 * time, "v(vcm)": 0.9 + 0 * time,
                                "v(vq)": 0.88 + 0 * time, "v(xp)": 0.88 + pins + 0.05, "v(xn)": 0.88 + pins - 0.05,
                                "v(xdut.a)": 0.9 + common + 0.1, "v(xdut.b)": 0.9 + common - 0.1})


def test_node_envelope_gives_each_period(tmp_path):
    write_sine(tmp_path, 0.03)
    moments, pins, low, high = plots.node_envelope(tmp_path / "sine.txt")
    assert moments.size == 100
    assert moments[0] == pytest.approx(10e-6)
    assert np.allclose(high, 0.04, atol=1e-4) and np.allclose(low, -0.02, atol=1e-4)
    assert pins[-1] == pytest.approx(0.05 * np.sin(2 * np.pi * 50 * moments[-1]), abs=2e-4)


def test_nodes_plot(tmp_path):
    write_sine(tmp_path / "before", 0.4)
    write_sine(tmp_path / "after", 0.03)
    written = plots.nodes(tmp_path / "before", tmp_path / "after", tmp_path / "nodes.png", corner="sf_cold_low_vdd")
    assert 0 < written.stat().st_size < LARGEST_PNG


def test_nodes_plot_needs_both_runs(tmp_path):
    write_sine(tmp_path / "before", 0.4)
    with pytest.raises(MeasureError):
        plots.nodes(tmp_path / "before", tmp_path / "after", tmp_path / "nodes.png")


def test_node_envelope_needs_two_periods(tmp_path):
    time = np.linspace(0, 30e-6, 301)
    write(tmp_path / "sine.txt", {name: 0.9 + 0 * time for name in ("v(vcm)", "v(vq)", "v(xp)", "v(xn)", "v(xdut.a)", "v(xdut.b)")} | {"time": time})
    with pytest.raises(MeasureError):
        plots.node_envelope(tmp_path / "sine.txt")
