# ============================================================================
# tests/test_datasheet.py   datasheet testbench reductions on synthetic runs
# ============================================================================
import numpy as np
import pytest

from measure import benches
from measure.wrdata import MeasureError
from test_benches import write


# ---- supply rejection --------------------------------------------------------

def write_psrr(folder, name, gain, leak, corner=300e3):
    frequency = np.logspace(0, 7, 141)
    s = 1j * frequency
    from_x = gain / (1 + s / 600e3)
    from_vdd = leak * (1 + s / corner) / (1 + s / 600e3)
    write(folder / f"psrr_{name}.txt", {"frequency": frequency, "real_x": from_x.real, "imag_x": from_x.imag,
                                        "real_vdd": from_vdd.real, "imag_vdd": from_vdd.imag})


def expected_rejection(gain, leak, frequency, corner=300e3):
    return 20 * np.log10(gain / leak / abs(1 + 1j * frequency / corner))


@pytest.mark.parametrize("lo_leak, hi_leak", [(4e-4, 2e-3), (2e-3, 4e-4)])
def test_psrr_of_each_range(tmp_path, lo_leak, hi_leak):
    write_psrr(tmp_path, "lo", 4, lo_leak)
    write_psrr(tmp_path, "hi", 2, hi_leak)
    found = benches.psrr(tmp_path)
    assert found["psrr_1k_db"] == pytest.approx(expected_rejection(4, lo_leak, 1e3), abs=0.01)
    assert found["psrr_50k_db"] == pytest.approx(expected_rejection(4, lo_leak, 50e3), abs=0.01)
    assert found["psrr_hi_1k_db"] == pytest.approx(expected_rejection(2, hi_leak, 1e3), abs=0.01)
    assert found["psrr_hi_50k_db"] == pytest.approx(expected_rejection(2, hi_leak, 50e3), abs=0.01)
    assert found["psrr_1k_db"] > 0
    pole = abs(1 + 1j * 50e3 / 600e3)
    assert found["psrr_out_1k_db"] == pytest.approx(expected_rejection(1, lo_leak, 1e3), abs=0.01)
    assert found["psrr_hi_out_50k_db"] == pytest.approx(expected_rejection(1, hi_leak, 50e3) + 20 * np.log10(pole), abs=0.01)


@pytest.mark.parametrize("low, high, points, message", [(4, 7, 61, "outside the sweep"), (0, 6.5, 131, "short of")])
def test_psrr_sweep_that_misses_a_frequency_fails(tmp_path, low, high, points, message):
    write_psrr(tmp_path, "lo", 4, 4e-4)
    frequency = np.logspace(low, high, points)
    write(tmp_path / "psrr_hi.txt", {"frequency": frequency, "real_x": 0 * frequency + 2, "imag_x": 0 * frequency,
                                     "real_vdd": 0 * frequency + 1e-3, "imag_vdd": 0 * frequency})
    with pytest.raises(MeasureError, match=message):
        benches.psrr(tmp_path)


def test_psrr_fails_on_a_missing_run(tmp_path):
    write_psrr(tmp_path, "lo", 4, 4e-4)
    with pytest.raises(MeasureError, match="psrr_hi.txt: no such file"):
        benches.psrr(tmp_path)



def write_peaking(folder, name, peak, centre=10 ** 6.5, quality=2.0):
    frequency = np.logspace(0, 7, 141)
    ratio = 1j * frequency / centre
    from_vdd = peak / quality * ratio / (1 + ratio / quality + ratio**2)
    write(folder / f"psrr_{name}.txt", {"frequency": frequency, "real_x": 0 * frequency + 4, "imag_x": 0 * frequency,
                                        "real_vdd": from_vdd.real, "imag_vdd": from_vdd.imag})
    return lambda at: -20 * np.log10(abs(peak / quality * (1j * at / centre) / (1 + 1j * at / centre / quality - (at / centre) ** 2)))


