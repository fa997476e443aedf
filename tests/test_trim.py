# ---------------------------------------------------------------------------
# test_trim.py  Trim fit, code search, step and span
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.trim import (before_over_span, candidates, choose_code, dnl_lsb, end_steps_mv,
                          evaluate,
                          fit_parabola, linear_slope, roots_in_range, side_codes, span_mv,
                          step_mv, worst_step_mv)

CODES = np.arange(-63, 64)
LINEAR = {int(code): 5.0 * code for code in CODES}


def fit_through(function, table=LINEAR, codes=(-63, 0, 63)):
    shifts = [table[code] for code in codes]
    return fit_parabola(shifts, [function(d) for d in shifts])


# ----------------------------------------------------------------- fit
def test_fit_recovers_parabola():
    fit = fit_parabola([-315, 0, 315], [-20 + 1, 1, 20 + 1 + 0.0])
    assert fit == pytest.approx((1.0, 20 / 315, 0.0), abs=1e-12)
    fit = fit_parabola([-100, 10, 300], [2e-4 * d * d - 0.1 * d + 3 for d in (-100, 10, 300)])
    assert fit == pytest.approx((3.0, -0.1, 2e-4))


@pytest.mark.parametrize("shifts, offsets", [([0, 0, 5], [1, 2, 3]), ([0, 1], [1, 2]),
                                             ([0, 1, 2], [1, np.nan, 3])])
def test_fit_bad_points(shifts, offsets):
    with pytest.raises(MeasurementError):
        fit_parabola(shifts, offsets)


# ----------------------------------------------------------------- code search
def test_root_inside_is_chosen():
    # offset 12 mV at code 0, slope 0.04 mV per mV of shift: root at -300 mV, code -60
    fit = fit_through(lambda d: 12 + 0.04 * d)
    code, fitted = choose_code(fit, LINEAR)
    assert code == -60
    assert abs(fitted) < 1e-9


def test_root_at_code_66_takes_end():
    fit = fit_through(lambda d: -0.04 * (d - 330))
    code, fitted = choose_code(fit, LINEAR)
    assert code == 63
    assert fitted == pytest.approx(0.6)


def test_two_roots_pick_the_nearer_fitted_zero():
    fit = fit_through(lambda d: (d - 100) * (d + 100) * 1e-4)
    assert set(candidates(fit, LINEAR)) >= {-20, 20, 0, -63, 63}
    code, fitted = choose_code(fit, LINEAR)
    assert code == -20 and abs(fitted) < 1e-9


def test_vertex_without_root_is_chosen():
    fit = fit_through(lambda d: 2 + 1e-4 * (d - 50) ** 2)
    code, fitted = choose_code(fit, LINEAR)
    assert code == 10
    assert fitted == pytest.approx(2.0)


def test_best_candidate_in_either_order():
    # the null sits once near the low end and once near the high end
    low = fit_through(lambda d: 0.05 * (d + 290))
    high = fit_through(lambda d: 0.05 * (d - 290))
    assert choose_code(low, LINEAR)[0] == -58
    assert choose_code(high, LINEAR)[0] == 58


def test_restricted_side():
    fit = fit_through(lambda d: 0.05 * (d + 290))
    assert choose_code(fit, LINEAR, codes=range(0, 64))[0] == 0
    assert side_codes(20) == (0, 32, 63)
    assert side_codes(-5) == (-63, -32, 0)
    assert side_codes(0) is None


# ----------------------------------------------------------------- step
def carry_table(extra_mv, at):
    table = dict(LINEAR)
    for code in CODES:
        if code >= at:
            table[int(code)] += extra_mv
        if code <= -at:
            table[int(code)] -= extra_mv
    return table


def test_step_of_linear_dac():
    fit = fit_through(lambda d: 0.1 * d)
    assert step_mv(fit, LINEAR) == pytest.approx(0.5)


@pytest.mark.parametrize("at", [-62, 32, 63])
def test_step_finds_one_large_step_anywhere(at):
    table = dict(LINEAR)
    for code in CODES:
        if code >= at:
            table[int(code)] += 10.0
    fit = fit_through(lambda d: 0.1 * d, table)
    assert step_mv(fit, table) == pytest.approx(1.5)


def test_step_on_one_side_only():
    table = dict(LINEAR)
    for code in CODES:
        if code <= -40:
            table[int(code)] -= 10.0
    fit = fit_through(lambda d: 0.1 * d, table)
    assert step_mv(fit, table, codes=range(0, 64)) == pytest.approx(0.5)
    assert step_mv(fit, table, codes=range(-63, 1)) == pytest.approx(1.5)


def test_step_uses_local_slope():
    fit = fit_through(lambda d: 1e-4 * d * d)
    # steepest at the ends: 5 mV times 2e-4 * 312.5 mV
    assert step_mv(fit, LINEAR) == pytest.approx(5 * 2e-4 * 312.5)


