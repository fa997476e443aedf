#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# op_tt.py  Operating point at tt for the schematic annotations
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from characterise import CORNERS, LEAVES, OPAMP, PAIR, TAIL, header              # noqa: E402

OUT    = ROOT / "build/op"
CORE   = "xdut.xcore.xopen"
RFCORE = f"{CORE}.xrfcore"
CODES  = (0, 63, -63)

# ----------------------------------------------------------------- probes
NODES = {
    "sw_p": "xdut.sw_p", "sw_n": "xdut.sw_n", "x_p": "xdut.xcore.x_p", "x_n": "xdut.xcore.x_n",
    "if_p": "if_p", "if_n": "if_n", "cx_p": f"{CORE}.xfeedback.cx_p",
    "cx_n": f"{CORE}.xfeedback.cx_n", "vgate": "vgate",
    **{name: f"{RFCORE}.{name}"
       for name in ("g1", "g2", "g3", "g4", "hp", "hn", "rref_a", "rref_b")},
    **{name: f"{RFCORE}.xlo_bias.{name}" for name in ("rref_1", "rref_2", "rref_3")},
    **{name: f"{RFCORE}.xtrim_dac.{name}"
       for name in ("tail", "amp_d", "amp_out", "nbias", "sum", "sign_n",
                    "bit5", "bit4", "bit3", "bit2", "bit1", "bit0")},
    **{f"opamp.{name}": f"{OPAMP}.{name}"
       for name in ("pbias", "tail", "tailc", "d1", "d2", "lgate", "pgate", "sense", "cfb")},
    "opamp.ibias": "ibias", "vcm": "vcm",
}

NFET, PFET, PLVT = "nfet_01v8", "pfet_01v8", "pfet_01v8_lvt"
MOSFETS = {
    **{f"quad.{name}": (f"{RFCORE}.xquad.x{name}", NFET) for name in ("m1", "m2", "m3", "m4")},
    **{f"dac.{name}": (f"{RFCORE}.xtrim_dac.x{name}", NFET)
       for name in ("mrep", "mt", "ma", "mb", "mr1", "mu5_1", "mu0_1", "ms5", "ms4", "ms3",
                    "ms2", "ms1", "ms0", "msp", "msn", "min")},
    **{f"dac.{name}": (f"{RFCORE}.xtrim_dac.x{name}", PLVT)
       for name in ("mla", "mlb", "mp1a", "mp2")},
    "dac.mip": (f"{RFCORE}.xtrim_dac.xmip", PFET),
    **{f"opamp.{name}": (f"{OPAMP}.x{name}", PFET) for name in ("mt", "mtc", "m8", "m9")},
    **{f"opamp.{name}": (f"{OPAMP}.x{name}", PLVT)
       for name in ("m1a", "m1b", "m2a", "m2b", "mc1", "mc2")},
    **{f"opamp.{name}": (f"{OPAMP}.x{name}", NFET) for name in ("m6", "m7", "m10", "m11")},
}

# Source-drain voltage over saturation, as the characterisation reports it
ROOMS = {f"opamp.{device[1:]}.room": (f"{OPAMP}.{device}", PLVT) for device in PAIR}
ROOMS[f"opamp.{TAIL[1:]}.room"] = (f"{OPAMP}.{TAIL}", PFET)

RESISTORS = {
    "quad.rbp": f"{RFCORE}.xquad.xrbp", "quad.rbn": f"{RFCORE}.xquad.xrbn",
    **{f"lo_bias.{name}": f"{RFCORE}.xlo_bias.x{name}"
       for name in ("r1a", "r1b", "r2a", "r2b", "r2c", "r2d", "r_refa")},
    "feedback.rfp": f"{CORE}.xfeedback.xrfp", "feedback.rxp": f"{CORE}.xfeedback.xrxp",
}

