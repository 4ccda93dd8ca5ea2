# ============================================================================
# measure/rawfile.py   reader for ngspice ASCII raw files
# ============================================================================
"""Reads one real plot from a raw file written by ngspice with filetype=ascii."""

from pathlib import Path

import numpy as np

from .wrdata import MeasureError


def _header_number(path, lines, key):
    for line in lines:
        if line.startswith(key + ":"):
            try:
                return int(line.split(":", 1)[1])
            except ValueError:
                break
    raise MeasureError(f"{path}: no readable '{key}' line")


def read_raw(path):
    """Every vector of the first plot, as numpy arrays keyed by name.

    A missing file, a complex plot, a short or garbled value block, or a value
    that is not a finite number raises MeasureError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; did the simulation run?")
    lines = path.read_text(errors="replace").splitlines()
    if "Values:" not in lines or "Variables:" not in lines:
        raise MeasureError(f"{path}: not an ASCII raw file")
    values_at = lines.index("Values:")
    header = lines[:values_at]
    flags = next((line.split(":", 1)[1].split() for line in header if line.startswith("Flags:")), [])
    if "real" not in flags:
        raise MeasureError(f"{path}: only a real plot can be read (flags: {' '.join(flags) or 'none'})")
    count = _header_number(path, header, "No. Variables")
    points = _header_number(path, header, "No. Points")

    # ---- vector names
    names_at = header.index("Variables:") + 1
    names = []
    for number, line in enumerate(header[names_at:names_at + count], start=names_at + 1):
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise MeasureError(f"{path}: line {number} is not variable {len(names)}: {line[:80]}")
        names.append(words[1])
    if len(names) != count or len(set(names)) != count:
        raise MeasureError(f"{path}: {len(names)} distinct variable names, the header says {count}")

    # ---- values, one point after another
    words = " ".join(lines[values_at + 1:]).split()
    if len(words) != points * (count + 1):
        raise MeasureError(f"{path}: {len(words)} value words, {points} points of {count} vectors need {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)
    if any(table[point, 0] != str(point) for point in range(points)):
        raise MeasureError(f"{path}: the points are not numbered 0 to {points - 1} in order")
    try:
        data = table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: the value block holds a word that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    return {name: data[:, index] for index, name in enumerate(names)}
