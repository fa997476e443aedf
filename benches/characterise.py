#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py  Trim authority of the half and LO gate wirings
# ---------------------------------------------------------------------------

import argparse
import json
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fantail.trim import fit_parabola, linear_slope, roots_in_range   # noqa: E402
from trim import TrimBench                                            # noqa: E402

CODES    = (-63, -32, 0, 32, 63)
SAMPLES  = 8
LIBRARY  = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LEAVES   = ("fm_quad", "fm_lo_bias", "fm_trim_dac", "fm_opamp", "fm_feedback")
OUT      = ROOT / "build/characterise"

# ----------------------------------------------------------------- netlist variants
# Each variant is a text edit of a built netlist; the edit must match once.
EDITS = {
    "lo_wiring": ("fm_lo_bias", [("XR2b hp g2", "XR2b hn g2"), ("XR2c hn g3", "XR2c hp g3")]),
    "gate_3mv":  ("fm_quad", [("XM1 rf_p g1 x_p", "XM1 rf_p g1_offset x_p"),
                              (".ends", "vgate_offset g1_offset g1 dc 3m\n.ends")]),
}
OPAMP_EDIT = [("xopamp x_n x_p", "xopamp x_n_offset x_p"),
              ("\n.ends fm_core\n", "\nvopamp_offset x_n_offset x_n dc 0.2m\n.ends fm_core\n")]


def edited(text, edits):
    for old, new in edits:
        if text.count(old) != 1:
            raise SystemExit(f"characterise: '{old}' is not found exactly once")
        text = text.replace(old, new)
    return text


def build_case(folder, wiring, stimulus, seed):
    folder.mkdir(parents=True, exist_ok=True)
    cells = {leaf: (ROOT / f"build/netlist/{leaf}.spice").read_text() for leaf in LEAVES}
    core = (ROOT / "spice/fm_core.spice").read_text()
    if wiring == "lo":
        cell, edits = EDITS["lo_wiring"]
        cells[cell] = edited(cells[cell], edits)
    if stimulus == "gate_3mv":
        cell, edits = EDITS["gate_3mv"]
        cells[cell] = edited(cells[cell], edits)
    if stimulus == "opamp_0p2mv":
        core = edited(core, OPAMP_EDIT)
    (folder / "cells.spice").write_text("\n".join(cells.values()))
    (folder / "fm_core.spice").write_text(core)
    section = "tt" if seed is None else "tt_mm"
    (folder / "header.spice").write_text(
        f"* characterisation header\n.lib {LIBRARY} {section}\n"
        f".option seed={seed or 1}\n.temp 27\n.param vdd=1.8\n.param vcm=0.6\n.param vgate=1.2\n")


def run_case(case):
    wiring, stimulus, seed = case
    folder = OUT / f"{wiring}_{stimulus}_{seed or 'matched'}"
    build_case(folder, wiring, stimulus, seed)
    # The common-mode error is recorded here rather than enforced, so a
    # sample whose common mode is off still shows its trim authority.
    bench = TrimBench(folder, folder / "header.spice", folder / "cells.spice", 1.8, 0.6, 1.2,
                      core=folder / "fm_core.spice", check_cm=False)
    try:
        table = bench.shift_table()
        offsets = [bench.offset(code) for code in CODES]
    finally:
        bench.session.close()
    fit = fit_parabola([table[c] for c in (-63, 0, 63)],
                       [offsets[CODES.index(c)] for c in (-63, 0, 63)])
    return {"wiring": wiring, "stimulus": stimulus, "seed": seed,
            "offsets_mv": dict(zip(CODES, offsets)),
            "slope_mv_per_code": linear_slope(CODES, offsets),
            "roots_in_range": roots_in_range(fit, table),
            "shift_63_mv": table[63],
            "cm_error_mv": max(bench.cm_errors.values(), key=abs)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    args = parser.parse_args()

    cases = [(wiring, stimulus, None) for wiring in ("half", "lo")
             for stimulus in ("opamp_0p2mv", "gate_3mv")]
    cases += [(wiring, "mismatch", seed) for wiring in ("half", "lo")
              for seed in range(1, args.samples + 1)]
    OUT.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(run_case, cases))

    (OUT / "results.json").write_text(json.dumps(results, indent=1))
    print(f"{'wiring':6} {'case':12} {'seed':>4} " + " ".join(f"{c:>8}" for c in CODES)
          + f" {'mV/code':>9} {'roots':>5}")
    for row in results:
        print(f"{row['wiring']:6} {row['stimulus']:12} {row['seed'] or '-':>4} "
              + " ".join(f"{row['offsets_mv'][c]:8.3f}" for c in CODES)
              + f" {row['slope_mv_per_code']:9.4f} {row['roots_in_range']:5d} {row['cm_error_mv']:6.1f}")
    for wiring in ("half", "lo"):
        samples = [row for row in results if row["wiring"] == wiring and row["seed"]]
        rooted = sum(1 for row in samples if row["roots_in_range"] > 0)
        print(f"{wiring} wiring: {rooted} of {len(samples)} mismatch samples have a root in range")
    print(f"gate shift at code 63: {results[0]['shift_63_mv']:.2f} mV")


if __name__ == "__main__":
    main()
