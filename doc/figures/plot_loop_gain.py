#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_loop_gain.py  Differential loop gain, schematic op-amp, extracted core
# ---------------------------------------------------------------------------
# Writes doc/figures/loop_gain.png from the loop testbench's output in a
# sign-off run (build/signoff/fantail by default).

import numpy as np

from figure_run import COLORS, CORNERS, SOURCE, fail, run_folder, save

# after figure_run, which picks the backend and puts benches on the path
import loop_post
import matplotlib.pyplot as plt
from fantail import MeasurementError
from fantail.loop import phase_deg, unity_margin
from fantail.records import one_figure, printed_figures

F_LOW  = 1e6
F_HIGH = 300e6


def check_printed(printed, name_f, name_pm, crossing, margin):
    """The crossing drawn must be the one the run printed."""
    f_printed, pm_printed = one_figure(printed, name_f), one_figure(printed, name_pm)
    if abs(crossing / f_printed - 1) > 1e-4 or abs(margin - pm_printed) > 0.001:
        raise MeasurementError(f"{crossing:.5g} Hz and {margin:.3f} deg, but post.log printed "
                               f"{f_printed:.5g} Hz and {pm_printed:.3f} deg")


def corner_loop(folder):
    """Running loop at the tones and, when present, the no-LO AC sweep."""
    printed = printed_figures(folder / "post.log")
    tones = loop_post.single_column(folder / "loop_tones", "tone_hz")
    running, _ = loop_post.return_ratio(folder, "dm", tones)
    crossing, margin = unity_margin(tones, running)
    check_printed(printed, "run_f_dm", "run_pm_dm_deg", crossing, margin)
    curves = {"running": (tones, running, crossing, margin)}

    if (folder / "loop_ac_dm").exists():
        freqs, static = loop_post.ac_ratio(folder, "dm")
        crossing, margin = unity_margin(freqs, static)
        check_printed(printed, "nolo_f_dm", "nolo_pm_dm_deg", crossing, margin)
        curves["ac"] = (freqs, static, crossing, margin)
    return curves


def main():
    run = run_folder()
    found, problems = {}, []
    for corner in CORNERS:
        try:
            found[corner] = corner_loop(run / "spec/loop" / corner)
        except MeasurementError as error:
            problems.append(f"{corner}: {error}")
    if problems:
        fail("plot_loop_gain.py", problems)

    figure, (gain_axis, phase_axis) = plt.subplots(1, 2, figsize=(6.4, 3.2), sharex=True)
    margins = ["phase margin (deg)", "running / no LO"]
    for corner in CORNERS:
        color = COLORS[corner]
        freqs, ratio, crossing, margin = found[corner]["running"]
        gain_axis.semilogx(freqs, 20 * np.log10(np.abs(ratio)), "o-", color=color, ms=2.5,
                           lw=0.9, label=corner)
        phase_axis.semilogx(freqs, phase_deg(ratio), "o-", color=color, ms=2.5, lw=0.9)
        gain_axis.plot(crossing, 0, "D", color=color, mec="black", mew=0.6, ms=4.5, zorder=4)
        phase_axis.plot(crossing, margin - 180, "D", color=color, mec="black", mew=0.6, ms=4.5,
                        zorder=4)
        line = f"{corner:8s} {margin:5.1f}"

        if "ac" in found[corner]:
            freqs, ratio, crossing, margin = found[corner]["ac"]
            shown = (freqs >= F_LOW) & (freqs <= F_HIGH)
            gain_axis.semilogx(freqs[shown], 20 * np.log10(np.abs(ratio[shown])), "--",
                               color=color, lw=0.8, alpha=0.7)
            phase_axis.semilogx(freqs[shown], phase_deg(ratio)[shown], "--", color=color,
                                lw=0.8, alpha=0.7)
            gain_axis.plot(crossing, 0, "D", mfc="white", mec=color, mew=0.9, ms=4.5, zorder=4)
            phase_axis.plot(crossing, margin - 180, "D", mfc="white", mec=color, mew=0.9,
                            ms=4.5, zorder=4)
            line += f" / {margin:5.1f}"
        margins.append(line)

    gain_axis.plot([], [], "o-", color="0.3", ms=2.5, lw=0.9, label="running loop, per tone")
    gain_axis.plot([], [], "--", color="0.3", lw=0.8, label="no LO, AC")
    gain_axis.plot([], [], "D", color="0.6", mec="black", mew=0.6, ms=4.5,
                   label="unity crossing")
    gain_axis.axhline(0, color="black", lw=0.6)
    phase_axis.axhline(-180, color="black", lw=0.6)
    phase_axis.text(0.03, 0.04, "\n".join(margins), transform=phase_axis.transAxes,
                    family="monospace", fontsize=5.5, va="bottom",
                    bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    gain_axis.set_xlim(F_LOW, F_HIGH)
    phase_axis.set_ylim(-240, 0)
    gain_axis.set_ylabel(f"loop gain (dB)\n{SOURCE}")
    phase_axis.set_ylabel(f"loop phase (deg)\n{SOURCE}")
    for axis in (gain_axis, phase_axis):
        axis.set_xlabel("frequency (Hz)")
        axis.grid(alpha=0.3, which="both")
    gain_axis.legend(fontsize=5.5, ncol=2, loc="upper right")
    figure.suptitle("Differential loop gain, running loop (transient Tian injections) and no LO "
                    f"(AC)\n({SOURCE})", fontsize=8.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "loop_gain.png", "plot_loop_gain.py", run)


if __name__ == "__main__":
    main()