# ----------------------------------------------------------------- span
def test_span_is_smaller_reach_in_both_orders():
    up = fit_through(lambda d: 10 + 0.1 * d + 1e-4 * d * d)
    down = fit_through(lambda d: 10 - 0.1 * d + 1e-4 * d * d)
    # rise 31.5 + 9.92 = 41.42, fall 31.5 - 9.92 = 21.58, mirrored for the other
    assert span_mv(up, LINEAR) == pytest.approx(21.5775)
    assert span_mv(down, LINEAR) == pytest.approx(21.5775)


def test_even_curve_has_no_span():
    fit = fit_through(lambda d: 5 + 1e-4 * d * d)
    assert span_mv(fit, LINEAR) == 0.0
    with pytest.raises(MeasurementError):
        before_over_span(5.0, span_mv(fit, LINEAR))


def test_flat_fit_has_no_span():
    fit = fit_parabola([-315, 0, 315], [4.0, 4.0, 4.0])
    assert span_mv(fit, LINEAR) == 0.0
    assert candidates(fit, LINEAR) == [-63, 63]
    with pytest.raises(MeasurementError):
        before_over_span(4.0, 0.0)


def test_before_over_span_keeps_sign():
    assert before_over_span(-6.0, 24.0) == pytest.approx(-0.25)
    assert before_over_span(6.0, 24.0) == pytest.approx(0.25)


# ----------------------------------------------------------------- tables and characterisation
def test_bad_tables_fail():
    fit = (0.0, 0.1, 0.0)
    with pytest.raises(MeasurementError):
        step_mv(fit, np.zeros(126))
    short = dict(LINEAR)
    del short[17]
    with pytest.raises(MeasurementError):
        span_mv(fit, short)
    broken = dict(LINEAR)
    broken[3] = float("nan")
    with pytest.raises(MeasurementError):
        choose_code(fit, broken)


def test_linear_slope_and_roots():
    assert linear_slope([-63, -32, 0, 32, 63], [-6.3, -3.2, 0, 3.2, 6.3]) == pytest.approx(0.1)
    assert linear_slope([63, 0, -63], [-6.3, 0, 6.3]) == pytest.approx(-0.1)
    assert roots_in_range(fit_through(lambda d: (d - 100) * (d + 100)), LINEAR) == 2
    assert roots_in_range(fit_through(lambda d: d - 400), LINEAR) == 0
    assert float(evaluate((1.0, 2.0, 3.0), 2.0)) == 17.0


# ----------------------------------------------------------------- end steps
def test_end_steps_of_a_bent_curve():
    # 0.94 mV from the fit, but the curve bends to 1.05 mV at the top end
    offsets = {62: 40.00, 63: 41.05, -62: -39.10, -63: -40.02}
    up, down = end_steps_mv(offsets)
    assert up == pytest.approx(1.05)
    assert down == pytest.approx(0.92)
    assert worst_step_mv(0.94, offsets) == pytest.approx(1.05)


def test_worst_step_in_both_orders():
    high_up = {62: 0.0, 63: 0.9, -62: 0.0, -63: -0.2}
    high_down = {62: 0.0, 63: 0.2, -62: 0.0, -63: -0.9}
    assert worst_step_mv(0.1, high_up) == pytest.approx(0.9)
    assert worst_step_mv(0.1, high_down) == pytest.approx(0.9)
    assert worst_step_mv(1.3, high_up) == pytest.approx(1.3)


def test_end_steps_reject_missing_or_garbled():
    with pytest.raises(MeasurementError):
        end_steps_mv({62: 0.0, 63: 1.0, -62: 0.0})
    with pytest.raises(MeasurementError):
        end_steps_mv({62: 0.0, 63: float("nan"), -62: 0.0, -63: 1.0})
    with pytest.raises(MeasurementError):
        worst_step_mv(float("nan"), {62: 0.0, 63: 1.0, -62: 0.0, -63: 1.0})


# ----------------------------------------------------------------- linearity
def binary_table(msb_scale=1.0, lsb_mv=2.0):
    """Shift of a binary sign-magnitude DAC whose MSB is scaled."""
    table = {}
    for code in CODES:
        magnitude = abs(int(code))
        value = (magnitude & 31) + 32 * msb_scale * (magnitude >> 5)
        table[int(code)] = float(np.sign(code) * value * lsb_mv)
    return table


def test_dnl_of_an_ideal_dac_is_zero():
    assert dnl_lsb(binary_table()) == pytest.approx(0.0, abs=1e-9)
    reversed_table = {code: -value for code, value in binary_table().items()}
    assert dnl_lsb(reversed_table) == pytest.approx(0.0, abs=1e-9)


def test_dnl_sees_a_high_msb():
    # 5% on 32 units is 1.6 LSB extra at the 31 to 32 carry
    assert dnl_lsb(binary_table(1.05)) == pytest.approx(1.6, rel=0.05)
    assert dnl_lsb(binary_table(0.95)) == pytest.approx(1.6, rel=0.05)
    assert dnl_lsb(binary_table(1.01)) < dnl_lsb(binary_table(1.05))


def test_dnl_rejects_flat_and_garbled_tables():
    with pytest.raises(MeasurementError):
        dnl_lsb({int(code): 0.0 for code in CODES})
    with pytest.raises(MeasurementError):
        dnl_lsb({int(code): 1.0 * code for code in CODES if code != 5})
