# ---------------------------------------------------------------------------
# test_sweep.py  Compression, intercept and model trim figures
# ---------------------------------------------------------------------------

import json
import math

import numpy as np
import pytest

from fantail import MeasurementError
from fantail.sweep import (CARD, c0_for_offset, compression_dbm, corner_frequency, cubic_run,
                           intercept_dbm, lowest_intercept, read_parameters, read_table,
                           sample_sigma, shift_table_mv, trim_samples, worst_offset,
                           write_table)

CARD_VALUES = {"a1": 86.1, "g1": -0.012, "g2": -5.6, "a3": -8480.0, "f_pole": 13.9e6,
               "v_clip": 1.3, "k_lo": 20, "c0": -4.3e-5, "c1": -0.283, "c2": 0.00098,
               "d_zero": 1.8e-7, "d_code": 2.03e-3, "conv": 0.636, "r_in": 80.0,
               "i_dd": 1.8e-3, "vn_white": 2.5e-9, "f_corner": 31e3}


# ----------------------------------------------------------------- fitted card
def card_file(tmp_path, corner="tt", **changes):
    parameters = dict(CARD_VALUES, **changes)
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps({"corner": corner, "parameters": parameters,
                                "transistor": {"gain_db": {"0": 27.2}}}))
    return path


def test_read_parameters_keeps_every_value(tmp_path):
    parameters, transistor = read_parameters(card_file(tmp_path), "tt")
    assert parameters == pytest.approx(CARD_VALUES)
    assert set(parameters) == set(CARD)
    assert transistor["gain_db"]["0"] == 27.2


@pytest.mark.parametrize("changes", [{"a3": float("nan")}, {"v_clip": 0.0}, {"d_code": 0.0},
                                     {"c1": "-0.28"}, {"f_pole": -1e6}, {"a1": True}])
def test_read_parameters_rejects_bad_values(tmp_path, changes):
    with pytest.raises(MeasurementError):
        read_parameters(card_file(tmp_path, **changes), "tt")


def test_read_parameters_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        read_parameters(tmp_path / "none.json", "tt")
    path = card_file(tmp_path)
    with pytest.raises(MeasurementError):
        read_parameters(path, "ss_cold")                     # another corner's card
    record = json.loads(path.read_text())
    del record["parameters"]["c2"]
    path.write_text(json.dumps(record))
    with pytest.raises(MeasurementError):
        read_parameters(path, "tt")
    path.write_text('{"corner": "tt", "parameters": {"a1": 86.1,')
    with pytest.raises(MeasurementError):
        read_parameters(path, "tt")


def test_shift_table_follows_code_and_sign():
    table = shift_table_mv({"d_zero": 0.5e-3, "d_code": 2e-3})
    assert len(table) == 127
    assert table[63] == pytest.approx(126.5)
    assert table[-63] == pytest.approx(-125.5)
    assert table[0] == pytest.approx(0.5)


def test_c0_for_offset_removes_the_shift_terms():
    parameters = {"v_clip": 1e6, "c1": -0.25, "c2": 2.0, "d_zero": 0.01}
    # 5 mV wanted, shift terms give -2.5 mV + 0.2 mV, so c0 is 7.3 mV
    assert c0_for_offset(parameters, 5e-3) == pytest.approx(7.3e-3, rel=1e-9)
    assert c0_for_offset(parameters, -5e-3) == pytest.approx(-2.7e-3, rel=1e-9)


def test_c0_for_offset_undoes_the_soft_clip():
    parameters = {"v_clip": 1.0, "c1": 0.0, "c2": 0.0, "d_zero": 0.0}
    y = c0_for_offset(parameters, 0.5)
    assert y == pytest.approx(0.5 / (1 - 0.0625) ** 0.25, rel=1e-12)
    assert y / (1 + y**4) ** 0.25 == pytest.approx(0.5, rel=1e-12)


def test_c0_for_offset_rejects_garbage():
    parameters = {"v_clip": 1.0, "c1": 0.0, "c2": 0.0, "d_zero": 0.0}
    with pytest.raises(MeasurementError):
        c0_for_offset(parameters, 1.2)
    with pytest.raises(MeasurementError):
        c0_for_offset(parameters, float("nan"))


