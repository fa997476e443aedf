#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerdown_post.py  Off current and wake time from the power-down testbench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError                              # noqa: E402
from fantail.wake import off_current, running_figures, settle_time  # noqa: E402
from fantail.wave import read_wrdata, window_mean                  # noqa: E402

CODES = (-63, 63)

COLUMNS = ("time", "v(if_p)", "v(if_n)", "i(vdd)", "i(vcm)", "i(vgate)")

NAMES = ("v_rf", "f_if", "t_off_start", "t_off_stop", "t_on", "t_end", "t_hold", "t_step",
         "gain_band_db", "offset_band_mv", "cm_band_mv")


def conditions(folder):
    values = read_wrdata(folder / "powerdown_conditions", ("condition",))["condition"]
    if values.shape != (len(NAMES),):
        raise MeasurementError(f"powerdown_conditions does not hold {len(NAMES)} values")
    return dict(zip(NAMES, (float(value) for value in values)))


def measure(path, run):
    wave = read_wrdata(path, COLUMNS)
    t = wave["time"]

    # power-down: supply and reference currents, output level
    window = (run["t_off_start"], run["t_off_stop"])
    current = off_current(t, [wave["i(vdd)"], wave["i(vcm)"], wave["i(vgate)"]], *window)
    level = max(abs(window_mean(t, wave[name], *window)) for name in ("v(if_p)", "v(if_n)"))

    # wake: each figure against its own final value
    period = 1 / run["f_if"]
    ends, gain, offset, cm = running_figures(t, wave["v(if_p)"], wave["v(if_n)"], run["v_rf"],
                                             run["f_if"], run["t_on"] + period, run["t_end"],
                                             run["t_step"])
    wake = {name: settle_time(ends, values, band, run["t_hold"]) - run["t_on"]
            for name, values, band in (("gain", gain, run["gain_band_db"]),
                                       ("offset", offset, 1e-3 * run["offset_band_mv"]),
                                       ("cm", cm, 1e-3 * run["cm_band_mv"]))}
    return current, level, wake, gain[-1], offset[-1], cm[-1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run = conditions(folder)
    except MeasurementError as error:
        print(f"powerdown_post: {error}", file=sys.stderr)
        return 1

    failed = False
    for code in CODES:
        try:
            current, level, wake, gain_db, _, cm = measure(folder / f"powerdown_{code}", run)
        except MeasurementError as error:
            print(f"powerdown_post: code {code}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"trim_code = {code}")
        print(f"off_current_ua = {1e6 * current:.4f}")
        print(f"off_output_mv = {1e3 * level:.3f}")
        print(f"wake_gain_us = {1e6 * wake['gain']:.3f}")
        print(f"wake_offset_us = {1e6 * wake['offset']:.3f}")
        print(f"wake_cm_us = {1e6 * wake['cm']:.3f}")
        print(f"wake_us = {1e6 * max(wake.values()):.3f}")
        print(f"final_gain_db = {gain_db:.3f}")
        print(f"final_cm_mv = {1e3 * cm:.2f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
