#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_post.py  Running-loop margins from the injected tones
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError                                  # noqa: E402
from fantail.loop import (current_ratio, tian, tone_phasors,          # noqa: E402
                          unity_margin, voltage_ratio)
from fantail.wave import check_common_mode, read_wrdata, window_mean  # noqa: E402

# ----------------------------------------------------------------- window
# The deck's tones and LO both fit a whole number of periods into it.
T_START = 100e-9
T_STOP  = 300e-9

COLUMNS = ("time", "v(amp_p)", "v(amp_n)", "v(if_p)", "v(if_n)", "v(vcm)",
           "i(vs_p)", "i(vs_n)", "i(vsi_p)", "i(vsi_n)")


def single_column(path, name):
    data = read_wrdata(path, (name,))
    return data[name]


def return_ratio(folder, mode, tones):
    """Tian's return ratio at each tone, differential or common mode."""
    side = -1.0 if mode == "dm" else 1.0
    volt = read_wrdata(folder / f"loop_volt_{mode}", COLUMNS)
    curr = read_wrdata(folder / f"loop_curr_{mode}", COLUMNS)

    def phasors(wave, name):
        return tone_phasors(wave["time"], wave[name], tones, T_START, T_STOP)

    v_amp = phasors(volt, "v(amp_p)") + side * phasors(volt, "v(amp_n)")
    v_load = phasors(volt, "v(if_p)") + side * phasors(volt, "v(if_n)")
    i_amp = phasors(curr, "i(vs_p)") + side * phasors(curr, "i(vs_n)")
    i_injected = phasors(curr, "i(vsi_p)") + side * phasors(curr, "i(vsi_n)")

    cm_errors = []
    for wave in (volt, curr):
        common = (wave["v(if_p)"] + wave["v(if_n)"]) / 2 - wave["v(vcm)"]
        cm_errors.append(1e3 * window_mean(wave["time"], common, T_START, T_STOP))
    return tian(voltage_ratio(v_amp, v_load), current_ratio(i_amp, i_injected)), cm_errors


def ac_ratio(folder, mode):
    """The no-LO AC analysis's return ratio, rebuilt from its gain and phase."""
    data = read_wrdata(folder / f"loop_ac_{mode}", ("frequency", f"{mode}_db", f"{mode}_deg"))
    ratio = 10 ** (data[f"{mode}_db"] / 20) * np.exp(1j * np.radians(data[f"{mode}_deg"]))
    return data["frequency"], ratio


def at_tones(freqs, ratio, tones):
    """Gain in dB and phase in degrees of a swept ratio, read at the tones."""
    log_f, log_tones = np.log10(freqs), np.log10(tones)
    gain = np.interp(log_tones, log_f, 20 * np.log10(np.abs(ratio)))
    phase = np.interp(log_tones, log_f, np.degrees(np.unwrap(np.angle(ratio))))
    return gain, phase


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        tones = single_column(folder / "loop_tones", "tone_hz")
        lo_peak = float(single_column(folder / "loop_lo", "lo_peak_v")[0])
    except MeasurementError as error:
        print(f"loop_post: {error}", file=sys.stderr)
        return 1

    # Each margin row takes the lower of the running loop (transient) and
    # the no-LO state (AC), so both are printed under the row's figure.
    failed = False
    for mode in ("dm", "cm"):
        try:
            ratio, cm_errors = return_ratio(folder, mode, tones)
            for error in cm_errors:
                print(f"op_cm_error_mv = {abs(error):.3f}")
                check_common_mode(error)
            crossing, margin = unity_margin(tones, ratio)
            print(f"run_f_{mode} = {crossing:.5g}")
            print(f"run_pm_{mode}_deg = {margin:.3f}")
            print(f"pm_{mode}_deg = {margin:.3f}")

            freqs, static = ac_ratio(folder, mode)
            crossing, margin = unity_margin(freqs, static)
            print(f"nolo_f_{mode} = {crossing:.5g}")
            print(f"nolo_pm_{mode}_deg = {margin:.3f}")
            print(f"pm_{mode}_deg = {margin:.3f}")
        except MeasurementError as error:
            print(f"loop_post: {mode}: {error}", file=sys.stderr)
            failed = True
            continue

        # With the LO off the transient sees the same static circuit as
        # the AC analysis, which checks the method.
        if lo_peak == 0:
            gain, phase = at_tones(freqs, static, tones)
            error_db = np.abs(20 * np.log10(np.abs(ratio)) - gain)
            error_deg = np.abs((np.degrees(np.angle(ratio)) - phase + 180) % 360 - 180)
            print(f"check_{mode}_max_db = {error_db.max():.3f}")
            print(f"check_{mode}_max_deg = {error_deg.max():.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
