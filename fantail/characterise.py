# ---------------------------------------------------------------------------
# characterise.py  Trim reach, end steps and spread over corners
# ---------------------------------------------------------------------------

import math

import numpy as np

from fantail import MeasurementError

END_CODES = (-63, -62, 0, 62, 63)


def _finite(values, what):
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise MeasurementError(f"{what} at {key} is missing or not finite")


# ----------------------------------------------------------------- one corner
def trim_authority(offsets_mv):
    """Reach each way and end steps from the offsets at -63, -62, 0, 62, 63."""
    missing = [code for code in END_CODES if code not in offsets_mv]
    if missing:
        raise MeasurementError(f"no offset at codes {missing}")
    _finite({code: offsets_mv[code] for code in END_CODES}, "offset")
    at_zero = offsets_mv[0]
    return {"reach_up_mv":     offsets_mv[63] - at_zero,
            "reach_down_mv":   offsets_mv[-63] - at_zero,
            "end_step_up_mv":  offsets_mv[63] - offsets_mv[62],
            "end_step_down_mv": offsets_mv[-63] - offsets_mv[-62]}


def weaker_reach_mv(authority):
    """Smaller reach of the two ways, zero when the curve does not move both ways."""
    up, down = authority["reach_up_mv"], authority["reach_down_mv"]
    if up * down >= 0:
        return 0.0
    return min(abs(up), abs(down))


def larger_end_step_mv(authority):
    return max(abs(authority["end_step_up_mv"]), abs(authority["end_step_down_mv"]))


def noise_gain(offset_with_mv, offset_without_mv, source_mv):
    """Output offset per unit of a DC source in series with one op-amp input."""
    _finite({"with": offset_with_mv, "without": offset_without_mv, "source": source_mv},
            "noise-gain input")
    if source_mv == 0:
        raise MeasurementError("the injected source is zero")
    return abs(offset_with_mv - offset_without_mv) / abs(source_mv)


def dnl_lsb(shift_table):
    """Largest step error between adjacent codes, in units of the mean step of one sign."""
    codes = sorted(shift_table)
    if codes != list(range(-63, 64)):
        raise MeasurementError("the shift table must hold every code from -63 to 63")
    _finite(shift_table, "shift")
    worst = 0.0
    for side in (range(0, 63), range(-63, 0)):
        steps = [shift_table[k + 1] - shift_table[k] for k in side]
        mean = sum(steps) / len(steps)
        if mean == 0:
            raise MeasurementError("the shift does not move with the code")
        worst = max(worst, max(abs(step / mean - 1) for step in steps))
    return worst


# ----------------------------------------------------------------- over corners
def slope_spread(reaches_mv):
    """Largest over smallest weaker reach of the corners given as name -> mV."""
    if len(reaches_mv) < 2:
        raise MeasurementError("a spread needs two or more corners")
    _finite(reaches_mv, "reach")
    low = min(reaches_mv.values())
    if low <= 0:
        raise MeasurementError("a corner has no reach both ways, so the spread is unbounded")
    return max(reaches_mv.values()) / low


# ----------------------------------------------------------------- over samples
def sample_summary(before_mv, roots):
    """Mean and sigma of the before-trim offsets, and samples with a root in range."""
    if len(before_mv) < 2 or len(before_mv) != len(roots):
        raise MeasurementError("a summary needs two or more samples, each with its root count")
    values = np.asarray(before_mv, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or inf among the before-trim offsets")
    return {"mean_mv":  float(values.mean()),
            "sigma_mv": float(values.std(ddof=1)),
            "rooted":   sum(1 for count in roots if count > 0),
            "samples":  len(values)}
