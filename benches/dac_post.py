#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dac_post.py  DNL and end shifts of the trim DAC
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from fantail import MeasurementError             # noqa: E402
from fantail.trim import dnl_lsb                 # noqa: E402
from fantail.wave import read_wrdata             # noqa: E402


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        data = read_wrdata(folder / "dac_shift", ("code_index", "shift_mv"))
        table = dict(zip((int(round(code)) for code in data["code_index"]), data["shift_mv"]))
        dnl = dnl_lsb(table)
    except MeasurementError as error:
        print(f"dac_post: {error}", file=sys.stderr)
        return 1
    print(f"shift_63_mv = {table[63]:.4f}")
    print(f"shift_m63_mv = {table[-63]:.4f}")
    print(f"dnl_lsb = {dnl:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
