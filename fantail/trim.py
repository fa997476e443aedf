# ---------------------------------------------------------------------------
# trim.py  Offset-versus-shift fit and trim code search
# ---------------------------------------------------------------------------

import math

import numpy as np

from fantail import MeasurementError

CODES = range(-63, 64)

# Reaches below this are rounding residue of the fit, not DAC authority
REACH_FLOOR_MV = 1e-6


# ----------------------------------------------------------------- shift table
def _table(shift_table):
    """Measured shift in mV at every code, as a dict code -> mV."""
    if isinstance(shift_table, dict):
        table = {int(code): float(value) for code, value in shift_table.items()}
    else:
        values = np.asarray(shift_table, dtype=float)
        if values.shape != (len(CODES),):
            raise MeasurementError(f"shift table has {values.size} entries, not {len(CODES)}")
        table = dict(zip(CODES, values.tolist()))
    missing = [code for code in CODES if code not in table]
    if missing:
        raise MeasurementError(f"shift table lacks codes {missing[:5]}")
    if not all(math.isfinite(value) for value in table.values()):
        raise MeasurementError("shift table holds NaN or inf")
    return table


# ----------------------------------------------------------------- parabola
def fit_parabola(shifts, offsets):
    """Exact parabola c0 + c1 d + c2 d^2 through three (shift, offset) points."""
    d = np.asarray(shifts, dtype=float)
    o = np.asarray(offsets, dtype=float)
    if d.shape != (3,) or o.shape != (3,):
        raise MeasurementError("a parabola needs exactly three points")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(o))):
        raise MeasurementError("NaN or inf in the fit points")
    if min(abs(d[0] - d[1]), abs(d[1] - d[2]), abs(d[0] - d[2])) < 1e-9:
        raise MeasurementError("two fit points share one shift")
    c2, c1, c0 = np.polyfit(d, o, 2)
    return float(c0), float(c1), float(c2)


def evaluate(fit, d):
    c0, c1, c2 = fit
    return c0 + c1 * np.asarray(d, dtype=float) + c2 * np.asarray(d, dtype=float) ** 2


def slope(fit, d):
    _, c1, c2 = fit
    return c1 + 2 * c2 * d


# ----------------------------------------------------------------- code search
def _allowed(codes):
    allowed = sorted(CODES if codes is None else {int(code) for code in codes})
    if not allowed or allowed[0] < -63 or allowed[-1] > 63:
        raise MeasurementError(f"codes {allowed[:3]}... lie outside -63..63")
    return allowed


def _nearest_code(table, allowed, d):
    return min(allowed, key=lambda code: (abs(table[code] - d), abs(code), code))


def candidates(fit, shift_table, codes=None):
    """In-range roots, the vertex if in range, and both end codes."""
    table = _table(shift_table)
    allowed = _allowed(codes)
    low = min(table[code] for code in allowed)
    high = max(table[code] for code in allowed)
    c0, c1, c2 = fit

    points = []
    if abs(c2) > 1e-15:
        disc = c1 * c1 - 4 * c2 * c0
        if disc >= 0:
            root = math.sqrt(disc)
            points += [(-c1 + root) / (2 * c2), (-c1 - root) / (2 * c2)]
        points.append(-c1 / (2 * c2))
    elif abs(c1) > 1e-15:
        points.append(-c0 / c1)
    inside = [d for d in points if low <= d <= high]

    found = {_nearest_code(table, allowed, d) for d in inside}
    found.update((allowed[0], allowed[-1]))
    return sorted(found)


def choose_code(fit, shift_table, codes=None):
    """Candidate with the smallest fitted offset; returns (code, fitted mV)."""
    table = _table(shift_table)
    scored = [(abs(float(evaluate(fit, table[code]))), abs(code), code)
              for code in candidates(fit, table, codes)]
    best = min(scored)[2]
    return best, float(evaluate(fit, table[best]))


def side_codes(code):
    """Refit points on the side that holds the null, or None at code 0."""
    if code > 0:
        return (0, 32, 63)
    if code < 0:
        return (-63, -32, 0)
    return None


# ----------------------------------------------------------------- DAC figures
def step_mv(fit, shift_table, codes=None):
    """Largest output change between adjacent codes of the allowed set."""
    table = _table(shift_table)
    allowed = _allowed(codes)
    steps = [abs(table[k + 1] - table[k]) * abs(slope(fit, (table[k + 1] + table[k]) / 2))
             for k in allowed[:-1] if k + 1 in allowed]
    return float(max(steps))


def span_mv(fit, shift_table):
    """Smaller of the largest rise and fall of the fitted offset from code 0."""
    table = _table(shift_table)
    fitted = np.array([evaluate(fit, table[code]) for code in CODES])
    at_zero = float(evaluate(fit, table[0]))
    rise = float(fitted.max()) - at_zero
    fall = at_zero - float(fitted.min())
    span = min(rise, fall)
    return span if span > REACH_FLOOR_MV else 0.0


def before_over_span(offset0_mv, span):
    if not (math.isfinite(offset0_mv) and math.isfinite(span)):
        raise MeasurementError("offset or span is not finite")
    if span <= 0:
        raise MeasurementError("the DAC cannot move the offset both ways: span is zero")
    return offset0_mv / span


# ----------------------------------------------------------------- characterisation
def linear_slope(codes, offsets):
    codes = np.asarray(codes, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if codes.shape != offsets.shape or codes.size < 2 or np.ptp(codes) == 0:
        raise MeasurementError("a slope needs two or more distinct codes")
    if not np.all(np.isfinite(offsets)):
        raise MeasurementError("NaN or inf among the offsets")
    return float(np.polyfit(codes, offsets, 1)[0])


def roots_in_range(fit, shift_table):
    table = _table(shift_table)
    low, high = min(table.values()), max(table.values())
    c0, c1, c2 = fit
    if abs(c2) > 1e-15:
        disc = c1 * c1 - 4 * c2 * c0
        if disc < 0:
            return 0
        roots = {(-c1 + math.sqrt(disc)) / (2 * c2), (-c1 - math.sqrt(disc)) / (2 * c2)}
    elif abs(c1) > 1e-15:
        roots = {-c0 / c1}
    else:
        roots = set()
    return sum(1 for d in roots if low <= d <= high)


# ----------------------------------------------------------------- end steps
END_CODES = (62, 63, -62, -63)


def end_steps_mv(offsets):
    """Measured offset change from 62 to 63 and from -62 to -63, in mV."""
    missing = [code for code in END_CODES if code not in offsets]
    if missing:
        raise MeasurementError(f"end steps need offsets at codes {missing}")
    values = {code: float(offsets[code]) for code in END_CODES}
    if not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError("NaN or inf among the end offsets")
    return abs(values[63] - values[62]), abs(values[-63] - values[-62])


def worst_step_mv(fitted_step, offsets):
    """Larger of the fitted adjacent-code step and both measured end steps."""
    if not math.isfinite(fitted_step) or fitted_step < 0:
        raise MeasurementError(f"fitted step {fitted_step!r} is not a size")
    return max(fitted_step, *end_steps_mv(offsets))


# ----------------------------------------------------------------- linearity
def dnl_lsb(shift_table):
    """Largest |DNL| over every adjacent code pair, the sign change included.

    The LSB is the end-to-end shift over the 126 steps, so a step twice the
    average reads 1 LSB and a step backwards reads more than 1.
    """
    table = _table(shift_table)
    values = np.array([table[code] for code in CODES])
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if abs(lsb) < 1e-9:
        raise MeasurementError("the shift does not change from code -63 to +63")
    return float(np.max(np.abs(np.diff(values) / lsb - 1)))
