# ---------------------------------------------------------------------------
# test_loop.py  Tian ratio and margin against known loops
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.loop import (current_ratio, sine_phasors, tian, tone_phasors, unity_margin,
                          voltage_ratio)

TONES = np.array([5, 10, 15, 20, 25, 30, 40, 50, 70, 100]) * 1e6


def integrator_with_pole(freqs, gain_at_1mhz, pole_hz):
    """T = A / (j f/1 MHz) / (1 + j f/fp): crossing and margin are known."""
    s = 1j * np.asarray(freqs) / 1e6
    return gain_at_1mhz / s / (1 + 1j * np.asarray(freqs) / pole_hz)


def exact_crossing(gain_at_1mhz, pole_hz):
    # |T| = 1: (f/1M)^2 (1 + (f/fp)^2) = A^2
    x = np.roots([1 / pole_hz**2 * 1e12, 0, 1, 0, -gain_at_1mhz**2])
    f = 1e6 * max(r.real for r in x if abs(r.imag) < 1e-9 and r.real > 0)
    return f, 90 - math.degrees(math.atan(f / pole_hz))


# ----------------------------------------------------------------- margin
def test_margin_of_known_loop():
    ratio = integrator_with_pole(TONES, 25.0, 30e6)
    f_c, pm = unity_margin(TONES, ratio)
    f_exact, pm_exact = exact_crossing(25.0, 30e6)
    assert f_c == pytest.approx(f_exact, rel=0.03)
    assert pm == pytest.approx(pm_exact, abs=1.5)


def test_margin_sees_a_factor_of_two():
    _, pm = unity_margin(TONES, integrator_with_pole(TONES, 25.0, 30e6))
    f_half, pm_half = unity_margin(TONES, integrator_with_pole(TONES, 12.5, 30e6))
    assert f_half < 0.6 * 25e6
    assert pm_half > pm + 10


def test_margin_sees_a_swapped_sign():
    # positive feedback: the margin moves by 180 degrees
    _, pm = unity_margin(TONES, integrator_with_pole(TONES, 25.0, 30e6))
    _, pm_flipped = unity_margin(TONES, -integrator_with_pole(TONES, 25.0, 30e6))
    assert abs(abs(pm_flipped - pm) - 180) < 1


def test_margin_below_zero_when_phase_passes_180():
    ratio = integrator_with_pole(TONES, 25.0, 8e6) / (1 + 1j * TONES / 12e6)
    _, pm = unity_margin(TONES, ratio)
    assert pm < 0


def test_margin_takes_the_first_fall():
    ratio = integrator_with_pole(TONES, 25.0, 30e6)
    ratio[-2:] *= 50
    f_c, _ = unity_margin(TONES, ratio)
    assert f_c < 40e6


def test_margin_fails_without_a_crossing():
    with pytest.raises(MeasurementError):
        unity_margin(TONES, integrator_with_pole(TONES, 1e4, 1e9))
    with pytest.raises(MeasurementError):
        unity_margin(TONES, integrator_with_pole(TONES, 1.0, 30e6))


def test_margin_rejects_garbled_input():
    ratio = integrator_with_pole(TONES, 25.0, 30e6)
    with pytest.raises(MeasurementError):
        unity_margin(TONES[:-1], ratio)
    bad = ratio.copy()
    bad[3] = np.nan
    with pytest.raises(MeasurementError):
        unity_margin(TONES, bad)
    with pytest.raises(MeasurementError):
        unity_margin(TONES[::-1], ratio)


# ----------------------------------------------------------------- Tian
@pytest.mark.parametrize("share", [0.2, 0.8])
def test_tian_recovers_the_loop_from_both_injections(share):
    # 1/(1+T) = 1/(1+Tv) + 1/(1+Ti), split in either order
    loop = integrator_with_pole(TONES, 25.0, 30e6)
    tv = (1 + loop) / share - 1
    ti = (1 + loop) / (1 - share) - 1
    assert np.allclose(tian(tv, ti), loop, rtol=1e-9)
    assert np.allclose(tian(ti, tv), loop, rtol=1e-9)


def test_tian_limits():
    loop = np.array([10 + 5j, -3j])
    assert np.allclose(tian(loop, np.full(2, 1e12)), loop, rtol=1e-6)
    assert np.allclose(tian(np.full(2, 1e12), loop), loop, rtol=1e-6)


def test_ratios_signs_and_failures():
    assert voltage_ratio([2.0], [-1.0])[0] == pytest.approx(2.0)
    assert current_ratio([1.0], [2.0])[0] == pytest.approx(-1 / 3)
    with pytest.raises(MeasurementError):
        voltage_ratio([1.0], [0.0])
    with pytest.raises(MeasurementError):
        current_ratio([1.0], [0.0])
    with pytest.raises(MeasurementError):
        current_ratio([-2.0], [2.0])


# ----------------------------------------------------------------- phasors
def test_phasors_of_a_two_tone_record():
    t = np.linspace(0, 300e-9, 30001)
    v = 1e-3 * np.sin(2 * math.pi * 5e6 * t) + 2e-3 * np.cos(2 * math.pi * 10e6 * t)
    phasors = tone_phasors(t, v, [5e6, 10e6], 100e-9, 300e-9)
    assert abs(phasors[0]) == pytest.approx(1e-3, rel=1e-4)
    assert abs(phasors[1]) == pytest.approx(2e-3, rel=1e-4)
    reference = sine_phasors(t, 1.0, [5e6, 10e6], 100e-9, 300e-9)
    ratio = phasors / reference
    assert ratio[0] == pytest.approx(1e-3, rel=1e-4)
    assert np.angle(ratio[1], deg=True) == pytest.approx(90, abs=0.1)
