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

# ----------------------------------------------------------------- bench settings
RF_DBM     = -40.0
F_IF       = 5e6
T_START    = 100e-9
T_STOP     = 300e-9
CODES      = (-63, 0, 63)

# IF response runs: name, IF, end of window
RESPONSE   = (("if2", 2e6, 600e-9), ("if10", 10e6, 300e-9))

# open-circuit differential peak of the 100 ohm source at RF_DBM available
V_RF = math.sqrt(800 * 1e-3 * 10 ** (RF_DBM / 10))

COLUMNS = ("time", "v(if_p)", "v(if_n)", "v(vdd)", "v(vcm)", "v(vgate)",
           "i(vdd)", "i(vcm)", "i(vgate)")


def measure(path, f_if=F_IF, t_stop=T_STOP):
    wave = read_wrdata(path, COLUMNS)
    t = wave["time"]
    differential = wave["v(if_p)"] - wave["v(if_n)"]
    gain = abs(tone_phasor(t, differential, f_if, T_START, t_stop)) / V_RF

    # ngspice gives a source's current flowing in at its + node, so the
    # current it delivers to the circuit is the negative.
    power = mean_power(t, [(wave["v(vdd)"], -wave["i(vdd)"]),
                           (wave["v(vcm)"], -wave["i(vcm)"]),
                           (wave["v(vgate)"], -wave["i(vgate)"])], T_START, t_stop)
    cm_error = common_mode_error_mv(wave["v(if_p)"], wave["v(if_n)"], float(wave["v(vcm)"][-1]))
    return 20 * math.log10(gain), 1e3 * power, cm_error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    failed = False
    for code in CODES:
        try:
            gain_db, power_mw, cm_error = measure(folder / f"mixer_{code}")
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
    for name, f_if, t_stop in RESPONSE:
        try:
            response[name], _, cm_error = measure(folder / f"mixer_{name}", f_if, t_stop)
            check_common_mode(cm_error)
        except MeasurementError as error:
            print(f"mixer_post: {name}: {error}", file=sys.stderr)
            failed = True
    if len(response) == len(RESPONSE):
        print(f"gain_2mhz_db = {response['if2']:.3f}")
        print(f"gain_10mhz_db = {response['if10']:.3f}")
        print(f"if_rolloff_db = {response['if2'] - response['if10']:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
