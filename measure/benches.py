# ============================================================================
# measure/benches.py   figures of each Godquar testbench
# ============================================================================
"""Each function reads the files that one testbench writes into its run folder."""

from pathlib import Path

import numpy as np

from . import figures
from .rawfile import read_raw
from .wrdata import MeasureError, read

CARRIER = 50e3
FULL_SCALE_X = {"lo": 0.1, "hi": 0.2}
FULL_SCALE_Y = 0.2

# ---- settling windows, as written in the decks ------------------------------
DEMOD_START, DEMOD_PERIODS = 40e-6, 4
FEEDTHROUGH_START, FEEDTHROUGH_PERIODS = 20e-6, 2
STARTUP_TOLERANCE = 0.01 * figures.FULL_SCALE_OUT
RANGESTEP_TOLERANCE = 0.01 * figures.FULL_SCALE_OUT
RANGESTEP_GRID = 1e-6
RANGESTEP_HOLD = 200e-6
RANGESTEP_GUARD = 1e-6
RANGESTEP_STEP = 0.2e-6
CM_OFFSETS = {"below": -0.05, "nominal": 0.0, "above": 0.05}
SWING_WINDOW = 0.5
PSRR_FREQUENCIES = {"1k": 1e3, "50k": 50e3}
PSRR_SWEEP_TOP = 10e6
NOISE_FREQUENCY = 50e3
# The control pins' input stages and the precharge count with the bias: none
# of them carries signal.
NOISE_BLOCKS = {"xcore": "core", "xload": "load", "xamp": "amp", "xriso": "amp", "xrep": "replica", "xbias": "bias",
                "xrng": "bias", "xpd": "bias", "xpre": "bias"}
NOISE_SOURCES = ("rxp", "rxn", "ryp", "ryn", "rvcm", "rrng")
NOISE_AGREEMENT = 0.01
HARMONICS = (1, 3, 5, 7)
HARMONIC_START, HARMONIC_PERIODS = 40e-6, 4
# A mean below 1 uV is reported at 1 uV, so that no ratio is taken of numerical noise.
HARMONIC_FLOOR = 1e-6
KICKBACK_CASES = ("high_vss", "high_vdd", "low_vss", "low_vdd")
KICKBACK_TOLERANCE = 1e-3 * figures.FULL_SCALE_OUT
KICKBACK_FIRST = 2
KICKBACK_LEAD = 10e-9
ELECTRODE_TOLERANCE = 0.01 * figures.FULL_SCALE_OUT
ELECTRODE_GRID = 0.2e-6
ELECTRODE_STEP = 0.025
# A steady end of a record must repeat from one carrier period to the next
# within this.
ELECTRODE_REPEAT = 1e-3
STARTNET_TOLERANCE = 0.01 * figures.FULL_SCALE_OUT
STARTNET_GRID = 0.2e-6
STARTNET_PROBE = 1e-3
POWERDOWN_TOLERANCE = 0.01 * figures.FULL_SCALE_OUT
POWERDOWN_GRID = 0.2e-6
POWERDOWN_LEVEL = 2 / CARRIER
POWERDOWN_GUARD = 1e-6
# Time after each switching of the output that the pin sweeps leave to the
# range change and wake-up rows, and the supply current's averaging window.
# A switching begins where the output first leaves the tolerance of the level
# it leaves, at most CONTROL_LEAD before it crosses the midpoint: a wake-up
# holds OUT at its low rail for up to 17 us first.
CONTROL_GUARD = {"rng": 50e-6, "pd": 100e-6}
CONTROL_LEAD = 50e-6
# A tenth of the row's 1 %, so that the start of a switching reads as such.
CONTROL_TOLERANCE = 0.001 * figures.FULL_SCALE_OUT
CONTROL_WINDOW = 10e-6


def _output(table):
    return table["v(out)"] - table["v(vcm)"]


def _node_common_mode(table):
    return 0.5 * (table["v(xdut.a)"] + table["v(xdut.b)"]) - table["v(vcm)"]


def _pins_common_mode(table):
    return 0.5 * (table["v(xp)"] + table["v(xn)"]) - table["v(vq)"]


def grid(folder, name, extra=()):
    """The DC grid of one range: its table, X, Y and OUT − VCM. A grid short of full scale raises."""
    table = read(Path(folder) / f"grid_{name}.txt", ["v(xd)", "v(yd)", "v(out)", "v(vcm)", *extra])
    x, y = table["v(xd)"], table["v(yd)"]
    if np.max(np.abs(x)) < 0.99 * FULL_SCALE_X[name] or np.max(np.abs(y)) < 0.99 * FULL_SCALE_Y:
        raise MeasureError(f"grid_{name}.txt does not reach full scale in X and Y")
    return table, x, y, _output(table)


