# ---------------------------------------------------------------------------
# noise.py  Input referral of the static noise estimate
# ---------------------------------------------------------------------------

import math

from fantail import MeasurementError

# Fundamental of a hard-switched quad, as a fraction of its static gain
SWITCHING_GAIN = 2 / math.pi


def input_noise_nv(output_density, static_gain):
    """Input-referred density in nV/rtHz from a .noise run with the quad held on."""
    for name, value in (("output density", output_density), ("static gain", static_gain)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} {value!r} is not a positive number")
    return 1e9 * output_density / (static_gain * SWITCHING_GAIN)
