#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_trim_authority.py  Offset against trim code, both gate wirings
# ---------------------------------------------------------------------------
# Writes doc/figures/trim_authority.png from build/characterise/results.json,
# the output of make characterise.

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
RESULTS = ROOT / "build/characterise/results.json"
OUT = Path(__file__).resolve().parent / "trim_authority.png"


def main():
    if not RESULTS.is_file():
        sys.exit(f"{RESULTS} is missing: run make characterise first")
    rows = json.loads(RESULTS.read_text())
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for axis, wiring in zip(axes, ("half", "lo")):
        for row in rows:
            if row["wiring"] != wiring:
                continue
            codes = sorted(int(code) for code in row["offsets_mv"])
            offsets = [row["offsets_mv"][str(code)] for code in codes]
            if row["seed"] is None:
                label = {"opamp_0p2mv": "0.2 mV at op-amp", "gate_3mv": "3 mV at M1 gate"}[row["stimulus"]]
                axis.plot(codes, offsets, "o-", linewidth=2, label=label)
            else:
                axis.plot(codes, offsets, "-", color="0.6", linewidth=0.8)
        axis.axhspan(-3, 3, color="tab:green", alpha=0.12)
        axis.set_title(f"{wiring} wiring")
        axis.set_xlabel("trim code (2 mV of gate shift a code)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("output offset (mV)")
    axes[0].legend(fontsize=7, loc="lower right")
    figure.suptitle("Trim authority at tt, schematic (make characterise); grey: 8 mismatch samples",
                    fontsize=9)
    figure.tight_layout()
    figure.savefig(OUT, dpi=90)


if __name__ == "__main__":
    main()