def response(folder, name):
    """Frequency and complex OUT − VCM of the AC sweep of one range."""
    table = read(Path(folder) / f"ac_{name}.txt", ["frequency", "real_out", "imag_out"])
    return table["frequency"], table["real_out"] + 1j * table["imag_out"]


def demodulated(path):
    """Mean of OUT − VCM over the demodulation window of a transient."""
    table = read(path, ["time", "v(out)", "v(vcm)"])
    return figures.mean(table["time"], _output(table), DEMOD_START, DEMOD_START + DEMOD_PERIODS / CARRIER)


def dcgrid(folder):
    found = {}
    for name in FULL_SCALE_X:
        table, x, y, out = grid(folder, name, ["trim_a", "trim_b"])
        gain, offset, linearity = figures.product_fit(x, y, out)
        corners = (np.abs(np.abs(x) - FULL_SCALE_X[name]) < 1e-6) & (np.abs(np.abs(y) - FULL_SCALE_Y) < 1e-6)
        found[f"gain_{name}"] = gain
        found[f"offset_{name}_mv"] = 1e3 * offset
        found[f"linearity_{name}_pct"] = linearity
        trims = np.concatenate([table["trim_a"][corners], table["trim_b"][corners]])
        found[f"trim_{name}_min_ua"] = 1e6 * np.min(trims)
        found[f"trim_{name}_max_ua"] = 1e6 * np.max(trims)
    found["range_ratio"] = found["gain_lo"] / found["gain_hi"]
    return found


def bandwidth(folder):
    found = {}
    for name in FULL_SCALE_X:
        frequency, swept = response(folder, name)
        found[f"bw_{name}_khz"] = figures.bandwidth(frequency, swept) / 1e3
        found[f"gain_{name}_ac"] = abs(swept[0]) / FULL_SCALE_Y
    found["bw_khz"] = min(found["bw_lo_khz"], found["bw_hi_khz"])
    return found


def demod(folder):
    """Demodulated mean, the nodes' lowest voltage and common mode, and the clamp's drive.

    The start-up clamp of the load is a pfet from CMG to VSS gated by the centre
    tap, so it stays off while CMG - (A + B)/2 is well under its threshold. The
    centre tap is filtered, so the nodes' own common mode is the harder case.
    """
    table = read(Path(folder) / "demod.txt", ["time", "v(out)", "v(vcm)", "v(xdut.a)", "v(xdut.b)", "v(xdut.cmg)"])
    stop = DEMOD_START + DEMOD_PERIODS / CARRIER
    level = figures.mean(table["time"], _output(table), DEMOD_START, stop)
    window = (table["time"] >= DEMOD_START) & (table["time"] <= stop)
    lowest = min(np.min(table["v(xdut.a)"][window]), np.min(table["v(xdut.b)"][window]))
    common_mode = _node_common_mode(table)[window]
    clamp = (table["v(xdut.cmg)"] - table["v(vcm)"])[window] - common_mode
    return {"dc_mv": 1e3 * level, "node_min_mv": 1e3 * lowest,
            "node_cm_high_mv": 1e3 * np.max(common_mode), "node_cm_low_mv": 1e3 * np.min(common_mode),
            "node_cm_excursion_mv": 1e3 * np.max(np.abs(common_mode)), "clamp_drive_mv": 1e3 * np.max(clamp)}


def _offset_mv(table):
    """X-referred offset of the lo-range sweep, Y at +full scale."""
    return 1e3 * figures.line_offset(table["v(xd)"], _output(table))


def offset(folder):
    return {"offset_mv": _offset_mv(read(Path(folder) / "offset.txt", ["v(xd)", "v(out)", "v(vcm)"]))}


def mismatch(folder):
    folder = Path(folder)
    offset = read(folder / "offset.txt", ["v(xd)", "v(out)", "v(vcm)", "trim_a", "trim_b"])
    floor = read(folder / "floor.txt", ["trim_a", "trim_b"])
    carrier = read(folder / "feedthrough.txt", ["time", "v(out)", "v(vcm)"])
    amplitude = figures.tone(carrier["time"], _output(carrier), CARRIER, FEEDTHROUGH_START, FEEDTHROUGH_PERIODS)
    return {"offset_mv": _offset_mv(offset),
            "feedthrough_pct": 100 * amplitude / figures.FULL_SCALE_OUT,
            "trim_min_ua": 1e6 * min(np.min(floor["trim_a"]), np.min(floor["trim_b"])),
            "trim_sweep_min_ua": 1e6 * min(np.min(offset["trim_a"]), np.min(offset["trim_b"]))}


