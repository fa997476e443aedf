# ---------------------------------------------------------------------------
# test_model.py  Fits of the model parameters
# ---------------------------------------------------------------------------

import math

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.model import (available_dbm, check_reproduced, clip, clip_level,
                           commutation_factor, cubic_peak, gain_parabola, harmonic_slope,
                           iip3_dbm, intermod_third_order, input_resistance, noise_fit, off_state,
                           out_of_band_iip3_dbm, pole_from_gains, pole_response,
                           source_amplitude, worst_gain_error_db)


# ----------------------------------------------------------------- source levels
def test_source_amplitude_known():
    # -40 dBm available from 100 ohm: 8.944 mV peak open circuit
    assert source_amplitude(-40) == pytest.approx(8.944e-3, rel=1e-3)
    assert source_amplitude(-30) / source_amplitude(-40) == pytest.approx(math.sqrt(10))


def test_available_dbm_inverts():
    assert available_dbm(source_amplitude(-17.5)) == pytest.approx(-17.5)
    with pytest.raises(MeasurementError):
        available_dbm(0.0)


# ----------------------------------------------------------------- linear path
def test_commutation_factor_square_wave_limit():
    assert commutation_factor(1e4, 1.0) == pytest.approx(2 / math.pi, rel=1e-3)


def test_commutation_factor_linear_limit():
    # tanh(k v) ~ k v for small k v: half of k * peak
    assert commutation_factor(0.01, 1.0) == pytest.approx(0.005, rel=1e-3)


def test_commutation_factor_rejects_garbage():
    with pytest.raises(MeasurementError):
        commutation_factor(-1, 1.0)
    with pytest.raises(MeasurementError):
        commutation_factor(20, float("nan"))


def test_input_resistance_known():
    # a 50 ohm port on a 100 ohm source keeps a third of the amplitude
    assert input_resistance(1.0, 3.0) == pytest.approx(50.0)
    assert input_resistance(0.5, 1.0) == pytest.approx(100.0)


def test_input_resistance_rejects_gain():
    with pytest.raises(MeasurementError):
        input_resistance(1.2, 1.0)
    with pytest.raises(MeasurementError):
        input_resistance(0.0, 1.0)


def test_pole_from_gains_known():
    f_pole = 13e6
    low, high = pole_response(5e6, f_pole), pole_response(10e6, f_pole)
    assert pole_from_gains(20 * low, 5e6, 20 * high, 10e6) == pytest.approx(f_pole, rel=1e-9)


def test_pole_from_gains_order_and_range():
    low, high = pole_response(5e6, 13e6), pole_response(10e6, 13e6)
    with pytest.raises(MeasurementError):
        pole_from_gains(high, 5e6, low, 10e6)        # gain rising with frequency
    with pytest.raises(MeasurementError):
        pole_from_gains(low, 10e6, high, 5e6)        # frequencies swapped
    with pytest.raises(MeasurementError):
        pole_from_gains(1.0, 5e6, 0.4, 10e6)         # steeper than one pole


def test_gain_parabola_known():
    d = np.array([-0.12, 0.0, 0.12])
    gains = 20 * (1 + 0.5 * d - 3.0 * d**2)
    g1, g2 = gain_parabola(d, gains)
    assert g1 == pytest.approx(0.5)
    assert g2 == pytest.approx(-3.0)


def test_gain_parabola_rejects():
    with pytest.raises(MeasurementError):
        gain_parabola([0, 0, 0.1], [1, 1, 1])
    with pytest.raises(MeasurementError):
        gain_parabola([-0.1, 0, 0.1], [1, -1, 1])
    with pytest.raises(MeasurementError):
        gain_parabola([-0.1, 0.1], [1, 1])


# ----------------------------------------------------------------- nonlinearity
def _two_tone_phasors(gain, a3, levels, spread=0.95, phases=(0.3, -0.7)):
    """Tones and 2 w1 - w2, 2 w2 - w1 products of g u + a3 u^3, two cosines in u."""
    p1, p2 = phases
    u1 = np.asarray(levels, dtype=float)
    u2 = spread * u1
    firsts = (gain * u1 + 0.75 * a3 * u1 * (u1**2 + 2 * u2**2)) * np.exp(1j * p1)
    seconds = (gain * u2 + 0.75 * a3 * u2 * (u2**2 + 2 * u1**2)) * np.exp(1j * p2)
    lows = 0.75 * a3 * u1**2 * u2 * np.exp(1j * (2 * p1 - p2))
    highs = 0.75 * a3 * u2**2 * u1 * np.exp(1j * (2 * p2 - p1))
    return u1, u2, firsts, seconds, lows, highs


@pytest.mark.parametrize("a3", [-800.0, 800.0])
def test_intermod_third_order_sign_and_size(a3):
    u1, u2, f1, f2, low, high = _two_tone_phasors(40.0, a3, [0.003, 0.006])
    assert intermod_third_order(u1, u2, f1, f2, low, high) == pytest.approx(a3, rel=1e-9)


