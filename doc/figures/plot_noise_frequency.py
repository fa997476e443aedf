#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_noise_frequency.py  Input noise density, schematic op-amp, extracted core
# ---------------------------------------------------------------------------
# Writes doc/figures/noise_frequency.png from the noise testbench's output
# in a sign-off run (build/signoff/fantail by default).

import math

import numpy as np

from figure_run import COLORS, CORNERS, SOURCE, fail, run_folder, save

# after figure_run, which picks the backend and puts benches on the path
import matplotlib.pyplot as plt
import noise_post
from fantail import MeasurementError
from fantail.noise import input_noise_nv
from fantail.records import figures_by, printed_figures
from fantail.wave import read_wrdata

LIMIT_NV = 12.0
F_LOW    = 100e3
F_HIGH   = 10e6
STYLES   = {-63: "--", 0: "-", 63: "--"}


def corner_curves(folder):
    """{code: (frequency, nV/rtHz, nV/rtHz at the IF)}, each through its own running gain."""
    f_if, v_rf, t_start, t_stop = noise_post.conditions(folder)
    printed = figures_by(printed_figures(folder / "post.log"), "trim_code")
    curves = {}
    for code in noise_post.CODES:
        gain = noise_post.running_gain(folder / f"noise_tran_{code}", f_if, v_rf, t_start, t_stop)
        data = read_wrdata(folder / f"noise_out_{code}", ("frequency", "onoise_spectrum"))
        frequency, density = data["frequency"], data["onoise_spectrum"]
        if frequency[0] > F_LOW or frequency[-1] < F_HIGH:
            raise MeasurementError(f"noise_out_{code} does not cover {F_LOW:g} to {F_HIGH:g} Hz")
        noise = np.array([input_noise_nv(float(value), gain) for value in density])

        # The curve must pass through the figure that the run printed.
        at_if = input_noise_nv(noise_post.at_frequency(
            folder / f"noise_out_{code}", "onoise_spectrum", f_if), gain)
        if code not in printed or "vn_in_nv" not in printed[code]:
            raise MeasurementError(f"post.log printed no vn_in_nv for code {code}")
        if abs(at_if - printed[code]["vn_in_nv"]) > 0.001:
            raise MeasurementError(f"code {code}: {at_if:.4f} nV/rtHz at {f_if:g} Hz, "
                                   f"post.log printed {printed[code]['vn_in_nv']}")
        curves[code] = (frequency, noise, at_if)
    return f_if, curves


def main():
    run = run_folder()
    found, problems = {}, []
    for corner in CORNERS:
        try:
            found[corner] = corner_curves(run / "spec/noise" / corner)
        except MeasurementError as error:
            problems.append(f"{corner}: {error}")
    if problems:
        fail("plot_noise_frequency.py", problems)
    f_ifs = {f_if for f_if, _ in found.values()}
    if len(f_ifs) != 1:
        fail("plot_noise_frequency.py", [f"corners refer at different IFs: {sorted(f_ifs)}"])
    f_if = f_ifs.pop()

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in CORNERS:
        for code, (frequency, noise, at_if) in found[corner][1].items():
            axis.semilogx(frequency, noise, STYLES[code], color=COLORS[corner], lw=1.1,
                          label=corner if code == 0 else None)
            axis.plot(f_if, at_if, ".", color=COLORS[corner], ms=4)
    axis.plot([], [], "-", color="0.3", lw=1.1, label="code 0")
    axis.plot([], [], "--", color="0.3", lw=1.1, label="codes -63 and +63")
    axis.plot(f_if, LIMIT_NV, "v", color="tab:red", ms=7,
              label=f"limit at {f_if / 1e6:g} MHz, {LIMIT_NV:g} nV/rtHz")
    axis.axhline(LIMIT_NV, color="tab:red", lw=0.8, alpha=0.4)
    axis.axvline(f_if, color="0.5", lw=0.6, alpha=0.6)

    axis.set_xlim(F_LOW, F_HIGH)
    axis.set_ylim(0, math.ceil(LIMIT_NV * 1.25))
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel(f"input-referred noise (nV/rtHz)\n{SOURCE}")
    axis.set_title("Input-referred noise, .noise estimate with the switches held static\n"
                   f"({SOURCE}, referred through the running gain at {f_if / 1e6:g} MHz)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(ncol=4, loc="upper left")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "noise_frequency.png", "plot_noise_frequency.py", run)


if __name__ == "__main__":
    main()
