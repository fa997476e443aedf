#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model_sweeps.py  Power, two-tone and IF sweeps of the fitted model
# ---------------------------------------------------------------------------

import math
import sys
from concurrent.futures import ProcessPoolExecutor

from model_runs import RECORDS, conditions, load_cards, record_parser, shown, use_model

import model as model_bench
from fantail import MeasurementError
from fantail.model import available_dbm, source_amplitude
from fantail.sweep import compression_dbm, corner_frequency, lowest_intercept, write_table

OUT = RECORDS / "model-sweeps"

# ----------------------------------------------------------------- sweeps
POWER_DBM = [-50 + 2.5 * k for k in range(21)]          # -50 to 0 dBm
TONE_DBM  = [-50 + 2.5 * k for k in range(15)]          # -50 to -15 dBm a tone
IF_DBM    = -40
IF_HZ     = (0.5e6, 1e6, 1.5e6, 2e6, 3e6, 4e6, 5e6, 6e6, 8e6, 10e6, 12.5e6, 15e6, 20e6,
             25e6, 30e6, 40e6)

# Each IF window holds whole periods and lasts at least this long.
WINDOW_LEAST = 200e-9

SUMMARY = ("gain_db", "p1db_dbm", "iip3_dbm", "iip3_product_mhz", "iip3_from_dbm",
           "iip3_to_dbm", "if_gain_low_db", "if_corner_mhz")

# Transients run 1 ns past the window, so its end lies inside the data.
OVERRUN = 1e-9


def level_dbm(phasor):
    """IF peak on the input's scale, so output less input is the gain in dB."""
    return available_dbm(abs(phasor))


def gain_db(phasor, dbm):
    return 20 * math.log10(abs(phasor) / source_amplitude(dbm))


def finish(runs, label):
    """Drop a waveform once read; the 1.1 us runs are about 15 MB each."""
    (runs.folder / f"{runs.name}_{label}").unlink(missing_ok=True)


def sweep_corner(corner, parameters):
    folder = OUT / corner
    use_model(folder)
    deck = model_bench.model_deck(folder, parameters, *conditions(corner))
    runs = model_bench.Runs(folder, deck, "sweep")
    result = {"power": [], "tones": [], "if": []}
    try:
        # single tone against RF power
        for k, dbm in enumerate(POWER_DBM):
            wave = runs.transient(f"power_{k}", 0, (dbm, None))
            result["power"].append((dbm, gain_db(model_bench.phasor(wave, model_bench.F_IF),
                                                 dbm)))
            finish(runs, f"power_{k}")

        # two equal tones, products at 2 f1 - f2 and 2 f2 - f1
        t_stop = model_bench.T_TONE_STOP
        for k, dbm in enumerate(TONE_DBM):
            wave = runs.transient(f"tones_{k}", 0, (dbm, dbm), t_stop=t_stop,
                                  fif=model_bench.TONES)
            firsts = [level_dbm(model_bench.phasor(wave, f, t_stop)) for f in model_bench.TONES]
            thirds = [level_dbm(model_bench.phasor(wave, f, t_stop))
                      for f in model_bench.PRODUCTS]
            result["tones"].append((dbm, firsts, thirds))
            finish(runs, f"tones_{k}")

        # gain against IF
        for k, f_if in enumerate(IF_HZ):
            periods = math.ceil(WINDOW_LEAST * f_if - 1e-9)
            t_end = model_bench.T_START + periods / f_if
            wave = runs.transient(f"if_{k}", 0, (IF_DBM, None), t_stop=t_end + OVERRUN,
                                  fif=(f_if, model_bench.F_HIGH))
            result["if"].append((f_if, gain_db(model_bench.phasor(wave, f_if, t_end), IF_DBM)))
            finish(runs, f"if_{k}")
    finally:
        failed = runs.close()
    if failed:
        raise MeasurementError("ngspice ended with an error")
    return result


