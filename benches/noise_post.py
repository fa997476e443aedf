#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_post.py  Input-referred noise through the running conversion gain
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError                                  # noqa: E402
from fantail.noise import input_noise_nv                              # noqa: E402
from fantail.wave import (check_common_mode, common_mode_error_mv,    # noqa: E402
                          read_wrdata, tone_phasor)

CODES = (-63, 0, 63)


def at_frequency(path, name, frequency):
    data = read_wrdata(path, ("frequency", name))
    sweep, value = data["frequency"], data[name]
    if not sweep[0] <= frequency <= sweep[-1]:
        raise MeasurementError(f"{path}: {frequency} Hz is outside the sweep")
    if np.any(value <= 0):
        raise MeasurementError(f"{path}: {name} is not positive everywhere")
    return float(np.exp(np.interp(math.log(frequency), np.log(sweep), np.log(value))))


def conditions(folder):
    values = read_wrdata(folder / "noise_conditions", ("condition",))["condition"]
    if values.shape != (4,):
        raise MeasurementError("noise_conditions does not hold four values")
    f_if, v_rf, t_start, t_stop = (float(value) for value in values)
    return f_if, v_rf, t_start, t_stop


def running_gain(path, f_if, v_rf, t_start, t_stop):
    """IF amplitude at f_if over the source's open-circuit amplitude, LO running."""
    wave = read_wrdata(path, ("time", "v(if_p)", "v(if_n)", "v(vcm)"))
    check_common_mode(common_mode_error_mv(wave["v(if_p)"], wave["v(if_n)"],
                                           float(wave["v(vcm)"][-1])))
    phasor = tone_phasor(wave["time"], wave["v(if_p)"] - wave["v(if_n)"], f_if, t_start, t_stop)
    return abs(phasor) / v_rf


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        f_if, v_rf, t_start, t_stop = conditions(folder)
    except MeasurementError as error:
        print(f"noise_post: {error}", file=sys.stderr)
        return 1

    failed = False
    for code in CODES:
        try:
            gain = running_gain(folder / f"noise_tran_{code}", f_if, v_rf, t_start, t_stop)
            static = at_frequency(folder / f"noise_gain_{code}", "gain", f_if)
            density = at_frequency(folder / f"noise_out_{code}", "onoise_spectrum", f_if)
            noise = input_noise_nv(density, gain)
        except MeasurementError as error:
            print(f"noise_post: code {code}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"trim_code = {code}")
        print(f"running_gain_db = {20 * math.log10(gain):.3f}")
        print(f"static_gain_db = {20 * math.log10(static):.3f}")
        print(f"vn_in_nv = {noise:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
