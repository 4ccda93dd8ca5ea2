# ============================================================================
# datasheet.py   Godquar datasheet from the runs of make datasheet
# ============================================================================
"""python3 doc/datasheet.py: writes doc/datasheet.rst and its plots.

Reads the sign-off runs under build/signoff and the datasheet testbenches under
build/datasheet, as make datasheet leaves them, and fails on any missing figure.
"""

import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from measure.wrdata import MeasureError  # noqa: E402

LOCKED = ("tt", "slow_cold", "fast_hot")
RANGES = ("lo", "hi")

# ---- runs -------------------------------------------------------------------
RUNS = {
    "S1": ("signoff run signoff/godquar.toml", ROOT / "build/signoff/godquar"),
    "S2": ("signoff run signoff/godquar_crossings.toml", ROOT / "build/signoff/godquar_crossings"),
    "S3": ("signoff run signoff/godquar_core.toml", ROOT / "build/signoff/godquar_core"),
    "D1": ("signoff sim sim/godquar_sim.toml noisebreak harmonics --corner tt,slow_cold,fast_hot",
           ROOT / "build/datasheet/benches"),
    "D2": ("signoff sim sim/godquar_sim.toml offset --corner slow_cold,fast_hot --samples 30",
           ROOT / "build/datasheet/offset_corners"),
}


# ---- reading ----------------------------------------------------------------

def folder(run, bench, corner):
    path = RUNS[run][1] / "spec" / bench / corner
    if not path.is_dir():
        raise MeasureError(f"{path}: no such run folder; did make datasheet run {RUNS[run][0]}?")
    return path


def log(run, bench, corner, names, file="post.log"):
    """The named figures of one run log; a missing or garbled one raises."""
    return plots.read_log(folder(run, bench, corner) / file, names)


def figure(run, bench, corner, name, file="post.log"):
    return log(run, bench, corner, [name], file)[name]


def rows(run):
    """Values of each row of a sign-off run, keyed by row and corner."""
    path = RUNS[run][1] / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did make datasheet run {RUNS[run][0]}?")
    found = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {record.get('row')} has no number") from None
            corner = record["where"].split()[0].rstrip(",")
            found.setdefault(record["row"], {}).setdefault(corner, []).append(value)
    return found


def row(values, name, corners=None):
    if name not in values:
        raise MeasureError(f"no figure of row {name}")
    found = {corner: value for corner, value in values[name].items() if corners is None or corner in corners}
    if not found:
        raise MeasureError(f"row {name} has no figure at {', '.join(corners)}")
    return found


def extremes_of(tables, names):
    """The least and greatest figure of the named rows over every corner of every run."""
    values = [value for table in tables for name in names for values in row(table, name).values() for value in values]
    return min(values), max(values)


def least_of(tables, names):
    return extremes_of(tables, names)[0]


def fitted_card(corner):
    """The fitted parameters of the model at a corner."""
    path = folder("S1", "model", corner) / "model" / "godquar_fit.spice"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\+\s*(\w+)\s*=\s*(\S+)", line.strip())
        if match:
            found[match[1]] = float(match[2])
    if "rl" not in found:
        raise MeasureError(f"{path}: holds no fitted card")
    return found


def samples(name, run="S1", bench="mismatch", corner="tt"):
    logs = plots.sample_logs(RUNS[run][1] / "spec" / bench, corner)
    values = np.array([plots.read_log(path, [name])[name] for path in logs])
    return values


def channel_figure(bench, name, crossings):
    """A bench figure of both channel runs, keyed by corner."""
    found = {corner: figure("S1", bench, corner, name) for corner in LOCKED}
    found.update({corner: figure("S2", bench, corner, name) for corner in crossings})
    return found


def spread_line(parameter, conditions, values, limit, runs, corner="tt"):
    """A mismatch line: mean as Typ and mean ± 3σ as Min and Max."""
    mean, sigma = plots.spread(values)
    return characteristic(parameter, f"{conditions}, mean ± 3σ of {values.size}", "mV", {corner: values}, limit,
                          "extracted core", runs, typ=mean, low=mean - 3 * sigma, high=mean + 3 * sigma)


def verdict_of(run):
    """SIGNOFF verdict of a sign-off run; the testbench run of signoff sim has none."""
    path = RUNS[run][1] / "report.json"
    if run.startswith("D"):
        return "figures only"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    return f"SIGNOFF {json.loads(path.read_text())['verdict']}"


