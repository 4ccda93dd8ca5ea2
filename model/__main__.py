# ============================================================================
# model/__main__.py   fit of the Verilog-A model at one corner
# ============================================================================
"""python3 -m model: the model bench, run by signoff once a corner."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import benches, figures
from measure.benches import CARRIER
from measure.wrdata import MeasureError, read

ROOT = Path(__file__).resolve().parent.parent
RANGES = ("lo", "hi")
# Power-down levels are the means over the last 50 us of each record.
POWERDOWN_LEVEL = 50e-6
MODULE = "godquar_channel"

# ---- AM record of model.sp ---------------------------------------------------
TONE = 1e3
RECORD_START, RECORD_STOP, RECORD_STEP = 100e-6, 20.1e-3, 50e-9
BAND = CARRIER / 2

# Design ratios of the core. The sensed share of the string is 1 in lo.
TAP_LO = 1.0


class ModelError(Exception):
    """A simulation of the model bench that failed."""


# ---- equations of the core -------------------------------------------------

def degeneration(kp, kt, vq, vgg, vt):
    """A = sqrt(1 + 8 K (V_Q - V_T) / (K_T (V_GG - V_T))) of one degenerated pair."""
    return np.sqrt(1 + 8 * kp * (vq - vt) / (kt * (vgg - vt)))


def conversion_gain(kp, rl, a, tap):
    """G = 2 K R_L (A^2 - 1) / A^3 times the tap ratio, in 1/V."""
    return 2 * kp * rl * (a**2 - 1) / a**3 * tap


def square_law(op):
    """K of a squaring device and K_T of a pair's triode device, from the replica's operating point.

    The replica's squaring device carries the unit current over a triode device of
    half the pair's W/L, so its source sits where a pair's does.
    """
    overdrive = op["v(vq)"] - op["v(xdut.xrep.qs)"] - op["vth_square"]
    drive = op["v(xdut.vg)"] - op["vth_triode"]
    if overdrive <= 0 or drive <= 0 or op["v(xdut.xrep.qs)"] <= 0:
        raise MeasureError(f"the replica is not in its region: overdrive {overdrive:.3g} V, triode drive {drive:.3g} V")
    kp = op["id_square"] / overdrive**2
    kt = 2 * op["id_square"] / (drive * op["v(xdut.xrep.qs)"])
    return kp, kt


# ---- simulations -------------------------------------------------------------

def deck(template, folder, *front):
    """Writes a deck from model/TEMPLATE with the given lines after its title."""
    lines = (ROOT / "model" / template).read_text().replace("@ROOT@", str(ROOT)).splitlines()
    path = Path(folder) / template
    path.write_text("\n".join(lines[:1] + list(front) + lines[1:]) + "\n")
    return path


def simulate(path):
    """Runs ngspice on a deck in its folder. Any error, or a non-zero exit, raises."""
    log = path.with_suffix(".log")
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise ModelError(f"ngspice failed on {path.name} (exit {done.returncode}): {'; '.join(bad[:2])}; see {log}")


def operating_point(folder, name):
    columns = ["v(vq)", "v(xdut.vg)", "v(xdut.xrep.qs)", "v(iref)", "vth_triode", "vth_square", "id_square", "idd"]
    table = read(Path(folder) / f"op_{name}.txt", columns)
    return {column: float(values[0]) for column, values in table.items()}


def powered_down(path):
    """Supply current and OUT - VCM at the end of a power-down record."""
    table = read(Path(path) / "pd.txt", ["time", "v(out)", "v(vcm)", "i(vdd)"])
    time, end = table["time"], table["time"][-1]
    return {"idd": -figures.mean(time, table["i(vdd)"], end - POWERDOWN_LEVEL, end),
            "out": figures.mean(time, table["v(out)"] - table["v(vcm)"], end - POWERDOWN_LEVEL, end)}


# ---- fit ---------------------------------------------------------------------

def fit(folder):
    """The model's parameters and the fit's own figures from the transistor runs."""
    parameters, found, fitted, ops = {}, {}, {}, {}
    for name in RANGES:
        _, x, y, out = benches.grid(folder, name)
        fitted[name] = figures.cubic_product_fit(x, y, out)
        pole = figures.bandwidth(*benches.response(folder, name))
        op = ops[name] = operating_point(folder, name)
        parameters.update({f"c3_{name}": fitted[name]["c3"], f"voff_{name}": fitted[name]["offset"],
                           f"fy_{name}": fitted[name]["fy"], f"fp_{name}": pole,
                           f"vq_{name}": op["v(vq)"], f"vgg_{name}": op["v(xdut.vg)"], f"idd_{name}": op["idd"]})
        found.update({f"gain_{name}": fitted[name]["gain"], f"c3_{name}": fitted[name]["c3"],
                      f"offset_{name}_mv": 1e3 * fitted[name]["offset"], f"fy_{name}_mv_per_v": 1e3 * fitted[name]["fy"],
                      f"fit_worst_{name}_mv": 1e3 * fitted[name]["worst"], f"fp_{name}_khz": pole / 1e3,
                      f"vq_{name}": op["v(vq)"], f"vgg_{name}": op["v(xdut.vg)"], f"idd_{name}_ua": 1e6 * op["idd"]})

    down = powered_down(folder)
    parameters["idd_pd"] = down["idd"]
    found.update({"pd_idd_ua": 1e6 * down["idd"], "pd_out_mv": 1e3 * down["out"]})

    # K, K_T and V_T are the devices' own, taken in lo. R_L then carries the
    # lo gain, and the hi tap ratio the hi gain.
    op = ops["lo"]
    kp, kt = square_law(op)
    vt = op["vth_triode"]
    a = {name: degeneration(kp, kt, parameters[f"vq_{name}"], parameters[f"vgg_{name}"], vt) for name in RANGES}
    rl = fitted["lo"]["gain"] / conversion_gain(kp, 1.0, a["lo"], TAP_LO)
    tap_hi = fitted["hi"]["gain"] / conversion_gain(kp, rl, a["hi"], 1.0)
    parameters.update({"kp": kp, "kt": kt, "vt": vt, "rl": rl, "tap_lo": TAP_LO, "tap_hi": tap_hi,
                       "viref": op["v(iref)"]})
    found.update({"kp_ua": 1e6 * kp, "kt_ua": 1e6 * kt, "vt": vt, "a_lo": a["lo"], "a_hi": a["hi"],
                  "rl_kohm": rl / 1e3, "tap_hi": tap_hi})
    for name in RANGES:
        modelled = conversion_gain(kp, rl, a[name], parameters[f"tap_{name}"])
        if not np.isclose(modelled, fitted[name]["gain"], rtol=1e-9):
            raise MeasureError(f"the {name} gain of the equations, {modelled:.6g}, misses the fit, {fitted[name]['gain']:.6g}")
    return parameters, found


def model_card(parameters, corner):
    """The fitted .model card, one parameter a line."""
    lines = [f"* godquar_fit: {MODULE} fitted at {corner}, written by python3 -m model",
             f".model godquar_fit {MODULE}"]
    lines += [f"+ {name:<8} = {value:.8g}" for name, value in sorted(parameters.items())]
    return "\n".join(lines) + "\n"


# ---- comparison and spectrum -----------------------------------------------

def compare(folder):
    """Demodulated output of model against transistors, in percent, each range."""
    found = {}
    for name in RANGES:
        transistors = benches.demodulated(Path(folder) / f"demod_{name}.txt")
        model = benches.demodulated(Path(folder) / "model" / f"demod_{name}.txt")
        if transistors == 0:
            raise MeasureError(f"the transistors' {name} demodulated output is zero")
        found[f"demod_{name}_mv"] = 1e3 * transistors
        found[f"demod_model_{name}_mv"] = 1e3 * model
        found[f"gain_err_{name}_pct"] = 100 * (model - transistors) / transistors
    found["gain_err_pct"] = worst_magnitude(found["gain_err_lo_pct"], found["gain_err_hi_pct"])
    return found


def worst_magnitude(*values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def record(folder):
    """SFDR of the demodulated AM tone in each range, and the spectra written out."""
    found = {}
    for name in RANGES:
        table = read(Path(folder) / f"record_{name}.txt", ["time", "v(out)", "v(vcm)"])
        points = int(round((RECORD_STOP - RECORD_START) / RECORD_STEP))
        frequency, amplitude = figures.spectrum(table["time"], table["v(out)"] - table["v(vcm)"],
                                                RECORD_START, RECORD_STOP, points)
        found[f"sfdr_{name}_db"] = figures.sfdr(frequency, amplitude, TONE, BAND)
        keep = frequency <= 4 * CARRIER
        np.savetxt(Path(folder) / f"spectrum_{name}.txt", np.column_stack([frequency[keep], amplitude[keep]]),
                   header="frequency_hz amplitude_v", comments="", fmt="%.9g")
    found["sfdr_db"] = min(found["sfdr_lo_db"], found["sfdr_hi_db"])
    return found


# ---- bench -------------------------------------------------------------------

def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model: {', '.join(missing)} not set; the bench runs under signoff", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        simulate(deck("channel.sp", folder, f'.include "{os.environ["SIGNOFF_HEADER"]}"',
                      f'.include "{os.environ["SIGNOFF_NETLIST"]}"'))
        parameters, found = fit(folder)

        models = folder / "model"
        models.mkdir(exist_ok=True)
        (models / "godquar_fit.spice").write_text(model_card(parameters, os.environ["SIGNOFF_CORNER"]))
        simulate(deck("model.sp", models, f".param vdd={os.environ['SIGNOFF_VDD']}"))
        found.update(compare(folder))
        modelled = powered_down(models)
        found.update({"pd_idd_model_ua": 1e6 * modelled["idd"], "pd_out_model_mv": 1e3 * modelled["out"]})
        found.update(record(models))
    except (ModelError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
