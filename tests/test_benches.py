# ============================================================================
# tests/test_benches.py   testbench reductions on synthetic run folders
# ============================================================================
import subprocess
import sys

import numpy as np
import pytest

from measure import benches
from measure.wrdata import MeasureError


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    lines = [" ".join(f"{name:<15}" for name in names)] + [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def garble_line(path, index):
    """Spoil one number of a written table, so that its line no longer parses."""
    lines = path.read_text().splitlines()
    lines[index] = lines[index].replace("e-0", "x-0", 1)
    path.write_text("\n".join(lines) + "\n")


def write_grid(folder, name, gain, full_scale_x):
    x, y = np.meshgrid(np.linspace(-full_scale_x, full_scale_x, 11), np.linspace(-0.2, 0.2, 11))
    x, y = x.ravel(), y.ravel()
    write(folder / f"grid_{name}.txt", {"v-sweep": x, "v(xd)": x, "v(yd)": y, "v(out)": 0.9 + gain * x * y,
                                        "v(vcm)": 0.9 + 0 * x, "trim_a": 1e-6 + 20e-6 * x * y,
                                        "trim_b": 1e-6 - 20e-6 * x * y})


@pytest.mark.parametrize("lo, hi", [(20, 10), (10, 20)])
def test_dcgrid_ratio_in_both_orders(tmp_path, lo, hi):
    write_grid(tmp_path, "lo", lo, 0.1)
    write_grid(tmp_path, "hi", hi, 0.2)
    found = benches.dcgrid(tmp_path)
    assert found["range_ratio"] == pytest.approx(lo / hi)
    assert found["linearity_lo_pct"] == pytest.approx(0, abs=1e-6)
    assert found["trim_hi_max_ua"] == pytest.approx(1.8)
    assert found["trim_hi_min_ua"] == pytest.approx(0.2)


def test_dcgrid_needs_full_scale(tmp_path):
    write_grid(tmp_path, "lo", 20, 0.05)
    write_grid(tmp_path, "hi", 10, 0.2)
    with pytest.raises(MeasureError, match="full scale"):
        benches.dcgrid(tmp_path)


def write_response(path, corner):
    frequency = np.logspace(3, 8, 101)
    response = 4 / (1 + 1j * frequency / corner)
    write(path, {"frequency": frequency, "real_out": response.real, "imag_out": response.imag})


@pytest.mark.parametrize("lo, hi", [(900e3, 600e3), (600e3, 900e3)])
def test_bandwidth_takes_the_worse_range(tmp_path, lo, hi):
    write_response(tmp_path / "ac_lo.txt", lo)
    write_response(tmp_path / "ac_hi.txt", hi)
    assert benches.bandwidth(tmp_path)["bw_khz"] == pytest.approx(600, rel=0.01)


def test_demod_mean(tmp_path):
    time = np.linspace(0, 120e-6, 6001)
    out = 0.9 + 0.4 * np.sin(2 * np.pi * 50e3 * time) ** 2
    node_a = 0.9 - 0.2 * np.sin(2 * np.pi * 50e3 * time) - 0.05 * np.cos(2 * np.pi * 100e3 * time)
    # The node common mode falls to -60 mV before the window and spans -20 to +40 mV in it.
    node_b = 1.82 - node_a - 0.06 * np.sin(2 * np.pi * 100e3 * time) - 0.14 * (time < 30e-6)
    # CMG sits at 0.6 V and steps to 1.2 V before the window, so the clamp's
    # drive peaks where the common mode is lowest, at 0.6 - 0.88 V.
    cmg = 0.6 + 0.6 * (time < 30e-6)
    write(tmp_path / "demod.txt", {"time": time, "v(out)": out, "v(vcm)": 0.9 + 0 * time,
                                   "v(xdut.a)": node_a, "v(xdut.b)": node_b, "v(xdut.cmg)": cmg})
    found = benches.demod(tmp_path)
    assert found["dc_mv"] == pytest.approx(200, rel=1e-3)
    assert found["node_min_mv"] == pytest.approx(1e3 * np.min(np.minimum(node_a, node_b)[time >= 40e-6]), abs=1e-6)
    assert found["node_min_mv"] < 700
    assert found["node_cm_high_mv"] == pytest.approx(40, abs=0.01)
    assert found["node_cm_low_mv"] == pytest.approx(-20, abs=0.01)
    assert found["node_cm_excursion_mv"] == pytest.approx(40, abs=0.01)
    assert found["clamp_drive_mv"] == pytest.approx(-280, abs=0.01)


def test_demod_excursion_takes_the_larger_side(tmp_path):
    time = np.linspace(0, 120e-6, 6001)
    node_a = 0.9 - 0.2 * np.sin(2 * np.pi * 50e3 * time)
    node_b = 1.8 - node_a - 0.1 * np.cos(2 * np.pi * 100e3 * time) ** 2
    write(tmp_path / "demod.txt", {"time": time, "v(out)": 0.9 + 0 * time, "v(vcm)": 0.9 + 0 * time,
                                   "v(xdut.a)": node_a, "v(xdut.b)": node_b, "v(xdut.cmg)": 0.6 + 0 * time})
    found = benches.demod(tmp_path)
    assert found["node_cm_high_mv"] == pytest.approx(0, abs=0.01)
    assert found["node_cm_excursion_mv"] == pytest.approx(50, abs=0.01)
    assert found["clamp_drive_mv"] == pytest.approx(-250, abs=0.01)


def test_demod_fails_without_cmg(tmp_path):
    time = np.linspace(0, 120e-6, 601)
    write(tmp_path / "demod.txt", {"time": time, "v(out)": 0.9 + 0 * time, "v(vcm)": 0.9 + 0 * time,
                                   "v(xdut.a)": 0.9 + 0 * time, "v(xdut.b)": 0.9 + 0 * time})
    with pytest.raises(MeasureError):
        benches.demod(tmp_path)


def write_mismatch(folder, floor_a, floor_b):
    x = np.linspace(-0.02, 0.02, 9)
    write(folder / "offset.txt", {"v-sweep": x, "v(xd)": x, "v(out)": 0.9 + 4 * (x + 0.002), "v(vcm)": 0.9 + 0 * x,
                                  "trim_a": 0.8e-6 + 5e-6 * x, "trim_b": 0.9e-6 - 5e-6 * x})
    write(folder / "floor.txt", {"trim_a": [floor_a], "trim_b": [floor_b]})
    time = np.linspace(0, 60e-6, 3001)
    out = 0.9 + 0.02 * np.sin(2 * np.pi * 50e3 * time)
    write(folder / "feedthrough.txt", {"time": time, "v(out)": out, "v(vcm)": 0.9 + 0 * time})


@pytest.mark.parametrize("floor_a, floor_b", [(0.45e-6, 0.3e-6), (0.3e-6, 0.45e-6)])
def test_mismatch_offset_feedthrough_and_trim_floor(tmp_path, floor_a, floor_b):
    write_mismatch(tmp_path, floor_a, floor_b)
    found = benches.mismatch(tmp_path)
    assert found["offset_mv"] == pytest.approx(-2, rel=1e-6)
    assert found["feedthrough_pct"] == pytest.approx(5, rel=1e-3)
    assert found["trim_min_ua"] == pytest.approx(0.3)
    assert found["trim_sweep_min_ua"] == pytest.approx(0.7)


def test_mismatch_needs_the_trim_floor_point(tmp_path):
    write_mismatch(tmp_path, 0.45e-6, 0.3e-6)
    (tmp_path / "floor.txt").unlink()
    with pytest.raises(MeasureError, match="floor.txt"):
        benches.mismatch(tmp_path)


def write_offset(folder, gain, offset):
    x = np.linspace(-0.02, 0.02, 9)
    write(folder / "offset.txt", {"v-sweep": x, "v(xd)": x, "v(out)": 0.91 + gain * (x - offset), "v(vcm)": 0.91 + 0 * x})


@pytest.mark.parametrize("gain, offset", [(4, 3e-3), (4, -1.5e-3), (8, 3e-3), (-4, 3e-3)])
def test_offset_is_referred_to_x(tmp_path, gain, offset):
    write_offset(tmp_path, gain, offset)
    assert benches.offset(tmp_path)["offset_mv"] == pytest.approx(1e3 * offset, rel=1e-6)


def test_offset_matches_the_mismatch_reduction(tmp_path):
    write_mismatch(tmp_path, 0.45e-6, 0.3e-6)
    assert benches.offset(tmp_path)["offset_mv"] == pytest.approx(benches.mismatch(tmp_path)["offset_mv"])


def test_offset_fails_on_a_garbled_file(tmp_path):
    write_offset(tmp_path, 4, 3e-3)
    garble_line(tmp_path / "offset.txt", 3)
    with pytest.raises(MeasureError, match="not numeric"):
        benches.offset(tmp_path)


def test_offset_fails_without_the_sweep(tmp_path):
    with pytest.raises(MeasureError, match="offset.txt"):
        benches.offset(tmp_path)


def test_offset_fails_on_a_flat_transfer(tmp_path):
    write_offset(tmp_path, 0, 3e-3)
    with pytest.raises(MeasureError, match="slope"):
        benches.offset(tmp_path)


def test_startup_settling(tmp_path):
    time = np.linspace(0, 150e-6, 15001)
    out = 0.9 + 0.4 * (1 - np.exp(-time / 10e-6))
    write(tmp_path / "settled.txt", {"v(out)": [1.3], "v(vcm)": [0.9]})
    write(tmp_path / "startup.txt", {"time": time, "v(out)": out, "v(vcm)": 0.9 + 0 * time})
    assert benches.startup(tmp_path)["settle_us"] == pytest.approx(10 * np.log(100), rel=1e-3)


def test_startup_stuck_fails(tmp_path):
    time = np.linspace(0, 150e-6, 1501)
    write(tmp_path / "settled.txt", {"v(out)": [1.3], "v(vcm)": [0.9]})
    write(tmp_path / "startup.txt", {"time": time, "v(out)": 0.5 + 0 * time, "v(vcm)": 0.9 + 0 * time})
    with pytest.raises(MeasureError):
        benches.startup(tmp_path)


def write_loop(folder, loop, condition, second_pole):
    frequency = np.logspace(2, 9, 141)
    s = 2j * np.pi * frequency
    gain = 1e3 / (1 + s / (2 * np.pi * 2e3)) / (1 + s / (2 * np.pi * second_pole))
    driver_impedance, load_impedance = 1e3 + 0 * s, 1e6 + 0 * s
    ratio = driver_impedance / load_impedance
    load = -1 / (1 + gain + ratio)
    node = 1 / ((1 + gain) / driver_impedance + 1 / load_impedance)
    probe = node / load_impedance
    write(folder / f"{loop}_voltage_{condition}.txt",
          {"frequency": frequency, "real_driver": (load + 1).real, "imag_driver": (load + 1).imag,
           "real_load": load.real, "imag_load": load.imag})
    write(folder / f"{loop}_current_{condition}.txt", {"frequency": frequency, "real_probe": probe.real, "imag_probe": probe.imag})


@pytest.mark.parametrize("order", [("idle", "high", "low"), ("low", "idle", "high")])
def test_stability_takes_the_worst_condition(tmp_path, order):
    for loop in ("amp", "cmfb"):
        for condition, pole in zip(order, (20e6, 4e6, 40e6)):
            write_loop(tmp_path, loop, condition, pole)
    found = benches.stability(tmp_path)
    assert found["amp_pm_deg"] == pytest.approx(found[f"amp_pm_{order[1]}_deg"])
    assert found["amp_pm_deg"] < found[f"amp_pm_{order[0]}_deg"] < found[f"amp_pm_{order[2]}_deg"]
    frequency = np.logspace(5, 8, 300001)
    s = 2j * np.pi * frequency
    worst = 1e3 / 1.001 / (1 + s / (2 * np.pi * 2e3)) / (1 + s / (2 * np.pi * 4e6))
    crossing = np.argmin(np.abs(np.abs(worst) - 1))
    assert found["cmfb_pm_deg"] == pytest.approx(180 + np.degrees(np.angle(worst[crossing])), abs=0.2)


# ---- input common mode -------------------------------------------------------

def write_common_mode(folder, name, zero, full):
    for condition, levels in (("zero", zero), ("full", full)):
        offsets = [-0.05, 0.0, 0.05]
        write(folder / f"cm_{condition}_{name}.txt",
              {"v-sweep": offsets, "common_mode": offsets, "v(out)": [0.91 + level for level in levels],
               "v(vcm)": [0.91] * 3})


@pytest.mark.parametrize("zero, full, worst_zero, worst_shift", [
    ((0.025, 0.001, -0.003), (0.380, 0.393, 0.401), 25, 13),
    ((0.003, -0.001, -0.025), (0.399, 0.393, 0.373), 25, 20),
])
def test_cmoffset_takes_the_worst_offset(tmp_path, zero, full, worst_zero, worst_shift):
    write_common_mode(tmp_path, "lo", zero, full)
    write_common_mode(tmp_path, "hi", (0.002, 0.0005, 0.001), (0.392, 0.394, 0.390))
    found = benches.cmoffset(tmp_path)
    assert found["cm_zero_lo_mv"] == pytest.approx(worst_zero)
    assert found["cm_fs_shift_lo_mv"] == pytest.approx(worst_shift)
    assert found["cm_full_lo_nominal_mv"] == pytest.approx(393)
    assert found["cm_zero_lo_below_mv"] == pytest.approx(1e3 * zero[0])
    assert found["cm_zero_hi_mv"] == pytest.approx(2)
    assert found["cm_fs_shift_hi_mv"] == pytest.approx(4)


def test_cmoffset_needs_every_offset(tmp_path):
    write_common_mode(tmp_path, "lo", (0, 0, 0), (0.4, 0.4, 0.4))
    write_common_mode(tmp_path, "hi", (0, 0, 0), (0.4, 0.4, 0.4))
    offsets = [-0.05, 0.0, 0.04]
    write(tmp_path / "cm_full_hi.txt", {"v-sweep": offsets, "common_mode": offsets, "v(out)": [1.3] * 3, "v(vcm)": [0.9] * 3})
    with pytest.raises(MeasureError, match="cm_full_hi"):
        benches.cmoffset(tmp_path)


def test_cmoffset_fails_on_a_missing_file(tmp_path):
    write_common_mode(tmp_path, "lo", (0, 0, 0), (0.4, 0.4, 0.4))
    with pytest.raises(MeasureError, match="no such file"):
        benches.cmoffset(tmp_path)


# ---- range change ------------------------------------------------------------

UP, DOWN, STOP = 100e-6, 2.1e-3, 4.1e-3


def step_level(time, lag_up, lag_down, drift=0.0):
    """Output of the range changes: the ripple of each range, and a transient of 100 mV after each change.

    The ripple of 2*sin^2 steps with the range at once, so only the transient
    settles. drift adds a ramp in V/s after the change back to lo.
    """
    gain = np.where((time >= UP) & (time < DOWN), 0.1, 0.2)
    output = gain * 2 * np.sin(2 * np.pi * 50e3 * time) ** 2
    hi = (time >= UP) & (time < DOWN)
    output[hi] -= 0.1 * np.exp(-(time[hi] - UP) / lag_up)
    back = time >= DOWN
    output[back] += 0.1 * np.exp(-(time[back] - DOWN) / lag_down) + drift * (time[back] - DOWN)
    return output


def write_rangestep(folder, lag_up, lag_down, rng_edges=((UP, 1.8), (DOWN, 0)), sign=1, drift=0.0):
    moments = [edge for edge, _ in rng_edges]
    time = np.unique(np.concatenate([uneven_time(STOP, 60000), moments, np.add(moments, 1e-9)]))
    rng = np.zeros_like(time)
    for edge, after in rng_edges:
        rng[time > edge] = after
    vq = 0.88 + 0 * time
    write(folder / "rangestep.txt", {"time": time, "v(out)": 0.9 + sign * step_level(time, lag_up, lag_down, drift),
                                     "v(vcm)": 0.9 + 0 * time, "v(rng)": rng, "v(vq)": vq,
                                     "v(xp)": vq - 0.02 + 0.05 * np.sin(2 * np.pi * 50e3 * time),
                                     "v(xn)": vq - 0.02 - 0.05 * np.sin(2 * np.pi * 50e3 * time)})


def uneven_time(stop, count, seed=5):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0], np.cumsum(steps)]) * stop / np.sum(steps)