def startup(folder):
    folder = Path(folder)
    settled = read(folder / "settled.txt", ["v(out)", "v(vcm)"])
    ramp = read(folder / "startup.txt", ["time", "v(out)", "v(vcm)"])
    target = _output(settled)[-1]
    moment = figures.settling(ramp["time"], _output(ramp), target, STARTUP_TOLERANCE)
    return {"settle_us": 1e6 * moment, "settled_mv": 1e3 * target}


def stability(folder):
    folder, found = Path(folder), {}
    for loop in ("amp", "cmfb"):
        margins = []
        for condition in ("idle", "high", "low"):
            voltage = read(folder / f"{loop}_voltage_{condition}.txt", ["frequency", "real_driver", "imag_driver", "real_load", "imag_load"])
            current = read(folder / f"{loop}_current_{condition}.txt", ["frequency", "real_probe", "imag_probe"])
            if not np.array_equal(voltage["frequency"], current["frequency"]):
                raise MeasureError(f"the two injection runs of the {loop} loop at {condition} have other frequencies")
            loop_gain = figures.double_injection(voltage["real_driver"] + 1j * voltage["imag_driver"],
                                                 voltage["real_load"] + 1j * voltage["imag_load"],
                                                 current["real_probe"] + 1j * current["imag_probe"])
            margin, crossing = figures.phase_margin(voltage["frequency"], loop_gain)
            found[f"{loop}_pm_{condition}_deg"] = margin
            found[f"{loop}_ugf_{condition}_khz"] = crossing / 1e3
            margins.append(margin)
            if loop == "amp":
                gain, _, reached = figures.gain_margin(voltage["frequency"], loop_gain)
                found[f"amp_gm_{condition}_db"] = gain
                found[f"amp_gm_{condition}_bound"] = 0 if reached else 1
        found[f"{loop}_pm_deg"] = min(margins)
    # A bound of 1 marks a phase that never reached -180 degrees within the sweep,
    # so that its gain margin is only |T| at the sweep's end.
    found["amp_gm_db"] = min(found[f"amp_gm_{condition}_db"] for condition in ("idle", "high", "low"))
    found["amp_gm_bound"] = max(found[f"amp_gm_{condition}_bound"] for condition in ("idle", "high", "low"))
    return found


def cmoffset(folder):
    folder, found = Path(folder), {}
    for name in FULL_SCALE_X:
        levels = {}
        for condition in ("zero", "full"):
            table = read(folder / f"cm_{condition}_{name}.txt", ["common_mode", "v(out)", "v(vcm)"])
            output = _output(table)
            for label, common_mode in CM_OFFSETS.items():
                match = np.nonzero(np.abs(table["common_mode"] - common_mode) < 1e-6)[0]
                if match.size != 1:
                    raise MeasureError(f"cm_{condition}_{name}.txt has {match.size} points at {1e3 * common_mode:+.0f} mV common mode, not one")
                levels[condition, label] = output[match[0]]
                found[f"cm_{condition}_{name}_{label}_mv"] = 1e3 * output[match[0]]
        found[f"cm_zero_{name}_mv"] = 1e3 * max(abs(levels["zero", label]) for label in CM_OFFSETS)
        found[f"cm_fs_shift_{name}_mv"] = 1e3 * max(abs(levels["full", label] - levels["full", "nominal"])
                                                    for label in CM_OFFSETS if label != "nominal")
    return found


