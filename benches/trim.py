#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim.py  Offset trim search of one mismatch sample
# ---------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from fantail import MeasurementError                                   # noqa: E402
from fantail.ngspice import Session                                    # noqa: E402
from fantail.settle import charge_series, fit_settling                 # noqa: E402
from fantail.trim import (CODES, END_CODES, before_over_span,          # noqa: E402
                          choose_code, end_steps_mv, fit_parabola, side_codes,
                          span_mv, step_mv, worst_step_mv)
from fantail.wave import check_common_mode, common_mode_error_mv, read_wrdata  # noqa: E402

# ----------------------------------------------------------------- run settings
# A window is 15 LO periods, so the LO ripple cancels in each mean. The
# offset is the last window's mean, whose residue the fit gives. The slowest
# term left is the gates' DC level after the LO starts (about 115 ns at
# ss_hot, up to 250 ns with passives high at -40 C); records that end at
# 500 ns keep every fitted residue under half the 0.05 mV limit.
F_LO        = 1.5e9
WINDOW      = 10e-9
FIT_START   = 100e-9
T_END       = 500e-9
T_STEP      = 15e-12
T_CHECK     = 2e-6
DRIFT_MV    = 0.002
MISFIT_MV   = 0.01
CHECK_CODES = (-63, 0, 63)
PINS        = ("vt5", "vt4", "vt3", "vt2", "vt1", "vt0")
HALF_P      = "v(xdut.xcore.xopen.xrfcore.hp)"
HALF_N      = "v(xdut.xcore.xopen.xrfcore.hn)"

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
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vdd 0 fantail_mixer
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
                 check_cm=True, name="trim"):
        self.folder = Path(folder)
        self.vdd = float(vdd)
        deck = self.folder / f"{name}.sp"
        deck.write_text(BENCH.format(header=header, netlist=netlist, core=core, root=ROOT,
                                     vdd=self.vdd, vcm=vcm, vgate=vgate, flo=F_LO,
                                     pins=pin_lines()))
        self.session = Session(deck, self.folder / f"{name}.log")
        self.name = name
        self.offsets = {}
        self.settling = {}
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

    def windows(self, code, start, stop, suffix=""):
        """Edges, running integral of the differential IF and end levels of one run.

        ngspice integrates the IF over every time step and interpolates the
        integral at the window edges, so the file holds one row an edge.
        The record starts 1 ns ahead of the first edge, since ngspice keeps
        no point at tstart itself.
        """
        count = round((stop - start) / WINDOW)
        if count < 1 or abs(start + count * WINDOW - stop) > 1e-3 * WINDOW:
            raise MeasurementError(f"{start} to {stop} is not a whole number of windows")
        path = self.folder / f"{self.name}_{code}{suffix}"
        path.unlink(missing_ok=True)
        lines = self.session.run(*code_commands(code, self.vdd), "save v(if_p) v(if_n) v(vcm)",
                                 f"tran {T_STEP} {stop} {start - 1e-9} {T_STEP}",
                                 "let if_charge = integ(v(if_p) - v(if_n))",
                                 "echo record_plot $curplot")
        plots = [line.split()[1] for line in lines
                 if line.startswith("record_plot ") and len(line.split()) == 2]
        if not plots:
            raise MeasurementError(f"code {code}: ngspice named no transient plot")
        plot = plots[-1]
        self.session.run("setplot new", f"let edges = {start} + {WINDOW} * vector({count + 1})",
                         "setscale edges", "set polydegree = 1",
                         f"let charge = interpolate({plot}.if_charge)",
                         f"let level_p = interpolate({plot}.v(if_p))",
                         f"let level_n = interpolate({plot}.v(if_n))",
                         f"let level_cm = interpolate({plot}.v(vcm))",
                         f"wrdata {path} charge level_p level_n level_cm", "destroy all")
        wave = read_wrdata(path, ("edges", "charge", "level_p", "level_n", "level_cm"))
        edges = wave["edges"]
        if len(edges) != count + 1 or abs(edges[0] - start) > 1e-3 * WINDOW \
                or abs(edges[-1] - stop) > 1e-3 * WINDOW:
            raise MeasurementError(f"{path}: edges do not run from {start} to {stop}")
        return wave

    def offset(self, code):
        """Mean differential IF over the last window, in mV, once its settling is fitted."""
        if code in self.offsets:
            return self.offsets[code]
        wave = self.windows(code, FIT_START, T_END)
        self.cm_errors[code] = common_mode_error_mv(wave["level_p"], wave["level_n"],
                                                    float(wave["level_cm"][-1]))
        if self.check_cm:
            check_common_mode(self.cm_errors[code])
        times, means = charge_series(wave["edges"], 1e3 * wave["charge"])
        try:
            self.settling[code] = fit_settling(times, means, DRIFT_MV, MISFIT_MV)
        except MeasurementError as error:
            raise MeasurementError(f"code {code}: {error}") from None
        self.offsets[code] = float(means[-1])
        return self.offsets[code]

    def settled(self, code, stop):
        """Mean differential IF over the window that ends at stop, in mV."""
        wave = self.windows(code, stop - WINDOW, stop, suffix="_check")
        return float(charge_series(wave["edges"], 1e3 * wave["charge"])[1][-1])

    def print_settling(self):
        """Residue and tau of every reading as figures, and a table in the run folder."""
        rows = [f"{'code':>5} {'offset_mv':>10} {'residue_mv':>10} {'tau_ns':>8} {'misfit_mv':>9}"]
        for code, fit in self.settling.items():
            print(f"settle_residue_mv = {fit.residue:.4f}")
            print(f"settle_tau_ns = {fit.tau * 1e9:.1f}")
            rows.append(f"{code:5d} {self.offsets[code]:10.4f} {fit.residue:10.4f} "
                        f"{fit.tau * 1e9:8.1f} {fit.misfit:9.4f}")
        (self.folder / f"{self.name}_settling.txt").write_text("\n".join(rows) + "\n")


