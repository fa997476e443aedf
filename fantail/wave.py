# ---------------------------------------------------------------------------
# wave.py  Waveform files, window means and tone phasors
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from fantail import MeasurementError


# ----------------------------------------------------------------- files
def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: a field is not a number ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: NaN or inf in the data")
    columns = {name: data[:, k] for k, name in enumerate(header)}
    missing = [name for name in names if name not in columns]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)}")
    scale = columns[header[0]]
    if len(scale) > 1 and not np.all(np.diff(scale) > 0):
        raise MeasurementError(f"{path}: {header[0]} is not strictly increasing")
    return columns


# ----------------------------------------------------------------- windows
def _clip(t, v, t0, t1):
    """Samples inside [t0, t1] with linearly interpolated end points."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise MeasurementError("time and value arrays differ in shape")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or inf in the waveform")
    if not t1 > t0:
        raise MeasurementError(f"empty window {t0} to {t1}")
    if len(t) < 2 or t[0] > t0 or t[-1] < t1:
        raise MeasurementError(f"data cover {t[0] if len(t) else 'nothing'} to "
                               f"{t[-1] if len(t) else ''}, not the window {t0} to {t1}")
    inside = (t > t0) & (t < t1)
    tw = np.concatenate(([t0], t[inside], [t1]))
    vw = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    return tw, vw


def window_mean(t, v, t0, t1):
    tw, vw = _clip(t, v, t0, t1)
    return float(np.trapezoid(vw, tw) / (t1 - t0))


def tone_phasor(t, v, freq, t0, t1):
    """Complex peak amplitude of v at freq over a whole number of periods."""
    if not freq > 0:
        raise MeasurementError(f"frequency {freq} is not positive")
    periods = (t1 - t0) * freq
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(f"window holds {periods} periods, not a whole number")
    tw, vw = _clip(t, v, t0, t1)

    # Exact integral of the piecewise-linear interpolant against exp(-j w t)
    w = 2 * math.pi * freq
    h = np.diff(tw)
    slope = np.diff(vw) / h
    e0 = np.exp(-1j * w * tw[:-1])
    e1 = np.exp(-1j * w * tw[1:])
    segment = (1j / w) * (vw[1:] * e1 - vw[:-1] * e0) + (slope / w**2) * (e1 - e0)
    return complex(2 * segment.sum() / (t1 - t0))


def tone_amplitude(t, v, freq, t0, t1):
    return abs(tone_phasor(t, v, freq, t0, t1))


# ----------------------------------------------------------------- common mode
def common_mode_error_mv(v_p, v_n, vcm):
    """Final IF common mode less the reference, in mV."""
    end_p = float(np.atleast_1d(np.asarray(v_p, dtype=float))[-1])
    end_n = float(np.atleast_1d(np.asarray(v_n, dtype=float))[-1])
    if not (math.isfinite(end_p) and math.isfinite(end_n) and math.isfinite(vcm)):
        raise MeasurementError("common mode from a non-finite value")
    return 1e3 * ((end_p + end_n) / 2 - vcm)


def mean_common_mode_error_mv(t, v_p, v_n, vcm, t0, t1):
    """IF common mode averaged over [t0, t1] less the reference, in mV.

    A clipping run carries common-mode ripple at twice the IF, so its last
    sample says little about whether the loop settled; a whole IF period's
    mean does.
    """
    if not math.isfinite(vcm):
        raise MeasurementError("common mode from a non-finite reference")
    mean = window_mean(t, (np.asarray(v_p, dtype=float) + np.asarray(v_n, dtype=float)) / 2,
                       t0, t1)
    return 1e3 * (mean - vcm)


def check_common_mode(error_mv, limit_mv=30.0):
    if not math.isfinite(error_mv) or abs(error_mv) > limit_mv:
        raise MeasurementError(f"IF common mode is {error_mv:.1f} mV from its reference, "
                               f"beyond {limit_mv} mV: the loop did not settle")
    return error_mv
