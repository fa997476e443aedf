#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# two_tone_post.py  Third-order intercept from the two-tone testbench
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError                      # noqa: E402
from fantail.model import iip3_dbm                        # noqa: E402
from fantail.wave import read_wrdata, tone_phasor         # noqa: E402

COLUMNS = ("time", "v(if_p)", "v(if_n)")
RUNS    = ("low", "high")


def conditions(folder):
    """Band, tone offsets, window and the two levels as the deck ran them."""
    values = read_wrdata(folder / "two_tone_conditions", ("condition",))["condition"]
    if values.shape != (7,):
        raise MeasurementError("two_tone_conditions does not hold seven values")
    band, f1, f2, t_start, t_stop, low, high = (float(v) for v in values)
    if not (0 < f1 < f2 and t_stop > t_start and high > low):
        raise MeasurementError("tones, window or levels out of order")
    return {"out_of_band": band > 0.5, "tones": (f1, f2),
            "products": (2 * f1 - f2, 2 * f2 - f1), "window": (t_start, t_stop),
            "levels": {"low": low, "high": high}}


def differential(path):
    wave = read_wrdata(path, COLUMNS)
    return wave["time"], wave["v(if_p)"] - wave["v(if_n)"]


def phasors(path, frequencies, window):
    t, v = differential(path)
    return [tone_phasor(t, v, f, *window) for f in frequencies]


def in_band(run, level, path):
    """Both products against the output tones, the worse side."""
    tones = phasors(path, run["tones"], run["window"])
    products = phasors(path, run["products"], run["window"])
    worst = min(abs(tones[k]) / abs(products[k]) for k in (0, 1))
    return iip3_dbm(level, tones, products), -20 * math.log10(worst), abs(max(products, key=abs))


def out_of_band(run, level, path, reference):
    """Lower product referred to the input through the gain at its own IF.

    The tones sit outside the IF band, so the product is compared with the
    output that one tone of the same level gives at the product's IF.
    """
    product = run["products"][0]
    third = abs(phasors(path, [product], run["window"])[0])
    first = abs(phasors(reference, [product], run["window"])[0])
    return iip3_dbm(level, [first, first], [third, third]), 20 * math.log10(third / first), third


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        run = conditions(folder)
    except MeasurementError as error:
        print(f"two_tone_post: {error}", file=sys.stderr)
        return 1

    thirds = {}
    failed = False
    for name in RUNS:
        level = run["levels"][name]
        path = folder / f"two_tone_{name}"
        try:
            if run["out_of_band"]:
                iip3, dbc, third = out_of_band(run, level, path, folder / "two_tone_gain")
            else:
                iip3, dbc, third = in_band(run, level, path)
        except MeasurementError as error:
            print(f"two_tone_post: {name}: {error}", file=sys.stderr)
            failed = True
            continue
        thirds[name] = third
        print(f"tone_dbm = {level:.2f}")
        print(f"im3_dbc = {dbc:.2f}")
        print(f"iip3_dbm = {iip3:.3f}")

    # A third-order product rises 3 dB for every dB of the tones.
    if len(thirds) == 2:
        step = run["levels"]["high"] - run["levels"]["low"]
        print(f"im3_slope = {20 * math.log10(thirds['high'] / thirds['low']) / step:.3f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