def fit_at(bench, table, codes):
    return fit_parabola([table[code] for code in codes], [bench.offset(code) for code in codes])


# ----------------------------------------------------------------- injected offset
# A DC source in series with one op-amp input, in the testbench's own copy
# of the core, stands for an op-amp offset of the size given.
def core_with_offset(folder, offset_mv):
    text = (ROOT / "spice/fm_core.spice").read_text()
    old, new = "xopamp x_n x_p", "xopamp x_n_offset x_p"
    if text.count(old) != 1 or text.count("\n.ends fm_core\n") != 1:
        raise MeasurementError("fm_core.spice has no single op-amp instance to offset")
    text = text.replace(old, new).replace(
        "\n.ends fm_core\n", f"\nvinjected x_n_offset x_n dc {offset_mv}m\n.ends fm_core\n")
    path = Path(folder) / f"fm_core_offset_{offset_mv:+g}.spice"
    path.write_text(text)
    return path


def trim_search(bench):
    """Shift table, three-point fit, refit on the null's side, confirming run."""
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
    return table, full, code, after, step


def settle_check(bench, chosen):
    """Each checked reading against the same code carried on to T_CHECK."""
    codes = list(CHECK_CODES) + ([] if chosen in CHECK_CODES else [chosen])
    rows = [f"{'code':>5} {'reading_mv':>10} {'settled_mv':>10} {'difference_mv':>13}"]
    for code in codes:
        reading = bench.offset(code)
        settled = bench.settled(code, T_CHECK)
        print(f"check_code = {code}")
        print(f"check_reading_mv = {reading:.4f}")
        print(f"check_settled_mv = {settled:.4f}")
        print(f"check_difference_mv = {reading - settled:.4f}")
        rows.append(f"{code:5d} {reading:10.4f} {settled:10.4f} {reading - settled:13.4f}")
    (bench.folder / f"{bench.name}_check.txt").write_text("\n".join(rows) + "\n")


def environment():
    return (os.environ.get("SIGNOFF_DIR", "."), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_VDD"],
            os.environ["SIGNOFF_VCM"], os.environ["SIGNOFF_VGATE"])


def injected_cases(offset_mv, check=False):
    """Trim the matched circuit with the offset injected each way."""
    folder, header, netlist, vdd, vcm, vgate = environment()
    failed = False
    for sign in (1, -1):
        injected = sign * offset_mv
        try:
            core = core_with_offset(folder, injected)
        except MeasurementError as error:
            print(f"trim: {error}", file=sys.stderr)
            return 1
        bench = TrimBench(folder, header, netlist, vdd, vcm, vgate, core=core,
                          name=f"trim_injected_{'p' if sign > 0 else 'm'}")
        try:
            _, _, code, after, _ = trim_search(bench)
            before = bench.offsets[0]
            print(f"injected_mv = {injected:.3f}")
            print(f"trim_code = {code}")
            print(f"offset_before_mv = {before:.4f}")
            print(f"offset_after_mv = {after:.4f}")
            bench.print_settling()
            if check:
                settle_check(bench, code)
        except MeasurementError as error:
            print(f"trim: injected {injected:+g} mV: {error}", file=sys.stderr)
            bench.session.close()
            failed = True
            continue
        failed |= bool(bench.session.close())
    return 1 if failed else 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--inject-mv", type=float,
                        help="trim the matched circuit with this op-amp offset, each way")
    parser.add_argument("--settle-check", action="store_true",
                        help=f"also carry the checked readings on to {T_CHECK * 1e6:g} us")
    args = parser.parse_args()
    if args.inject_mv is not None:
        return injected_cases(args.inject_mv, args.settle_check)

    bench = TrimBench(*environment())
    try:
        table, full, code, after, step = trim_search(bench)

        # The curve bends most at the ends, where the fitted slope reads
        # an average, so the end steps are measured as well.
        ends = {code: bench.offset(code) for code in END_CODES}
        step_up, step_down = end_steps_mv(ends)
        step = worst_step_mv(step, ends)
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
    print(f"end_step_up_mv = {step_up:.4f}")
    print(f"end_step_down_mv = {step_down:.4f}")
    print(f"step_mv = {step:.4f}")
    print(f"before_over_span = {ratio:.5f}")
    bench.print_settling()
    if args.settle_check:
        try:
            settle_check(bench, code)
        except MeasurementError as error:
            print(f"trim: settling check: {error}", file=sys.stderr)
            bench.session.close()
            return 1
    return 1 if bench.session.close() else 0


if __name__ == "__main__":
    sys.exit(main())
