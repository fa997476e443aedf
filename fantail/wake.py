# ---------------------------------------------------------------------------
# wake.py  Off current and wake time from a power-down transient
# ---------------------------------------------------------------------------

import math

import numpy as np

from fantail import MeasurementError
from fantail.wave import tone_phasor, window_mean


# ----------------------------------------------------------------- off current
def off_current(t, currents, t0, t1):
    """Sum of the mean currents that the listed sources deliver, each taken by size."""
    if not currents:
        raise MeasurementError("no source currents to sum")
    return float(sum(abs(window_mean(t, current, t0, t1)) for current in currents))


# ----------------------------------------------------------------- running figures
def running_figures(t, v_p, v_n, v_rf, f_if, t_first, t_last, step):
    """Gain (dB), differential mean (V) and common mode (V) over one IF period.

    Each window ends at the time it is given, so a figure is never credited
    before its whole window has passed.
    """
    if not (v_rf > 0 and f_if > 0 and step > 0):
        raise MeasurementError("RF amplitude, IF and step must be positive")
    period = 1 / f_if
    if t_first - period < t[0] - 1e-15 or t_last > t[-1] + 1e-15 or t_last < t_first:
        raise MeasurementError(f"windows {t_first - period} to {t_last} fall outside the data")
    v_p = np.asarray(v_p, dtype=float)
    v_n = np.asarray(v_n, dtype=float)
    differential = v_p - v_n
    common = (v_p + v_n) / 2
    ends = np.arange(t_first, t_last + step / 2, step)
    ends[-1] = min(ends[-1], t_last)
    gain, offset, cm = [], [], []
    for end in ends:
        amplitude = abs(tone_phasor(t, differential, f_if, end - period, end)) / v_rf
        gain.append(20 * math.log10(amplitude) if amplitude > 0 else -math.inf)
        offset.append(window_mean(t, differential, end - period, end))
        cm.append(window_mean(t, common, end - period, end))
    return ends, np.array(gain), np.array(offset), np.array(cm)


def settle_time(ends, values, band, hold):
    """First window end after which every value stays within band of the last.

    The last value stands for the final one, so the record must hold the
    band for at least hold before its end, or the settling is undecided.
    """
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if ends.shape != values.shape or len(ends) < 2:
        raise MeasurementError("settling needs two or more windows of equal count")
    if not band > 0:
        raise MeasurementError(f"band {band} is not positive")
    outside = np.flatnonzero(~(np.abs(values - values[-1]) <= band))
    if len(outside) == 0:
        settled = ends[0]
    elif outside[-1] == len(ends) - 1:
        raise MeasurementError("the last window is outside its own band")
    else:
        settled = ends[outside[-1] + 1]
    if ends[-1] - settled < hold:
        raise MeasurementError(f"settled at {settled:.3e} s, less than {hold:.3e} s "
                               f"before the record ends: undecided")
    return float(settled)
