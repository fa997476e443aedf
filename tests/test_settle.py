# ---------------------------------------------------------------------------
# test_settle.py  Settling fit of window means
# ---------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.settle import charge_series, final_approach, fit_settling, window_series

CASES  = Path(__file__).resolve().parent / "cases"
F_LO   = 1.5e9
WINDOW = 10e-9
START  = 100e-9
STOP   = 400e-9
DRIFT  = 0.002
MISFIT = 0.01


def window_times():
    edges = START + WINDOW * np.arange(round((STOP - START) / WINDOW) + 1)
    return (edges[:-1] + edges[1:]) / 2


def exponential_means(final, amplitude, tau):
    """Exact window means of final + amplitude exp(-t / tau)."""
    times = window_times()
    half = WINDOW / 2
    shape = np.exp(-times / tau) * math.sinh(half / tau) / (half / tau)
    return times, final + amplitude * shape


# ----------------------------------------------------------------- known exponentials
@pytest.mark.parametrize("amplitude", [3.0, -3.0])
def test_rising_and_falling_residue(amplitude):
    final, tau = -34.49, 90e-9
    times, means = exponential_means(final, amplitude, tau)
    fit = fit_settling(times, means, DRIFT, MISFIT)
    residue = means[-1] - final
    assert abs(residue) > 0.01
    assert fit.residue == pytest.approx(residue, rel=1e-3)
    assert fit.final == pytest.approx(final, abs=1e-5)
    assert fit.tau == pytest.approx(tau, rel=1e-3)
    assert fit.misfit < 1e-6


def test_slow_tail_is_extrapolated():
    # a residue of 1.35 mV that moves only 0.05 mV over the last window pair
    final, tau = 10.0, 356e-9
    times, means = exponential_means(final, 6.6, tau)
    fit = fit_settling(times, means, DRIFT, MISFIT)
    assert means[-1] - means[-2] < 0.05
    assert fit.residue == pytest.approx(means[-1] - final, rel=1e-3)
    assert fit.residue > 1.0


