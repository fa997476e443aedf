#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characterise.py  Trim reach, steps and spread over the corners
# ---------------------------------------------------------------------------

import argparse
import json
import os
import resource
import sys
import time
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fantail import MeasurementError                                              # noqa: E402
from fantail.characterise import (END_CODES, dnl_lsb, larger_end_step_mv, noise_gain,      # noqa: E402
                                  sample_summary, slope_spread, trim_authority,
                                  weaker_reach_mv)
from fantail.trim import fit_parabola, linear_slope, roots_in_range               # noqa: E402
from trim import TrimBench                                                        # noqa: E402

PDK        = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LEAVES     = ("fm_quad", "fm_lo_bias", "fm_trim_dac", "fm_opamp", "fm_feedback")
CORNERS    = {c["name"]: c for c in tomllib.loads((ROOT / "signoff/corners.toml").read_text())["corner"]}
LOCKED     = ("tt", "ss_cold", "ss_hot", "ff_hot")
SOURCE_MV  = 0.2
FIT_CODES  = (-63, 0, 63)
WIRE_CODES = (-63, -32, 0, 32, 63)
OPAMP      = "xdut.xcore.xopamp"

# ----------------------------------------------------------------- netlist variants
# Each variant is a text edit of a built netlist, and every edit must match
# exactly once. The op-amp source is always present, at 0 V unless altered.
OPAMP_EDIT = [("xopamp x_n x_p", "xopamp x_n_offset x_p"),
              ("\n.ends fm_core\n", "\nvopamp_offset x_n_offset x_n dc 0\n.ends fm_core\n")]
WIRING_EDITS = {
    "lo":       ("fm_lo_bias", [("XR2b hp g2", "XR2b hn g2"), ("XR2c hn g3", "XR2c hp g3")]),
    "gate_3mv": ("fm_quad", [("XM1 rf_p g1 x_p", "XM1 rf_p g1_offset x_p"),
                             (".ends", "vgate_offset g1_offset g1 dc 3m\n.ends")]),
}

# The pair and tail device names of the op-amp, for the headroom figures
PAIR = ("xm1a", "xm1b", "xm2a", "xm2b")
TAIL = "xmt"


def edited(text, edits):
    for old, new in edits:
        if text.count(old) != 1:
            raise SystemExit(f"characterise: '{old.strip()}' is not found exactly once")
        text = text.replace(old, new)
    return text