@pytest.mark.parametrize("lo_peak, hi_peak", [(0.8, 1.6), (1.6, 0.8)])
def test_psrr_finds_the_supply_peaking(tmp_path, lo_peak, hi_peak):
    lo = write_peaking(tmp_path, "lo", lo_peak)
    hi = write_peaking(tmp_path, "hi", hi_peak)
    found = benches.psrr(tmp_path)
    assert found["psrr_out_min_db"] == pytest.approx(-20 * np.log10(lo_peak), abs=0.01)
    assert found["psrr_hi_out_min_db"] == pytest.approx(-20 * np.log10(hi_peak), abs=0.01)
    assert found["psrr_out_min_khz"] == pytest.approx(10 ** 3.5, rel=1e-3)
    assert found["psrr_out_1m_db"] == pytest.approx(lo(1e6), abs=0.05)
    assert found["psrr_hi_out_1m_db"] == pytest.approx(hi(1e6), abs=0.05)
    assert (found["psrr_hi_out_min_db"] < 0) == (hi_peak > 1)


# ---- noise breakdown ---------------------------------------------------------

GAIN = 4.0
PARTS = {"core": 280e-9, "load": 240e-9, "amp": 140e-9, "replica": 1e-9, "bias": 20e-9, "source": 18e-9}


def channel_devices(parts=PARTS):
    """Output noise vectors of a small channel, two devices a group, named as ngspice names them."""
    share = {group: GAIN * value / np.sqrt(2) for group, value in parts.items()}
    devices = {
        "onoise.m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8": share["core"],
        "onoise.m.xdut.xcore.x17.msky130_fd_pr__nfet_01v8": share["core"],
        "onoise.m.xdut.xload.xsa1.msky130_fd_pr__pfet_01v8_lvt": share["load"],
        "onoise_r.xdut.xload.xrsa.x0.rbody": share["load"],
        "onoise.m.xdut.xamp.xmina.msky130_fd_pr__nfet_01v8_lvt": share["amp"],
        "onoise_r.xdut.xamp.xrdiv1.x0.rbody": share["amp"],
        "onoise.m.xdut.xrep.xp1.msky130_fd_pr__pfet_01v8": share["replica"],
        "onoise.m.xdut.xrep.xp7.msky130_fd_pr__pfet_01v8": share["replica"],
        "onoise.m.xdut.xbias.xmnref.msky130_fd_pr__nfet_01v8": share["bias"],
        "onoise.m.xdut.xbias.xmncas.msky130_fd_pr__nfet_01v8": share["bias"],
        "onoise_rxp": share["source"],
        "onoise_rxn": share["source"],
    }
    return devices


def write_raw(path, vectors):
    """An ASCII raw file of one real plot, laid out as ngspice writes it."""
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: * synthetic", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.15e}")
        lines += [f"\t{vectors[name][point]:.15e}" for name in names[1:]]
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def write_noise(folder, devices, total=None):
    frequency = np.array([49e3, 50e3, 51e3])
    vectors = {"frequency": frequency}
    power = 0
    for name, density in devices.items():
        vectors[name] = density + 0 * frequency
        power += density**2
        if name.startswith("onoise."):
            vectors[name + ".id"] = 0.8 * density + 0 * frequency
            vectors[name + ".1overf"] = 0.6 * density + 0 * frequency
        else:
            vectors[name + "_thermal"] = density + 0 * frequency
            vectors[name + "_1overf"] = 0 * frequency
    output = np.sqrt(power) if total is None else total
    vectors["onoise_spectrum"] = output + 0 * frequency
    vectors["inoise_spectrum"] = output / GAIN + 0 * frequency
    write_raw(folder / "noisebreak.raw", vectors)


def test_noise_breakdown_by_block(tmp_path):
    write_noise(tmp_path, channel_devices())
    found = benches.noisebreak(tmp_path)
    for group, value in PARTS.items():
        assert found[f"vn_{group}_nv"] == pytest.approx(1e9 * value, rel=1e-9)
    assert found["vn_total_nv"] == pytest.approx(1e9 * np.sqrt(sum(value**2 for value in PARTS.values())), rel=1e-9)
    assert found["vn_poly_nv"] == pytest.approx(1e9 * np.hypot(PARTS["load"], PARTS["amp"]) / np.sqrt(2), rel=1e-9)


def test_noise_parts_that_miss_the_total_fail(tmp_path):
    devices = channel_devices()
    write_noise(tmp_path, devices, total=1.02 * np.sqrt(sum(value**2 for value in devices.values())))
    with pytest.raises(MeasureError, match="add up"):
        benches.noisebreak(tmp_path)


