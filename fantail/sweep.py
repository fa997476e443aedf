# ---------------------------------------------------------------------------
# sweep.py  Compression, intercept and model trim figures
# ---------------------------------------------------------------------------

import json
import math
import re
from pathlib import Path

import numpy as np

from fantail import MeasurementError
from fantail.records import one_figure, printed_figures

# parameters the model card needs, as benches/model.py writes them
CARD = ("a1", "g1", "g2", "a3", "f_pole", "v_clip", "k_lo", "c0", "c1", "c2", "d_zero",
        "d_code", "conv", "r_in", "vn_white", "f_corner", "i_dd")
POSITIVE = ("a1", "f_pole", "v_clip", "k_lo", "conv", "r_in")
SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")


# ----------------------------------------------------------------- fitted card
def read_parameters(path, corner):
    """Model card and transistor figures of one corner's model_parameters.json."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such parameter file")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error})") from None
    if not isinstance(record, dict) or not isinstance(record.get("parameters"), dict):
        raise MeasurementError(f"{path}: no parameters object")
    if record.get("corner") != corner:
        raise MeasurementError(f"{path}: fitted at corner {record.get('corner')!r}, "
                               f"not {corner!r}")

    parameters = {}
    for name in CARD:
        value = record["parameters"].get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise MeasurementError(f"{path}: parameter {name} is {value!r}, not a number")
        parameters[name] = float(value)
    for name in POSITIVE:
        if parameters[name] <= 0:
            raise MeasurementError(f"{path}: parameter {name} = {parameters[name]} "
                                   "is not positive")
    if parameters["d_code"] == 0:
        raise MeasurementError(f"{path}: d_code is zero, so the code moves nothing")
    return parameters, record.get("transistor", {})


def shift_table_mv(parameters):
    """The model's gate shift at every code, d_zero + d_code * code, in mV."""
    return {code: 1e3 * (parameters["d_zero"] + parameters["d_code"] * code)
            for code in range(-63, 64)}


def c0_for_offset(parameters, offset_v):
    """c0 that gives the model this differential output at code 0 with no RF."""
    if not math.isfinite(offset_v):
        raise MeasurementError(f"offset {offset_v!r} is not finite")
    ratio = offset_v / parameters["v_clip"]
    if abs(ratio) >= 1:
        raise MeasurementError(f"offset {offset_v} V is beyond the clip level "
                               f"{parameters['v_clip']} V")

    # undo the soft clip, then the offset parabola's shift terms
    y = offset_v / (1 - ratio**4) ** 0.25
    d = parameters["d_zero"]
    return y - parameters["c1"] * d - parameters["c2"] * d * d


# ----------------------------------------------------------------- gain falls
def _fall_point(x, gains_db, fall_db):
    x = np.asarray(x, dtype=float)
    g = np.asarray(gains_db, dtype=float)
    if x.ndim != 1 or x.size < 2 or g.shape != x.shape:
        raise MeasurementError("a gain fall needs two or more points and one gain a point")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(g))):
        raise MeasurementError("NaN or inf among the sweep points")
    if not np.all(np.diff(x) > 0):
        raise MeasurementError("sweep points are not in increasing order")
    if not fall_db > 0:
        raise MeasurementError(f"fall {fall_db} dB is not positive")

    target = g[0] - fall_db
    below = np.nonzero(g <= target)[0]
    if below.size == 0:
        raise MeasurementError(f"the gain never falls {fall_db} dB below its first "
                               f"{g[0]:.3f} dB (least {g.min():.3f} dB)")
    k = int(below[0])
    return float(x[k - 1] + (target - g[k - 1]) * (x[k] - x[k - 1]) / (g[k] - g[k - 1]))


def compression_dbm(levels_dbm, gains_db, fall_db=1.0):
    """Input power where the gain has first fallen fall_db below its lowest-level value."""
    return _fall_point(levels_dbm, gains_db, fall_db)


def corner_frequency(frequencies, gains_db, fall_db=3.0):
    """Frequency where the gain has first fallen fall_db below its lowest-frequency value.

    Interpolated in log frequency, as the gain of a pole is nearly straight there.
    """
    f = np.asarray(frequencies, dtype=float)
    if f.ndim != 1 or not np.all(f > 0):
        raise MeasurementError("a frequency is not positive")
    return float(10 ** _fall_point(np.log10(f), gains_db, fall_db))


