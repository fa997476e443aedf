# ---------------------------------------------------------------------------
# test_posts.py  Conditions and running gain of the testbench scripts
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import mixer_post                        # noqa: E402
import noise_post                        # noqa: E402
from fantail import MeasurementError     # noqa: E402


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def write_if(path, amplitude, f_if, t_stop, common=0.6):
    t = np.linspace(0, t_stop, 20001)
    half = amplitude / 2 * np.sin(2 * math.pi * f_if * t)
    write_columns(path, ("time", "v(if_p)", "v(if_n)", "v(vcm)"),
                  (t, common + half, common - half, np.full_like(t, 0.6)))


def test_running_gain_of_a_known_tone(tmp_path):
    write_if(tmp_path / "tran", 0.1789, 1e6, 1.1e-6)
    gain = noise_post.running_gain(tmp_path / "tran", 1e6, 8.944e-3, 100e-9, 1.1e-6)
    assert gain == pytest.approx(20.0, rel=1e-3)
    assert noise_post.running_gain(tmp_path / "tran", 1e6, 2 * 8.944e-3, 100e-9, 1.1e-6) \
        == pytest.approx(10.0, rel=1e-3)


def test_running_gain_fails_on_lost_common_mode(tmp_path):
    write_if(tmp_path / "tran", 0.1789, 1e6, 1.1e-6, common=0.66)
    with pytest.raises(MeasurementError):
        noise_post.running_gain(tmp_path / "tran", 1e6, 8.944e-3, 100e-9, 1.1e-6)


def test_conditions_read_and_rejected(tmp_path):
    write_columns(tmp_path / "noise_conditions", ("condition_index", "condition"),
                  (np.arange(4.0), np.array([1e6, 8.944e-3, 1e-7, 1.1e-6])))
    assert noise_post.conditions(tmp_path) == pytest.approx((1e6, 8.944e-3, 1e-7, 1.1e-6))
    write_columns(tmp_path / "noise_conditions", ("condition_index", "condition"),
                  (np.arange(3.0), np.array([1e6, 8.944e-3, 1e-7])))
    with pytest.raises(MeasurementError):
        noise_post.conditions(tmp_path)
    (tmp_path / "mixer_conditions").write_text("condition_index condition\n0 abc\n")
    with pytest.raises(MeasurementError):
        mixer_post.conditions(tmp_path)
