# ============================================================================
# plots.py   datasheet plots from simulation runs
# ============================================================================
"""python3 doc/plots.py PLOT [--source TEXT] [--corner NAME] [--sfdr DB] INPUT... OUTPUT.png"""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import figures
from measure.wrdata import MeasureError, read

# ---- limits and goals ------------------------------------------------------
LINEARITY_LIMIT_PCT   = 2.0
BANDWIDTH_LIMIT_HZ    = 400e3
OFFSET_LIMIT_MV       = 10.0
FEEDTHROUGH_LIMIT_PCT = 7.94
NOISE_GOAL_NV         = 150.0
RIPPLE_1M_LIMIT_DB    = 15.0
RIPPLE_LIMIT_DB       = 3.0

# ---- plot settings ---------------------------------------------------------
SIZE             = (5.0, 3.2)
DPI              = 110
RANGES           = ("lo", "hi")
CORNER_COLOURS   = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:orange"}
LIMIT_COLOUR     = "tab:red"
NOISE_BLOCKS     = ("core", "load", "amp", "replica", "bias", "source")
HARMONICS        = (1, 3, 5, 7)
FLOOR_DB         = -100.0
SPECTRUM_BAND_HZ = 30e3

plt.rcParams.update({"font.size": 7.5, "axes.titlesize": 8, "figure.titlesize": 8.5,
                     "axes.grid": True, "grid.linewidth": 0.4, "grid.alpha": 0.5,
                     "lines.linewidth": 1.0, "legend.fontsize": 6.5, "legend.framealpha": 0.9})


# ---- inputs -----------------------------------------------------------------

def read_log(path, names):
    """The values of 'name = number' lines in a run log, keyed by name.

    A missing file, a missing name, a value that is not a finite number, or a name
    given twice with other values raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the simulation run?")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match[1] not in names:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not a number: {line.strip()[:80]}") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}: line {number} is not finite: {line.strip()[:80]}")
        if found.get(match[1], value) != value:
            raise MeasureError(f"{path}: {match[1]} is given twice with other values")
        found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no line for {', '.join(missing)}")
    return found


class GridRow(NamedTuple):
    y: float
    x: np.ndarray
    output: np.ndarray
    error_pct: np.ndarray


def grid_rows(path):
    """One row a Y value of a DC grid: X, OUT - VCM, and the deviation from the best-fit product.

    The deviation is in percent of full-scale output, against the fit of
    figures.product_fit over the whole grid, so its largest magnitude is the
    linearity figure of the dcgrid bench.
    """
    table = read(path, ["v(xd)", "v(yd)", "v(out)", "v(vcm)"])
    x, y = table["v(xd)"], table["v(yd)"]
    output = table["v(out)"] - table["v(vcm)"]
    gain, offset, _ = figures.product_fit(x, y, output)
    error = 100 * (output - gain * x * y - offset) / figures.FULL_SCALE_OUT

    # Sweep values come back with float noise, so rows are grouped at 1 uV.
    levels = np.round(y, 6)
    rows = []
    for level in np.unique(levels):
        member = levels == level
        order = np.argsort(x[member])
        rows.append(GridRow(float(level), x[member][order], output[member][order], error[member][order]))
    if len(rows) < 2 or len({row.x.size for row in rows}) != 1 or rows[0].x.size < 2:
        raise MeasureError(f"{path}: not a full X-Y grid ({len(rows)} Y values, {sorted({row.x.size for row in rows})} X points)")
    return rows


def worst_row(rows):
    """The row with the largest deviation from the best-fit product."""
    return max(rows, key=lambda row: np.max(np.abs(row.error_pct)))


def ac_response(path):
    """Frequency, complex X-to-OUT response and its -3 dB frequency from an AC sweep."""
    table = read(path, ["frequency", "real_out", "imag_out"])
    response = table["real_out"] + 1j * table["imag_out"]
    if np.any(response == 0):
        raise MeasureError(f"{path}: the response is zero at some frequency")
    return table["frequency"], response, figures.bandwidth(table["frequency"], response)


def sample_logs(folder, corner):
    """The post.log of every mismatch sample folder, in sample order."""
    folder = Path(folder)
    numbered = {}
    for path in folder.glob(f"{corner}_sample_*"):
        match = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", path.name)
        if match and path.is_dir():
            numbered[int(match[1])] = path / "post.log"
    if not numbered:
        raise MeasureError(f"{folder}: holds no {corner}_sample_N folders")
    return [numbered[number] for number in sorted(numbered)]


def spread(values):
    """Mean and sample standard deviation; at least two values are needed."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a spread needs at least two samples")
    return np.mean(values), np.std(values, ddof=1)


