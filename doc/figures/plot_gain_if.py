#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_gain_if.py  Model gain against IF frequency, transistor markers
# ---------------------------------------------------------------------------
# Writes doc/figures/gain_if.png from make model-sweeps' gain_if.txt and the
# mixer testbench's post.log in a sign-off run (build/signoff/fantail by
# default).

import argparse
from pathlib import Path

from figure_run import COLORS, CORNERS, ROOT, SOURCE, fail, save

# after figure_run, which picks the backend and puts benches on the path
import matplotlib.pyplot as plt
import mixer_post
from fantail import MeasurementError
from fantail.records import figures_by, one_figure, printed_figures
from fantail.sweep import read_table

SWEEPS = ROOT / "build/records/model-sweeps/gain_if.txt"


def transistor_gains(folder):
    """(frequency, gain) at code 0 from the mixer testbench: 5 MHz and the band edges."""
    pairs = printed_figures(folder / "post.log")
    run = mixer_post.conditions(folder)

    # Each code's group opens with trim_code; its common-mode line comes before it.
    groups = figures_by([pair for pair in pairs if pair[0] != "if_cm_error_mv"], "trim_code")
    if 0.0 not in groups or "gain_db" not in groups[0.0]:
        raise MeasurementError(f"{folder}/post.log: no gain_db at code 0")
    (_, f_low, _), (_, f_high, _) = run["response"]
    return [(f_low, one_figure(pairs, "gain_if_low_db")),
            (run["gain"][0], groups[0.0]["gain_db"]),
            (f_high, one_figure(pairs, "gain_if_high_db"))]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build/signoff/fantail",
                        help="sign-off run with the mixer testbench at each corner")
    parser.add_argument("--sweeps", type=Path, default=SWEEPS)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()
    corners = args.corners.split(",")
    if not (args.run / "spec").is_dir() or not (args.run / "report.json").is_file():
        fail("plot_gain_if.py", [f"{args.run}: not a sign-off run (no spec folder or "
                                 "report.json)"])

    problems, model, markers = [], {}, {}
    try:
        model_run, rows = read_table(args.sweeps, ("corner", "f_if_mhz", "gain_db"))
    except MeasurementError as error:
        fail("plot_gain_if.py", [str(error)])
    if Path(model_run).resolve() != args.run.resolve():
        fail("plot_gain_if.py", [f"{args.sweeps} holds the model of {model_run}, not of "
                                 f"{args.run}: run make model-sweeps on that run first"])
    for corner in corners:
        points = sorted((row["f_if_mhz"] * 1e6, row["gain_db"]) for row in rows
                        if row["corner"] == corner)
        if len(points) < 2:
            problems.append(f"{corner}: {len(points)} model points in {args.sweeps}")
        model[corner] = points
        try:
            markers[corner] = transistor_gains(args.run / "spec/mixer" / corner)
        except MeasurementError as error:
            problems.append(f"{corner}: {error}")
    if problems:
        fail("plot_gain_if.py", problems)

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for corner in corners:
        freqs, gains = zip(*model[corner])
        axis.semilogx(freqs, gains, "-", color=COLORS[corner], lw=1.0, label=f"{corner} model")
        freqs, gains = zip(*markers[corner])
        axis.semilogx(freqs, gains, "o", color=COLORS[corner], mec="black", mew=0.5, ms=4)
    axis.plot([], [], "o", color="0.6", mec="black", mew=0.5, ms=4,
              label="transistors, mixer testbench (run below)")
    axis.set_xlabel("IF frequency (Hz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, loc="lower left")
    axis.set_title("Conversion gain against IF frequency, code 0, -40 dBm RF\n"
                   f"lines: model fitted in the run below from the {SOURCE}\n"
                   f"markers: transistors, {SOURCE}", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "gain_if.png", "plot_gain_if.py", args.run)


if __name__ == "__main__":
    main()