def rangestep(folder):
    table = read(Path(folder) / "rangestep.txt", ["time", "v(out)", "v(vcm)", "v(rng)", "v(vq)", "v(xp)", "v(xn)"])
    time, output = table["time"], _output(table)
    rising, falling = figures.edges(time, table["v(rng)"], 0.5 * np.max(table["v(rng)"]))
    if rising.size != 1 or falling.size != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"RNG must rise once and then fall once; it rises {rising.size} and falls {falling.size} times")
    up, down = rising[0], falling[0]

    # The error is the raw output less the steady state of the new range, its
    # last carrier period ending 1 us before the next change, repeated. Its mean
    # over half a carrier period removes the second harmonic's shape, and only
    # windows that begin after the change count, so no filter floor enters. The
    # raw figure judges the same error sample by sample, ripple shape included.
    window = 1 / CARRIER
    moments, level = figures.sliding_mean(time, output, window, RANGESTEP_GRID)
    common_mode = _pins_common_mode(table)
    found = {}
    for name, start, stop in (("up", up, down), ("down", down, time[-1])):
        if stop - start < RANGESTEP_HOLD:
            raise MeasureError(f"the {name} step is held for {1e6 * (stop - start):.0f} us, less than {1e6 * RANGESTEP_HOLD:.0f} us")
        end = stop - RANGESTEP_GUARD
        raw, tail = figures.periodic_settling(time, output, window, start, end, RANGESTEP_TOLERANCE)
        error = output - figures.repeat_period(time, output, window, end, time)
        settle, _ = figures.demodulated_settling(time, error, start, end - window, window / 2,
                                                 RANGESTEP_STEP, RANGESTEP_TOLERANCE)
        final = figures.mean(time, output, stop - window, stop)
        found[f"rng_settle_{name}_us"] = 1e6 * settle
        found[f"rng_raw_{name}_us"] = 1e6 * raw
        found[f"rng_tail_{name}_mv"] = 1e3 * tail
        found[f"rng_final_{name}_mv"] = 1e3 * final
        after = (moments >= start + window) & (moments <= stop)
        found[f"rng_extreme_{name}_mv"] = 1e3 * level[after][np.argmax(np.abs(level[after] - final))]
        span = (time >= start) & (time <= stop)
        found[f"rng_cm_{name}_mv"] = 1e3 * common_mode[span][np.argmax(np.abs(common_mode[span]))]
    found["rng_before_mv"] = 1e3 * figures.mean(time, output, up - window, up)
    found["rng_settle_us"] = max(found["rng_settle_up_us"], found["rng_settle_down_us"])
    return found


def swing(folder):
    """The amplifier's own transfer: OUT - VCM against twice the tap difference it senses."""
    found = {}
    for name in FULL_SCALE_X:
        table = read(Path(folder) / f"swing_{name}.txt", ["v(out)", "v(vcm)", "sensed"])
        output = _output(table)
        deviation, gain = figures.straight_line_deviation(table["sensed"], output, SWING_WINDOW)
        found[f"swing_{name}_dev_mv"] = 1e3 * deviation
        found[f"swing_{name}_gain"] = gain
        found[f"swing_{name}_up_mv"] = 1e3 * np.max(output)
        found[f"swing_{name}_down_mv"] = -1e3 * np.min(output)
    for figure in ("dev", "up", "down"):
        pick = max if figure == "dev" else min
        found[f"swing_{figure}_mv"] = pick(found[f"swing_lo_{figure}_mv"], found[f"swing_hi_{figure}_mv"])
    return found


def psrr(folder):
    found = {}
    for name in FULL_SCALE_X:
        table = read(Path(folder) / f"psrr_{name}.txt", ["frequency", "real_x", "imag_x", "real_vdd", "imag_vdd"])
        from_vdd = table["real_vdd"] + 1j * table["imag_vdd"]
        rejection = figures.rejection(table["real_x"] + 1j * table["imag_x"], from_vdd)
        attenuation = figures.rejection(np.ones_like(table["frequency"]), from_vdd)
        prefix = "psrr" if name == "lo" else f"psrr_{name}"
        for label, frequency in PSRR_FREQUENCIES.items():
            found[f"{prefix}_{label}_db"] = figures.at_frequency(table["frequency"], rejection, frequency)
            found[f"{prefix}_out_{label}_db"] = figures.at_frequency(table["frequency"], attenuation, frequency)
        found[f"{prefix}_out_1m_db"] = figures.at_frequency(table["frequency"], attenuation, 1e6)
        if table["frequency"][-1] < 0.999 * PSRR_SWEEP_TOP:
            raise MeasureError(f"psrr_{name}.txt stops at {table['frequency'][-1]:.3g} Hz, short of {PSRR_SWEEP_TOP:.3g} Hz")
        worst = np.argmin(attenuation)
        found[f"{prefix}_out_min_db"] = attenuation[worst]
        found[f"{prefix}_out_min_khz"] = table["frequency"][worst] / 1e3
    return found


def _noise_devices(vectors):
    """The output noise vector of each device, keyed by the device's instance path.

    ngspice adds a vector for each noise generator inside a device, named after
    the device with a '.' or '_' and the generator. Those are left out, because
    the device's own vector already holds their sum.
    """
    paths = {name[len("onoise") + 1:]: name for name in vectors
             if name.startswith(("onoise.", "onoise_")) and name != "onoise_spectrum"}
    devices = {}
    for path, name in paths.items():
        parents = [path[:cut] for cut, letter in enumerate(path) if letter in "._" and path[:cut] in paths]
        if not parents:
            devices[path] = vectors[name]
    return devices