# ----------------------------------------------------------------- intercept
def cubic_run(levels_dbm, product_db, slope=3.0, tolerance=0.3, least=3):
    """First, lowest run of at least least points whose product rises at slope +- tolerance.

    Returns (start, stop) indices of the run. The lowest levels can sit on the
    simulator's numerical floor and the highest compress, so only a run
    inside the window counts.
    """
    x = np.asarray(levels_dbm, dtype=float)
    y = np.asarray(product_db, dtype=float)
    if x.ndim != 1 or x.size < 2 or y.shape != x.shape:
        raise MeasurementError("an intercept needs two or more levels and one product a level")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("NaN or inf among the two-tone levels")
    if not np.all(np.diff(x) > 0):
        raise MeasurementError("two-tone levels are not in increasing order")

    inside = np.abs(np.diff(y) / np.diff(x) - slope) <= tolerance
    start = None
    for k, good in enumerate(list(inside) + [False]):
        if good and start is None:
            start = k
        elif not good and start is not None:
            if k + 1 - start >= least:
                return start, k + 1
            start = None
    raise MeasurementError(f"no {least} adjacent levels with the product rising at "
                           f"{slope} +- {tolerance} dB/dB")


def intercept_dbm(levels_dbm, fundamental_db, product_db, **window):
    """Input intercept of slope-1 and slope-3 lines fitted over the cubic run.

    Returns (intercept, lowest level, highest level of the run).
    """
    x = np.asarray(levels_dbm, dtype=float)
    first = np.asarray(fundamental_db, dtype=float)
    if first.shape != x.shape or not np.all(np.isfinite(first)):
        raise MeasurementError("fundamentals are missing, extra or not finite")
    start, stop = cubic_run(x, product_db, **window)
    third = np.asarray(product_db, dtype=float)
    part = slice(start, stop)
    linear = float(np.mean(first[part] - x[part]))
    cubic = float(np.mean(third[part] - 3 * x[part]))
    return (linear - cubic) / 2, float(x[start]), float(x[stop - 1])


def lowest_intercept(levels_dbm, fundamentals_db, products_db, **window):
    """The lower intercept of the two sides; returns (intercept, side, low, high)."""
    if len(fundamentals_db) != 2 or len(products_db) != 2:
        raise MeasurementError("a two-tone intercept needs two fundamentals and two products")
    sides = [intercept_dbm(levels_dbm, f, p, **window) + (side,)
             for side, (f, p) in enumerate(zip(fundamentals_db, products_db))]
    value, low, high, side = min(sides)
    return value, side, low, high


# ----------------------------------------------------------------- trim samples
def trim_samples(folder, corner):
    """{sample: {offset_before_mv, trim_code, offset_after_mv}} of one corner's trim runs."""
    folder = Path(folder)
    samples = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else ():
        match = SAMPLE.match(path.name)
        if not match or match.group(1) != corner:
            continue
        pairs = printed_figures(path / "command.log")
        samples[int(match.group(2))] = {name: one_figure(pairs, name) for name in
                                        ("offset_before_mv", "trim_code", "offset_after_mv")}
    if len(samples) < 2:
        raise MeasurementError(f"{folder}: {len(samples)} trim samples at {corner}, "
                               "a spread needs two or more")
    return samples


def sample_sigma(values):
    """Sample standard deviation (n - 1), as the sign-off rows take it."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 2 or not np.all(np.isfinite(v)):
        raise MeasurementError("a sigma needs two or more finite values")
    return float(np.std(v, ddof=1))


def worst_offset(values):
    """The value of largest magnitude, with its sign."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or v.size < 1 or not np.all(np.isfinite(v)):
        raise MeasurementError("no finite offsets")
    return float(v[int(np.argmax(np.abs(v)))])


# ----------------------------------------------------------------- record tables
def write_table(path, title, source, columns, rows):
    """Whitespace table with a title line, the source run and a column line."""
    rows = [[str(cell) for cell in row] for row in rows]
    if any(len(row) != len(columns) for row in rows):
        raise MeasurementError(f"{path}: a row does not have {len(columns)} cells")
    widths = [max([len(column)] + [len(row[k]) for row in rows])
              for k, column in enumerate(columns)]
    lines = [f"# {title}", f"# source: {source}",
             "  ".join(column.ljust(width) for column, width in zip(columns, widths)).rstrip()]
    lines += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
              for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, columns, text=("corner",)):
    """(source, rows) of a table from write_table; rows are dicts, numbers as floats."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    sources = [line[len("# source:"):].strip() for line in lines if line.startswith("# source:")]
    body = [line.split() for line in lines if not line.startswith("#")]
    if len(sources) != 1 or not body:
        raise MeasurementError(f"{path}: not a record table (no single source line or no header)")
    header, rows = body[0], []
    missing = [column for column in columns if column not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    for number, cells in enumerate(body[1:], start=1):
        if len(cells) != len(header):
            raise MeasurementError(f"{path}: row {number} has {len(cells)} cells, "
                                   f"header has {len(header)}")
        row = {}
        for name, cell in zip(header, cells):
            if name in text:
                row[name] = cell
                continue
            try:
                row[name] = float(cell)
            except ValueError:
                raise MeasurementError(f"{path}: row {number}: {name} {cell!r} "
                                       "is not a number") from None
            if not math.isfinite(row[name]):
                raise MeasurementError(f"{path}: row {number}: {name} is not finite")
        rows.append(row)
    if not rows:
        raise MeasurementError(f"{path}: no rows")
    return sources[0], rows
