#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_offset_trim.py  Offset before and after trim over the samples
# ---------------------------------------------------------------------------
# Writes doc/figures/offset_trim.png from the trim testbench's printed
# figures in a sign-off run (build/signoff/fantail by default).

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
OUT = Path(__file__).resolve().parent / "offset_trim.png"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^(offset_before_mv|offset_after_mv) = ([-+0-9.eE]+)$")


def sample_figures(run):
    """{corner: [(sample, before, after)]} from each sample's command log."""
    found = {corner: [] for corner in CORNERS}
    for log in sorted((run / "spec/trim").glob("*_sample_*/command.log")):
        corner, sample = log.parent.name.rsplit("_sample_", 1)
        values = dict(match.groups() for match in map(FIGURE.match, log.read_text().splitlines())
                      if match)
        if corner in found and len(values) == 2:
            found[corner].append((int(sample), float(values["offset_before_mv"]),
                                  float(values["offset_after_mv"])))
    return found


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/fantail"
    found = sample_figures(run)
    missing = [corner for corner, rows in found.items() if not rows]
    if missing:
        sys.exit(f"no trim samples for {', '.join(missing)} under {run}")
    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for number, corner in enumerate(CORNERS):
        rows = sorted(found[corner])
        x = [number + (sample - 4.5) / 12 for sample, _, _ in rows]
        axis.scatter(x, [before for _, before, _ in rows], marker="o", s=14, color="tab:gray",
                     label="before trim" if number == 0 else None)
        axis.scatter(x, [after for _, _, after in rows], marker="x", s=18, color="tab:blue",
                     label="after trim" if number == 0 else None)
    axis.axhspan(-3, 3, color="tab:green", alpha=0.15, label="limit, +-3 mV")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("output offset (mV)")
    axis.set_title("Offset over 8 mismatch samples a corner (extracted core)", fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(OUT, dpi=110)
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