def test_intermod_third_order_keeps_the_worse_side_either_way():
    u1, u2, f1, f2, low, high = _two_tone_phasors(40.0, -800.0, [0.003, 0.006], spread=1.0)
    assert intermod_third_order(u1, u2, f1, f2, 2 * low, high) == pytest.approx(-1600.0)
    assert intermod_third_order(u1, u2, f1, f2, low, 2 * high) == pytest.approx(-1600.0)


def test_intermod_third_order_rejects():
    u1, u2, f1, f2, low, high = _two_tone_phasors(40.0, -800.0, [0.003, 0.006])
    with pytest.raises(MeasurementError):
        intermod_third_order(u1, u2[:1], f1, f2, low, high)
    with pytest.raises(MeasurementError):
        intermod_third_order(-u1, u2, f1, f2, low, high)
    with pytest.raises(MeasurementError):
        intermod_third_order(u1, u2, 0 * f1, f2, low, high)
    with pytest.raises(MeasurementError):
        intermod_third_order(u1, u2, f1, f2, low * np.nan, high)


def test_harmonic_slope_cubic_and_order():
    assert harmonic_slope([-35, -30], [1e-4, 1e-4 * 10 ** 0.75]) == pytest.approx(3.0)
    assert harmonic_slope([-30, -35], [1e-4 * 10 ** 0.75, 1e-4]) == pytest.approx(3.0)
    with pytest.raises(MeasurementError):
        harmonic_slope([-30, -30], [1e-4, 2e-4])


def test_cubic_peak_holds_at_turnover():
    gain, a3 = 40.0, -1000.0
    u_knee = math.sqrt(gain / 3000)
    assert cubic_peak(gain, a3, 0.01) == pytest.approx(0.4 - 1e-3)
    assert cubic_peak(gain, a3, 10.0) == pytest.approx(2 * gain * u_knee / 3)
    assert cubic_peak(gain, 1000.0, 0.01) == pytest.approx(0.4 + 1e-3)


def test_clip_level_known():
    v_clip, linear = 1.3, 2.0
    assert clip_level(linear, float(clip(linear, v_clip))) == pytest.approx(v_clip)
    assert clip_level(linear, 1.2, order=4) == pytest.approx(
        linear / ((linear / 1.2) ** 4 - 1) ** 0.25)


def test_clip_is_odd_and_limits():
    assert float(clip(-0.5, 1.3)) == pytest.approx(-float(clip(0.5, 1.3)))
    assert float(clip(0.1, 1.3)) == pytest.approx(0.1, rel=1e-9)
    assert float(clip(50.0, 1.3)) == pytest.approx(1.3, rel=1e-6)


def test_clip_level_rejects_unclipped():
    with pytest.raises(MeasurementError):
        clip_level(1.0, 1.1)
    with pytest.raises(MeasurementError):
        clip_level(1.0, float("nan"))


# ----------------------------------------------------------------- noise
def test_noise_fit_known():
    f = np.logspace(5, 6.3, 14)
    vn, corner = 5e-9, 200e3
    white, fitted = noise_fit(f, vn * np.sqrt(1 + corner / f))
    assert white == pytest.approx(vn, rel=1e-6)
    assert fitted == pytest.approx(corner, rel=1e-6)


def test_noise_fit_rejects():
    with pytest.raises(MeasurementError):
        noise_fit([1e6], [5e-9])
    with pytest.raises(MeasurementError):
        noise_fit([1e5, 1e6], [5e-9, -1e-9])
    with pytest.raises(MeasurementError):
        noise_fit([1e5, 1e6], [5e-9])


# ----------------------------------------------------------------- figures
def test_iip3_known_and_lower_side():
    # output tones 30 dB over the products: intercept 15 dB over the tones
    assert iip3_dbm(-40, [1.0, 1.0], [10 ** -1.5, 10 ** -1.5]) == pytest.approx(-25.0)
    uneven = iip3_dbm(-40, [1.0, 1.0], [10 ** -1.5, 10 ** -1.0])
    assert uneven == pytest.approx(-30.0)
    assert iip3_dbm(-40, [1.0, 1.0], [10 ** -1.0, 10 ** -1.5]) == pytest.approx(uneven)


def test_iip3_rejects():
    with pytest.raises(MeasurementError):
        iip3_dbm(-40, [1.0, 1.0], [0.0, 0.1])
    with pytest.raises(MeasurementError):
        iip3_dbm(-40, [1.0], [0.1])


def _out_of_band_product(a3, tone_dbm, shares=(0.7, 0.5)):
    """Product 2 f1 - f2 of g u + a3 u^3 with each tone filtered by its share first."""
    u1, u2 = (share * source_amplitude(tone_dbm) for share in shares)
    return 0.75 * a3 * u1**2 * u2


@pytest.mark.parametrize("a3", [-9000.0, 9000.0])
def test_out_of_band_iip3_known(a3):
    # unfiltered tones: the intercept where 3/4 |a3| A^3 / g meets A
    gain = 40.0
    product = _out_of_band_product(a3, -40, shares=(1.0, 1.0))
    expected = available_dbm(math.sqrt(4 * gain / (3 * abs(a3))))
    assert out_of_band_iip3_dbm(-40, product, gain) == pytest.approx(expected, abs=1e-9)
    assert out_of_band_iip3_dbm(-40, complex(0, product), gain) == pytest.approx(expected)