def header(corner, seed):
    """Model lines of the combined library at one corner, as the sign-off decks use them."""
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = (f"res_{'typical' if res == 'nom' else res}"
              f"__cap_{'typical' if cap == 'nom' else cap}")
    lines = [f"* characterisation header, {corner['name']}, seed {seed or 'none'}",
             f".param MC_MM_SWITCH={0 if seed is None else 1}",
             ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    includes = [f"continuous/parameters_fet_{process}.spice",
                f"continuous/parameters_res_{res}.spice",
                f"continuous/parameters_cap_{cap}.spice"]
    includes += [f"continuous/models_{part}.spice"
                 for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    includes += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
                 f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    lines += [f".include {PDK / name}" for name in includes]
    lines += [f".option seed={seed or 1}", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def build_case(folder, corner, seed, edits=()):
    folder.mkdir(parents=True, exist_ok=True)
    cells = {leaf: (ROOT / f"build/netlist/{leaf}.spice").read_text() for leaf in LEAVES}
    for cell, cell_edits in edits:
        cells[cell] = edited(cells[cell], cell_edits)
    # the drawn core's schematic level joins the three leaves
    drawn = (ROOT / "spice/fm_rfcore.spice").read_text()
    (folder / "cells.spice").write_text("\n".join(list(cells.values()) + [drawn]))
    (folder / "fm_core.spice").write_text(edited((ROOT / "spice/fm_core.spice").read_text(),
                                                 OPAMP_EDIT))
    (folder / "header.spice").write_text(header(corner, seed))
    params = corner["params"]
    # The common-mode error is recorded here rather than enforced, so a run
    # whose common mode is off still shows its trim authority.
    return TrimBench(folder, folder / "header.spice", folder / "cells.spice", corner["vdd"],
                     params["vcm"], params["vgate"], core=folder / "fm_core.spice",
                     check_cm=False)


# ----------------------------------------------------------------- measurements
def largest_residue(bench):
    """Settling residue of largest size among the case's readings, in mV."""
    return max((fit.residue for fit in bench.settling.values()), key=abs)


def headroom(bench):
    """Source-drain voltage over saturation of the op-amp pair and tail at code 0, in V."""
    session = bench.session
    session.run("alter vt5 dc = 0", "alter vt4 dc = 0", "alter vt3 dc = 0", "alter vt2 dc = 0",
                "alter vt1 dc = 0", "alter vt0 dc = 0", "alter vts dc = 0", "op")

    def margin(device, model):
        name = f"@m.{OPAMP}.{device}.msky130_fd_pr__{model}"
        return abs(session.value(f"{name}[vds]")) - abs(session.value(f"{name}[vdsat]"))

    figures = {"pair_v": min(margin(device, "pfet_01v8_lvt") for device in PAIR),
               "tail_v": margin(TAIL, "pfet_01v8"),
               "x_v":    session.value("(v(xdut.xcore.x_p) + v(xdut.xcore.x_n)) / 2")}

    # DC gain of the op-amp in place, from the static state with a step at one input
    points = []
    for source in (0.0, SOURCE_MV * 1e-3):
        session.run("destroy all", f"alter v.xdut.xcore.vopamp_offset dc = {source}", "op")
        points.append((session.value("v(if_p) - v(if_n)"),
                       session.value("v(xdut.xcore.x_n_offset) - v(xdut.xcore.x_p)")))
    session.run("destroy all", "alter v.xdut.xcore.vopamp_offset dc = 0")
    step_in = points[1][1] - points[0][1]
    if step_in == 0:
        raise MeasurementError("the op-amp input did not move with the injected source")
    figures["amp_gain"] = abs((points[1][0] - points[0][0]) / step_in)
    return figures


def offset_with_source(bench, code, source_mv):
    bench.session.run(f"alter v.xdut.xcore.vopamp_offset dc = {source_mv * 1e-3}")
    bench.offsets.pop(code, None)
    value = bench.offset(code)
    bench.offsets.pop(code)
    bench.session.run("alter v.xdut.xcore.vopamp_offset dc = 0")
    return value


def matched_case(folder, corner, edits=()):
    bench = build_case(folder, corner, None, edits)
    try:
        table = bench.shift_table()
        room = headroom(bench)
        offsets = {code: bench.offset(code) for code in END_CODES}
        with_source = offset_with_source(bench, 0, SOURCE_MV)
    finally:
        bench.session.close()
    figures = trim_authority(offsets)
    return {**figures, **room,
            "offsets_mv": offsets,
            "shift_63_mv": table[63], "shift_m63_mv": table[-63],
            "shift_per_code_mv": table[63] / 63,
            "noise_gain": noise_gain(with_source, offsets[0], SOURCE_MV),
            "weaker_reach_mv": weaker_reach_mv(figures),
            "end_step_mv": larger_end_step_mv(figures),
            "residue_mv": largest_residue(bench),
            "cm_error_mv": max(bench.cm_errors.values(), key=abs)}


def sample_case(folder, corner, seed, edits=()):
    bench = build_case(folder, corner, seed, edits)
    try:
        table = bench.shift_table()
        offsets = {code: bench.offset(code) for code in FIT_CODES}
    finally:
        bench.session.close()
    fit = fit_parabola([table[code] for code in FIT_CODES], [offsets[code] for code in FIT_CODES])
    return {"offsets_mv": offsets, "before_mv": offsets[0],
            "roots_in_range": roots_in_range(fit, table),
            "shift_63_mv": table[63], "dnl_lsb": dnl_lsb(table),
            "residue_mv": largest_residue(bench),
            "cm_error_mv": max(bench.cm_errors.values(), key=abs)}


def wiring_case(folder, corner, wiring, stimulus, seed):
    edits = [WIRING_EDITS[name] for name in (wiring, stimulus) if name in WIRING_EDITS]
    bench = build_case(folder, corner, seed, edits)
    try:
        table = bench.shift_table()
        if stimulus == "opamp_0p2mv":
            bench.session.run(f"alter v.xdut.xcore.vopamp_offset dc = {SOURCE_MV * 1e-3}")
        offsets = [bench.offset(code) for code in WIRE_CODES]
    finally:
        bench.session.close()
    fit = fit_parabola([table[c] for c in FIT_CODES],
                       [offsets[WIRE_CODES.index(c)] for c in FIT_CODES])
    return {"wiring": wiring, "stimulus": stimulus, "seed": seed,
            "offsets_mv": dict(zip(WIRE_CODES, offsets)),
            "slope_mv_per_code": linear_slope(WIRE_CODES, offsets),
            "roots_in_range": roots_in_range(fit, table),
            "shift_63_mv": table[63],
            "residue_mv": largest_residue(bench),
            "cm_error_mv": max(bench.cm_errors.values(), key=abs)}


def run_case(case):
    """One case in its own ngspice session; returns its figures and CPU seconds."""
    kind, corner_name, *rest = case
    out = Path(rest.pop())
    corner = CORNERS[corner_name]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        if kind == "matched":
            folder = out / f"{corner_name}_matched"
            result = matched_case(folder, corner)
        elif kind == "sample":
            folder = out / f"{corner_name}_seed{rest[0]}"
            result = sample_case(folder, corner, rest[0])
        else:
            wiring, stimulus, seed = rest
            folder = out / f"wiring_{wiring}_{stimulus}_{seed or 'matched'}"
            result = wiring_case(folder, corner, wiring, stimulus, seed)
        error = None
    except MeasurementError as failure:
        result, error = {}, str(failure)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return {"kind": kind, "corner": corner_name, "seed": rest[0] if kind == "sample" else None,
            "error": error, "cpu_s": cpu, **result}


# ----------------------------------------------------------------- reports
def report_corners(rows):
    matched = [row for row in rows if row["kind"] == "matched" and not row["error"]]
    if not matched:
        return
    print("Matched circuit, offsets in mV at the IF output (schematic)")
    print(f"{'corner':8} {'shift63':>8} {'mV/code':>8} {'reach+':>8} {'reach-':>8} "
          f"{'step+':>7} {'step-':>7} {'noise':>6} {'amp':>6} {'pair':>6} {'tail':>6} {'x':>6} {'cm':>6} "
          f"{'settle':>7}")
    for row in matched:
        print(f"{row['corner']:8} {row['shift_63_mv']:8.2f} {row['shift_per_code_mv']:8.3f} "
              f"{row['reach_up_mv']:8.2f} {row['reach_down_mv']:8.2f} "
              f"{row['end_step_up_mv']:7.3f} {row['end_step_down_mv']:7.3f} "
              f"{row['noise_gain']:6.1f} {row['amp_gain']:6.0f} {row['pair_v']:6.3f} {row['tail_v']:6.3f} "
              f"{row['x_v']:6.3f} {row['cm_error_mv']:6.1f} {row['residue_mv']:7.4f}")
    print("shift63: gate shift at code 63 (mV); noise: output per unit at one op-amp input, "
          "LO running; amp: op-amp DC gain in place, LO off; pair, tail: V over saturation "
          "at code 0, LO off; x: op-amp input level (V); cm: largest IF common-mode error (mV); "
          "settle: largest fitted settling residue of a reading (mV)")
    if len(matched) > 1:
        reaches = {row["corner"]: row["weaker_reach_mv"] for row in matched}
        weakest = min(reaches, key=reaches.get)
        strongest = max(matched, key=lambda row: row["end_step_mv"])
        try:
            spread = f"{slope_spread(reaches):.2f}"
        except MeasurementError as failure:
            spread = f"not measured ({failure})"
        print(f"weakest reach {reaches[weakest]:.2f} mV at {weakest}; largest end step "
              f"{strongest['end_step_mv']:.3f} mV at {strongest['corner']}; slope spread {spread}")


def report_samples(rows):
    corners = sorted({row["corner"] for row in rows if row["kind"] == "sample"},
                     key=LOCKED.index)
    for corner in corners:
        samples = sorted((row for row in rows if row["kind"] == "sample"
                          and row["corner"] == corner), key=lambda row: row["seed"])
        good = [row for row in samples if not row["error"]]
        print(f"Mismatch samples at {corner} (schematic)")
        print(f"{'seed':>4} {'-63':>8} {'0':>8} {'+63':>8} {'roots':>5} {'shift63':>8} "
              f"{'dnl':>6} {'cm':>6} {'settle':>7}")
        for row in good:
            print(f"{row['seed']:4d} " + " ".join(f"{row['offsets_mv'][c]:8.3f}" for c in FIT_CODES)
                  + f" {row['roots_in_range']:5d} {row['shift_63_mv']:8.2f} {row['dnl_lsb']:6.3f}"
                  f" {row['cm_error_mv']:6.1f} {row['residue_mv']:7.4f}")
        if len(good) >= 2:
            summary = sample_summary([row["before_mv"] for row in good],
                                     [row["roots_in_range"] for row in good])
            print(f"{corner}: before-trim mean {summary['mean_mv']:.2f} mV, sigma "
                  f"{summary['sigma_mv']:.2f} mV; {summary['rooted']} of {summary['samples']} "
                  f"samples have a root in range; largest DNL "
                  f"{max(row['dnl_lsb'] for row in good):.3f} LSB")


def report_wirings(rows):
    wiring = [row for row in rows if row["kind"] == "wiring" and not row["error"]]
    if not wiring:
        return
    print(f"{'wiring':6} {'case':12} {'seed':>4} " + " ".join(f"{c:>8}" for c in WIRE_CODES)
          + f" {'mV/code':>9} {'roots':>5} {'cm':>6} {'settle':>7}")
    for row in wiring:
        print(f"{row['wiring']:6} {row['stimulus']:12} {row['seed'] or '-':>4} "
              + " ".join(f"{row['offsets_mv'][c]:8.3f}" for c in WIRE_CODES)
              + f" {row['slope_mv_per_code']:9.4f} {row['roots_in_range']:5d} {row['cm_error_mv']:6.1f}"
              f" {row['residue_mv']:7.4f}")


def simulator_setup(folder):
    """The kit's models bin multi-finger devices only in ngspice's hsa mode,
    so every run here reads the same start-up settings as the sign-off decks."""
    init = Path(folder) / "spiceinit"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)


def main():
    parser = argparse.ArgumentParser(description="Trim characterisation over corners")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corners", default=",".join(LOCKED),
                        help="comma-separated corners of the matched circuit")
    parser.add_argument("--sample-corners", default="tt",
                        help="comma-separated corners of the mismatch samples, or none")
    parser.add_argument("--samples", type=int, default=8, help="seeds 1 to N")
    parser.add_argument("--wirings", action="store_true",
                        help="also rerun the half and LO wiring study at tt")
    parser.add_argument("--out", default=str(ROOT / "build/characterise"))
    args = parser.parse_args()

    corners = [name for name in args.corners.split(",") if name]
    sample_corners = [] if args.sample_corners == "none" else \
        [name for name in args.sample_corners.split(",") if name]
    unknown = [name for name in corners + sample_corners if name not in CORNERS]
    if unknown:
        parser.error(f"unknown corners {unknown}; signoff/corners.toml has {list(CORNERS)}")

    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    cases = [("matched", name, out) for name in corners]
    cases += [("sample", name, seed, out) for name in sample_corners
              for seed in range(1, args.samples + 1)]
    if args.wirings:
        cases += [("wiring", "tt", wiring, stimulus, None, out) for wiring in ("half", "lo")
                  for stimulus in ("opamp_0p2mv", "gate_3mv")]
        cases += [("wiring", "tt", wiring, "mismatch", seed, out) for wiring in ("half", "lo")
                  for seed in range(1, args.samples + 1)]

    simulator_setup(out)
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(run_case, cases))
    wall = time.monotonic() - start

    # The wiring study keeps its own file, which the trim authority figure reads.
    (out / "corners.json").write_text(json.dumps([row for row in rows if row["kind"] != "wiring"],
                                                 indent=1))
    if args.wirings:
        (out / "results.json").write_text(json.dumps(
            [row for row in rows if row["kind"] == "wiring"], indent=1))
    report_corners(rows)
    report_samples(rows)
    report_wirings(rows)
    failed = [row for row in rows if row["error"]]
    for row in failed:
        print(f"FAILED {row['kind']} {row['corner']} seed {row['seed']}: {row['error']}")
    print(f"{len(rows)} runs, {sum(row['cpu_s'] for row in rows) / 60:.1f} CPU minutes, "
          f"{wall / 60:.1f} minutes of wall time with {args.jobs} jobs")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
