# ---------------------------------------------------------------------------
# model_runs.py  Fitted model decks for the long records
# ---------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model as model_bench                           # noqa: E402
from fantail import MeasurementError                  # noqa: E402
from fantail.sweep import read_parameters             # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RECORDS = ROOT / "build/records"
DEFAULT_RUN = ROOT / "build/signoff/fantail"


def parameter_file(run, corner):
    return Path(run) / "spec/model" / corner / "model_parameters.json"


def shown(path):
    """A path inside the tree relative to it, for tables and titles."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def corner_list(text):
    corners = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in corners if name not in CORNERS]
    if not corners or unknown:
        raise SystemExit(f"corners must be among {', '.join(CORNERS)}, not {text!r}")
    return corners


def conditions(corner):
    """vdd, vcm and vgate of a locked corner."""
    table = tomllib.loads((ROOT / "signoff/corners.toml").read_text())
    for entry in table["corner"]:
        if entry["name"] == corner:
            return entry["vdd"], entry["params"]["vcm"], entry["params"]["vgate"]
    raise MeasurementError(f"signoff/corners.toml has no corner {corner}")


def load_cards(run, corners):
    """Every corner's fitted card, read before any simulation starts."""
    cards, problems = {}, []
    for corner in corners:
        try:
            cards[corner] = read_parameters(parameter_file(run, corner), corner)[0]
        except MeasurementError as error:
            problems.append(str(error))
    if problems:
        raise SystemExit("model parameters missing or garbled:\n  " + "\n  ".join(problems))
    return cards


def use_model(folder):
    """Point ngspice at the compiled model through a .spiceinit in folder."""
    if not model_bench.OSDI.is_file():
        raise MeasurementError(f"{model_bench.OSDI} is missing: make model builds it")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"osdi '{model_bench.OSDI}'\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)


def card_lines(parameters, free=()):
    """Model card lines; names in free read a .param of the same name plus _part."""
    return "\n".join(f"+ {name:<8} = {{{name}_part}}" if name in free
                     else f"+ {name:<8} = {value:.9g}" for name, value in parameters.items())


def trim_deck(folder, parameters, corner):
    """The mixer testbench's model deck with c0 left to alterparam c0_part."""
    vdd, vcm, vgate = conditions(corner)
    text = model_bench.MODEL.format(root=ROOT, vdd=vdd,
                                    sources=model_bench.sources(vdd, vcm, vgate),
                                    parameters=card_lines(parameters, free=("c0",)))
    deck = Path(folder) / "model_trim.sp"
    deck.write_text(text.replace("\n.end\n", f"\n.param c0_part = {parameters['c0']:.9g}\n.end\n"))
    return deck


def record_parser(description):
    """Arguments shared by the long records: the run, its corners and the cores."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("run", nargs="?", default=DEFAULT_RUN, type=Path,
                        help="sign-off run folder holding spec/model/<corner>/"
                             "model_parameters.json")
    parser.add_argument("--corners", type=corner_list, default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    return parser