def _noise_group(path):
    words = path.split(".")
    if len(words) >= 3 and words[1] == "xdut":
        if words[2] not in NOISE_BLOCKS:
            raise MeasureError(f"noise of {path} comes from no known block of the channel")
        return NOISE_BLOCKS[words[2]]
    if path in NOISE_SOURCES:
        return "source"
    raise MeasureError(f"noise of {path} belongs neither to the channel nor to the testbench sources")


def noisebreak(folder):
    vectors = read_raw(Path(folder) / "noisebreak.raw")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in vectors:
            raise MeasureError(f"noisebreak.raw has no vector {name}")
    point = np.nonzero(np.abs(vectors["frequency"] - NOISE_FREQUENCY) < 1e-6 * NOISE_FREQUENCY)[0]
    if point.size != 1:
        raise MeasureError(f"noisebreak.raw has {point.size} points at {NOISE_FREQUENCY:.0f} Hz, not one")
    point = point[0]
    total, referred = vectors["onoise_spectrum"][point], vectors["inoise_spectrum"][point]
    if total <= 0 or referred <= 0:
        raise MeasureError("the total noise is not positive")
    gain = total / referred

    # ---- power of each group at the output
    power = {group: 0.0 for group in (*NOISE_BLOCKS.values(), "source")}
    counts = dict.fromkeys(power, 0)
    poly, resistors = 0.0, 0
    for path, density in _noise_devices(vectors).items():
        group = _noise_group(path)
        power[group] += density[point] ** 2
        counts[group] += 1
        if group != "source" and path.startswith("r."):
            poly += density[point] ** 2
            resistors += 1
    empty = [group for group, count in counts.items() if count == 0]
    if empty:
        raise MeasureError(f"no noise at all from {', '.join(empty)}")
    if resistors == 0 or poly == 0:
        raise MeasureError("the poly resistors of the channel make no noise")
    summed = np.sqrt(sum(power.values()))
    if abs(summed - total) > NOISE_AGREEMENT * total:
        raise MeasureError(f"the parts add up to {1e9 * summed:.4g} nV/rtHz at the output, the total is {1e9 * total:.4g}")

    found = {f"vn_{group}_nv": 1e9 * np.sqrt(value) / gain for group, value in power.items()}
    found["vn_total_nv"] = 1e9 * referred
    found["vn_poly_nv"] = 1e9 * np.sqrt(poly) / gain
    return found


def harmonics(folder):
    found, levels = {}, {}
    stop = HARMONIC_START + HARMONIC_PERIODS / CARRIER
    for multiple in HARMONICS:
        table = read(Path(folder) / f"harmonic_{multiple}.txt", ["time", "v(out)", "v(vcm)"])
        levels[multiple] = figures.mean(table["time"], _output(table), HARMONIC_START, stop)
        found[f"h{multiple}_mv"] = 1e3 * levels[multiple]
    fundamental = abs(levels[HARMONICS[0]])
    if fundamental < HARMONIC_FLOOR:
        raise MeasureError(f"the in-phase carrier demodulates to {1e6 * fundamental:.3g} uV, so no ratio can be taken")
    for multiple in HARMONICS[1:]:
        found[f"h{multiple}_db"] = 20 * np.log10(max(abs(levels[multiple]), HARMONIC_FLOOR) / fundamental)
    return found


def kickback(folder):
    """Error of OUT at the end of each acquisition, and its settling, against OUT at rest.

    The first two acquisitions, which follow the operating point, are left out.
    OUT rests at its value 10 ns before each connection.
    """
    found, errors, settles = {}, [], []
    for case in KICKBACK_CASES:
        table = read(Path(folder) / f"kickback_{case}.txt", ["time", "v(out)", "v(acquire)"])
        time, out = table["time"], table["v(out)"]
        starts, stops = figures.intervals(time, table["v(acquire)"], 0.5)
        if starts.size <= KICKBACK_FIRST:
            raise MeasureError(f"kickback_{case}.txt holds {starts.size} acquisitions, more than {KICKBACK_FIRST} needed")
        case_errors, case_settles, shifts = [], [], []
        for start, stop in zip(starts[KICKBACK_FIRST:], stops[KICKBACK_FIRST:]):
            error, settle = figures.acquisition(time, out, start, stop, start - KICKBACK_LEAD, KICKBACK_TOLERANCE)
            case_errors.append(abs(error))
            case_settles.append(settle)
            shifts.append(abs(np.interp(start - KICKBACK_LEAD, time, out) - out[0]))
        found[f"kickback_{case}_mv"] = 1e3 * max(case_errors)
        found[f"kickback_{case}_settle_us"] = 1e6 * max(case_settles)
        found[f"kickback_{case}_rest_shift_mv"] = 1e3 * max(shifts)
        errors += case_errors
        settles += case_settles
    found["kickback_mv"] = 1e3 * max(errors)
    found["kickback_settle_us"] = 1e6 * max(settles)
    return found