def relative_db(values, reference, floor=FLOOR_DB):
    """20 log10 of |values| over |reference|, not below floor."""
    if reference == 0:
        raise MeasureError("the reference level is zero, so nothing can be given relative to it")
    ratio = np.abs(np.asarray(values, dtype=float)) / abs(reference)
    with np.errstate(divide="ignore"):
        return np.maximum(20 * np.log10(ratio), floor)


def harmonic_levels(path):
    """Response at n = 1, 3, 5, 7 in dB relative to n = 1."""
    found = read_log(path, [f"h{n}_mv" for n in HARMONICS])
    levels = [found[f"h{n}_mv"] for n in HARMONICS]
    if abs(levels[0]) < 1e-9:
        raise MeasureError(f"{path}: the response at the carrier is {levels[0]:g} mV, so nothing can be given relative to it")
    return relative_db(levels, levels[0])


def spectrum_lines(frequency, amplitude, band=SPECTRUM_BAND_HZ):
    """Indices of the tone and the largest other line, non-DC and within band.

    A line is a local maximum of the spectrum, so the skirts of the tone and of DC
    do not count as spurs.
    """
    frequency, amplitude = np.asarray(frequency, dtype=float), np.asarray(amplitude, dtype=float)
    if frequency.size < 3 or frequency.shape != amplitude.shape or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a spectrum needs at least three rising frequencies and one amplitude each")
    if frequency[0] < 0 or np.any(amplitude < 0):
        raise MeasureError("a spectrum has no negative frequencies or amplitudes")
    padded = np.concatenate([[-np.inf], amplitude, [-np.inf]])
    peak = (padded[1:-1] > padded[:-2]) & (padded[1:-1] >= padded[2:])
    lines = np.nonzero(peak & (frequency > 0) & (frequency <= band))[0]
    if lines.size < 2:
        raise MeasureError(f"the spectrum has {lines.size} non-DC line(s) up to {band:.3g} Hz, at least two needed")
    ranked = lines[np.argsort(amplitude[lines])[::-1]]
    if amplitude[ranked[0]] <= 0:
        raise MeasureError("the spectrum holds no tone")
    return ranked[0], ranked[1]


def read_spectrum(path):
    table = read(path, ["frequency_hz", "amplitude_v"])
    return table["frequency_hz"], table["amplitude_v"]


# ---- figure helpers ----------------------------------------------------------

def node_envelope(path, period=20e-6):
    """Moments, pins' common mode and the nodes' lowest and highest common mode in each carrier period.

    The nodes' common mode is (A + B)/2 - VCM, and the pins' is (XP + XN)/2 - VQ,
    averaged over the period. A record shorter than two periods raises.
    """
    table = read(Path(path), ["time", "v(vcm)", "v(vq)", "v(xp)", "v(xn)", "v(xdut.a)", "v(xdut.b)"])
    time = table["time"]
    nodes = 0.5 * (table["v(xdut.a)"] + table["v(xdut.b)"]) - table["v(vcm)"]
    pins = 0.5 * (table["v(xp)"] + table["v(xn)"]) - table["v(vq)"]
    count = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if count < 2:
        raise MeasureError(f"{path}: the record holds fewer than two carrier periods")
    starts = time[0] + period * np.arange(count)
    low, high, level = np.empty(count), np.empty(count), np.empty(count)
    for index, start in enumerate(starts):
        inside = (time >= start) & (time < start + period)
        low[index], high[index] = np.min(nodes[inside]), np.max(nodes[inside])
        level[index] = figures.mean(time, pins, start, start + period)
    return starts + period / 2, level, low, high


