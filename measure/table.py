"""ngspice wrdata tables"""

import math
import pathlib
import re

import numpy as np

TIME_TOLERANCE = 1e-12
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15, "": 1.0}
SPICE_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf]?)(?:f|ohm|v|a|s|hz)?$")
FREQUENCY_TOLERANCE = 1e-6
# An inline comment: a dollar sign between blanks, or a semicolon
SPICE_COMMENT = re.compile(r"\s+(\$\s|\$$|;).*")


class MeasureError(ValueError):
    """A measurement could not be made from its inputs."""


def spice_number(text):
    """A SPICE number with its scale suffix and an optional unit (2.5fF, 10kohm), in base units."""
    match = SPICE_NUMBER.match(text.strip().lower())
    if not match:
        raise MeasureError(f"not a number ({text})")
    return float(match.group(1)) * SCALE[match.group(2)]


def spice_lines(text, source=None):
    """SPICE lines with continuations joined, comments and blank lines dropped, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = SPICE_COMMENT.sub("", raw.rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                where = f"{source}: " if source else ""
                raise MeasureError(f"{where}continuation with nothing before it ({raw.strip()})")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip().lower())
    return lines


def read_text(path):
    """The text of a file, or a MeasureError that names it."""
    path = pathlib.Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror or error})") from None


def read_table(path, columns=None, min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of float arrays by column name. With ``columns`` given,
    every name in it must be present. A file needs ``min_rows`` data rows.
    """
    path = pathlib.Path(path)
    text = read_text(path)

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    # Check the header
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column name in header {names}")
    for name in names:
        if _is_number(name):
            raise MeasureError(f"{path}: header holds a number ({name}), so wr_vecnames was not set")

    # Parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(
                f"{path}, line {number}: {len(fields)} fields where the header has {len(names)}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}, line {number}: not a number ({field})") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}, line {number}: non-finite value ({field})")
            row.append(value)
        rows.append(row)
    if len(rows) < min_rows:
        raise MeasureError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")

    # Pick the columns
    data = np.array(rows, dtype=float).reshape(len(rows), len(names))
    table = {name: data[:, index] for index, name in enumerate(names)}
    for name in columns or ():
        if name not in table:
            raise MeasureError(f"{path}: no column {name} (columns are {', '.join(names)})")
    return table


def require_increasing(values, name, strict=True):
    """Fail unless a scale column rises along the file."""
    steps = np.diff(values)
    bad = steps <= 0 if strict else steps < 0
    if np.any(bad):
        index = int(np.argmax(bad)) + 1
        raise MeasureError(f"{name} does not increase at row {index + 1} ({values[index]:g})")


def require_span(values, low, high, name, tolerance=0.0, relative=0.0):
    """Fail unless a scale column covers [low, high].

    ``tolerance`` is absolute, ``relative`` a share of each end, for sweep
    ends that ngspice rounds in the last digit.
    """
    if (values[0] > low + tolerance + relative * abs(low)
            or values[-1] < high - tolerance - relative * abs(high)):
        raise MeasureError(
            f"{name} runs from {values[0]:g} to {values[-1]:g}, "
            f"but {low:g} to {high:g} is needed")


def window_mean(time, values, start, stop):
    """Time-weighted mean of a piecewise-linear waveform over [start, stop].

    ngspice steps unevenly, so a plain mean of the samples would weight the
    busy edges more than the flat levels.
    """
    if not stop > start:
        raise MeasureError(f"empty averaging window {start:g} to {stop:g}")
    require_span(time, start, stop, "time", tolerance=TIME_TOLERANCE)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, values)
    return float(np.sum(np.diff(grid) * (level[1:] + level[:-1]) / 2) / (stop - start))


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True