@pytest.mark.parametrize("lag_up, lag_down", [(10e-6, 5e-6), (5e-6, 10e-6)])
def test_rangestep_settling_in_both_orders(tmp_path, lag_up, lag_down):
    write_rangestep(tmp_path, lag_up, lag_down)
    found = benches.rangestep(tmp_path)
    # The mean over 10 us of a decay of time constant lag, placed at the window's
    # centre, is the decay itself times sinh(5 us / lag) / (5 us / lag).
    def expected(lag):
        ratio = 5e-6 / lag
        return 1e6 * lag * np.log(25 * np.sinh(ratio) / ratio)

    assert found["rng_settle_up_us"] == pytest.approx(expected(lag_up), abs=0.3)
    assert found["rng_settle_down_us"] == pytest.approx(expected(lag_down), abs=0.3)
    assert found["rng_settle_us"] == pytest.approx(expected(10e-6), abs=0.3)
    assert found["rng_raw_up_us"] == pytest.approx(1e6 * lag_up * np.log(25), abs=0.3)
    assert found["rng_tail_up_mv"] < 1
    assert found["rng_before_mv"] == pytest.approx(200, abs=0.5)
    assert found["rng_final_up_mv"] == pytest.approx(100, abs=0.5)
    assert found["rng_final_down_mv"] == pytest.approx(200, abs=0.5)
    # The trailing mean is taken every 1 us, first over 101 to 121 us.
    first = np.exp(-1e-6 / lag_up) - np.exp(-21e-6 / lag_up)
    assert found["rng_extreme_up_mv"] == pytest.approx(100 - 100 * (lag_up / 20e-6) * first, abs=0.5)
    assert found["rng_cm_up_mv"] == pytest.approx(-20, abs=1e-6)