# ----------------------------------------------------------------- gain falls
def test_compression_known():
    levels = np.arange(-40, 1, 2.5)
    # flat at 20 dB, then falling 0.5 dB per dB from -20 dBm: 1 dB down at -18 dBm
    gains = 20 - 0.5 * np.clip(levels + 20, 0, None)
    assert compression_dbm(levels, gains) == pytest.approx(-18.0)
    assert compression_dbm(levels, gains, fall_db=2.0) == pytest.approx(-16.0)


def test_compression_takes_the_first_point_as_reference():
    levels = np.arange(-40, 1, 2.5)
    # expands by 0.5 dB before it compresses: the 1 dB point is 1.5 dB below the peak
    gains = 20 + 0.5 * np.clip(levels + 25, 0, 1) - 0.5 * np.clip(levels + 20, 0, None)
    assert compression_dbm(levels, gains) == pytest.approx(-17.0)


@pytest.mark.parametrize("levels, gains", [
    ([-40, -30, -20], [20, 19.5, 19.2]),                  # never 1 dB down
    ([-40, -20, -30], [20, 19, 18]),                      # out of order
    ([-40, -30, -20], [20, float("nan"), 18]),
    ([-40, -30], [20, 19, 18]),
    ([-40], [20]),
])
def test_compression_rejects_garbage(levels, gains):
    with pytest.raises(MeasurementError):
        compression_dbm(levels, gains)


def test_corner_frequency_of_a_pole():
    f_pole = 13.9e6
    freqs = np.geomspace(0.5e6, 40e6, 60)
    gains = 27 - 10 * np.log10(1 + (freqs / f_pole) ** 2)
    expected = f_pole * math.sqrt(10**0.3 * (1 + (0.5e6 / f_pole) ** 2) - 1)
    assert corner_frequency(freqs, gains) == pytest.approx(expected, rel=2e-3)
    with pytest.raises(MeasurementError):
        corner_frequency(-freqs, gains)


# ----------------------------------------------------------------- intercept
def two_tone(iip3, gain=27.0):
    """Levels, fundamentals and products with a numerical floor and compression."""
    levels = np.arange(-60, -14, 2.5)
    fundamental = levels + gain
    product = 3 * levels + gain - 2 * iip3
    floor = 3 * -50 + gain - 2 * iip3                     # the cubic's level at -50 dBm
    product = 10 * np.log10(10 ** (product / 10) + 10 ** (floor / 10))
    product = np.where(levels > -25, product + 2 * (levels + 25), product)   # slope 5 above
    return levels, fundamental, product


@pytest.mark.parametrize("iip3", [5.0, -7.0])
def test_intercept_known(iip3):
    levels, fundamental, product = two_tone(iip3)
    value, low, high = intercept_dbm(levels, fundamental, product)
    assert value == pytest.approx(iip3, abs=0.05)
    assert low > -50 and high == -25


def test_cubic_run_skips_floor_and_compression():
    levels, _, product = two_tone(-7.0)
    start, stop = cubic_run(levels, product)
    slopes = np.diff(product[start:stop]) / np.diff(levels[start:stop])
    assert np.all(np.abs(slopes - 3) <= 0.3)
    assert levels[stop - 1] == -25.0


def test_intercept_fails_without_a_cubic_part():
    levels = np.arange(-50, -14, 2.5)
    with pytest.raises(MeasurementError):
        intercept_dbm(levels, levels + 27, 4 * levels)     # fifth order swamps the cubic
    with pytest.raises(MeasurementError):
        intercept_dbm(levels, levels + 27, 3 * levels[:-1])
    product = 3 * levels
    product[4] = float("nan")
    with pytest.raises(MeasurementError):
        intercept_dbm(levels, levels + 27, product)
    with pytest.raises(MeasurementError):
        intercept_dbm(levels[::-1], levels[::-1] + 27, 3 * levels[::-1])