def _steady_end(time, output, name):
    """The output's last carrier period, repeated, and its mean. A record that ends still moving raises."""
    period = 1 / CARRIER
    end = time[-1]
    _, tail = figures.periodic_settling(time, output, period, end - 5 * period, end, ELECTRODE_TOLERANCE)
    if tail > ELECTRODE_REPEAT:
        raise MeasureError(f"{name} still changes by {1e3 * tail:.3g} mV from one carrier period to the next at its end")
    return figures.repeat_period(time, output, period, end, time), figures.mean(time, output, end - period, end)


def _quiet_reference(folder):
    """The run with no common mode as a function of time, its last period repeated past its end."""
    quiet = read(Path(folder) / "quiet.txt", ["time", "v(out)", "v(vcm)"])
    time, output = quiet["time"], _output(quiet)
    _, final = _steady_end(time, output, "quiet.txt")
    end = time[-1]

    def reference(moments):
        repeated = figures.repeat_period(time, output, 1 / CARRIER, end, moments)
        return np.where(moments <= end, np.interp(moments, time, output), repeated)

    return reference, final


def _deviation(table, reference):
    """Moments and the demodulated deviation of a run from the reference."""
    error = _output(table) - reference(table["time"])
    return figures.centred_mean(table["time"], error, 1 / CARRIER, ELECTRODE_GRID), error


def electrode(folder):
    folder = Path(folder)
    reference, quiet = _quiet_reference(folder)
    found = {"quiet_mv": 1e3 * quiet}

    # ---- 50 Hz common mode
    sine = read(folder / "sine.txt", ["time", "v(out)", "v(vcm)", "v(vq)", "v(xp)", "v(xn)", "v(xdut.a)", "v(xdut.b)"])
    if sine["time"][-1] - sine["time"][0] < 0.999 / 50:
        raise MeasureError(f"sine.txt holds {1e3 * (sine['time'][-1] - sine['time'][0]):.3g} ms, short of a 50 Hz period")
    (moments, level), _ = _deviation(sine, reference)
    worst = np.argmax(np.abs(level))
    found["cm_dev_pct"] = 100 * abs(level[worst]) / figures.FULL_SCALE_OUT
    found["cm_worst_mv"] = 1e3 * level[worst]
    found["cm_worst_ms"] = 1e3 * moments[worst]
    pins, nodes = _pins_common_mode(sine), _node_common_mode(sine)
    found["pins_cm_high_mv"] = 1e3 * np.max(pins)
    found["pins_cm_low_mv"] = 1e3 * np.min(pins)
    found["node_cm_high_mv"] = 1e3 * np.max(nodes)
    found["node_cm_low_mv"] = 1e3 * np.min(nodes)

    # ---- common-mode steps
    # The step is found where the pins first move by half of it. The error
    # against the run with no common mode is averaged over half a carrier
    # period, in windows that begin after the step, as for the range change.
    for name, sign in (("down", -1), ("up", 1)):
        step = read(folder / f"step_{name}.txt", ["time", "v(out)", "v(vcm)", "v(vq)", "v(xp)", "v(xn)"])
        time, pins = step["time"], _pins_common_mode(step)
        moved = np.nonzero(sign * pins > ELECTRODE_STEP)[0]
        if moved.size == 0 or moved[0] == 0:
            raise MeasureError(f"the pins of step_{name}.txt never move {name} by {1e3 * ELECTRODE_STEP:.0f} mV after the start")
        start = np.interp(ELECTRODE_STEP, sign * pins[moved[0] - 1:moved[0] + 1], time[moved[0] - 1:moved[0] + 1])
        (moments, level), error = _deviation(step, reference)
        settle, settled = figures.demodulated_settling(time, error, start, time[-1], 0.5 / CARRIER,
                                                       ELECTRODE_GRID, ELECTRODE_TOLERANCE)
        after = moments >= start
        found[f"step_{name}_us"] = 1e6 * settle
        found[f"step_{name}_bound"] = 0 if settled else 1
        found[f"step_{name}_peak_mv"] = 1e3 * level[after][np.argmax(np.abs(level[after]))]
        found[f"step_{name}_pins_mv"] = 1e3 * pins[np.argmax(np.abs(pins))]
        found[f"step_{name}_shape_mv"] = 1e3 * np.max(np.abs(error[time >= time[-1] - 1 / CARRIER]))
    found["step_settle_us"] = max(found["step_down_us"], found["step_up_us"])
    return found