def test_rangestep_reports_a_record_that_ends_drifting(tmp_path):
    write_rangestep(tmp_path, 10e-6, 5e-6, drift=100)
    found = benches.rangestep(tmp_path)
    assert found["rng_tail_down_mv"] == pytest.approx(4, rel=0.05)
    assert found["rng_settle_down_us"] > 1900
    assert found["rng_tail_up_mv"] < 1


def test_rangestep_keeps_the_sign(tmp_path):
    write_rangestep(tmp_path, 100e-6, 50e-6, sign=-1)
    found = benches.rangestep(tmp_path)
    assert found["rng_final_up_mv"] == pytest.approx(-100, abs=0.5)
    assert found["rng_before_mv"] == pytest.approx(-200, abs=0.5)


def test_rangestep_needs_both_range_changes(tmp_path):
    write_rangestep(tmp_path, 100e-6, 50e-6, rng_edges=((UP, 1.8),))
    with pytest.raises(MeasureError, match="RNG"):
        benches.rangestep(tmp_path)


def test_rangestep_fails_on_a_garbled_file(tmp_path):
    write_rangestep(tmp_path, 100e-6, 50e-6)
    garble_line(tmp_path / "rangestep.txt", 500)
    with pytest.raises(MeasureError, match="not numeric"):
        benches.rangestep(tmp_path)