def test_noise_of_an_unknown_device_fails(tmp_path):
    devices = channel_devices()
    devices["onoise_rstray"] = 1e-9
    write_noise(tmp_path, devices)
    with pytest.raises(MeasureError, match="rstray"):
        benches.noisebreak(tmp_path)


def test_noise_with_silent_poly_resistors_fails(tmp_path):
    devices = channel_devices()
    devices["onoise_r.xdut.xload.xrsa.x0.rbody"] = 0.0
    devices["onoise_r.xdut.xamp.xrdiv1.x0.rbody"] = 0.0
    write_noise(tmp_path, devices)
    with pytest.raises(MeasureError, match="poly resistors"):
        benches.noisebreak(tmp_path)


def test_noise_with_a_block_missing_fails(tmp_path):
    devices = {name: value for name, value in channel_devices().items() if ".xrep." not in name}
    write_noise(tmp_path, devices)
    with pytest.raises(MeasureError, match="replica"):
        benches.noisebreak(tmp_path)


def test_noise_without_the_50_khz_point_fails(tmp_path):
    write_noise(tmp_path, channel_devices())
    text = (tmp_path / "noisebreak.raw").read_text().replace("5.000000000000000e+04", "5.010000000000000e+04")
    (tmp_path / "noisebreak.raw").write_text(text)
    with pytest.raises(MeasureError, match="50000 Hz"):
        benches.noisebreak(tmp_path)


def test_noise_fails_on_a_missing_run(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        benches.noisebreak(tmp_path)


# ---- carrier harmonics -------------------------------------------------------

def write_harmonic(folder, multiple, level):
    time = np.linspace(0, 120e-6, 12001)
    carrier = 2 * np.pi * 50e3 * time
    ripple = 0.2 * np.cos((multiple + 1) * carrier) - 0.1 * np.sin(abs(multiple - 2) * carrier)
    write(folder / f"harmonic_{multiple}.txt", {"time": time, "v(out)": 0.9 + level + ripple, "v(vcm)": 0.9 + 0 * time})


def test_harmonics_against_the_fundamental(tmp_path):
    for multiple, level in ((1, 0.2), (3, -2e-3), (5, 2e-5), (7, 2e-7)):
        write_harmonic(tmp_path, multiple, level)
    found = benches.harmonics(tmp_path)
    assert found["h1_mv"] == pytest.approx(200, rel=1e-6)
    assert found["h3_mv"] == pytest.approx(-2, rel=1e-4)
    assert found["h3_db"] == pytest.approx(-40, abs=1e-3)
    assert found["h5_db"] == pytest.approx(-80, abs=0.01)
    assert found["h7_mv"] == pytest.approx(2e-4, abs=1e-6)
    assert found["h7_db"] == pytest.approx(20 * np.log10(1e-6 / 0.2), abs=1e-6)


def test_harmonics_of_a_switching_mixer(tmp_path):
    for multiple in (1, 3, 5, 7):
        write_harmonic(tmp_path, multiple, 0.2 / multiple)
    found = benches.harmonics(tmp_path)
    assert found["h3_db"] == pytest.approx(-9.54, abs=0.01)
    assert found["h7_db"] == pytest.approx(-16.90, abs=0.01)


def test_harmonics_without_a_fundamental_fail(tmp_path):
    for multiple in (1, 3, 5, 7):
        write_harmonic(tmp_path, multiple, 0.0)
    with pytest.raises(MeasureError, match="in-phase carrier"):
        benches.harmonics(tmp_path)


def test_harmonics_fail_on_a_missing_run(tmp_path):
    for multiple in (1, 3, 7):
        write_harmonic(tmp_path, multiple, 0.1)
    with pytest.raises(MeasureError, match="harmonic_5.txt"):
        benches.harmonics(tmp_path)


def test_harmonics_fail_on_a_short_run(tmp_path):
    for multiple in (1, 3, 5, 7):
        write_harmonic(tmp_path, multiple, 0.1)
    time = np.linspace(0, 100e-6, 1001)
    write(tmp_path / "harmonic_3.txt", {"time": time, "v(out)": 0.9 + 0 * time, "v(vcm)": 0.9 + 0 * time})
    with pytest.raises(MeasureError, match="window"):
        benches.harmonics(tmp_path)
