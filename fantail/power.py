# ---------------------------------------------------------------------------
# power.py  Mean power drawn from supply and reference pins
# ---------------------------------------------------------------------------

import numpy as np

from fantail import MeasurementError
from fantail.wave import window_mean


def mean_power(t, sources, t0, t1):
    """Mean of sum(v * i) over the window; i is the current each source delivers."""
    if not sources:
        raise MeasurementError("no sources to sum")
    t = np.asarray(t, dtype=float)
    total = np.zeros_like(t)
    for voltage, current in sources:
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape) \
            if np.ndim(voltage) == 0 else np.asarray(voltage, dtype=float)
        current = np.asarray(current, dtype=float)
        if voltage.shape != t.shape or current.shape != t.shape:
            raise MeasurementError("voltage, current and time differ in length")
        total = total + voltage * current
    return window_mean(t, total, t0, t1)
