# ---------------------------------------------------------------------------
# noise.py  Input referral of the static noise estimate
# ---------------------------------------------------------------------------

import math

from fantail import MeasurementError


def input_noise_nv(output_density, conversion_gain):
    """Input-referred density in nV/rtHz: static output noise over the running gain."""
    for name, value in (("output density", output_density), ("conversion gain", conversion_gain)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} {value!r} is not a positive number")
    return 1e9 * output_density / conversion_gain