def _figure(columns=1, **options):
    return plt.subplots(1, columns, figsize=SIZE, dpi=DPI, layout="constrained", **options)


def _finish(figure, title, output):
    figure.suptitle(title)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return output


def _signed_mv(volts):
    return f"{1e3 * volts:+.0f} mV"


# ---- plots ---------------------------------------------------------------------

def transfer(folder, output, corner=None, source="extracted core"):
    """OUT - VCM against X for each Y, lo and hi range, from a dcgrid run folder."""
    grids = {name: grid_rows(Path(folder) / f"grid_{name}.txt") for name in RANGES}
    levels = np.array([1e3 * row.y for row in grids["lo"]])
    if any(len(rows) != levels.size or not np.allclose([1e3 * row.y for row in rows], levels, atol=1e-3)
           for rows in grids.values()):
        raise MeasureError(f"{folder}: the lo and hi grids have other Y values")

    colours = plt.get_cmap("viridis", levels.size)
    edges = np.concatenate([[1.5 * levels[0] - 0.5 * levels[1]], (levels[1:] + levels[:-1]) / 2,
                            [1.5 * levels[-1] - 0.5 * levels[-2]]])
    figure, axes = _figure(2, sharey=True)
    for axis, (name, rows) in zip(axes, grids.items()):
        for index, row in enumerate(rows):
            axis.plot(1e3 * row.x, 1e3 * row.output, color=colours(index), lw=0.9)
        axis.set_title(f"{name} range")
        axis.set_xlabel("X (mV)")
    axes[0].set_ylabel("OUT - VCM (mV)")
    scale = plt.cm.ScalarMappable(cmap=colours, norm=matplotlib.colors.BoundaryNorm(edges, levels.size))
    bar = figure.colorbar(scale, ax=axes, label="Y (mV)", shrink=0.9, pad=0.02)
    bar.set_ticks(levels[::2])
    return _finish(figure, f"DC transfer, {levels.size} Y values, {source}, {corner or Path(folder).name}", output)


def linearity(folders, output, source="extracted core"):
    """Deviation from the best-fit product against X, worst Y of each corner, lo and hi range.

    Each folder is a dcgrid run folder named after its corner. The first folder's
    rows are also drawn in grey for every Y.
    """
    if not folders:
        raise MeasureError("linearity needs at least one run folder")
    grids = {(name, Path(folder).name): grid_rows(Path(folder) / f"grid_{name}.txt") for name in RANGES for folder in folders}
    figure, axes = _figure(2, sharey=True)
    for axis, name in zip(axes, RANGES):
        for index, folder in enumerate(folders):
            corner = Path(folder).name
            rows = grids[name, corner]
            if index == 0:
                for number, row in enumerate(rows):
                    axis.plot(1e3 * row.x, row.error_pct, color="0.75", lw=0.6,
                              label=f"{corner}, every Y" if number == 0 else None)
            worst = worst_row(rows)
            axis.plot(1e3 * worst.x, worst.error_pct, color=CORNER_COLOURS.get(corner), lw=1.3,
                      label=f"{corner}, Y {_signed_mv(worst.y)}")
        for sign in (1, -1):
            axis.axhline(sign * LINEARITY_LIMIT_PCT, color=LIMIT_COLOUR, ls="--", lw=0.8,
                         label="limit" if sign == 1 else None)
        axis.set_title(f"{name} range")
        axis.set_xlabel("X (mV)")
        axis.legend(loc="lower right", fontsize=6)
    axes[0].set_ylabel("error (% of full-scale output)")
    axes[0].set_ylim(-1.25 * LINEARITY_LIMIT_PCT, 1.25 * LINEARITY_LIMIT_PCT)
    corners = ", ".join(Path(folder).name for folder in folders)
    return _finish(figure, f"Linearity error, worst Y per corner, {source}, {corners}", output)