def faults():
    body = []
    for run in ("S1", "S3"):
        path = RUNS[run][1] / "report.json"
        if not path.is_file():
            raise MeasureError(f"{path}: no such file")
        for item in json.loads(path.read_text())["checks"]["faults"]["items"]:
            body.append([f"``{item['name']}``", run, item["status"], item["text"]])
    if not body:
        raise MeasureError("the sign-off runs hold no planted fault")
    return list_table(["Fault", "Run", "Status", "Result"], body, widths=[22, 6, 8, 64])


def core_report():
    path = RUNS["S3"][1] / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    report = json.loads(path.read_text())
    checks = report["checks"]
    text = {}
    for check in ("drc", "lvs", "pex"):
        if checks[check]["status"] != "pass":
            raise MeasureError(f"the core's {check} did not pass: {checks[check]['status']}")
        text[check] = checks[check]["items"][0]["text"]
    return report["verdict"], report["figures"]["godquar_core.area_um2"], text


# ---- formatting ---------------------------------------------------------------

def number(value, digits=3):
    return f"{value:.{digits}g}".replace("-", "−")


def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def characteristic(parameter, conditions, unit, by_corner, limit, source, runs, typ=None, low=None, high=None):
    """One line of the electrical characteristics: typ at tt, min and max over every corner given."""
    values = [value for found in by_corner.values() for value in np.atleast_1d(found)]
    if not values or (typ is None and "tt" not in by_corner):
        raise MeasureError(f"{parameter}: no figure, or none at tt")
    return [parameter, conditions,
            number(min(values) if low is None else low),
            number(np.atleast_1d(by_corner["tt"])[0] if typ is None else typ),
            number(max(values) if high is None else high),
            unit, limit, source, runs]


# ---- content ------------------------------------------------------------------

