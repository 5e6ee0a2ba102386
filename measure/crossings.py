"""Corner and crossing table"""

import csv
import math
import pathlib
import re
import tomllib

from measure.table import MeasureError, read_text

# Whole-TIA rows: (row, heading, unit, worst, design target)
ROWS = [
    ("zt", "Zt", "dBohm", min, 71.5),
    ("bw", "BW", "MHz", min, 250),
    ("peaking", "Peaking", "dB", max, 1.5),
    ("noise", "Noise", "nA", max, 75),
    ("stability", "PM", "deg", min, 50),
    ("gbw", "GBW", "MHz", min, None),
    ("eye", "Eye", "%", min, None),
    ("compression", "Compr.", "dB", max, None),
    ("startup", "Start-up", "us", max, None),
    ("power", "Power", "mW", max, None),
    ("pd_current", "PD current", "uA", max, None),
    ("wakeup", "Wake-up", "us", max, None),
    ("wakeup_excursion", "Excursion", "mV", max, None),
    ("startup_open", "Start-up, en open", "us", max, None),
]

# Block figures: (bench, heading, unit, formula of printed figures, worst, design target,
# the specification's row whose limit applies)
BLOCKS = [
    ("block_bias", "Bias", "uA", "ibias_ua", min, None, None),
    ("block_startup", "Bias up", "us", "startup_us", max, None, "startup"),
    ("block_ref", "vref", "V", "cell_vref", min, None, None),
    ("block_ref", "Sink margin", "mV", "cell_sink_margin_mv", min, 50, None),
    ("block_buffer", "Follower gain", "", "gain", min, None, None),
    ("block_core", "Core PM", "deg", "loop_pm_deg_300f", min, 50, "stability"),
    ("block_slew", "Tail margin", "mV", "tail_vds_mv - tail_vdsat_mv", min, 50, None),
    ("block_slew", "Stage-1 slew", "V/ns", "slew_stage1_v_per_ns", min, 0.35, None),
    ("block_slew", "Stage-3 slew", "V/ns", "slew_stage3_v_per_ns", min, 0.35, None),
]

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
PLACE = re.compile(r"^([A-Za-z_]\w*)( .*)?$")


def read_values(path):
    """Figures of the specification's rows, by row and corner, from spec/values.csv."""
    path = pathlib.Path(path)
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise MeasureError(f"{path}: not a values table (columns {reader.fieldnames})")
    values = {}
    for number, record in enumerate(reader, start=2):
        place = PLACE.match(record["where"] or "")
        if not place:
            raise MeasureError(f"{path}, line {number}: no corner in '{record['where']}'")
        try:
            value = float(record["value"])
        except (TypeError, ValueError):
            raise MeasureError(f"{path}, line {number}: not a number ({record['value']})") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: non-finite value ({record['value']})")
        key = (record["row"], place.group(1))
        values.setdefault(key, []).append((value, record["where"]))
    if not values:
        raise MeasureError(f"{path}: no figures")
    return values


def read_log_figures(path):
    """Every 'name = number' line of a bench log; the last value of a name wins, as in ngspice."""
    path = pathlib.Path(path)
    text = read_text(path)
    return read_log_figures_text(text)