def startnet(folder):
    """Settling of the demodulated output after the supply ramp, from empty coupling capacitors."""
    columns = ["time", "v(out)", "v(vcm)", "v(vq)", "v(xp)", "v(xn)", "v(yp)", "v(yn)", "v(vdd)", "v(xdut.xpre.en)"]
    table = read(Path(folder) / "startnet.txt", columns)
    time, output, supply = table["time"], _output(table), table["v(vdd)"]
    powered = np.nonzero(supply >= 0.999 * np.max(supply))[0]
    if np.max(supply) <= 0 or powered[0] == 0:
        raise MeasureError("startnet.txt holds no supply ramp from 0 V")
    ramp_end = time[powered[0]]
    enable = table["v(xdut.xpre.en)"]
    _, released = figures.edges(time, enable, 0.5 * np.max(enable))
    if released.size != 1 or released[0] < ramp_end:
        raise MeasureError(f"the precharge must end once after the supply ramp; its enable falls {released.size} times")
    steady, final = _steady_end(time, output, "startnet.txt")
    period = 1 / CARRIER
    settle, settled = figures.demodulated_settling(time, output - steady, ramp_end, time[-1] - period, period / 2,
                                                   STARTNET_GRID, STARTNET_TOLERANCE)
    probe = ramp_end + STARTNET_PROBE
    pins = {name: figures.mean(time, 0.5 * (table[f"v({name}p)"] + table[f"v({name}n)"]) - table["v(vq)"],
                               probe - period / 2, probe + period / 2) for name in ("x", "y")}
    return {"settle_us": 1e6 * settle, "settle_bound": 0 if settled else 1, "final_mv": 1e3 * final,
            "precharge_us": 1e6 * (released[0] - ramp_end),
            "pins_cm_x_mv": 1e3 * pins["x"], "pins_cm_y_mv": 1e3 * pins["y"]}


def _powerdown_run(path):
    columns = ["time", "v(out)", "v(vcm)", "v(vq)", "v(xp)", "v(xn)", "v(iref)", "v(pd)", "v(rng)", "i(vdd)"]
    table = read(path, columns)
    time, output = table["time"], _output(table)
    rising, falling = figures.edges(time, table["v(pd)"], 0.5 * np.max(table["v(pd)"]))
    if rising.size != 1 or falling.size != 1 or not rising[0] < falling[0]:
        raise MeasureError(f"PD must rise once and then fall once in {path.name}; it rises {rising.size} and falls {falling.size} times")
    down, wake = rising[0], falling[0]
    window = POWERDOWN_LEVEL
    if down - time[0] < window + POWERDOWN_GUARD or wake - down < window + POWERDOWN_GUARD:
        raise MeasureError(f"{path.name} leaves less than {1e6 * window:.0f} us before or during the power-down")

    def level(values, stop):
        return figures.mean(time, values, stop - POWERDOWN_GUARD - window, stop - POWERDOWN_GUARD)

    steady, final = _steady_end(time, output, path.name)
    period = 1 / CARRIER
    settle, settled = figures.demodulated_settling(time, output - steady, wake, time[-1] - period, period / 2,
                                                   POWERDOWN_GRID, POWERDOWN_TOLERANCE)
    return {"running_idd": -level(table["i(vdd)"], down), "idd": -level(table["i(vdd)"], wake),
            "running_iref": level(table["v(iref)"], down), "iref": level(table["v(iref)"], wake),
            "running_vq": level(table["v(vq)"], down), "vq": level(table["v(vq)"], wake),
            "final_vq": level(table["v(vq)"], time[-1]), "out": level(output, wake),
            "before": level(output, down), "final": final, "settle": settle, "settled": settled}


