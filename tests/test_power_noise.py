# ---------------------------------------------------------------------------
# test_power_noise.py  Power sums and noise referral
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.noise import input_noise_nv
from fantail.power import mean_power


def test_mean_power_sums_sources():
    t = np.linspace(0, 300e-9, 301)
    supply = (np.full_like(t, 1.8), np.full_like(t, 1e-3))
    reference = (np.full_like(t, 0.6), -np.full_like(t, 2e-6))
    assert mean_power(t, [supply, reference], 100e-9, 300e-9) == pytest.approx(1.8e-3 - 1.2e-6)


def test_mean_power_of_pulsed_current():
    t = np.linspace(0, 2e-6, 2001)
    current = np.where(t < 1e-6, 2e-3, 0.0)
    assert mean_power(t, [(1.0, current)], 0.0, 2e-6) == pytest.approx(1e-3, rel=2e-3)


def test_mean_power_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasurementError):
        mean_power(t, [], 0, 1e-6)
    with pytest.raises(MeasurementError):
        mean_power(t, [(np.ones(10), np.ones(11))], 0, 1e-6)


def test_input_noise_referral():
    # 220 nV/rtHz at the output through a running gain of 19.4 (25.76 dB)
    assert input_noise_nv(220e-9, 19.4) == pytest.approx(11.34, rel=1e-3)
    assert input_noise_nv(220e-9, 2 * 19.4) == pytest.approx(11.34 / 2, rel=1e-3)
    assert input_noise_nv(2 * 220e-9, 19.4) == pytest.approx(2 * 11.34, rel=1e-3)


@pytest.mark.parametrize("density, gain", [(0.0, 46.0), (1e-8, 0.0), (float("nan"), 46.0),
                                           (1e-8, -46.0), (None, 46.0)])
def test_input_noise_bad_input(density, gain):
    with pytest.raises(MeasurementError):
        input_noise_nv(density, gain)
