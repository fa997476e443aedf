# ---------------------------------------------------------------------------
# test_two_tone.py  Intercept from the two-tone testbench records
# ---------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import two_tone_post                     # noqa: E402
from fantail import MeasurementError     # noqa: E402

WINDOW = (0.8e-6, 1.8e-6)


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def write_conditions(folder, band=0, f1=5e6, f2=6e6, low=-55, high=-49):
    values = np.array([band, f1, f2, *WINDOW, low, high])
    write_columns(folder / "two_tone_conditions", ("condition_index", "condition"),
                  (np.arange(7.0), values))


def write_record(path, parts):
    """Differential output holding each (frequency, amplitude) of parts."""
    t = np.linspace(0, WINDOW[1], 90001)
    v = sum(a * np.cos(2 * math.pi * f * t + 0.3 * k) for k, (f, a) in enumerate(parts))
    write_columns(path, ("time", "v(if_p)", "v(if_n)"), (t, 0.6 + v / 2, 0.6 - v / 2))


def run_post(folder):
    result = subprocess.run([sys.executable, str(ROOT / "benches/two_tone_post.py")],
                            capture_output=True, text=True, env={"SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        figures.setdefault(name, []).append(float(value))
    return result.returncode, figures


def test_in_band_intercept_of_a_known_cubic(tmp_path):
    # products 80 dB under the tones at -49 dBm: IIP3 = -49 + 40 = -9 dBm,
    # and 3 dB per dB between the levels
    write_conditions(tmp_path)
    tone = 0.0766
    for name, level in (("low", -55), ("high", -49)):
        scale = 10 ** ((level + 49) / 20)
        a, p = tone * scale, tone * 1e-4 * scale**3
        write_record(tmp_path / f"two_tone_{name}", [(5e6, a), (6e6, a), (4e6, p), (7e6, p)])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx([-9.0, -9.0], abs=0.01)
    assert figures["im3_dbc"] == pytest.approx([-92.0, -80.0], abs=0.01)
    assert figures["im3_slope"] == pytest.approx([3.0], abs=0.01)


def test_in_band_takes_the_worse_side_either_way(tmp_path):
    write_conditions(tmp_path)
    for upper_worse in (False, True):
        small, large = 1e-6, 4e-6
        lower, upper = (small, large) if upper_worse else (large, small)
        for name in ("low", "high"):
            write_record(tmp_path / f"two_tone_{name}",
                         [(5e6, 0.1), (6e6, 0.1), (4e6, lower), (7e6, upper)])
        code, figures = run_post(tmp_path)
        assert code == 0
        assert figures["iip3_dbm"][0] == pytest.approx(-55 + 10 * math.log10(0.1 / large), abs=0.01)


def test_out_of_band_is_referred_through_the_gain_at_the_product(tmp_path):
    # tones at 20 and 35 MHz, product at 5 MHz; the reference tone at 5 MHz
    # gives 0.0383 V, so a 0.383 uV product is 100 dB down: IIP3 = level + 50
    write_conditions(tmp_path, band=1, f1=20e6, f2=35e6, low=-55, high=-49)
    write_record(tmp_path / "two_tone_gain", [(5e6, 0.0383)])
    for name in ("low", "high"):
        write_record(tmp_path / f"two_tone_{name}", [(20e6, 0.02), (35e6, 0.01), (5e6, 3.83e-7)])
    code, figures = run_post(tmp_path)
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx([-5.0, 1.0], abs=0.01)


def test_missing_or_garbled_records_fail(tmp_path):
    write_conditions(tmp_path)
    write_record(tmp_path / "two_tone_low", [(5e6, 0.1), (6e6, 0.1), (4e6, 1e-6), (7e6, 1e-6)])
    code, figures = run_post(tmp_path)
    assert code != 0 and "im3_slope" not in figures
    (tmp_path / "two_tone_high").write_text("time v(if_p) v(if_n)\n0 0.6 nan\n")
    assert run_post(tmp_path)[0] != 0
    write_columns(tmp_path / "two_tone_conditions", ("condition_index", "condition"),
                  (np.arange(6.0), np.array([0, 5e6, 6e6, *WINDOW, -55])))
    with pytest.raises(MeasurementError):
        two_tone_post.conditions(tmp_path)


def test_conditions_out_of_order_fail(tmp_path):
    write_conditions(tmp_path, f1=6e6, f2=5e6)
    with pytest.raises(MeasurementError):
        two_tone_post.conditions(tmp_path)
    write_conditions(tmp_path, low=-49, high=-55)
    with pytest.raises(MeasurementError):
        two_tone_post.conditions(tmp_path)