def powerdown(folder):
    """Supply, IREF and VQ in power-down, and the wake-up, in the same range and after a range change.

    VQ in power-down is taken from operating points, because the input
    network's 1 nF capacitors hold VQ for milliseconds in a transient: the
    keeper drives them through about 1 MOhm of its own. The transients' own VQ
    shifts are printed too: before and during the power-down in the same range,
    and, after a range change, against the new range's running VQ at the
    record's end.
    """
    folder = Path(folder)
    running = read(folder / "op_running.txt", ["v(vq)", "v(iref)"])
    down = read(folder / "op_down.txt", ["v(vq)", "v(iref)"])
    same = _powerdown_run(folder / "same.txt")
    changed = _powerdown_run(folder / "changed.txt")
    vq_same = same["vq"] - same["running_vq"]
    vq_changed = changed["vq"] - changed["final_vq"]
    vq_kept = down["v(vq)"][0] - running["v(vq)"][0]
    return {"pd_idd_ua": 1e6 * max(same["idd"], changed["idd"]),
            "running_idd_ua": 1e6 * same["running_idd"],
            "pd_iref_rise_mv": 1e3 * max(same["iref"] - same["running_iref"], changed["iref"] - changed["running_iref"]),
            "running_iref_mv": 1e3 * same["running_iref"],
            "pd_vq_same_mv": 1e3 * vq_same, "pd_vq_changed_mv": 1e3 * vq_changed,
            "pd_vq_kept_mv": 1e3 * vq_kept, "pd_vq_mv": 1e3 * abs(vq_kept),
            "pd_iref_op_rise_mv": 1e3 * (down["v(iref)"][0] - running["v(iref)"][0]),
            "pd_out_mv": 1e3 * max(same["out"], changed["out"], key=abs),
            "wake_us": 1e6 * same["settle"], "wake_bound": 0 if same["settled"] else 1,
            "wake_rng_us": 1e6 * changed["settle"], "wake_rng_bound": 0 if changed["settled"] else 1,
            "wake_return_mv": 1e3 * (same["final"] - same["before"]), "final_mv": 1e3 * same["final"]}


def _pin_sweep(path, pin):
    """Worst supply current and output error of one pin's sweep, and its switching levels."""
    table = read(path, ["time", "v(out)", "v(vcm)", "v(rng)", "v(pd)", "i(vdd)"])
    time, output, level = table["time"], _output(table), table[f"v({pin})"]
    top = int(np.argmax(level))
    if top == 0 or top == time.size - 1 or level[0] > 0.01 * level[top] or level[-1] > 0.01 * level[top]:
        raise MeasureError(f"{path.name} must sweep {pin.upper()} from 0 V up and back to 0 V")
    held = CONTROL_WINDOW
    low = figures.mean(time, output, time[0], time[0] + held)
    high = figures.mean(time, output, time[top] - held / 2, time[top] + held / 2)
    guard = CONTROL_GUARD[pin]
    # A switching rings across the midpoint, so crossings within the guard of
    # the first one belong to it.
    crossings = []
    for moment in np.sort(np.concatenate(figures.edges(time, output, 0.5 * (low + high)))):
        if not crossings or moment > crossings[-1] + guard:
            crossings.append(moment)
    if len(crossings) != 2 or not crossings[0] < time[top] < crossings[1]:
        raise MeasureError(f"the output of {path.name} must switch once on the way up and once on the way down; it switches {len(crossings)} times")
    moments, current = figures.sliding_mean(time, -table["i(vdd)"], held, held / 4)
    kept = np.ones(moments.size, dtype=bool)
    free = np.ones(time.size, dtype=bool)
    for moment, left in zip(crossings, (low, high)):
        lead = (time >= moment - CONTROL_LEAD) & (time <= moment)
        departed = np.nonzero(lead & (np.abs(output - left) > CONTROL_TOLERANCE))[0]
        begin = time[departed[0]] if departed.size else moment
        kept &= (moments < begin) | (moments - held > moment + guard)
        free &= (time < begin) | (time > moment + guard)
    error = np.minimum(np.abs(output - low), np.abs(output - high))[free]
    return {f"{pin}_idd_max_ua": 1e6 * np.max(current[kept]),
            f"{pin}_out_err_pct": 100 * np.max(error) / figures.FULL_SCALE_OUT,
            f"{pin}_rise_v": np.interp(crossings[0], time, level),
            f"{pin}_fall_v": np.interp(crossings[1], time, level),
            f"{pin}_low_mv": 1e3 * low, f"{pin}_high_mv": 1e3 * high}


def ctlpins(folder):
    """Slow sweeps of RNG and PD: supply and output at every level away from the switching."""
    folder = Path(folder)
    return {**_pin_sweep(folder / "rng_sweep.txt", "rng"), **_pin_sweep(folder / "pd_sweep.txt", "pd")}


BENCHES = {"dcgrid": dcgrid, "bandwidth": bandwidth, "demod": demod, "mismatch": mismatch, "offset": offset,
           "startup": startup, "stability": stability, "cmoffset": cmoffset, "rangestep": rangestep,
           "swing": swing, "psrr": psrr, "noisebreak": noisebreak, "harmonics": harmonics, "kickback": kickback,
           "electrode": electrode, "startnet": startnet, "powerdown": powerdown, "ctlpins": ctlpins}
