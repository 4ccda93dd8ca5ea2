# ============================================================================
# measure/samples.py   statistics of the mismatch samples of one run
# ============================================================================
"""python3 -m measure.samples FOLDER [--samples N]: the figures of each sample and their spread."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from .wrdata import MeasureError

FIGURES = ("offset_mv", "feedthrough_pct", "trim_min_ua")
SAMPLES = 30
FOLDER_NAME = re.compile(r"^(?P<corner>\w+?)_sample_(?P<number>\d+)$")
FIGURE_LINE = re.compile(r"^\s*(?P<name>\w+)\s*=\s*(?P<value>\S+)\s*$")


def read_figures(path, names=FIGURES):
    """The named figures of one post.log, which prints a 'name = value' line for each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the sample run?")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match["name"] not in names:
            continue
        if match["name"] in found:
            raise MeasureError(f"{path}: {match['name']} is printed twice")
        try:
            value = float(match["value"])
        except ValueError:
            raise MeasureError(f"{path}: {match['name']} is not a number: {match['value'][:40]}") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: {match['name']} is not finite")
        found[match["name"]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def sample_folders(folder, expected=SAMPLES):
    """The sample folders of a bench's run folder, in the order of their sample numbers.

    There must be exactly the expected number, of one corner, numbered without a gap.
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no such folder; did the run happen?")
    numbered = []
    for child in folder.iterdir():
        match = FOLDER_NAME.match(child.name)
        if child.is_dir() and match:
            numbered.append((int(match["number"]), match["corner"], child))
    if len(numbered) != expected:
        raise MeasureError(f"{folder}: {len(numbered)} sample folders, {expected} expected")
    numbered.sort()
    corners = {corner for _, corner, _ in numbered}
    if len(corners) != 1:
        raise MeasureError(f"{folder}: samples of several corners ({', '.join(sorted(corners))})")
    numbers = [number for number, _, _ in numbered]
    if numbers != list(range(numbers[0], numbers[0] + len(numbers))):
        raise MeasureError(f"{folder}: the sample numbers {numbers[0]} to {numbers[-1]} have a gap")
    return [(number, child) for number, _, child in numbered]


def spread(values):
    """Mean, sample standard deviation (ddof=1), and mean plus and minus three of it."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a standard deviation needs at least two samples")
    mean, sigma = np.mean(values), np.std(values, ddof=1)
    return {"mean": mean, "sigma": sigma, "mean+3sigma": mean + 3 * sigma, "mean-3sigma": mean - 3 * sigma}


def report(folder, expected=SAMPLES):
    """The lines of the printout: one a sample, then the statistics of each figure."""
    rows = [(number, read_figures(child / "post.log")) for number, child in sample_folders(folder, expected)]
    heading = f"{'sample':<14}{'seed':>8}" + "".join(f"{name:>18}" for name in FIGURES)
    lines = [heading]
    for index, (number, found) in enumerate(rows, start=1):
        lines.append(f"{index:<14}{number:>8}" + "".join(f"{found[name]:>18.5g}" for name in FIGURES))

    # ---- statistics over the samples
    lines.append(f"# sigma is the sample standard deviation (ddof=1) of {len(rows)} samples")
    statistics = {name: spread([found[name] for _, found in rows]) for name in FIGURES}
    for label in ("mean", "sigma", "mean+3sigma", "mean-3sigma"):
        lines.append(f"{label:<22}" + "".join(f"{statistics[name][label]:>18.5g}" for name in FIGURES))
    return lines


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m measure.samples", description=__doc__.split(":", 1)[1].strip())
    parser.add_argument("folder", help="the bench's folder of a sampled run, holding CORNER_sample_N folders")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"the number of samples expected (default {SAMPLES})")
    options = parser.parse_args(arguments)
    try:
        lines = report(options.folder, options.samples)
    except MeasureError as error:
        print(f"measure.samples: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