def characteristics(s1, s2):
    def over(name):
        found = {}
        for table in (s1, s2):
            if name in table:
                found.update(table[name])
        if not found:
            raise MeasureError(f"no figure of row {name}")
        return found

    def bench(run, bench_name, name, corners, file="post.log"):
        return {corner: figure(run, bench_name, corner, name, file) for corner in corners}

    crossings = sorted({corner for found in s2.values() for corner in found})

    def both_runs(bench_name, name):
        return channel_figure(bench_name, name, crossings)

    def psrr(name):
        return both_runs("psrr", name)

    def least_at_tt(name):
        return min(over(name)["tt"])

    def joined(first, second, label):
        """Two sets of figures as one, the second's corners marked with label."""
        return {**first, **{f"{corner} {label}": value for corner, value in second.items()}}

    def ranges(name):
        return joined(over(f"{name}_lo"), over(f"{name}_hi"), "hi")

    def pins(name):
        return joined(over(f"rng_{name}"), over(f"pd_{name}"), "PD")

    offset, feedthrough = samples("offset_mv"), samples("feedthrough_pct")
    feed_mean, feed_sigma = plots.spread(feedthrough)

    x = "extracted core"
    lines = [
        characteristic("Conversion gain, lo", "X-Y grid, best-fit product", "/V",
                       both_runs("dcgrid", "gain_lo"), "", x, "S1, S2"),
        characteristic("Conversion gain, hi", "X-Y grid, best-fit product", "/V",
                       both_runs("dcgrid", "gain_hi"), "", x, "S1, S2"),
        characteristic("Range ratio", "gain lo / gain hi", "", over("range_ratio"), "1.90 to 2.10", x, "S1, S2"),
        characteristic("Linearity error, lo", "full-scale grid, of 400 mV", "%", over("linearity_lo"), "≤ 2", x, "S1, S2"),
        characteristic("Linearity error, hi", "full-scale grid, of 400 mV", "%", over("linearity_hi"), "≤ 2", x, "S1, S2"),
        characteristic("Demodulated output, lo", "X 100 mV, Y 200 mV, 50 kHz, in phase", "mV", over("function"),
                       "130 to 270 (180 to 220 at tt)", x, "S1, S2"),
        characteristic("Demodulated output, hi", "X 200 mV, Y 200 mV, 50 kHz, in phase", "mV", over("function_hi"),
                       "130 to 270", x, "S1, S2"),
        characteristic("−3 dB bandwidth, lo", "X to OUT, Y 200 mV DC", "kHz", both_runs("bandwidth", "bw_lo_khz"),
                       "≥ 400", x, "S1, S2"),
        characteristic("−3 dB bandwidth, hi", "X to OUT, Y 200 mV DC", "kHz", both_runs("bandwidth", "bw_hi_khz"),
                       "≥ 400", x, "S1, S2"),
        spread_line("Offset referred to X, lo", "Y 200 mV DC, untrimmed, tt", offset, "±10", "S1"),
        spread_line("Offset referred to X, lo", "Y 200 mV DC, untrimmed, tt", samples("offset_mv", bench="offset"),
                    "±7 (own)", "S1"),
        spread_line("Offset referred to X, lo", "Y 200 mV DC, untrimmed, slow_cold",
                    samples("offset_mv", "D2", "offset", "slow_cold"), "", "D2", "slow_cold"),
        spread_line("Offset referred to X, lo", "Y 200 mV DC, untrimmed, fast_hot",
                    samples("offset_mv", "D2", "offset", "fast_hot"), "", "D2", "fast_hot"),
        characteristic("Carrier feedthrough, hi", "X = 0, Y 200 mV at 50 kHz, of 400 mV, least sample, mean and "
                       "mean + 3σ of 30", "%", {"tt": feedthrough}, "≤ 7.94", x, "S1", typ=feed_mean,
                       low=np.min(feedthrough), high=feed_mean + 3 * feed_sigma),
        characteristic("X-referred noise, lo", "50 kHz, Y 200 mV DC, from .noise", "nV/√Hz",
                       bench("D1", "noisebreak", "vn_total_nv", LOCKED), "≤ 150 (stretch, out of reach)", x, "D1"),
        characteristic("Supply to output, lo", "VDD to OUT − VCM, 1 kHz", "dB",
                       psrr("psrr_out_1k_db"), "", x, "S1, S2"),
        characteristic("Supply to output, lo", "VDD to OUT − VCM, 50 kHz", "dB",
                       psrr("psrr_out_50k_db"), "", x, "S1, S2"),
        *[characteristic(f"Supply to output, {name}", f"VDD to OUT − VCM, {where}", "dB", over(f"ripple_{key}_{name}"),
                         limit, x, "S1, S2")
          for key, where, limit in (("1m", "1 MHz", "≥ 15 (own, out of reach)"), ("min", "least from 1 Hz to 10 MHz", "≥ 3 (own)"))
          for name in RANGES],
        characteristic("PSRR referred to X, lo", "against X to OUT at Y 200 mV, 1 kHz", "dB",
                       psrr("psrr_1k_db"), "", x, "S1, S2"),
        characteristic("PSRR referred to X, lo", "against X to OUT at Y 200 mV, 50 kHz", "dB",
                       psrr("psrr_50k_db"), "", x, "S1, S2"),
        characteristic("Odd-harmonic response", "X at 3, 5 or 7 × 50 kHz, Y at 50 kHz, largest", "dB",
                       {corner: max(figure("D1", "harmonics", corner, f"h{n}_db") for n in (3, 5, 7)) for corner in LOCKED},
                       "", x, "D1"),
        characteristic("SFDR, demodulated tone", "1 kHz AM on 50 kHz, both ranges, to 25 kHz", "dB",
                       bench("S1", "model", "sfdr_db", LOCKED, "command.log"), "≥ 50 (stretch)", "model", "S1"),
        characteristic("Model gain error", "demodulated output, model against transistors", "%",
                       bench("S1", "model", "gain_err_pct", LOCKED, "command.log"), "±3", "model, extracted core", "S1"),
        characteristic("Supply current", "idle, IREF not included", "µA", over("supply_current"), "≤ 50", x, "S1, S2"),
        characteristic("Amplifier phase margin", "2 pF load", "°", over("amp_phase_margin"), "≥ 55", x, "S1, S2"),
        characteristic("Amplifier phase margin", "0.3, 2 and 5 pF on OUT", "°", over("amp_pm_load"), "≥ 55 (own)",
                       x, "S1, S2", typ=least_at_tt("amp_pm_load")),
        characteristic("Amplifier gain margin", "0.3, 2 and 5 pF on OUT", "dB", over("amp_gm_load"), "≥ 10 (own)",
                       x, "S1, S2", typ=least_at_tt("amp_gm_load")),
        characteristic("Sample error", "2 pF reset to VSS or VDD, 2 µs acquisition, OUT ± full scale", "mV",
                       over("kickback"), "≤ 0.4 (own)", x, "S1, S2"),
        characteristic("Sample error", "as above, 2.5 pF", "mV", over("kickback_load"), "≤ 0.4 (own)", x, "S1, S2"),
        characteristic("−3 dB bandwidth", "worse range, 2.5 pF on OUT", "kHz", over("bandwidth_load"), "≥ 400 (own)",
                       x, "S1, S2"),
        characteristic("Acquisition time", "2 pF reset to VSS or VDD, to 0.4 mV, OUT ± full scale", "µs",
                       both_runs("kickback", "kickback_settle_us"), "", x, "S1, S2"),
        characteristic("CMFB phase margin", "", "°", over("cmfb_phase_margin"), "≥ 45", x, "S1, S2"),
        characteristic("Start-up", "10 µs supply ramp, to 4 mV of full-scale output", "µs", over("startup"), "≤ 100", x, "S1, S2"),
        characteristic("Range-change settling", "1 nF / 1 MΩ inputs, X 100 mV, to 4 mV", "µs", over("rng_settle"),
                       "≤ 50 (own)", x, "S1, S2"),
        characteristic("Range-change settling", "1 nF / 1 MΩ inputs, X 200 mV, to 4 mV", "µs",
                       over("rng_settle_overload"), "≤ 50 (own)", x, "S1, S2"),
        characteristic("Electrode common mode, lo", "X common mode ±50 mV at 50 Hz, of 400 mV", "%",
                       over("electrode_cm_lo"), "≤ 1 (own)", x, "S1, S2"),
        characteristic("Electrode common mode, hi", "X common mode ±50 mV at 50 Hz, of 400 mV", "%",
                       over("electrode_cm_hi"), "≤ 1 (own)", x, "S1, S2"),
        characteristic("Electrode common-mode step", "50 mV on X, both ranges, to 4 mV", "µs",
                       ranges("electrode_step"),
                       "≤ 100 (own)", x, "S1, S2"),
        characteristic("Node common mode", "largest excursion from VCM, full-scale carrier, both ranges", "mV",
                       ranges("node_cm"),
                       "≤ 75 (own)", x, "S1, S2"),
        characteristic("Start-up clamp drive", "CMG − (A + B)/2, full-scale carrier, both ranges", "mV",
                       ranges("clamp_off"),
                       "≤ 250 (own)", x, "S1, S2"),
        characteristic("Start-up through the input network", "1 nF / 1 MΩ inputs from 0 V, 10 µs ramp, to 4 mV, "
                       "both ranges", "µs",
                       ranges("startnet"),
                       "≤ 1000 (own)", x, "S1, S2"),
        characteristic("Supply current, power-down", "PD high, 750 to 800 µs after it rises", "µA", over("pd_supply"),
                       "≤ 1 at tt, ≤ 3 (own)", x, "S1, S2"),
        characteristic("IREF pin in power-down", "less its running voltage", "mV", over("pd_iref"), "≤ 0 (own)",
                       x, "S1, S2"),
        characteristic("VQ in power-down", "against running VQ, same range, both ranges", "mV",
                       ranges("pd_vq"),
                       "≤ 15 (own)", x, "S1, S2"),
        characteristic("Wake-up", "PD falls, 1 nF / 1 MΩ inputs, full-scale carrier, to 4 mV, both ranges", "µs",
                       ranges("wake"),
                       "≤ 100 (own)", x, "S1, S2"),
        characteristic("Wake-up after a range change", "as above, RNG changed in power-down", "µs",
                       ranges("wake_rng"),
                       "≤ 100 (own)", x, "S1, S2"),
        characteristic("RNG and PD rising threshold", "slow sweep, 10 kΩ source", "V",
                       joined(both_runs("ctlpins", "rng_rise_v"), both_runs("ctlpins", "pd_rise_v"), "PD"), "", x, "S1, S2"),
        characteristic("RNG and PD falling threshold", "slow sweep, 10 kΩ source", "V",
                       joined(both_runs("ctlpins", "rng_fall_v"), both_runs("ctlpins", "pd_fall_v"), "PD"), "", x, "S1, S2"),
        characteristic("Supply current over pin levels", "RNG or PD swept 0 to VDD and back", "µA",
                       pins("pin_supply"),
                       "≤ 55 (own)", x, "S1, S2"),
        characteristic("Output over pin levels", "RNG or PD swept, distance from either level, of 400 mV", "%",
                       pins("pin_output"),
                       "≤ 1 (own)", x, "S1, S2"),
        characteristic("Output swing above VCM", "1.62 V", "mV", over("swing_up"), "≥ 500 (own)", x, "S1, S2"),
        characteristic("Output swing below VCM", "1.62 V", "mV", over("swing_down"), "≥ 500 (own)", x, "S1, S2"),
        characteristic("Zero-input output", "input common mode VQ ± 50 mV, both ranges", "mV",
                       ranges("cm_zero"),
                       "≤ 4 (own)", x, "S1, S2"),
    ]
    header = ["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"]
    return list_table(header, lines, widths=[18, 26, 7, 7, 7, 7, 12, 10, 6])


