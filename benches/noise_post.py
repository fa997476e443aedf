#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_post.py  Input-referred noise from the static noise deck
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError                       # noqa: E402
from fantail.noise import SWITCHING_GAIN, input_noise_nv   # noqa: E402
from fantail.wave import read_wrdata                       # noqa: E402

F_NOISE = 1e6
CODES   = (-63, 0, 63)


def at_frequency(path, name):
    data = read_wrdata(path, ("frequency", name))
    frequency, value = data["frequency"], data[name]
    if not frequency[0] <= F_NOISE <= frequency[-1]:
        raise MeasurementError(f"{path}: {F_NOISE} Hz is outside the sweep")
    if np.any(value <= 0):
        raise MeasurementError(f"{path}: {name} is not positive everywhere")
    return float(np.exp(np.interp(math.log(F_NOISE), np.log(frequency), np.log(value))))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failed = False
    for code in CODES:
        try:
            gain = at_frequency(folder / f"noise_gain_{code}", "gain")
            density = at_frequency(folder / f"noise_out_{code}", "onoise_spectrum")
            noise = input_noise_nv(density, gain)
        except MeasurementError as error:
            print(f"noise_post: code {code}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"trim_code = {code}")
        print(f"switched_gain_db = {20 * math.log10(gain * SWITCHING_GAIN):.3f}")
        print(f"vn_in_nv = {noise:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
