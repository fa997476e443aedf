# ---------------------------------------------------------------------------
# records.py  Printed figures and tables read back from a run
# ---------------------------------------------------------------------------

import math
import re
from pathlib import Path

from fantail import MeasurementError
from fantail.trim import _table
from fantail.wave import read_wrdata, window_mean

PRINTED = re.compile(r"^(\w+) = ([-+0-9.eE]+)$")
ALTER   = re.compile(r"->\s*alter (vt[0-5s]) dc = (\S+)\s*$")
VALUE   = re.compile(r"^\s*fantail_value\s*=\s*(\S+)\s*$")
OFFSET  = re.compile(r"^trim_(-?\d+)$")
WEIGHTS = {f"vt{bit}": 1 << bit for bit in range(6)}


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasurementError(f"{where}: {text} is not finite")
    return value


# ----------------------------------------------------------------- printed figures
def printed_figures(path):
    """(name, value) pairs of a script's 'name = value' output, in order.

    Any other line fails, because a post-processing log that holds an error
    message belongs to a run whose figures cannot be trusted.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such log")
    pairs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = PRINTED.match(line.strip())
        if not match:
            raise MeasurementError(f"{path}:{number}: not a printed figure: {line.strip()!r}")
        pairs.append((match.group(1), _number(match.group(2), f"{path}:{number}")))
    if not pairs:
        raise MeasurementError(f"{path}: no figures")
    return pairs


def one_figure(pairs, name):
    """The value printed under name; printing two different values fails."""
    values = {value for key, value in pairs if key == name}
    if not values:
        raise MeasurementError(f"no figure {name}")
    if len(values) > 1:
        raise MeasurementError(f"figure {name} printed as {sorted(values)}")
    return values.pop()


def figures_by(pairs, key):
    """{key value: {name: value}} for output printed in groups that open with key."""
    groups = {}
    current = None
    for name, value in pairs:
        if name == key:
            if value in groups:
                raise MeasurementError(f"{key} {value:g} printed twice")
            current = groups[value] = {}
        elif current is None:
            raise MeasurementError(f"figure {name} comes before the first {key}")
        elif name in current:
            raise MeasurementError(f"figure {name} printed twice under one {key}")
        else:
            current[name] = value
    if not groups:
        raise MeasurementError(f"no {key} printed")
    return groups


# ----------------------------------------------------------------- trim testbench
def shift_table_from_log(path):
    """{code: mV} from the operating points of a trim session log.

    Each printed value follows the alter lines that set the trim pins, so
    its code is decoded from those pins rather than from its position.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such session log")
    pins = {}
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        match = ALTER.search(line)
        if match:
            pins[match.group(1)] = _number(match.group(2), where)
            continue
        match = VALUE.match(line)
        if not match:
            continue
        if len(pins) != 7:
            raise MeasurementError(f"{where}: value before all seven trim pins were set")
        if any(level < 0 for level in pins.values()):
            raise MeasurementError(f"{where}: a trim pin is driven below ground")
        magnitude = sum(weight for pin, weight in WEIGHTS.items() if pins[pin] > 0)
        code = -magnitude if pins["vts"] > 0 else magnitude
        if code in table:
            raise MeasurementError(f"{where}: code {code} measured twice")
        table[code] = _number(match.group(1), where)
    return _table(table)


def trim_offsets_mv(folder, window):
    """{code: mV} last-window mean of every trim_<code> record in folder.

    Each record holds the running integral of the differential IF at the
    window edges, as the trim testbench writes it.
    """
    folder = Path(folder)
    offsets = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else ():
        match = OFFSET.match(path.name)
        if not match:
            continue
        record = read_wrdata(path, ("edges", "charge"))
        edges, charge = record["edges"], record["charge"]
        if len(edges) < 2 or abs(edges[-1] - edges[-2] - window) > 1e-3 * window:
            raise MeasurementError(f"{path}: the last window is not {window} s wide")
        offsets[int(match.group(1))] = 1e3 * (charge[-1] - charge[-2]) / (edges[-1] - edges[-2])
    if not offsets:
        raise MeasurementError(f"{folder}: no trim records")
    return offsets