def figures(result):
    """Summary figures of one corner, and a message for each that cannot be read."""
    levels, gains = zip(*result["power"])
    tone_levels = [row[0] for row in result["tones"]]
    firsts = [[row[1][side] for row in result["tones"]] for side in (0, 1)]
    thirds = [[row[2][side] for row in result["tones"]] for side in (0, 1)]
    freqs, if_gains = zip(*result["if"])
    found = dict.fromkeys(SUMMARY)
    found.update(gain_db=gains[0], if_gain_low_db=if_gains[0])
    problems = []
    try:
        found["p1db_dbm"] = compression_dbm(levels, gains)
    except MeasurementError as error:
        problems.append(f"compression: {error}")
    try:
        iip3, side, low, high = lowest_intercept(tone_levels, firsts, thirds)
        found.update(iip3_dbm=iip3, iip3_product_mhz=model_bench.PRODUCTS[side] / 1e6,
                     iip3_from_dbm=low, iip3_to_dbm=high)
    except MeasurementError as error:
        problems.append(f"intercept: {error}")
    try:
        found["if_corner_mhz"] = corner_frequency(freqs, if_gains) / 1e6
    except MeasurementError as error:
        problems.append(f"IF corner: {error}")
    return found, problems


# ----------------------------------------------------------------- tables
def write_sweeps(results, source):
    power = [[corner, f"{dbm:.1f}", f"{gain:.4f}"]
             for corner in results for dbm, gain in results[corner]["power"]]
    write_table(OUT / "power.txt", f"model gain against RF power, {model_bench.F_IF / 1e6:g} MHz "
                "IF, code 0", source, ["corner", "p_in_dbm", "gain_db"], power)

    tones = [[corner, f"{dbm:.1f}", *(f"{v:.4f}" for v in firsts + thirds)]
             for corner in results for dbm, firsts, thirds in results[corner]["tones"]]
    write_table(OUT / "two_tone.txt", "model two-tone outputs on the input's dBm scale, tones at "
                "5 and 6 MHz IF, products at 4 and 7 MHz, code 0", source,
                ["corner", "p_tone_dbm", "out_5mhz_dbm", "out_6mhz_dbm", "out_4mhz_dbm",
                 "out_7mhz_dbm"], tones)

    gain_if = [[corner, f"{f / 1e6:g}", f"{gain:.4f}"]
               for corner in results for f, gain in results[corner]["if"]]
    write_table(OUT / "gain_if.txt", f"model gain against IF frequency at {IF_DBM} dBm, code 0",
                source, ["corner", "f_if_mhz", "gain_db"], gain_if)


def write_summary(found, source):
    """Summary table; a figure that could not be read shows as failed."""
    rows = [[corner] + ["failed" if found[corner][name] is None else f"{found[corner][name]:.3f}"
                        for name in SUMMARY] for corner in found]
    write_table(OUT / "summary.txt", "model sweep figures: small-signal gain at -50 dBm, input "
                "1 dB compression, IIP3 (lower side) and the levels it was fitted over, IF gain at "
                "0.5 MHz and its 3 dB corner", source, ["corner", *SUMMARY], rows)
    return rows


def main():
    parser = record_parser("Sweeps of the fitted model at each corner")
    args = parser.parse_args()

    cards = load_cards(args.run, args.corners)
    OUT.mkdir(parents=True, exist_ok=True)
    for stale in OUT.glob("*.txt"):
        stale.unlink()

    results, found, problems = {}, {}, []
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        jobs = {corner: pool.submit(sweep_corner, corner, cards[corner])
                for corner in args.corners}
        for corner, job in jobs.items():
            try:
                results[corner] = job.result()
            except MeasurementError as error:
                problems.append(f"{corner}: {error}")

    # Tables are kept even where a figure cannot be read from the sweeps.
    for corner in results:
        found[corner], failures = figures(results[corner])
        problems += [f"{corner}: {failure}" for failure in failures]
    write_sweeps(results, shown(args.run))
    rows = write_summary(found, shown(args.run))

    print(f"model sweeps from {shown(args.run)}, tables in {shown(OUT)}")
    print("  ".join(["corner  "] + [f"{name:>16}" for name in SUMMARY]))
    for row in rows:
        print("  ".join([f"{row[0]:8}"] + [f"{cell:>16}" for cell in row[1:]]))
    if problems:
        print("model-sweeps: failed\n  " + "\n  ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