def test_lowest_intercept_either_order():
    levels, first_a, third_a = two_tone(5.0)
    _, first_b, third_b = two_tone(2.0)
    value, side, _, _ = lowest_intercept(levels, [first_a, first_b], [third_a, third_b])
    assert (value, side) == (pytest.approx(2.0, abs=0.05), 1)
    value, side, _, _ = lowest_intercept(levels, [first_b, first_a], [third_b, third_a])
    assert (value, side) == (pytest.approx(2.0, abs=0.05), 0)
    with pytest.raises(MeasurementError):
        lowest_intercept(levels, [first_a], [third_a])


# ----------------------------------------------------------------- trim samples
def sample_logs(folder, corner, offsets):
    for number, offset in enumerate(offsets, start=1):
        run = folder / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"shift_63_mv = 129.2\ntrim_code = {number - 3}\n"
                                         f"offset_before_mv = {offset}\n"
                                         f"offset_after_mv = {0.1 * number}\n")


def test_trim_samples_read_one_corner(tmp_path):
    sample_logs(tmp_path, "tt", [-1.5, 0.5, 4.0])
    sample_logs(tmp_path, "ss_hot", [9.0, 9.0])
    samples = trim_samples(tmp_path, "tt")
    assert sorted(samples) == [1, 2, 3]
    assert samples[1] == {"offset_before_mv": -1.5, "trim_code": -2.0, "offset_after_mv": 0.1}
    assert samples[3]["offset_before_mv"] == 4.0


def test_trim_samples_reject_missing_and_garbled(tmp_path):
    with pytest.raises(MeasurementError):
        trim_samples(tmp_path / "none", "tt")
    sample_logs(tmp_path, "tt", [1.0])
    with pytest.raises(MeasurementError):
        trim_samples(tmp_path, "tt")                         # one sample gives no spread
    sample_logs(tmp_path, "ff_hot", [1.0, 2.0])
    (tmp_path / "ff_hot_sample_2/command.log").write_text("trim: ngspice has exited\n")
    with pytest.raises(MeasurementError):
        trim_samples(tmp_path, "ff_hot")
    (tmp_path / "ff_hot_sample_2/command.log").write_text("trim_code = 3\n")
    with pytest.raises(MeasurementError):
        trim_samples(tmp_path, "ff_hot")


def test_sample_sigma_known():
    assert sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(MeasurementError):
        sample_sigma([1.0])
    with pytest.raises(MeasurementError):
        sample_sigma([1.0, float("inf")])


def test_worst_offset_keeps_sign_either_order():
    assert worst_offset([-2.5, 1.0]) == -2.5
    assert worst_offset([1.0, -2.5]) == -2.5
    assert worst_offset([2.5, -1.0]) == 2.5
    assert worst_offset([-1.0, 2.5]) == 2.5
    with pytest.raises(MeasurementError):
        worst_offset([])
    with pytest.raises(MeasurementError):
        worst_offset([1.0, float("nan")])


# ----------------------------------------------------------------- record tables
def test_table_round_trip(tmp_path):
    path = tmp_path / "gain_if.txt"
    write_table(path, "gain against IF", "build/model_tt", ["corner", "f_if_mhz", "gain_db"],
                [["tt", "0.5", "27.718"], ["ss_cold", "40", "18.25"]])
    source, rows = read_table(path, ("corner", "f_if_mhz", "gain_db"))
    assert source == "build/model_tt"
    assert rows == [{"corner": "tt", "f_if_mhz": 0.5, "gain_db": 27.718},
                    {"corner": "ss_cold", "f_if_mhz": 40.0, "gain_db": 18.25}]


@pytest.mark.parametrize("text", [
    "",
    "corner f_if_mhz gain_db\ntt 0.5 27.7\n",                          # no source line
    "# source: x\ncorner f_if_mhz\ntt 0.5\n",                           # no gain column
    "# source: x\ncorner f_if_mhz gain_db\ntt 0.5\n",                   # short row
    "# source: x\ncorner f_if_mhz gain_db\ntt 0.5 failed\n",
    "# source: x\ncorner f_if_mhz gain_db\ntt 0.5 nan\n",
    "# source: x\ncorner f_if_mhz gain_db\n",
])
def test_read_table_rejects_garbled(tmp_path, text):
    path = tmp_path / "gain_if.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_table(path, ("corner", "f_if_mhz", "gain_db"))
    with pytest.raises(MeasurementError):
        read_table(tmp_path / "none.txt", ("corner",))
