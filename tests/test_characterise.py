# ---------------------------------------------------------------------------
# test_characterise.py  Reach, end steps, noise gain and spread
# ---------------------------------------------------------------------------

import math

import pytest

from fantail import MeasurementError
from fantail.characterise import (dnl_lsb, larger_end_step_mv, noise_gain, sample_summary,
                                  slope_spread, trim_authority, weaker_reach_mv)

# odd curve of 0.7 mV a code with a bend at the ends, on a 2 mV offset
BENT = {-63: 2 - 44.6, -62: 2 - 43.4, 0: 2.0, 62: 2 + 43.1, 63: 2 + 44.0}


# ----------------------------------------------------------------- one corner
def test_reach_and_steps_known_answer():
    figures = trim_authority(BENT)
    assert figures["reach_up_mv"] == pytest.approx(44.0)
    assert figures["reach_down_mv"] == pytest.approx(-44.6)
    assert figures["end_step_up_mv"] == pytest.approx(0.9)
    assert figures["end_step_down_mv"] == pytest.approx(-1.2)
    assert weaker_reach_mv(figures) == pytest.approx(44.0)
    assert larger_end_step_mv(figures) == pytest.approx(1.2)


def test_worst_picks_in_both_orders():
    mirrored = {-code: 4.0 - value for code, value in BENT.items()}
    figures = trim_authority(mirrored)
    assert weaker_reach_mv(figures) == pytest.approx(44.0)
    assert larger_end_step_mv(figures) == pytest.approx(1.2)


def test_even_curve_has_no_reach():
    even = {code: 0.001 * code * code for code in BENT}
    assert weaker_reach_mv(trim_authority(even)) == 0.0


def test_missing_or_garbled_offsets_fail():
    with pytest.raises(MeasurementError):
        trim_authority({code: value for code, value in BENT.items() if code != 62})
    with pytest.raises(MeasurementError):
        trim_authority({**BENT, -62: math.nan})


def test_noise_gain():
    assert noise_gain(6.6, 0.2, 0.2) == pytest.approx(32.0)
    assert noise_gain(-6.2, 0.2, 0.2) == pytest.approx(32.0)
    with pytest.raises(MeasurementError):
        noise_gain(6.6, 0.2, 0.0)
    with pytest.raises(MeasurementError):
        noise_gain(None, 0.2, 0.2)


def test_dnl_at_the_major_carry():
    # MSB 2% high and the rest 2% low: the 31 to 32 step is 2.26 LSB, so DNL 1.26
    def shift(code):
        magnitude = abs(code)
        value = 2.0 * (1.02 * 32 * (magnitude >> 5) + 0.98 * (magnitude & 31))
        return value if code >= 0 else -value
    table = {code: shift(code) for code in range(-63, 64)}
    lsb = table[63] / 63
    assert dnl_lsb(table) == pytest.approx((table[32] - table[31]) / lsb - 1, rel=1e-9)
    assert dnl_lsb({code: 2.0 * code for code in range(-63, 64)}) == pytest.approx(0.0, abs=1e-12)


def test_dnl_needs_every_code():
    with pytest.raises(MeasurementError):
        dnl_lsb({code: 2.0 * code for code in range(-63, 63)})
    with pytest.raises(MeasurementError):
        dnl_lsb({code: 0.0 for code in range(-63, 64)})


# ----------------------------------------------------------------- over corners
def test_spread_both_orders():
    assert slope_spread({"tt": 23.7, "ff_hot": 15.1, "ss_cold": 29.8}) == pytest.approx(29.8 / 15.1)
    assert slope_spread({"ss_cold": 29.8, "tt": 23.7, "ff_hot": 15.1}) == pytest.approx(29.8 / 15.1)


def test_spread_fails_without_reach():
    with pytest.raises(MeasurementError):
        slope_spread({"tt": 23.7, "ff_hot": 0.0})
    with pytest.raises(MeasurementError):
        slope_spread({"tt": 23.7})


# ----------------------------------------------------------------- over samples
def test_sample_summary():
    summary = sample_summary([1.0, -3.0, 5.0, -7.0], [1, 0, 2, 0])
    assert summary["mean_mv"] == pytest.approx(-1.0)
    assert summary["sigma_mv"] == pytest.approx(math.sqrt(80 / 3))
    assert summary["rooted"] == 2
    with pytest.raises(MeasurementError):
        sample_summary([1.0, math.inf], [1, 1])
    with pytest.raises(MeasurementError):
        sample_summary([1.0, 2.0], [1])
