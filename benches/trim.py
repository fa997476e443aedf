#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py  Offset trim search of one mismatch sample
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fantail import MeasurementError                                   # noqa: E402
from fantail.ngspice import Session                                    # noqa: E402
from fantail.trim import (CODES, before_over_span, choose_code,        # noqa: E402
                          fit_parabola, side_codes, span_mv, step_mv)
from fantail.wave import (check_common_mode, common_mode_error_mv,     # noqa: E402
                          read_wrdata, window_mean)

# ----------------------------------------------------------------- run settings
F_LO      = 1.5e9
T_SETTLE  = 200e-9
PERIODS   = 20
T_STEP    = 10e-12
PINS      = ("vt5", "vt4", "vt3", "vt2", "vt1", "vt0")
HALF_P    = "v(xdut.xcore.xopen.hp)"
HALF_N    = "v(xdut.xcore.xopen.hn)"

BENCH = """* Fantail mixer trim search
.include {header}
.include {netlist}
.include {core}
.include {root}/spice/fantail_mixer.spice

* supplies and references
vdd   vdd   0 {vdd}
vcm   vcm   0 {vcm}
vgate vgate 0 {vgate}
iib   vdd   ibias 10u

* no RF input, LO at 0.5 V peak each side through 50 ohm
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlop  los_p 0 sin(0 0.5 {flo})
vlon  los_n 0 sin(0 -0.5 {flo})
rlop  los_p lo_p 50
rlon  los_n lo_n 50

* trim pins through 1 kohm
{pins}

xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd 0 fantail_mixer
cl_p if_p 0 2p
cl_n if_n 0 2p
.end
"""


def pin_lines():
    names = [(source, f"trim{5 - k}") for k, source in enumerate(PINS)] + [("vts", "trim_sign")]
    return "\n".join(f"{source} {source}_s 0 0\nr{source} {source}_s {pin} 1k"
                     for source, pin in names)


def code_commands(code, vdd):
    """alter lines that put a signed code on the trim pins."""
    magnitude = abs(code)
    bits = [(magnitude >> (5 - k)) & 1 for k in range(6)]
    lines = [f"alter {source} dc = {bit * vdd}" for source, bit in zip(PINS, bits)]
    return lines + [f"alter vts dc = {vdd if code < 0 else 0}"]


class TrimBench:
    """One ngspice session on the whole mixer with the LO running and no RF."""

    def __init__(self, folder, header, netlist, vdd, vcm, vgate, core=ROOT / "spice/fm_core.spice",
                 check_cm=True):
        self.folder = Path(folder)
        self.vdd = float(vdd)
        deck = self.folder / "trim.sp"
        deck.write_text(BENCH.format(header=header, netlist=netlist, core=core, root=ROOT,
                                     vdd=self.vdd, vcm=vcm, vgate=vgate, flo=F_LO,
                                     pins=pin_lines()))
        self.session = Session(deck, self.folder / "ngspice.log")
        self.offsets = {}
        self.cm_errors = {}
        self.check_cm = check_cm

    def shift_table(self):
        """DC shift between the half nodes at every code, in mV."""
        table = {}
        for code in CODES:
            self.session.run(*code_commands(code, self.vdd), "op")
            table[code] = self.session.value(f"1e3 * ({HALF_N} - {HALF_P})")
            self.session.run("destroy all")
        return table

    def offset(self, code):
        """Mean differential IF over whole LO periods after settling, in mV."""
        if code in self.offsets:
            return self.offsets[code]
        t_stop = T_SETTLE + PERIODS / F_LO
        name = f"trim_{code}"
        self.session.run(*code_commands(code, self.vdd), "save v(if_p) v(if_n) v(vcm)",
                         f"tran {T_STEP} {t_stop + 1e-9} 0 {T_STEP}",
                         f"wrdata {self.folder / name} v(if_p) v(if_n) v(vcm)", "destroy all")
        wave = read_wrdata(self.folder / name, ("time", "v(if_p)", "v(if_n)", "v(vcm)"))
        self.cm_errors[code] = common_mode_error_mv(wave["v(if_p)"], wave["v(if_n)"],
                                                    float(wave["v(vcm)"][-1]))
        if self.check_cm:
            check_common_mode(self.cm_errors[code])
        self.offsets[code] = 1e3 * window_mean(wave["time"], wave["v(if_p)"] - wave["v(if_n)"],
                                               T_SETTLE, t_stop)
        return self.offsets[code]


def fit_at(bench, table, codes):
    return fit_parabola([table[code] for code in codes], [bench.offset(code) for code in codes])


def main():
    bench = TrimBench(os.environ.get("SIGNOFF_DIR", "."), os.environ["SIGNOFF_HEADER"],
                      os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"],
                      os.environ["SIGNOFF_VCM"], os.environ["SIGNOFF_VGATE"])
    try:
        table = bench.shift_table()

        # three-point fit over the whole range
        full = fit_at(bench, table, (-63, 0, 63))
        code, _ = choose_code(full, table)

        # Refit on the side that holds the null, since an odd curve bends
        # where a fit through -63, 0, +63 cannot see it.
        side = side_codes(code)
        step = step_mv(full, table)
        if side is not None:
            local = fit_at(bench, table, side)
            allowed = range(side[0], side[-1] + 1)
            code, _ = choose_code(local, table, codes=allowed)
            step = max(step, step_mv(local, table, codes=allowed))

        # A code that was already run would give the same offset again in
        # this session, so its value stands as the confirming run.
        after = bench.offset(code)
        before = bench.offsets[0]
        ratio = before_over_span(before, span_mv(full, table))
    except MeasurementError as error:
        print(f"trim: {error}", file=sys.stderr)
        bench.session.close()
        return 1

    print(f"shift_63_mv = {table[63]:.4f}")
    print(f"shift_m63_mv = {table[-63]:.4f}")
    print(f"trim_code = {code}")
    print(f"offset_before_mv = {before:.4f}")
    print(f"offset_after_mv = {after:.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"before_over_span = {ratio:.5f}")
    return 1 if bench.session.close() else 0


if __name__ == "__main__":
    sys.exit(main())