def operating_conditions():
    cards = {corner: fitted_card(corner) for corner in LOCKED}

    def spread_of(name, scale=1.0):
        values = [scale * cards[corner][name] for corner in LOCKED]
        return number(min(values)), number(cards["tt"][name] * scale), number(max(values))

    body = [
        ["Supply voltage, VDD", "", "1.62", "1.8", "1.98", "V"],
        ["Temperature", "", "0", "27", "70", "°C"],
        ["Input common mode of X and Y", "about VQ", "−50", "0", "+50", "mV"],
        ["VQ, lo", "output, locked corners (S1)", *spread_of("vq_lo"), "V"],
        ["VQ, hi", "output, locked corners (S1)", *spread_of("vq_hi"), "V"],
        ["VCM", "from the ADC", "0.85", "0.9", "0.925", "V"],
        ["IREF", "sunk by the channel", "", "1", "", "µA"],
        ["IREF pin voltage", "at 1 µA, locked corners (S1)", *spread_of("viref"), "V"],
        ["Load on OUT", "ADC sampling capacitor", "", "2", "", "pF"],
        ["Source resistance of each input", "as characterised", "", "10", "", "kΩ"],
    ]
    return list_table(["Quantity", "Conditions", "Min", "Typ", "Max", "Unit"], body, widths=[28, 30, 8, 8, 8, 8])