DECK = """* Fantail mixer: operating point for the schematic annotations
.include header.spice
{includes}
.include {root}/spice/fm_rfcore.spice
.include {root}/spice/fm_core.spice
.include {root}/spice/fantail_mixer.spice

vdd   vdd   0 {{vdd}}
vcm   vcm   0 {{vcm}}
vgate vgate 0 {{vgate}}
iib   vdd   ibias 10u
rrf_p rf_p 0 50
rrf_n rf_n 0 50
rlo_p lo_p 0 50
rlo_n lo_n 0 50
{trim}
xdut rf_p rf_n lo_p lo_n if_p if_n vcm vgate ibias
+    trim5 trim4 trim3 trim2 trim1 trim0 trim_sign vdd vdd 0 fantail_mixer

.control
set num_threads = 1
set width = 200
op
{prints}
quit
.endc
.end
"""


def trim_sources(code, vdd):
    magnitude = abs(code)
    lines = [f"vt{bit} trim{bit} 0 {vdd if magnitude >> bit & 1 else 0}" for bit in range(6)]
    lines.append(f"vts trim_sign 0 {vdd if code < 0 else 0}")
    return "\n".join(lines)


def probes():
    vectors = {name: f"v({path})" for name, path in NODES.items()}
    vectors.update({name: f"@m.{path}.msky130_fd_pr__{model}[id]"
                    for name, (path, model) in MOSFETS.items()})
    vectors.update({name: f"@r.{path}.rbody[i]" for name, path in RESISTORS.items()})
    for name, (path, model) in ROOMS.items():
        for quantity in ("vds", "vdsat"):
            vectors[f"{name}.{quantity}"] = f"@m.{path}.msky130_fd_pr__{model}[{quantity}]"
    return vectors


def run(code, corner):
    folder = OUT / f"code_{code:+d}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    (folder / "header.spice").write_text(header(corner, None))
    vectors = probes()
    includes = "\n".join(f".include {ROOT}/build/netlist/{leaf}.spice" for leaf in LEAVES)
    prints = "\n".join(f"echo {name} $&{vector}" for name, vector in vectors.items())
    (folder / "op.sp").write_text(DECK.format(includes=includes, root=ROOT, prints=prints,
                                              trim=trim_sources(code, corner["vdd"])))
    result = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True,
                            text=True, check=False)
    if result.returncode:
        raise SystemExit(f"op_tt: ngspice failed at code {code:+d}")
    values = parse_values(result.stdout, vectors)
    return {**values, **headroom(values, ROOMS)}


def parse_values(text, names):
    """Values echoed as 'name value', one a line; every name must be there once."""
    values = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in names:
            if words[0] in values:
                raise SystemExit(f"op_tt: {words[0]} printed twice")
            values[words[0]] = float(words[1])
            if not math.isfinite(values[words[0]]):
                raise SystemExit(f"op_tt: {words[0]} is {words[1]}")
    missing = sorted(set(names) - set(values))
    if missing:
        raise SystemExit(f"op_tt: no value for {', '.join(missing[:5])}")
    return values


def headroom(values, names):
    """Source-drain voltage over saturation, in V, from the echoed vds and vdsat of each name."""
    rooms = {}
    for name in names:
        try:
            rooms[name] = abs(values[f"{name}.vds"]) - abs(values[f"{name}.vdsat"])
        except KeyError as missing:
            raise SystemExit(f"op_tt: no value for {missing.args[0]}") from None
    return rooms


def main():
    corner = CORNERS["tt"]
    results = {code: run(code, corner) for code in CODES}
    lines = [f"{'probe':<16}" + "".join(f"{f'code {code:+d}':>14}" for code in CODES)]
    rows = [(name, 1, "V") for name in NODES]
    rows += [(name, 1e6, "uA") for name in [*MOSFETS, *RESISTORS]]
    rows += [(name, 1, "V") for name in ROOMS]
    for name, scale, unit in rows:
        cells = "".join(f"{results[code][name] * scale:>14.4g}" for code in CODES)
        lines.append(f"{name:<16}{cells}  {unit}")
    text = "\n".join(lines) + "\n"
    (OUT / "op_tt.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
