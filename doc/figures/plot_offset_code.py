#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_offset_code.py  Offset and gate shift against trim code
# ---------------------------------------------------------------------------
# Writes doc/figures/offset_code.png from the trim testbench's waveforms,
# session logs and printed figures in a sign-off run (build/signoff/fantail
# by default).

import numpy as np

from figure_run import COLORS, CORNERS, SOURCE, fail, run_folder, save

# after figure_run, which picks the backend and puts benches on the path
import matplotlib.pyplot as plt
from matplotlib.colors import to_rgb
import trim as trim_bench
from fantail import MeasurementError
from fantail.records import (one_figure, printed_figures,
                             shift_table_from_log, trim_offsets_mv)
from fantail.trim import CODES, choose_code, evaluate, side_codes

LIMIT_MV = 3.0
SAMPLES  = 8


class Replay:
    """The trim testbench's interface, answered from a finished sample's files."""

    def __init__(self, table, offsets):
        self.table = table
        self.offsets = offsets

    def shift_table(self):
        return self.table

    def offset(self, code):
        if code not in self.offsets:
            raise MeasurementError(f"the run has no waveform at code {code}")
        return self.offsets[code]


def light(color, share=0.55):
    """color mixed with white; flat tints keep the PNG small where alpha would not."""
    return tuple(channel + (1 - channel) * share for channel in to_rgb(color))


def near(value, printed, what):
    # the command log prints four decimals
    if abs(value - printed) > 6e-5:
        raise MeasurementError(f"{what} is {value:.5f} here, {printed} in command.log")


def sample(folder):
    """Shift table, measured offsets, both fits and the chosen code of one sample."""
    printed = printed_figures(folder / "command.log")
    table = shift_table_from_log(folder / "trim.log")
    bench = Replay(table, trim_offsets_mv(folder, trim_bench.WINDOW))
    _, full, code, after, _ = trim_bench.trim_search(bench)
    side = side_codes(choose_code(full, table)[0])
    local = trim_bench.fit_at(bench, table, side) if side else None

    near(table[63], one_figure(printed, "shift_63_mv"), "shift at code 63")
    near(table[-63], one_figure(printed, "shift_m63_mv"), "shift at code -63")
    near(bench.offset(0), one_figure(printed, "offset_before_mv"), "offset at code 0")
    near(after, one_figure(printed, "offset_after_mv"), "offset after trim")
    if code != one_figure(printed, "trim_code"):
        raise MeasurementError(f"code {code} here, {one_figure(printed, 'trim_code'):g} in "
                               "command.log")
    return {"table": table, "offsets": bench.offsets, "full": full, "side": side,
            "local": local, "code": code, "after": after}


def main():
    run = run_folder()
    found, problems = {corner: [] for corner in CORNERS}, []
    for corner in CORNERS:
        folders = sorted((run / "spec/trim").glob(f"{corner}_sample_*"))
        if len(folders) != SAMPLES:
            problems.append(f"{corner}: {len(folders)} trim samples, not {SAMPLES}")
        for folder in folders:
            try:
                found[corner].append(sample(folder))
            except MeasurementError as error:
                problems.append(f"{folder.name}: {error}")
    if problems:
        fail("plot_offset_code.py", problems)

    figure, (offset_axis, shift_axis) = plt.subplots(
        1, 2, figsize=(6.4, 3.2), gridspec_kw={"width_ratios": (1.6, 1)})
    codes = np.array(CODES)
    for corner in CORNERS:
        color, tint = COLORS[corner], light(COLORS[corner])
        for number, result in enumerate(found[corner]):
            table = result["table"]
            shifts = np.array([table[code] for code in CODES])
            inside = np.zeros(codes.shape, dtype=bool)
            if result["local"] is not None:
                low, high = result["side"][0], result["side"][-1]
                inside = (codes >= low) & (codes <= high)
                offset_axis.plot(codes[inside], evaluate(result["local"], shifts[inside]), "-",
                                 color=tint, lw=0.7)
            full = np.where(inside, np.nan, evaluate(result["full"], shifts))
            offset_axis.plot(codes, full, ":", color=tint, lw=0.6)
            measured = sorted(result["offsets"].items())
            offset_axis.plot([code for code, _ in measured], [value for _, value in measured],
                             "o", color=tint, ms=2)
            offset_axis.plot(result["code"], result["after"], "X", color=color, mec="black",
                             mew=0.4, ms=5, zorder=4, label=corner if number == 0 else None)
            shift_axis.plot(codes, shifts, "-", color=color, lw=0.6,
                            label=corner if number == 0 else None)

    offset_axis.plot([], [], "o", color="0.4", ms=2, label="measured, each sample")
    offset_axis.plot([], [], ":", color="0.4", lw=0.8, label="fit at -63, 0, +63, other side")
    offset_axis.plot([], [], "-", color="0.4", lw=0.8, label="refit on the null's side")
    offset_axis.plot([], [], "X", color="0.6", mec="black", mew=0.4, ms=5,
                     label="chosen code, measured")
    offset_axis.axhspan(-LIMIT_MV, LIMIT_MV, color="tab:green", alpha=0.2,
                        label=f"limit, +-{LIMIT_MV:g} mV")
    offset_axis.set_xlim(-66, 66)
    offset_axis.set_xlabel("trim code")
    offset_axis.set_ylabel(f"output offset (mV)\n{SOURCE}")
    offset_axis.set_title("Offset against code, fitted in the measured shift", fontsize=7.5)
    offset_axis.legend(fontsize=5.5, ncol=2, loc="lower left")

    shift_axis.set_xlim(-66, 66)
    shift_axis.set_xlabel("trim code")
    shift_axis.set_ylabel(f"DC gate shift, hn - hp (mV)\n{SOURCE}")
    shift_axis.set_title("Gate shift, each sample's session log", fontsize=7.5)
    shift_axis.legend(fontsize=5.5, loc="upper left")
    for axis in (offset_axis, shift_axis):
        axis.grid(alpha=0.3)
    figure.suptitle(f"Offset trim over {SAMPLES} mismatch samples a corner ({SOURCE})",
                    fontsize=8.5)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, "offset_code.png", "plot_offset_code.py", run)


if __name__ == "__main__":
    main()