def test_out_of_band_iip3_filtered_tones_and_scale():
    # shares 0.7 and 0.5 lower the product by 0.245, raising the intercept by 6.11 dB
    gain, a3 = 40.0, -9000.0
    product = _out_of_band_product(a3, -40)
    flat = available_dbm(math.sqrt(4 * gain / (3 * abs(a3))))
    found = out_of_band_iip3_dbm(-40, product, gain)
    assert found - flat == pytest.approx(-10 * math.log10(0.245), abs=1e-9)

    # the same part read at -35 dBm gives the same intercept
    assert out_of_band_iip3_dbm(-35, _out_of_band_product(a3, -35), gain) == \
        pytest.approx(found, abs=1e-9)

    # a gain off by 2 moves it by 3 dB, never by 6 or 0
    assert out_of_band_iip3_dbm(-40, product, 2 * gain) - found == \
        pytest.approx(10 * math.log10(2), abs=1e-9)


def test_out_of_band_iip3_rejects():
    with pytest.raises(MeasurementError):
        out_of_band_iip3_dbm(-40, 0.0, 40.0)
    with pytest.raises(MeasurementError):
        out_of_band_iip3_dbm(-40, 1e-5, 0.0)
    with pytest.raises(MeasurementError):
        out_of_band_iip3_dbm(float("nan"), 1e-5, 40.0)
    with pytest.raises(MeasurementError):
        out_of_band_iip3_dbm(-40, float("inf"), 40.0)


def test_worst_gain_error_both_orders_and_sign():
    assert worst_gain_error_db([26.0, 25.0, 26.5], [26.2, 25.0, 26.0]) == pytest.approx(0.5)
    assert worst_gain_error_db([26.2, 25.0, 26.0], [26.0, 25.0, 26.5]) == pytest.approx(0.5)
    assert worst_gain_error_db([24.0], [26.0]) == pytest.approx(2.0)


def test_worst_gain_error_rejects():
    with pytest.raises(MeasurementError):
        worst_gain_error_db([26.0], [26.0, 25.0])
    with pytest.raises(MeasurementError):
        worst_gain_error_db([float("nan")], [26.0])


# ----------------------------------------------------------------- power-down
def _off_wave():
    """40 ns at 10 ps: vdd leakage with LO ripple, a vcm pin sinking current, outputs near 0 V."""
    t = np.linspace(0, 40e-9, 4001)
    ripple = np.sin(2 * np.pi * 1.5e9 * t)
    vdd = 0.8e-6 + 50e-6 * ripple
    vcm = -0.1e-6 + 0 * t
    vgate = 0.05e-6 + 20e-6 * ripple
    v_p = 2.0e-3 + 1e-3 * ripple
    v_n = 1.0e-3 - 1e-3 * ripple
    return t, v_p, v_n, [vdd, vcm, vgate]


def test_off_state_known():
    t, v_p, v_n, currents = _off_wave()
    current, level = off_state(t, v_p, v_n, currents, 20e-9, 40e-9)
    assert current == pytest.approx(0.75e-6, abs=1e-12)
    assert level == pytest.approx(1.5e-3, abs=1e-9)


def test_off_state_counts_each_source_with_its_sign():
    t, v_p, v_n, currents = _off_wave()
    current, _ = off_state(t, v_p, v_n, [currents[0], -currents[1], currents[2]], 20e-9, 40e-9)
    assert current == pytest.approx(0.95e-6, abs=1e-12)
    current, _ = off_state(t, v_p, v_n, currents[:1], 20e-9, 40e-9)
    assert current == pytest.approx(0.8e-6, abs=1e-12)


def test_off_state_rejects():
    t, v_p, v_n, currents = _off_wave()
    with pytest.raises(MeasurementError):
        off_state(t, v_p, v_n, [], 20e-9, 40e-9)
    with pytest.raises(MeasurementError):
        off_state(t, v_p, v_n[:-1], currents, 20e-9, 40e-9)
    with pytest.raises(MeasurementError):
        off_state(t, v_p, v_n, currents, 20e-9, 50e-9)
    broken = currents[0].copy()
    broken[3000] = float("nan")
    with pytest.raises(MeasurementError):
        off_state(t, v_p, v_n, [broken], 20e-9, 40e-9)


def test_check_reproduced_both_orders():
    assert check_reproduced("off current", 1.0e-6, 1.0005e-6, 1e-9) == pytest.approx(-0.5e-9)
    assert check_reproduced("off current", 1.0005e-6, 1.0e-6, 1e-9) == pytest.approx(0.5e-9)
    with pytest.raises(MeasurementError):
        check_reproduced("off current", 1.0e-6, 2.0e-6, 1e-9)
    with pytest.raises(MeasurementError):
        check_reproduced("off current", -1.0e-6, 1.0e-6, 1e-9)
    with pytest.raises(MeasurementError):
        check_reproduced("off level", float("nan"), 0.0, 1e-4)
