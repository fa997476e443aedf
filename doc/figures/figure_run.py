# ---------------------------------------------------------------------------
# figure_run.py  Run folder, run name and output of the datasheet figures
# ---------------------------------------------------------------------------

import io
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

import matplotlib
from PIL import Image

matplotlib.use("Agg")
matplotlib.rcParams.update({"font.size": 7.5, "axes.titlesize": 8.5, "legend.fontsize": 6.5})

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLORS  = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:orange", "ff_hot": "tab:red"}
SOURCE  = "schematic op-amp with extracted core"


def run_folder():
    """The run named on the command line, else build/signoff/fantail."""
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/fantail"
    if not (run / "spec").is_dir() or not (run / "report.json").is_file():
        sys.exit(f"{run}: not a sign-off run (no spec folder or report.json)")
    return run


def _git(folder, *arguments):
    result = subprocess.run(["git", "-C", str(folder), *arguments], capture_output=True,
                            text=True)
    return result.returncode, result.stdout.strip()


def run_name(run):
    """The run's folder within its tree, the tree's commit and the report's date."""
    run = Path(run).resolve()
    date = datetime.fromtimestamp((run / "report.json").stat().st_mtime, timezone.utc)
    status, top = _git(run, "rev-parse", "--show-toplevel")
    if status != 0:
        return f"sign-off run {run}, {date:%Y-%m-%d %H:%M} UTC"
    _, commit = _git(top, "rev-parse", "--short", "HEAD")
    changed, _ = _git(top, "diff-index", "--quiet", "HEAD", "--")
    local = " with local changes" if changed else ""
    return (f"sign-off run {run.relative_to(top)} at {commit}{local}, "
            f"{date:%Y-%m-%d %H:%M} UTC")


def fail(script, problems):
    """Stop with every problem found, one a line."""
    sys.exit(f"{script}: no figure written\n" + "\n".join(f"  {line}" for line in problems))


def save(figure, name, script, run):
    """Footer with the file, its generator and the run; written at 110 dpi."""
    figure.text(0.01, 0.01, f"{name} from doc/figures/{script}, {run_name(run)}",
                fontsize=5.5, color="0.35", ha="left", va="bottom")
    out = HERE / name

    # A 256-colour palette keeps a figure with many tinted lines near a
    # third of its full-colour size.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=110)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=256)
    image.save(out, optimize=True, dpi=(110, 110))
    print(f"wrote {out}")