def test_fit_from_a_waveform_with_lo_ripple():
    rng = np.random.default_rng(11)
    steps = rng.uniform(0.5, 1.5, 60000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t *= (STOP + 1e-9) / t[-1]
    final, amplitude, tau = 2.5, -1.2, 70e-9
    lo = 2 * math.pi * F_LO * t
    v = final + amplitude * np.exp(-t / tau) + 0.05 * np.sin(lo) + 0.02 * np.cos(2 * lo)
    times, means = window_series(t, v, START, STOP, WINDOW)
    expected = exponential_means(final, amplitude, tau)[1]
    assert np.max(np.abs(means - expected)) < 1e-5
    fit = fit_settling(times, means, DRIFT, MISFIT)
    assert fit.residue == pytest.approx(expected[-1] - final, rel=1e-2)
    assert fit.tau == pytest.approx(tau, rel=1e-2)


@pytest.mark.parametrize("fast, slow", [(3.0, -0.3), (20.0, -1.0)])
def test_overshoot_is_fitted_from_its_turn(fast, slow):
    # a fast term and a slower one of opposite sign turn the record once,
    # which one exponential over the whole record cannot decide
    final = 14.5
    times, means = exponential_means(final, fast, 30e-9)
    means = means + exponential_means(0.0, slow, 85e-9)[1]
    assert 0 < final_approach(means, DRIFT / 10) <= times.size - 8
    fit = fit_settling(times, means, DRIFT, MISFIT)
    residue = means[-1] - final
    assert fit.residue < 0
    assert abs(residue) <= abs(fit.residue) < 2 * abs(residue)
    assert fit.tau == pytest.approx(85e-9, rel=0.3)


def test_recorded_two_turns_are_fitted_from_the_last():
    times, means = np.loadtxt(CASES / "settle_two_turns.txt", unpack=True)
    start = final_approach(means, DRIFT / 10)
    assert 8 <= start <= times.size - 8
    fit = fit_settling(times, means, DRIFT, MISFIT)
    assert -0.005 < fit.residue < 0
    assert fit.tau == pytest.approx(72e-9, rel=0.1)


def test_three_turns_ring():
    times = window_times()
    means = 0.05 * np.exp(-times / 200e-9) * np.cos(2 * math.pi * 5.5e6 * times)
    with pytest.raises(MeasurementError, match="turn 3 times"):
        final_approach(means, DRIFT / 10)


def test_no_turn_starts_at_the_first_window():
    times, means = exponential_means(1.0, -0.5, 60e-9)
    assert final_approach(means, DRIFT / 10) == 0


# ----------------------------------------------------------------- settled records
def test_flat_record_has_no_residue():
    times = window_times()
    fit = fit_settling(times, np.full(times.size, -0.0433), DRIFT, MISFIT)
    assert fit.residue == 0.0
    assert fit.final == pytest.approx(-0.0433)


def test_nearly_flat_record_stays_small():
    times = window_times()
    rng = np.random.default_rng(5)
    means = 1.7 + 1e-5 * rng.standard_normal(times.size) + 2e-5 * (times - START) / (STOP - START)
    fit = fit_settling(times, means, DRIFT, MISFIT)
    assert abs(fit.residue) < 2e-4
    assert math.isfinite(fit.tau)


# ----------------------------------------------------------------- undecided records
def test_ramp_is_undecided():
    times = window_times()
    with pytest.raises(MeasurementError, match="undecided"):
        fit_settling(times, 0.1 * (times - START) / (STOP - START), DRIFT, MISFIT)


def test_ringing_is_undecided():
    times = window_times()
    means = 0.2 * np.exp(-times / 100e-9) * np.cos(2 * math.pi * 5.5e6 * times)
    with pytest.raises(MeasurementError, match="one exponential"):
        fit_settling(times, means, DRIFT, MISFIT)


def test_too_few_windows():
    times, means = exponential_means(1.0, 1.0, 50e-9)
    with pytest.raises(MeasurementError, match="windows"):
        fit_settling(times[:7], means[:7], DRIFT, MISFIT)


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_non_finite_mean(bad):
    times, means = exponential_means(1.0, 1.0, 50e-9)
    means[12] = bad
    with pytest.raises(MeasurementError):
        fit_settling(times, means, DRIFT, MISFIT)


def test_bad_arguments():
    times, means = exponential_means(1.0, 1.0, 50e-9)
    with pytest.raises(MeasurementError):
        fit_settling(times[::-1], means, DRIFT, MISFIT)
    with pytest.raises(MeasurementError):
        fit_settling(times, means[:-1], DRIFT, MISFIT)
    with pytest.raises(MeasurementError):
        fit_settling(times, means, 0.0, MISFIT)
    with pytest.raises(MeasurementError):
        fit_settling(times, means, DRIFT, math.nan)


# ----------------------------------------------------------------- window means
def test_charge_series_known_answer():
    edges = np.array([0.0, 10e-9, 20e-9, 30e-9])
    # running integral of 2 + 1e8 t
    charge = 2 * edges + 0.5e8 * edges**2
    times, means = charge_series(edges, charge)
    assert np.allclose(times, [5e-9, 15e-9, 25e-9])
    assert np.allclose(means, [2.5, 3.5, 4.5], rtol=1e-12)


@pytest.mark.parametrize("edges, charge", [
    ([0.0, 1e-8], [0.0]),
    ([0.0, 1e-8, 1e-8], [0.0, 1.0, 2.0]),
    ([0.0, 1e-8, 2e-8], [0.0, math.nan, 2.0]),
    ([0.0], [0.0]),
])
def test_charge_series_garbled(edges, charge):
    with pytest.raises(MeasurementError):
        charge_series(edges, charge)


def test_window_series_needs_whole_windows():
    t = np.linspace(0, STOP, 4001)
    with pytest.raises(MeasurementError):
        window_series(t, np.ones_like(t), START, STOP - 3e-9, WINDOW)
    with pytest.raises(MeasurementError):
        window_series(t, np.ones_like(t), START, STOP + WINDOW, WINDOW)