MODEL_PARAMETERS = [
    ("kp", "K of a squaring device", "µA/V²", 1e6),
    ("kt", "K_T of a triode device", "µA/V²", 1e6),
    ("vt", "threshold V_T", "V", 1),
    ("vq_lo", "V_Q, lo", "V", 1),
    ("vq_hi", "V_Q, hi", "V", 1),
    ("vgg_lo", "V_GG, lo", "V", 1),
    ("vgg_hi", "V_GG, hi", "V", 1),
    ("rl", "load R_L", "kΩ", 1e-3),
    ("tap_lo", "tap ratio, lo", "", 1),
    ("tap_hi", "tap ratio, hi", "", 1),
    ("c3_lo", "cubic term, lo", "1/V²", 1),
    ("c3_hi", "cubic term, hi", "1/V²", 1),
    ("voff_lo", "output offset, lo", "mV", 1e3),
    ("voff_hi", "output offset, hi", "mV", 1e3),
    ("fy_lo", "carrier feedthrough, lo", "µV/V", 1e6),
    ("fy_hi", "carrier feedthrough, hi", "µV/V", 1e6),
    ("fp_lo", "output pole, lo", "kHz", 1e-3),
    ("fp_hi", "output pole, hi", "kHz", 1e-3),
    ("idd_lo", "supply current, lo", "µA", 1e6),
    ("idd_hi", "supply current, hi", "µA", 1e6),
    ("viref", "IREF pin voltage", "V", 1),
]


def model_parameters():
    cards = {corner: fitted_card(corner) for corner in LOCKED}
    body = []
    for name, meaning, unit, scale in MODEL_PARAMETERS:
        body.append([f"``{name}``", meaning, unit] + [number(scale * cards[corner][name], 4) for corner in LOCKED])
    return list_table(["Parameter", "Meaning", "Unit", *LOCKED], body, widths=[12, 30, 10, 12, 12, 12])


