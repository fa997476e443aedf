#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# mixer_post.py  Gain and power from the mixer testbench
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError                      # noqa: E402
from fantail.power import mean_power                      # noqa: E402
from fantail.wave import (check_common_mode, common_mode_error_mv,  # noqa: E402
                          read_wrdata, tone_phasor)

CODES = (-63, 0, 63)

COLUMNS = ("time", "v(if_p)", "v(if_n)", "v(vdd)", "v(vcm)", "v(vgate)",
           "i(vdd)", "i(vcm)", "i(vgate)")


def conditions(folder):
    """RF amplitude, IF and windows as the deck ran them."""
    values = read_wrdata(folder / "mixer_conditions", ("condition",))["condition"]
    if values.shape != (8,):
        raise MeasurementError("mixer_conditions does not hold eight values")
    v_rf, f_if, t_start, t_stop, f_low, t_low, f_high, t_high = (float(v) for v in values)
    return {"v_rf": v_rf, "t_start": t_start, "gain": (f_if, t_stop),
            "response": (("if_low", f_low, t_low), ("if_high", f_high, t_high))}


def measure(path, run, f_if, t_stop):
    wave = read_wrdata(path, COLUMNS)
    t = wave["time"]
    t_start = run["t_start"]
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    gain = abs(tone_phasor(t, differential, f_if, t_start, t_stop)) / run["v_rf"]

    # ngspice gives a source's current flowing in at its + node, so the
    # current it delivers to the circuit is the negative.
    power = mean_power(t, [(wave["v(vdd)"], -wave["i(vdd)"]),
                           (wave["v(vcm)"], -wave["i(vcm)"]),
                           (wave["v(vgate)"], -wave["i(vgate)"])], t_start, t_stop)
    cm_error = common_mode_error_mv(wave["v(if_p)"], wave["v(if_n)"], float(wave["v(vcm)"][-1]))
    return 20 * math.log10(gain), 1e3 * power, cm_error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run = conditions(folder)
    except MeasurementError as error:
        print(f"mixer_post: {error}", file=sys.stderr)
        return 1

    failed = False
    for code in CODES:
        try:
            gain_db, power_mw, cm_error = measure(folder / f"mixer_{code}", run, *run["gain"])
            print(f"if_cm_error_mv = {cm_error:.2f}")
            check_common_mode(cm_error)
        except MeasurementError as error:
            print(f"mixer_post: code {code}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"trim_code = {code}")
        print(f"gain_db = {gain_db:.3f}")
        if code == 0:
            print(f"power_mw = {power_mw:.4f}")

    # IF roll-off from 2 MHz to 10 MHz, which bounds the IF band
    response = {}
    for name, f_if, t_stop in run["response"]:
        try:
            response[name], _, cm_error = measure(folder / f"mixer_{name}", run, f_if, t_stop)
            check_common_mode(cm_error)
        except MeasurementError as error:
            print(f"mixer_post: {name}: {error}", file=sys.stderr)
            failed = True
    if len(response) == len(run["response"]):
        print(f"gain_if_low_db = {response['if_low']:.3f}")
        print(f"gain_if_high_db = {response['if_high']:.3f}")
        print(f"if_rolloff_db = {response['if_low'] - response['if_high']:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
