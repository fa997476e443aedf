#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_trim.py  Trim search on the fitted model, drawn parts and samples
# ---------------------------------------------------------------------------

import sys
from collections import Counter
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model_runs import RECORDS, load_cards, record_parser, shown, trim_deck, use_model

from fantail import MeasurementError
from fantail.ngspice import Session
from fantail.sweep import (c0_for_offset, sample_sigma, shift_table_mv, trim_samples,
                           worst_offset, write_table)
from trim import trim_search

OUT   = RECORDS / "model-trim"
PARTS = 100
SEED  = 20261
LIMIT = 3.0

# The model's offset at code 0 must land on its target to this, in mV.
TARGET_MV = 1e-3


class ModelTrim:
    """The model in the trim search's place: an operating point at each code asked for."""

    def __init__(self, session, parameters, offset_mv):
        self.session = session
        self.parameters = parameters
        self.c0 = c0_for_offset(parameters, 1e-3 * offset_mv)
        self.offsets = {}

    def shift_table(self):
        return shift_table_mv(self.parameters)

    def offset(self, code):
        if code not in self.offsets:
            self.session.run(f"alterparam code = {code}", f"alterparam c0_part = {self.c0:.12g}",
                             "reset", "op")
            self.offsets[code] = self.session.value("1e3 * (v(if_p) - v(if_n))")
            self.session.run("destroy all")
        return self.offsets[code]


def trim_part(session, parameters, offset_mv):
    """(code, before, after, codes run) of one part trimmed like a transistor sample."""
    part = ModelTrim(session, parameters, offset_mv)
    _, _, code, after, _ = trim_search(part)
    before = part.offsets[0]
    if abs(before - offset_mv) > TARGET_MV:
        raise MeasurementError(f"the model's code-0 offset is {before:.6f} mV, "
                               f"not the part's {offset_mv:.6f} mV")
    return code, before, after, len(part.offsets)


def trim_corner(corner, parameters, samples):
    folder = OUT / corner
    use_model(folder)
    session = Session(trim_deck(folder, parameters, corner), folder / "model_trim.log")
    sigma = sample_sigma([sample["offset_before_mv"] for sample in samples.values()])
    draws = np.random.default_rng(SEED).normal(0.0, sigma, PARTS)
    try:
        parts = [trim_part(session, parameters, float(offset)) for offset in draws]
        compared = {number: trim_part(session, parameters, sample["offset_before_mv"])
                    for number, sample in samples.items()}
    finally:
        failed = session.close()
    if failed:
        raise MeasurementError("ngspice ended with an error")
    return {"sigma": sigma, "parts": parts, "samples": compared}


def summary_row(result):
    codes = [part[0] for part in result["parts"]]
    after = [part[2] for part in result["parts"]]
    inside = sum(1 for value in after if abs(value) <= LIMIT)
    return {"sigma_mv": result["sigma"], "within": inside, "worst_after_mv": worst_offset(after),
            "code_least": min(codes), "code_median": float(np.median(codes)),
            "code_greatest": max(codes), "runs_greatest": max(part[3] for part in result["parts"])}


def write_records(results, samples, source):
    rows = [[corner, str(k + 1), f"{before:.4f}", str(code), f"{after:.4f}"]
            for corner, result in results.items()
            for k, (code, before, after, _) in enumerate(result["parts"])]
    write_table(OUT / "parts.txt", f"model trim of {PARTS} drawn parts a corner, offsets at "
                f"code 0 normal with the transistor samples' sigma, numpy default_rng({SEED})",
                source, ["corner", "part", "before_mv", "code", "after_mv"], rows)

    bins = Counter((corner, 8 * (part[0] // 8)) for corner, result in results.items()
                   for part in result["parts"])
    rows = [[corner, f"{low}..{low + 7}", str(count)]
            for (corner, low), count in sorted(bins.items())]
    write_table(OUT / "codes.txt", "chosen codes of the drawn parts, in bins of 8 codes",
                source, ["corner", "codes", "parts"], rows)

    rows = []
    for corner, result in results.items():
        for number, (code, before, after, _) in sorted(result["samples"].items()):
            sample = samples[corner][number]
            rows.append([corner, str(number), f"{before:.4f}", str(int(sample["trim_code"])),
                         str(code), str(code - int(sample["trim_code"])),
                         f"{sample['offset_after_mv']:.4f}", f"{after:.4f}"])
    write_table(OUT / "samples.txt", "transistor trim samples against the model set to the "
                "same code-0 offset", source,
                ["corner", "sample", "before_mv", "code_transistor", "code_model", "code_change",
                 "after_transistor_mv", "after_model_mv"], rows)
    return rows


def main():
    parser = record_parser("Trim search on the fitted model")
    parser.add_argument("--trim-run", type=Path,
                        help="sign-off run folder holding spec/trim/<corner>_sample_<n>/ "
                             "(the first run by default)")
    args = parser.parse_args()
    trim_run = args.trim_run or args.run

    # every input is read before the first simulation
    cards = load_cards(args.run, args.corners)
    samples, problems = {}, []
    for corner in args.corners:
        try:
            samples[corner] = trim_samples(trim_run / "spec/trim", corner)
        except MeasurementError as error:
            problems.append(str(error))
    if problems:
        print("model-trim: trim samples missing or garbled\n  " + "\n  ".join(problems),
              file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in OUT.glob("*.txt"):
        stale.unlink()

    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: pool.submit(trim_corner, corner, cards[corner], samples[corner])
                for corner in args.corners}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except MeasurementError as error:
                problems.append(f"{corner}: {error}")

    source = f"{shown(args.run)}, trim samples from {shown(trim_run)}"
    compared = write_records(results, samples, source)
    found = {corner: summary_row(result) for corner, result in results.items()}
    names = ["sigma_mv", "within", "worst_after_mv", "code_least", "code_median",
             "code_greatest", "runs_greatest"]
    rows = [[corner] + [f"{found[corner][name]:.4g}" for name in names] for corner in found]
    write_table(OUT / "summary.txt", f"model trim of {PARTS} drawn parts a corner: before-trim "
                f"sigma, parts within +-{LIMIT:g} mV after trim, worst after-trim offset, chosen "
                "codes, most operating points a part needed", source, ["corner"] + names, rows)

    print(f"model trim from {source}, tables in {shown(OUT)}")
    print(f"{PARTS} drawn parts a corner, seed {SEED}")
    print("  ".join(["corner  "] + [f"{name:>14}" for name in names]))
    for row in rows:
        print("  ".join([f"{row[0]:8}"] + [f"{cell:>14}" for cell in row[1:]]))
    for corner in results:
        print(f"\n{corner}: transistor samples against the model")
        print("sample  before_mv  code_tr  code_model  after_tr_mv  after_model_mv")
        for row in compared:
            if row[0] == corner:
                print(f"{row[1]:>6}  {row[2]:>9}  {row[3]:>7}  {row[4]:>10}  {row[6]:>11}  "
                      f"{row[7]:>14}")

    failed = [corner for corner in found if found[corner]["within"] < PARTS]
    for corner in failed:
        problems.append(f"{corner}: {PARTS - found[corner]['within']} of {PARTS} parts end "
                        f"beyond +-{LIMIT:g} mV")
    if problems:
        print("model-trim: failed\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
