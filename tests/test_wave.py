# ---------------------------------------------------------------------------
# test_wave.py  Waveform reading, window means and tone phasors
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.wave import (check_common_mode, common_mode_error_mv, mean_common_mode_error_mv,
                          read_wrdata,
                          tone_amplitude, tone_phasor, window_mean)

F_IF = 5e6


def jittered_grid(t_stop, points, seed=7):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.3, 1.7, points)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t * t_stop / t[-1]


# ----------------------------------------------------------------- tone phasor
def test_tone_amplitude_known_answer():
    t = jittered_grid(300e-9, 20000)
    v = 0.6 + 3e-3 * np.cos(2 * math.pi * F_IF * t) + 1e-3 * np.cos(2 * math.pi * 3 * F_IF * t)
    assert tone_amplitude(t, v, F_IF, 100e-9, 300e-9) == pytest.approx(3e-3, rel=1e-3)
    assert tone_amplitude(t, v, 3 * F_IF, 100e-9, 300e-9) == pytest.approx(1e-3, rel=1e-3)


def test_tone_phase_tells_sine_from_cosine():
    t = jittered_grid(300e-9, 20000, seed=3)
    cosine = tone_phasor(t, np.cos(2 * math.pi * F_IF * t), F_IF, 100e-9, 300e-9)
    sine = tone_phasor(t, np.sin(2 * math.pi * F_IF * t), F_IF, 100e-9, 300e-9)
    assert math.degrees(np.angle(cosine)) == pytest.approx(0, abs=0.1)
    assert math.degrees(np.angle(sine)) == pytest.approx(-90, abs=0.1)


def test_tone_needs_whole_periods():
    t = jittered_grid(300e-9, 2000)
    with pytest.raises(MeasurementError):
        tone_phasor(t, np.cos(2 * math.pi * F_IF * t), F_IF, 100e-9, 250e-9)


def test_window_not_covered_fails():
    t = jittered_grid(300e-9, 2000)
    v = np.ones_like(t)
    with pytest.raises(MeasurementError):
        tone_phasor(t[:-1], v[:-1], F_IF, 100e-9, 300e-9)
    with pytest.raises(MeasurementError):
        window_mean(t, v, 100e-9, 400e-9)


def test_nan_fails():
    t = jittered_grid(300e-9, 2000)
    v = np.ones_like(t)
    v[500] = np.nan
    with pytest.raises(MeasurementError):
        window_mean(t, v, 100e-9, 300e-9)


# ----------------------------------------------------------------- window mean
def test_window_mean_of_ramp_and_offset():
    t = jittered_grid(1e-6, 500)
    assert window_mean(t, 2e6 * t, 0.2e-6, 0.6e-6) == pytest.approx(0.8, rel=1e-9)
    assert window_mean(t, -5e-3 + 0 * t, 0.2e-6, 0.6e-6) == pytest.approx(-5e-3, rel=1e-9)


def test_window_mean_edge_interpolation():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 0.0, 2.0])
    # mean of v over [0.5, 2]: integral 1.0 over 1.5
    assert window_mean(t, v, 0.5, 2.0) == pytest.approx(1.0 / 1.5)


# ----------------------------------------------------------------- files
def test_read_wrdata(tmp_path):
    path = tmp_path / "run"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 1.5 2.5\n")
    data = read_wrdata(path, ["time", "v(a)", "v(b)"])
    assert data["v(b)"][1] == 2.5
    assert data["time"][1] == 1e-9


@pytest.mark.parametrize("text", [
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9\n",
    " time v(a)\n 0 1\n 0 2\n",
    " time v(a)\n 0 nan\n 1e-9 1\n",
    " time v(a)\n",
])
def test_read_wrdata_garbled(tmp_path, text):
    path = tmp_path / "run"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time", "v(a)"])


def test_read_wrdata_missing(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "absent", ["time"])
    path = tmp_path / "run"
    path.write_text(" time v(a)\n 0 1\n 1e-9 1\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time", "v(b)"])


# ----------------------------------------------------------------- common mode
def test_common_mode_error_sign_and_limit():
    assert common_mode_error_mv([0.0, 0.62], [0.0, 0.60], 0.6) == pytest.approx(10.0)
    assert common_mode_error_mv(0.58, 0.58, 0.6) == pytest.approx(-20.0)
    assert check_common_mode(-29.0) == -29.0
    with pytest.raises(MeasurementError):
        check_common_mode(31.0)
    with pytest.raises(MeasurementError):
        check_common_mode(-31.0)
    with pytest.raises(MeasurementError):
        check_common_mode(float("nan"))


# ----------------------------------------------------------------- mean common mode
def test_mean_common_mode_ignores_ripple():
    t = np.linspace(0, 200e-9, 4001)
    ripple = 0.067 * np.cos(2 * np.pi * 10e6 * t)
    v_p = 0.6 + 0.004 + ripple + 0.5 * np.sin(2 * np.pi * 5e6 * t)
    v_n = 0.6 + 0.004 + ripple - 0.5 * np.sin(2 * np.pi * 5e6 * t)
    assert mean_common_mode_error_mv(t, v_p, v_n, 0.6, 0, 200e-9) == pytest.approx(4.0, abs=1e-3)


def test_mean_common_mode_sign_and_garbage():
    t = np.linspace(0, 1e-7, 101)
    low = np.full_like(t, 0.58)
    assert mean_common_mode_error_mv(t, low, low, 0.6, 0, 1e-7) == pytest.approx(-20.0)
    with pytest.raises(MeasurementError):
        mean_common_mode_error_mv(t, low, low, float("nan"), 0, 1e-7)
    with pytest.raises(MeasurementError):
        mean_common_mode_error_mv(t, low, low, 0.6, 0, 2e-7)