def test_command_line_fails_on_a_missing_run(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure", "demod", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1
    assert "no such file" in done.stderr
    assert done.stdout == ""


def write_swing(folder, name, gain, top, bottom):
    sensed = np.linspace(-0.45, 0.45, 91) * 2
    output = np.clip(gain * sensed / 2, -bottom, top)
    write(folder / f"swing_{name}.txt", {"v-sweep": sensed, "v(out)": 0.9 + output, "v(vcm)": 0.9 + 0 * sensed,
                                         "sensed": sensed})


@pytest.mark.parametrize("lo_top, hi_top", [(0.66, 0.62), (0.62, 0.66)])
def test_swing_takes_the_smaller_excursion(tmp_path, lo_top, hi_top):
    write_swing(tmp_path, "lo", 2, lo_top, 0.8)
    write_swing(tmp_path, "hi", 2, hi_top, 0.8)
    found = benches.swing(tmp_path)
    assert found["swing_up_mv"] == pytest.approx(620)
    assert found["swing_down_mv"] == pytest.approx(800)
    assert found["swing_lo_gain"] == pytest.approx(1)
    assert found["swing_dev_mv"] == pytest.approx(0, abs=1e-9)


def test_swing_that_stops_short_of_the_window_fails(tmp_path):
    write_swing(tmp_path, "lo", 2, 0.66, 0.8)
    write(tmp_path / "swing_hi.txt", {"v-sweep": np.zeros(5), "v(out)": 1.5 + np.zeros(5),
                                      "v(vcm)": 0.9 + np.zeros(5), "sensed": np.linspace(0.6, 0.7, 5)})
    with pytest.raises(MeasureError):
        benches.swing(tmp_path)


def write_kickback(folder, case, amplitude, tau, early=None, drift=0.0):
    """Six acquisitions of 2 us every 20 us, each an exponential of OUT about its rest.

    early replaces the amplitude and tau of the first two acquisitions, and
    drift moves the rest by that much after the first one.
    """
    step = 5e-9
    time = np.arange(0, 121e-6 + step / 2, step)
    control = np.zeros_like(time)
    rest = 0.48 + drift * (time > 30e-6)
    out = rest.copy()
    for number in range(6):
        start, stop = 18e-6 + 20e-6 * number, 20e-6 + 20e-6 * number
        control = np.maximum(control, np.clip(np.minimum(time - start, stop - time) / step + 0.5, 0, 1))
        size, constant = early if early and number < 2 else (amplitude, tau)
        inside = (time >= start) & (time <= stop)
        out[inside] += size * np.exp(-(time[inside] - start) / constant)
    write(folder / f"kickback_{case}.txt", {"time": time, "v(out)": out, "v(acquire)": control})


def write_kickback_cases(folder, worst, tau=0.15e-6, **options):
    for case in benches.KICKBACK_CASES:
        amplitude, constant = worst if case == worst_case(worst) else (0.5, tau)
        write_kickback(folder, case, amplitude, constant, **options)


def worst_case(worst):
    return "low_vdd" if worst[0] > 0 else "high_vss"


@pytest.mark.parametrize("worst", [(0.9, 0.25e-6), (-0.9, 0.25e-6)])
def test_kickback_takes_the_worst_case(tmp_path, worst):
    write_kickback_cases(tmp_path, worst)
    found = benches.kickback(tmp_path)
    case = worst_case(worst)
    assert found["kickback_mv"] == pytest.approx(900 * np.exp(-8), rel=1e-3)
    assert found[f"kickback_{case}_mv"] == found["kickback_mv"]
    assert found["kickback_low_vss_mv"] == pytest.approx(500 * np.exp(-2 / 0.15), rel=1e-2)
    assert found["kickback_settle_us"] == pytest.approx(0.25 * np.log(0.9 / 0.4e-3), rel=1e-3)
    assert found["kickback_low_vss_settle_us"] == pytest.approx(0.15 * np.log(0.5 / 0.4e-3), rel=1e-3)


def test_kickback_leaves_out_the_first_acquisitions(tmp_path):
    write_kickback_cases(tmp_path, (0.9, 0.25e-6), early=(-0.9, 5e-6))
    found = benches.kickback(tmp_path)
    assert found["kickback_mv"] == pytest.approx(900 * np.exp(-8), rel=1e-3)
    assert found["kickback_settle_us"] < 2


def test_kickback_rest_is_taken_before_each_connection(tmp_path):
    write_kickback_cases(tmp_path, (0.9, 0.25e-6), drift=5e-3)
    found = benches.kickback(tmp_path)
    assert found["kickback_mv"] == pytest.approx(900 * np.exp(-8), rel=1e-3)
    assert found["kickback_high_vdd_rest_shift_mv"] == pytest.approx(5)


def test_kickback_that_never_settles_reports_beyond_the_acquisition(tmp_path):
    write_kickback_cases(tmp_path, (0.9, 1e-6))
    found = benches.kickback(tmp_path)
    assert found["kickback_mv"] == pytest.approx(900 * np.exp(-2), rel=1e-3)
    assert found["kickback_settle_us"] > 2
    assert found["kickback_low_vdd_settle_us"] > 2


def test_kickback_needs_every_case(tmp_path):
    write_kickback_cases(tmp_path, (0.9, 0.25e-6))
    (tmp_path / "kickback_high_vdd.txt").unlink()
    with pytest.raises(MeasureError, match="kickback_high_vdd.txt"):
        benches.kickback(tmp_path)


def test_kickback_needs_acquisitions_after_the_first(tmp_path):
    write_kickback_cases(tmp_path, (0.9, 0.25e-6))
    time = np.linspace(0, 121e-6, 1001)
    write(tmp_path / "kickback_low_vss.txt", {"time": time, "v(out)": 0.48 + 0 * time,
                                              "v(acquire)": ((time > 18e-6) & (time < 20e-6)).astype(float)})
    with pytest.raises(MeasureError, match="acquisitions"):
        benches.kickback(tmp_path)


def test_kickback_fails_on_a_garbled_file(tmp_path):
    write_kickback_cases(tmp_path, (0.9, 0.25e-6))
    garble_line(tmp_path / "kickback_low_vdd.txt", 3000)
    with pytest.raises(MeasureError, match="not numeric"):
        benches.kickback(tmp_path)


# ---- electrode common mode -------------------------------------------------------

PERIOD = 20e-6
STEP_AT = 100.3e-6


def carrier_output(time):
    """OUT with no common mode: a start-up transient and the ripple of a full-scale carrier."""
    return 0.9 + 0.2 + 0.05 * np.exp(-time / 5e-6) - 0.2 * np.cos(4 * np.pi * time / PERIOD)


def write_electrode(folder, sine_peaks=(0.010, -0.016), down=(-8e-3, 60e-6), up=(40e-3, 30e-6), quiet_drift=0.0):
    """A run folder of the electrode testbench.

    sine_peaks are the deviations of OUT at the positive and negative peaks of
    the 50 Hz common mode. down and up give each step's deviation of OUT and
    how long it lasts after the step.
    """
    quiet_time = uneven_time(200e-6, 2000, seed=11)
    write(folder / "quiet.txt", {"time": quiet_time, "v(out)": carrier_output(quiet_time) + quiet_drift * quiet_time,
                                 "v(vcm)": 0.9 + 0 * quiet_time})

    time = uneven_time(20e-3, 50000, seed=12)
    wave = np.sin(2 * np.pi * 50 * time)
    common_mode = 0.05 * wave
    swing = 0.05 * np.sin(2 * np.pi * 50e3 * time)
    nodes = 0.9 + 0.01 + 0.3 * wave + 0.02 * np.sin(4 * np.pi * time / PERIOD)
    write(folder / "sine.txt", {"time": time,
                                "v(out)": carrier_output(time) + sine_peaks[0] * np.maximum(wave, 0) - sine_peaks[1] * np.minimum(wave, 0),
                                "v(vcm)": 0.9 + 0 * time, "v(vq)": 0.88 + 0 * time,
                                "v(xp)": 0.88 + common_mode + swing, "v(xn)": 0.88 + common_mode - swing,
                                "v(xdut.a)": nodes + 0.1 * swing, "v(xdut.b)": nodes - 0.1 * swing})

    for name, sign, (deviation, length) in (("down", -1, down), ("up", 1, up)):
        time = np.unique(np.concatenate([uneven_time(3.1e-3, 16000, seed=13), [STEP_AT, STEP_AT + 1e-9]]))
        after = time > STEP_AT
        common_mode = np.where(after, sign * 0.043 * np.exp(-(time - STEP_AT) / 1e-3), 0)
        swing = 0.05 * np.sin(2 * np.pi * 50e3 * time)
        out = carrier_output(time) + np.where(after & (time < STEP_AT + length), deviation, 0)
        write(folder / f"step_{name}.txt", {"time": time, "v(out)": out, "v(vcm)": 0.9 + 0 * time, "v(vq)": 0.88 + 0 * time,
                                            "v(xp)": 0.88 + common_mode + swing, "v(xn)": 0.88 + common_mode - swing})


@pytest.mark.parametrize("peaks, worst, moment", [((0.010, -0.016), -16, 15), ((0.016, -0.010), 16, 5)])
def test_electrode_common_mode_takes_the_worse_half(tmp_path, peaks, worst, moment):
    write_electrode(tmp_path, sine_peaks=peaks)
    found = benches.electrode(tmp_path)
    assert found["cm_dev_pct"] == pytest.approx(4, abs=0.01)
    assert found["cm_worst_mv"] == pytest.approx(worst, abs=0.05)
    assert found["cm_worst_ms"] == pytest.approx(moment, abs=0.1)
    assert found["quiet_mv"] == pytest.approx(200, abs=0.01)
    assert found["pins_cm_high_mv"] == pytest.approx(50, abs=0.01)
    assert found["pins_cm_low_mv"] == pytest.approx(-50, abs=0.01)
    assert found["node_cm_high_mv"] == pytest.approx(330, abs=0.1)
    assert found["node_cm_low_mv"] == pytest.approx(-310, abs=0.1)


@pytest.mark.parametrize("down, up", [((-8e-3, 60e-6), (40e-3, 30e-6)), ((40e-3, 30e-6), (-8e-3, 60e-6))])
def test_electrode_step_settling_in_both_orders(tmp_path, down, up):
    # The last 10 us window outside the 4 mV band begins 10 us x 4 mV / D
    # before a deviation D ends, and its centre lies 5 us later: at the end
    # for 8 mV, and 4 us after it for 40 mV.
    write_electrode(tmp_path, down=down, up=up)
    found = benches.electrode(tmp_path)
    expected = {-8e-3: 60, 40e-3: 34}
    assert found["step_down_us"] == pytest.approx(expected[down[0]], abs=0.3)
    assert found["step_up_us"] == pytest.approx(expected[up[0]], abs=0.3)
    assert found["step_settle_us"] == pytest.approx(60, abs=0.3)
    assert found["step_down_bound"] == found["step_up_bound"] == 0
    assert found["step_down_peak_mv"] == pytest.approx(1e3 * down[0], abs=0.05)
    assert found["step_down_pins_mv"] == pytest.approx(-43, abs=0.01)
    assert found["step_up_pins_mv"] == pytest.approx(43, abs=0.01)
    assert found["step_up_shape_mv"] < 1


def test_electrode_step_that_never_returns_is_a_bound(tmp_path):
    write_electrode(tmp_path, down=(-8e-3, 1), up=(8e-3, 40e-6))
    found = benches.electrode(tmp_path)
    assert found["step_down_bound"] == 1
    assert found["step_down_us"] > 2950
    assert found["step_down_shape_mv"] == pytest.approx(8, abs=0.5)
    assert found["step_up_bound"] == 0


def test_electrode_needs_a_settled_reference(tmp_path):
    write_electrode(tmp_path, quiet_drift=100)
    with pytest.raises(MeasureError, match="quiet.txt"):
        benches.electrode(tmp_path)


def test_electrode_needs_the_step_at_the_pins(tmp_path):
    write_electrode(tmp_path)
    (tmp_path / "step_up.txt").replace(tmp_path / "step_down.txt")
    with pytest.raises(MeasureError, match="never move down"):
        benches.electrode(tmp_path)


def test_electrode_fails_on_a_missing_or_garbled_file(tmp_path):
    write_electrode(tmp_path)
    garble_line(tmp_path / "sine.txt", 700)
    with pytest.raises(MeasureError, match="not numeric"):
        benches.electrode(tmp_path)
    write_electrode(tmp_path)
    (tmp_path / "step_up.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        benches.electrode(tmp_path)


# ---- start-up through the input network ----------------------------------------

def write_startnet(folder, lag, step=0.1, ramp=10e-6, sign=1, pulses=((10e-6, 400e-6),)):
    time = np.arange(0, 2e-3 + 1e-9, 0.2e-6)
    enable = np.zeros(time.size)
    for start, stop in pulses:
        enable += 1.8 * ((time >= start) & (time < stop))
    supply = 1.8 * np.clip(time / ramp, 0, 1) if ramp else 1.8 + 0 * time
    carrier = 0.1 * np.sin(2 * np.pi * 100e3 * time)
    output = sign * (0.2 - step * np.exp(-np.clip(time - ramp, 0, None) / lag)) + carrier
    pins = 0.86 - 0.05 * np.exp(-time / 200e-6)
    write(folder / "startnet.txt", {"time": time, "v(out)": 0.9 + output, "v(vcm)": 0.9 + 0 * time,
                                    "v(vq)": 0.86 + 0 * time, "v(xp)": pins + 0.05, "v(xn)": pins - 0.05,
                                    "v(yp)": pins + 0.1, "v(yn)": pins - 0.1, "v(vdd)": supply,
                                    "v(xdut.xpre.en)": enable})


@pytest.mark.parametrize("lag", [100e-6, 50e-6])
def test_startnet_settling_from_the_ramp(tmp_path, lag):
    write_startnet(tmp_path, lag)
    found = benches.startnet(tmp_path)
    # The mean over 10 us of the decay, placed at the window's centre, is the
    # decay times sinh(5 us / lag) / (5 us / lag).
    ratio = 5e-6 / lag
    assert found["settle_us"] == pytest.approx(1e6 * lag * np.log(25 * np.sinh(ratio) / ratio), abs=0.3)
    assert found["settle_bound"] == 0
    assert found["final_mv"] == pytest.approx(200, abs=0.01)
    assert found["pins_cm_x_mv"] == pytest.approx(-50 * np.exp(-1010e-6 / 200e-6), abs=0.01)
    assert found["precharge_us"] == pytest.approx(390, abs=0.3)


def test_startnet_needs_one_end_of_the_precharge(tmp_path):
    write_startnet(tmp_path, 100e-6, pulses=((10e-6, 300e-6), (350e-6, 600e-6)))
    with pytest.raises(MeasureError, match="precharge"):
        benches.startnet(tmp_path)


def test_startnet_keeps_the_sign(tmp_path):
    write_startnet(tmp_path, 100e-6, sign=-1)
    assert benches.startnet(tmp_path)["final_mv"] == pytest.approx(-200, abs=0.01)


def test_startnet_needs_a_supply_ramp(tmp_path):
    write_startnet(tmp_path, 100e-6, ramp=0)
    with pytest.raises(MeasureError, match="ramp"):
        benches.startnet(tmp_path)


def test_startnet_fails_on_a_garbled_file(tmp_path):
    write_startnet(tmp_path, 100e-6)
    garble_line(tmp_path / "startnet.txt", 300)
    with pytest.raises(MeasureError, match="not numeric"):
        benches.startnet(tmp_path)


# ---- power-down -----------------------------------------------------------------

def write_powerdown(path, lag, pd_current, vq_shift, final_vq=0.86, pd_edges=((100e-6, 900e-6),)):
    time = np.arange(0, 1.4e-3 + 1e-9, 0.2e-6)
    powered_down = np.zeros(time.size, dtype=bool)
    for on, off in pd_edges:
        powered_down |= (time >= on) & (time < off)
    wake = pd_edges[-1][1]
    carrier = 0.1 * np.sin(2 * np.pi * 100e3 * time)
    after = np.clip(time - wake, 0, None)
    output = np.where(powered_down, 0.0, 0.2 + carrier - 0.2 * np.exp(-after / lag) * (time >= wake))
    vq = np.where(powered_down, final_vq + vq_shift, final_vq)
    write(path, {"time": time, "v(out)": 0.9 + output, "v(vcm)": 0.9 + 0 * time, "v(vq)": vq,
                 "v(xp)": vq + 0.05, "v(xn)": vq - 0.05, "v(iref)": np.where(powered_down, 0.66, 0.667),
                 "v(pd)": 1.8 * powered_down, "v(rng)": 0 * time,
                 "i(vdd)": -np.where(powered_down, pd_current, 47e-6)})


def write_powerdown_points(folder, running=0.862, down=0.871):
    write(folder / "op_running.txt", {"v(vq)": [running, running], "v(iref)": [0.667, 0.667]})
    write(folder / "op_down.txt", {"v(vq)": [down, down], "v(iref)": [0.665, 0.665]})


@pytest.mark.parametrize("same, changed", [((20e-6, 0.5e-6, 0.004), (10e-6, 0.2e-6, -0.012)),
                                           ((10e-6, 0.2e-6, -0.012), (20e-6, 0.5e-6, 0.004))])
def test_powerdown_takes_the_worse_run(tmp_path, same, changed):
    write_powerdown_points(tmp_path)
    write_powerdown(tmp_path / "same.txt", *same)
    write_powerdown(tmp_path / "changed.txt", *changed)
    found = benches.powerdown(tmp_path)
    assert found["pd_idd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["running_idd_ua"] == pytest.approx(47, rel=1e-3)
    assert found["pd_iref_rise_mv"] == pytest.approx(-7, abs=1e-3)
    assert found["pd_vq_same_mv"] == pytest.approx(1e3 * same[2], abs=1e-3)
    assert found["pd_vq_same_mv"] == pytest.approx(1e3 * same[2], abs=1e-3)
    assert found["pd_vq_changed_mv"] == pytest.approx(1e3 * changed[2], abs=1e-3)
    assert found["pd_vq_mv"] == pytest.approx(9, abs=1e-6)
    assert found["pd_iref_op_rise_mv"] == pytest.approx(-2, abs=1e-6)
    assert found["pd_out_mv"] == pytest.approx(0, abs=1e-6)
    # The 200 mV gap closes with the lag, read as the mean over 10 us at its centre.
    def expected(lag):
        ratio = 5e-6 / lag
        return 1e6 * lag * np.log(50 * np.sinh(ratio) / ratio)

    assert found["wake_us"] == pytest.approx(expected(same[0]), abs=0.3)
    assert found["wake_rng_us"] == pytest.approx(expected(changed[0]), abs=0.3)
    assert found["wake_return_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("running, down", [(0.862, 0.850), (0.850, 0.862)])
def test_powerdown_reads_the_kept_vq_in_both_directions(tmp_path, running, down):
    write_powerdown_points(tmp_path, running, down)
    write_powerdown(tmp_path / "same.txt", 10e-6, 0.2e-6, 0.0)
    write_powerdown(tmp_path / "changed.txt", 10e-6, 0.2e-6, 0.0)
    found = benches.powerdown(tmp_path)
    assert found["pd_vq_mv"] == pytest.approx(12, abs=1e-6)
    assert found["pd_vq_kept_mv"] == pytest.approx(1e3 * (down - running), abs=1e-6)


def test_powerdown_compares_vq_after_a_range_change_with_the_new_range(tmp_path):
    write_powerdown_points(tmp_path)
    write_powerdown(tmp_path / "same.txt", 10e-6, 0.2e-6, 0.0)
    write_powerdown(tmp_path / "changed.txt", 10e-6, 0.2e-6, 0.009, final_vq=0.895)
    assert benches.powerdown(tmp_path)["pd_vq_changed_mv"] == pytest.approx(9, abs=1e-3)


def test_powerdown_needs_one_power_down(tmp_path):
    write_powerdown_points(tmp_path)
    write_powerdown(tmp_path / "same.txt", 10e-6, 0.2e-6, 0.0, pd_edges=((100e-6, 300e-6), (500e-6, 900e-6)))
    write_powerdown(tmp_path / "changed.txt", 10e-6, 0.2e-6, 0.0)
    with pytest.raises(MeasureError, match="PD must rise once"):
        benches.powerdown(tmp_path)


def test_powerdown_needs_both_runs(tmp_path):
    write_powerdown_points(tmp_path)
    write_powerdown(tmp_path / "same.txt", 10e-6, 0.2e-6, 0.0)
    with pytest.raises(MeasureError, match="no such file"):
        benches.powerdown(tmp_path)


# ---- control pins ---------------------------------------------------------------

def write_pin_sweep(path, pin, switch_up, switch_down, low, high, bump=0.0, extra_switch=False):
    time = np.arange(0, 4e-3 + 1e-9, 0.5e-6)
    level = 1.8 * np.where(time < 2e-3, time / 2e-3, (4e-3 - time) / 2e-3)
    switched = (time >= switch_up) & (time < switch_down)
    if extra_switch:
        switched ^= (time >= 2.5e-3) & (time < 2.6e-3)
    # Each switching rings across the midpoint for 10 us.
    ringing = sum(0.3 * (high - low) * np.sin(2 * np.pi * (time - edge) / 4e-6) * ((time >= edge) & (time < edge + 10e-6))
                  for edge in (switch_up, switch_down))
    output = np.where(switched, high, low) + ringing
    current = 47e-6 + bump * ((time > 0.5e-3) & (time < 0.6e-3))
    other = "pd" if pin == "rng" else "rng"
    write(path, {"time": time, "v(out)": 0.9 + output, "v(vcm)": 0.9 + 0 * time, f"v({pin})": level,
                 f"v({other})": 0 * time, "i(vdd)": -current})


def test_ctlpins_reads_each_pin(tmp_path):
    write_pin_sweep(tmp_path / "rng_sweep.txt", "rng", 1.2e-3, 3.1e-3, 0.4, 0.2, bump=5e-6)
    write_pin_sweep(tmp_path / "pd_sweep.txt", "pd", 1.25e-3, 3.2e-3, 0.4, 0.0)
    found = benches.ctlpins(tmp_path)
    assert found["rng_idd_max_ua"] == pytest.approx(52, abs=0.01)
    assert found["pd_idd_max_ua"] == pytest.approx(47, abs=0.01)
    assert found["rng_out_err_pct"] == pytest.approx(0, abs=1e-6)
    assert found["rng_rise_v"] == pytest.approx(1.08, abs=1e-3)
    assert found["rng_fall_v"] == pytest.approx(0.81, abs=1e-3)
    assert found["pd_rise_v"] == pytest.approx(1.125, abs=1e-3)
    assert found["rng_low_mv"] == pytest.approx(400, abs=0.01)
    assert found["rng_high_mv"] == pytest.approx(200, abs=0.01)
    assert found["pd_high_mv"] == pytest.approx(0, abs=0.01)


def test_ctlpins_reads_an_output_between_the_levels(tmp_path):
    write_pin_sweep(tmp_path / "rng_sweep.txt", "rng", 1.2e-3, 3.1e-3, 0.4, 0.2)
    table = np.loadtxt(tmp_path / "rng_sweep.txt", skiprows=1)
    # 40 us at 300 mV, half-way, well past the switching's guard
    table[(table[:, 0] > 1.5e-3) & (table[:, 0] < 1.54e-3), 1] = 0.9 + 0.3
    write(tmp_path / "rng_sweep.txt", dict(zip(["time", "v(out)", "v(vcm)", "v(rng)", "v(pd)", "i(vdd)"], table.T)))
    write_pin_sweep(tmp_path / "pd_sweep.txt", "pd", 1.25e-3, 3.2e-3, 0.4, 0.0)
    assert benches.ctlpins(tmp_path)["rng_out_err_pct"] == pytest.approx(25, abs=0.01)


def test_ctlpins_fails_on_a_stage_that_switches_twice(tmp_path):
    write_pin_sweep(tmp_path / "rng_sweep.txt", "rng", 1.2e-3, 3.1e-3, 0.4, 0.2, extra_switch=True)
    write_pin_sweep(tmp_path / "pd_sweep.txt", "pd", 1.25e-3, 3.2e-3, 0.4, 0.0)
    with pytest.raises(MeasureError, match="switch once"):
        benches.ctlpins(tmp_path)


def test_ctlpins_fails_on_a_garbled_file(tmp_path):
    write_pin_sweep(tmp_path / "rng_sweep.txt", "rng", 1.2e-3, 3.1e-3, 0.4, 0.2)
    write_pin_sweep(tmp_path / "pd_sweep.txt", "pd", 1.25e-3, 3.2e-3, 0.4, 0.0)
    garble_line(tmp_path / "pd_sweep.txt", 100)
    with pytest.raises(MeasureError, match="not numeric"):
        benches.ctlpins(tmp_path)