def model_accuracy():
    body = []
    for corner in LOCKED:
        names = ["gain_lo", "gain_hi", "a_lo", "a_hi", "fit_worst_lo_mv", "fit_worst_hi_mv",
                 "gain_err_lo_pct", "gain_err_hi_pct", "sfdr_lo_db", "sfdr_hi_db"]
        found = log("S1", "model", corner, names, "command.log")
        body.append([corner, number(found["gain_lo"], 4), number(found["gain_hi"], 4),
                     f"{number(found['a_lo'])}, {number(found['a_hi'])}",
                     f"{number(found['fit_worst_lo_mv'], 2)}, {number(found['fit_worst_hi_mv'], 2)}",
                     f"{number(found['gain_err_lo_pct'], 2)}, {number(found['gain_err_hi_pct'], 2)}",
                     f"{number(found['sfdr_lo_db'])}, {number(found['sfdr_hi_db'])}"])
    header = ["Corner", "G lo (/V)", "G hi (/V)", "A lo, hi", "Fit residual lo, hi (mV)",
              "Gain error lo, hi (%)", "SFDR lo, hi (dB)"]
    return list_table(header, body)


def noise_table():
    body = []
    names = ["core", "load", "amp", "replica", "bias", "source", "total"]
    for corner in LOCKED:
        found = log("D1", "noisebreak", corner, [f"vn_{name}_nv" for name in names])
        body.append([corner] + [number(found[f"vn_{name}_nv"]) for name in names])
    return list_table(["Corner", "Core", "Load", "Amplifier", "Replica", "Bias", "10 kΩ sources", "Total"], body)


# ---- plots --------------------------------------------------------------------

def draw_plots():
    spec = RUNS["S1"][1] / "spec"
    doc = ROOT / "doc"
    worst = min(((corner, name) for corner in LOCKED for name in RANGES),
                key=lambda item: figure("S1", "model", item[0], f"sfdr_{item[1]}_db", "command.log"))
    plots.transfer(spec / "dcgrid" / "tt", doc / "transfer.png")
    plots.linearity([spec / "dcgrid" / corner for corner in LOCKED], doc / "linearity.png")
    plots.frequency([spec / "bandwidth" / corner for corner in LOCKED], doc / "frequency.png")
    plots.rejection([spec / "psrr" / corner for corner in LOCKED], doc / "rejection.png")
    plots.histograms(spec / "mismatch", doc / "mismatch_histograms.png")
    plots.noise(folder("D1", "noisebreak", "tt") / "post.log", doc / "noise.png")
    plots.harmonics(folder("D1", "harmonics", "tt") / "post.log", doc / "harmonics.png")
    plots.spectrum(folder("S1", "model", worst[0]) / "model" / f"spectrum_{worst[1]}.txt", doc / "spectrum.png",
                   figure("S1", "model", worst[0], f"sfdr_{worst[1]}_db", "command.log"), corner=f"{worst[0]}, {worst[1]}")
    return worst


# ---- document -----------------------------------------------------------------