def frequency(folders, output, source="extracted core"):
    """X-to-OUT magnitude normalised to its low-frequency value, lo and hi range, per corner folder."""
    if not folders:
        raise MeasureError("frequency needs at least one run folder")
    sweeps = {(Path(folder).name, name): ac_response(Path(folder) / f"ac_{name}.txt") for folder in folders for name in RANGES}
    figure, axis = _figure()
    lowest = 0.0
    for folder in folders:
        corner = Path(folder).name
        for name, style in zip(RANGES, ("-", "--")):
            sweep, response, corner_hz = sweeps[corner, name]
            magnitude = 20 * np.log10(np.abs(response) / np.abs(response[0]))
            lowest = min(lowest, np.min(magnitude))
            axis.semilogx(sweep, magnitude, ls=style, color=CORNER_COLOURS.get(corner),
                          label=f"{corner} {name}, {corner_hz / 1e3:.0f} kHz")
    axis.axhline(-3.0103, color="0.3", ls=":", lw=0.8, label="-3 dB")
    axis.axvline(BANDWIDTH_LIMIT_HZ, color=LIMIT_COLOUR, ls="--", lw=0.8, label="400 kHz minimum")
    axis.set_ylim(max(lowest, -30) - 1, 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT / X, normalised (dB)")
    axis.legend(loc="lower left", ncol=2)
    corners = ", ".join(Path(folder).name for folder in folders)
    return _finish(figure, f"X to OUT, Y at full scale, {source}, {corners}", output)


def supply_response(path):
    """Frequency and attenuation in dB from VDD to OUT - VCM of one range of the psrr testbench."""
    table = read(path, ["frequency", "real_x", "imag_x", "real_vdd", "imag_vdd"])
    return table["frequency"], figures.rejection(np.ones_like(table["frequency"]), table["real_vdd"] + 1j * table["imag_vdd"])


def rejection(folders, output, source="extracted core"):
    """Attenuation from VDD to OUT - VCM against frequency, lo and hi range, per corner folder."""
    if not folders:
        raise MeasureError("rejection needs at least one run folder")
    sweeps = {(Path(folder).name, name): supply_response(Path(folder) / f"psrr_{name}.txt") for folder in folders for name in RANGES}
    figure, axis = _figure()
    for folder in folders:
        corner = Path(folder).name
        for name, style in zip(RANGES, ("-", "--")):
            sweep, attenuation = sweeps[corner, name]
            axis.semilogx(sweep, attenuation, ls=style, color=CORNER_COLOURS.get(corner), label=f"{corner} {name}")
    axis.axhline(RIPPLE_LIMIT_DB, color=LIMIT_COLOUR, ls="--", lw=0.8, label="3 dB minimum to 10 MHz")
    axis.plot([1e6], [RIPPLE_1M_LIMIT_DB], marker="v", color=LIMIT_COLOUR, ls="none", label="15 dB at 1 MHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("VDD to OUT - VCM, attenuation (dB)")
    axis.legend(loc="lower left", ncol=2)
    corners = ", ".join(Path(folder).name for folder in folders)
    return _finish(figure, f"Supply attenuation at OUT, 2 pF, {source}, {corners}", output)


def histograms(folder, output, corner="tt", source="extracted core"):
    """Offset and feedthrough histograms of the mismatch samples in a mismatch run folder."""
    logs = sample_logs(folder, corner)
    values = [read_log(path, ["offset_mv", "feedthrough_pct"]) for path in logs]
    figure, axes = _figure(2)
    panels = (("offset_mv", "offset referred to X", "mV", (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV)),
              ("feedthrough_pct", "feedthrough of full scale", "%", (FEEDTHROUGH_LIMIT_PCT,)))
    for axis, (name, label, unit, limits) in zip(axes, panels):
        samples = np.array([found[name] for found in values])
        centre, sigma = spread(samples)
        axis.hist(samples, bins=10, color="0.6", edgecolor="0.3", lw=0.5)
        axis.axvline(centre, color="black", lw=1.0, label=f"mean {centre:.3g} {unit}")
        for sign in (1, -1):
            axis.axvline(centre + 3 * sign * sigma, color="black", ls="--", lw=0.8,
                         label=f"mean ± 3σ, σ = {sigma:.3g} {unit}" if sign == 1 else None)

        # A limit far beyond the spread would squeeze the histogram into a few
        # pixels, so it is written at the edge of the view instead.
        low, high = min(np.min(samples), centre - 3 * sigma), max(np.max(samples), centre + 3 * sigma)
        reach = 2 * (high - low)
        shown = [limit for limit in limits if low - reach <= limit <= high + reach]
        for number, limit in enumerate(shown):
            axis.axvline(limit, color=LIMIT_COLOUR, lw=1.0, label="limit" if number == 0 else None)
        low, high = min([low] + shown), max([high] + shown)
        axis.set_xlim(low - 0.1 * (high - low), high + 0.1 * (high - low))
        for limit in limits:
            if limit not in shown:
                above = limit > high
                axis.text(0.98 if above else 0.02, 0.72, f"limit {limit:g} {unit} {'→' if above else '←'}",
                          transform=axis.transAxes, ha="right" if above else "left", va="center", color=LIMIT_COLOUR, fontsize=7)
        axis.set_xlabel(f"{label} ({unit})")
        axis.legend(loc="upper left")
        axis.set_ylim(0, 1.6 * axis.get_ylim()[1])
    axes[0].set_ylabel("samples")
    return _finish(figure, f"Mismatch, {len(logs)} samples, {source}, {corner}", output)


def noise(log, output, corner="tt", source="extracted core"):
    """X-referred noise density of each block and in total, as horizontal bars."""
    names = [f"vn_{block}_nv" for block in NOISE_BLOCKS] + ["vn_total_nv"]
    found = read_log(log, names)
    if any(value < 0 for value in found.values()):
        raise MeasureError(f"{log}: a noise density is negative")
    labels = list(NOISE_BLOCKS) + ["total"]
    levels = [found[name] for name in names]
    figure, axis = _figure()
    positions = np.arange(len(labels))[::-1]
    bars = axis.barh(positions, levels, color=["0.6"] * len(NOISE_BLOCKS) + ["tab:blue"], height=0.6)
    axis.bar_label(bars, fmt="%.0f", padding=2, fontsize=6.5)
    axis.axvline(NOISE_GOAL_NV, color=LIMIT_COLOUR, ls="--", lw=0.8, label=f"{NOISE_GOAL_NV:.0f} nV/rtHz goal")
    axis.set_yticks(positions, labels)
    axis.set_xlim(0, 1.15 * max(max(levels), NOISE_GOAL_NV))
    axis.set_xlabel("X-referred noise density at 50 kHz (nV/rtHz)")
    axis.grid(axis="y", visible=False)
    root_sum = np.sqrt(np.sum(np.square(levels[:-1])))
    axis.legend(loc="center right", title=f"blocks in power sum: {root_sum:.0f} nV/rtHz", title_fontsize=6.5)
    return _finish(figure, f"X-referred noise by block, .noise estimate, {source}, {corner}", output)


def harmonics(log, output, model_log=None, corner="tt", source="extracted core"):
    """Response to X at the carrier's odd harmonics against an ideal switching mixer's 1/n."""
    series = [(f"channel ({source})", harmonic_levels(log), "tab:blue"),
              ("ideal switching mixer, 1/n", relative_db([1 / n for n in HARMONICS], 1.0), "0.6")]
    if model_log is not None:
        series.append(("model", harmonic_levels(model_log), "tab:orange"))
    figure, axis = _figure()
    positions = np.arange(len(HARMONICS))
    width = 0.8 / len(series)
    for index, (label, levels, colour) in enumerate(series):
        bars = axis.bar(positions + (index - (len(series) - 1) / 2) * width, levels, width, color=colour, label=label)
        axis.bar_label(bars, labels=[f"{level:.1f}" for level in levels], padding=1, fontsize=5.5)
    axis.axhline(0, color="black", lw=0.6)
    axis.set_xticks(positions, [f"n = {n}" for n in HARMONICS])
    axis.set_ylim(FLOOR_DB - 8, 8)
    axis.set_xlabel("X at n times the carrier frequency")
    axis.set_ylabel("response relative to n = 1 (dB)")
    axis.grid(axis="x", visible=False)
    axis.legend(loc="lower left")
    return _finish(figure, f"Response at carrier harmonics, floor {FLOOR_DB:.0f} dB, {source}, {corner}", output)


def spectrum(path, output, sfdr_db=None, corner="tt", source="model"):
    """Demodulated output spectrum relative to its largest non-DC line, 0 to 30 kHz, with the SFDR."""
    frequency_hz, amplitude = read_spectrum(path)
    tone, spur = spectrum_lines(frequency_hz, amplitude)
    if sfdr_db is None:
        sfdr_db = -float(relative_db(amplitude[spur], amplitude[tone], floor=-np.inf))
    band = frequency_hz <= SPECTRUM_BAND_HZ
    levels = relative_db(amplitude[band], amplitude[tone], floor=-160)
    figure, axis = _figure()
    axis.plot(frequency_hz[band] / 1e3, levels, color="tab:blue", lw=0.7)
    axis.plot(frequency_hz[tone] / 1e3, 0, "v", color="black", ms=4)
    axis.plot(frequency_hz[spur] / 1e3, relative_db(amplitude[spur], amplitude[tone], floor=-160), "v", color=LIMIT_COLOUR, ms=4)
    axis.axhline(-sfdr_db, color=LIMIT_COLOUR, ls="--", lw=0.8)
    axis.annotate("", xy=(frequency_hz[spur] / 1e3, -sfdr_db), xytext=(frequency_hz[spur] / 1e3, 0),
                  arrowprops={"arrowstyle": "<->", "lw": 0.8})
    axis.text(frequency_hz[spur] / 1e3, -sfdr_db / 2, f"  SFDR {sfdr_db:.1f} dB", va="center", fontsize=7)
    axis.set_xlim(0, SPECTRUM_BAND_HZ / 1e3)
    axis.set_ylim(max(np.min(levels), -sfdr_db - 60, -160) - 5, 8)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("amplitude relative to tone (dB)")
    return _finish(figure, f"Demodulated output spectrum, {source}, {corner}", output)


# ---- command line ---------------------------------------------------------------

def nodes(before, after, output, corner=None, source="extracted core"):
    """The nodes' common mode over a 50 Hz common mode of X, before and after a load change.

    before and after are electrode run folders. The left panel gives the range of
    the nodes' common mode in each carrier period over the 50 Hz period, with the
    pins' common mode, the right one two carrier periods at the instant of the
    largest excursion before the change.
    """
    runs = {"before": Path(before) / "sine.txt", "after": Path(after) / "sine.txt"}
    envelopes = {name: node_envelope(path) for name, path in runs.items()}
    moments, _, low, high = envelopes["before"]
    worst = moments[np.argmax(high - low)]
    figure, (left, right) = _figure(2)
    pins_axis = left.twinx()
    for (name, (moments, pins, low, high)), colour in zip(envelopes.items(), ("tab:red", "tab:blue")):
        left.fill_between(1e3 * moments, 1e3 * low, 1e3 * high, color=colour, alpha=0.45, lw=0, label=name)
        table = read(runs[name], ["time", "v(vcm)", "v(xdut.a)", "v(xdut.b)"])
        inside = (table["time"] >= worst - 20e-6) & (table["time"] <= worst + 20e-6)
        common = 0.5 * (table["v(xdut.a)"] + table["v(xdut.b)"]) - table["v(vcm)"]
        right.plot(1e6 * (table["time"][inside] - worst), 1e3 * common[inside], color=colour, label=name)
    pins_axis.plot(1e3 * moments, 1e3 * pins, color="black", ls="--", lw=0.8)
    pins_axis.set_ylabel("pins' common mode of X (mV), dashed")
    pins_axis.grid(False)
    left.set_xlabel("time (ms)")
    left.set_ylabel("(A + B)/2 - VCM (mV)")
    left.set_title("range in each carrier period")
    left.legend(loc="lower left")
    right.set_xlabel(f"time from {1e3 * worst:.2f} ms (us)")
    right.set_title("two carrier periods")
    return _finish(figure, f"Nodes' common mode, lo, {source}, {corner or Path(after).name}",
                   output)


def _run(plot, inputs, output, options):
    titles = {key: value for key, value in (("source", options.source), ("corner", options.corner)) if value}
    if plot == "transfer":
        return transfer(inputs[0], output, **titles)
    if plot == "linearity":
        return linearity(inputs, output, **titles)
    if plot == "frequency":
        return frequency(inputs, output, **titles)
    if plot == "rejection":
        return rejection(inputs, output, **titles)
    if plot == "histograms":
        return histograms(inputs[0], output, **titles)
    if plot == "noise":
        return noise(inputs[0], output, **titles)
    if plot == "harmonics":
        return harmonics(inputs[0], output, inputs[1] if len(inputs) == 2 else None, **titles)
    if plot == "nodes":
        return nodes(inputs[0], inputs[1], output, **titles)
    return spectrum(inputs[0], output, options.sfdr, **titles)


# fewest and most inputs of each plot, None for any number
INPUTS = {"transfer":   (1, 1),
          "linearity":  (1, None),
          "frequency":  (1, None),
          "rejection":  (1, None),
          "histograms": (1, 1),
          "noise":      (1, 1),
          "harmonics":  (1, 2),
          "spectrum":   (1, 1),
          "nodes":      (2, 2)}


def main(arguments):
    parser = argparse.ArgumentParser(prog="plots.py", description="Datasheet plots from simulation runs.",
                                     usage="plots.py PLOT [--source TEXT] [--corner NAME] [--sfdr DB] INPUT... OUTPUT.png")
    parser.add_argument("plot", choices=INPUTS, metavar="PLOT", help=", ".join(INPUTS))
    parser.add_argument("paths", nargs="+", metavar="PATH", help="run folders or files, then the PNG to write")
    parser.add_argument("--source", help="where the figures come from, for the title")
    parser.add_argument("--corner", help="corner for the title, where no folder name gives it")
    parser.add_argument("--sfdr", type=float, help="SFDR in dB to annotate (spectrum), instead of computing it")
    options = parser.parse_args(arguments)

    *inputs, output = options.paths
    fewest, most = INPUTS[options.plot]
    if not output.endswith(".png") or len(inputs) < fewest or (most and len(inputs) > most):
        parser.error(f"{options.plot} takes {fewest} to {most or 'any number of'} inputs and then OUTPUT.png")
    if options.corner and options.plot in ("linearity", "frequency", "rejection"):
        parser.error(f"{options.plot} takes its corners from the folder names, so --corner does not apply")
    if options.sfdr is not None and options.plot != "spectrum":
        parser.error("--sfdr applies to the spectrum plot only")

    try:
        written = _run(options.plot, inputs, output, options)
    except MeasureError as error:
        print(f"plots.py: {options.plot}: {error}", file=sys.stderr)
        return 1
    print(f"{written}: {written.stat().st_size // 1024 + 1} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