def read_log_figures_text(text):
    """Every 'name = number' line of a log's text; the last value of a name wins."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def formula_value(formula, figures):
    """Evaluate 'a', or 'a - b', from printed figures; a missing name raises."""
    terms = [term.strip() for term in formula.split(" - ")]
    missing = [term for term in terms if term not in figures]
    if missing:
        raise MeasureError(f"figure {', '.join(missing)} not printed")
    value = figures[terms[0]]
    for term in terms[1:]:
        value -= figures[term]
    return value


def worst(values, pick):
    """The worst of several (value, label) pairs by pick, min or max."""
    if not values:
        raise MeasureError("no values to pick a worst from")
    return pick(values, key=lambda item: item[0])


def missed(value, limit):
    """True where a (kind, bound) limit is missed."""
    if limit is None:
        return False
    kind, bound = limit
    return value < bound if kind == "min" else value > bound


def row_limits(limits_path):
    """min or max of each row of the locked limits, by row name."""
    data = tomllib.loads(pathlib.Path(limits_path).read_text())
    limits = {}
    for spec in data.get("spec", []):
        if "min" in spec:
            limits[spec["name"]] = ("min", spec["min"])
        elif "max" in spec:
            limits[spec["name"]] = ("max", spec["max"])
    return limits


def cell(value, limit, target):
    """One table entry, with the limit or design target it misses."""
    text = f"{value:.4g}"
    if missed(value, limit):
        return f"{text} (limit)"
    if target is not None:
        kind = limit[0] if limit else "min"
        if missed(value, (kind, target)):
            return f"{text} (target)"
    return text


def corner_table(run, corners, limits):
    """Rows of (corner, entries) for the whole-TIA figures."""
    values = read_values(pathlib.Path(run) / "spec" / "values.csv")
    table = []
    for corner in corners:
        entries = []
        for row, _, _, pick, target in ROWS:
            found = values.get((row, corner))
            if not found:
                entries.append("failed")
                continue
            value, _ = worst(found, pick)
            entries.append(cell(value, limits.get(row), target))
        table.append((corner, entries))
    return table


def block_table(run, corners, limits):
    """Rows of (corner, entries) for the block benches."""
    table = []
    for corner in corners:
        entries = []
        for bench, _, _, formula, pick, target, row in BLOCKS:
            folder = pathlib.Path(run) / "spec" / bench
            if not folder.is_dir():
                entries.append("not run")
                continue
            logs = sorted(folder.glob(f"{corner}*/run.log"))
            logs = [log for log in logs if log.parent.name == corner or log.parent.name.startswith(corner + "_")]
            if not logs:
                entries.append("failed")
                continue
            try:
                found = [(formula_value(formula, read_log_figures(log)), log.parent.name) for log in logs]
            except MeasureError:
                entries.append("failed")
                continue
            value, _ = worst(found, pick)
            entries.append(cell(value, limits.get(row), target))
        table.append((corner, entries))
    return table


def rst_table(headings, rows):
    """An RST simple table, columns padded to their widest entry."""
    entries = [list(headings)] + [[entry or "-" for entry in row] for row in rows]
    if any(len(row) != len(headings) for row in entries):
        raise MeasureError("a table row has a different number of entries from its headings")
    widths = [max(len(row[column]) for row in entries) for column in range(len(headings))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(entry.ljust(width) for entry, width in zip(entries[0], widths)).rstrip(), rule]
    for row in entries[1:]:
        lines.append("  ".join(entry.ljust(width) for entry, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


LEAVES = ["tia_core", "tia_bias", "tia_ref", "tia_buffer"]


def leaf_netlist(run, cell="tia_core"):
    """'extracted' or 'schematic': which netlist of a leaf every bench run of a folder simulated."""
    marker = f"* {cell}, extracted by Magic"
    texts = [deck.read_text() for deck in sorted((pathlib.Path(run) / "spec").glob("*/*/cells.spice"))]
    texts = [text for text in texts if f".subckt {cell} " in text]
    if not texts:
        raise MeasureError(f"{run}: no bench run that simulated {cell}")
    kinds = {"extracted" if marker in text else "schematic" for text in texts}
    if len(kinds) != 1:
        raise MeasureError(f"{run}: some runs simulated the extracted {cell} and some the schematic")
    return kinds.pop()


def corners_of(config_path):
    """Corner settings by name, from a configuration and the files it includes."""
    path = pathlib.Path(config_path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"{path}: cannot read ({error})") from None
    corners = {}
    if data.get("include"):
        corners.update(corners_of(data["include"]))
    for corner in data.get("corner", []):
        corners[corner["name"]] = corner
    return corners


def corners_run(run, corners):
    """The corners, in configuration order, that a run holds figures for."""
    values = read_values(pathlib.Path(run) / "spec" / "values.csv")
    held = {corner for _, corner in values}
    return [name for name in corners if name in held]


def describe(corner):
    """Process, supply, temperature and passives of a corner, in words."""
    passives = corner.get("res", "typical")
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, passives {passives}"