def fields():
    s1, s2 = rows("S1"), rows("S2")
    verdict, area, core_text = core_report()
    worst = draw_plots()
    tt = log("S1", "model", "tt", ["a_lo", "a_hi", "rl_kohm", "tap_hi", "kp_ua"], "command.log")
    crossings = sorted({corner for found in s2.values() for corner in found})
    found = {
        "runs": list_table(["Run", "Command", "Folder", "Verdict"],
                           [[key, f"``{command}``", f"``{path.relative_to(ROOT)}``", verdict_of(key)]
                            for key, (command, path) in RUNS.items()], widths=[6, 54, 28, 12]),
        "crossings": ", ".join(crossings),
        "faults": faults(),
        "operating": operating_conditions(),
        "characteristics": characteristics(s1, s2),
        "model_parameters": model_parameters(),
        "model_accuracy": model_accuracy(),
        "noise_table": noise_table(),
        "core_verdict": verdict,
        "core_area": f"{area:,.0f}",
        "core_drc": core_text["drc"],
        "core_lvs": core_text["lvs"],
        "core_pex": core_text["pex"],
        "spectrum_corner": f"{worst[0]}, {worst[1]} range",
        "a_lo": number(tt["a_lo"]),
        "a_hi": number(tt["a_hi"]),
        "rl_kohm": number(tt["rl_kohm"]),
        "tap_hi": number(tt["tap_hi"]),
        "kp_ua": number(tt["kp_ua"]),
    }
    for corner in LOCKED:
        found[f"psrr_out_1k_{corner}"] = number(figure("S1", "psrr", corner, "psrr_out_1k_db"))
        found[f"psrr_out_50k_{corner}"] = number(figure("S1", "psrr", corner, "psrr_out_50k_db"))
    crossing_folders = sorted(path.name for path in (RUNS["S2"][1] / "spec" / "psrr").glob("*") if path.is_dir())
    if crossing_folders != crossings:
        raise MeasureError(f"the crossing supply-rejection runs are {', '.join(crossing_folders)}, not {', '.join(crossings)}")
    at_50k = channel_figure("psrr", "psrr_out_50k_db", crossings)
    weakest = min(at_50k, key=at_50k.get)
    found["psrr_out_50k_worst"], found["psrr_out_50k_worst_corner"] = number(at_50k[weakest]), weakest
    least_1m = least_of((s1, s2), ("ripple_1m_lo", "ripple_1m_hi"))
    found["ripple_1m_least"] = number(least_1m)
    found["ripple_1m_shortfall"] = number(np.ceil(plots.RIPPLE_1M_LIMIT_DB - least_1m))
    found["acquisition_most"] = number(max(channel_figure("kickback", "kickback_settle_us", crossings).values()), 2)
    settling = [value for table in (s1, s2) for values in row(table, "rng_settle").values() for value in values]
    found["rng_settle_least"], found["rng_settle_most"] = number(min(settling), 2), number(max(settling), 2)
    overload = [value for table in (s1, s2) for values in row(table, "rng_settle_overload").values() for value in values]
    found["overload_settle_most"] = number(max(overload), 3)
    for n in (3, 5, 7):
        found[f"h{n}_tt"] = number(figure("D1", "harmonics", "tt", f"h{n}_db"))

    # ---- start-up, power-down and control pins
    def spread(*names):
        return extremes_of((s1, s2), names)

    precharge = channel_figure("startnet", "precharge_us", crossings).values()
    found["precharge_least"], found["precharge_most"] = number(min(precharge)), number(max(precharge))
    found["startnet_least"], found["startnet_most"] = map(number, spread("startnet_lo", "startnet_hi"))
    found["pd_supply_tt"] = number(max(row(s1, "pd_supply_tt")["tt"]), 2)
    found["pd_supply_most"] = number(spread("pd_supply")[1], 2)
    found["pd_vq_most"] = number(spread("pd_vq_lo", "pd_vq_hi")[1], 2)
    found["wake_least"], found["wake_most"] = map(number, spread("wake_lo", "wake_hi"))
    found["wake_rng_most"] = number(spread("wake_rng_lo", "wake_rng_hi")[1])
    rises = {pin: channel_figure("ctlpins", f"{pin}_rise_v", crossings) for pin in ("rng", "pd")}
    falls = {pin: channel_figure("ctlpins", f"{pin}_fall_v", crossings) for pin in ("rng", "pd")}
    found["pin_fall_least"] = number(min(min(values.values()) for values in falls.values()), 3)
    found["pin_rise_most"] = number(max(max(values.values()) for values in rises.values()), 3)
    found["pin_hysteresis_least"] = number(1e3 * min(rises[pin][corner] - falls[pin][corner]
                                                     for pin in rises for corner in rises[pin]))
    found["pin_supply_most"] = number(spread("rng_pin_supply", "pd_pin_supply")[1])
    found["pin_output_most"] = number(spread("rng_pin_output", "pd_pin_output")[1], 2)
    found["pd_idd_tt"] = number(figure("S1", "model", "tt", "pd_idd_ua", "command.log"), 2)
    found["pd_idd_model_tt"] = number(figure("S1", "model", "tt", "pd_idd_model_ua", "command.log"), 2)
    return found


def main():
    template = (ROOT / "doc" / "datasheet_template.rst").read_text()
    try:
        text = template.format(**fields())
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (ROOT / "doc" / "datasheet.rst").write_text(text)
    print(f"datasheet: wrote {(ROOT / 'doc' / 'datasheet.rst').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
