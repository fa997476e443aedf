# ---------------------------------------------------------------------------
# test_records.py  Printed figures, session logs and trim waveforms
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim as trim_bench                 # noqa: E402
from fantail import MeasurementError      # noqa: E402
from fantail.loop import phase_deg        # noqa: E402
from fantail.records import (figures_by, one_figure, printed_figures,  # noqa: E402
                             shift_table_from_log, trim_offsets_mv)

CODES = range(-63, 64)


def asymmetric_shift(code):
    # unequal at +code and -code, so a swapped sign bit shows
    return 2.0 * code + 0.01 * code * code + 0.5


# ----------------------------------------------------------------- printed figures
def test_printed_figures_in_order(tmp_path):
    (tmp_path / "post.log").write_text("trim_code = -63\nvn_in_nv = 6.016\n\n"
                                       "trim_code = 0\nvn_in_nv = 5.718\n")
    pairs = printed_figures(tmp_path / "post.log")
    assert pairs == [("trim_code", -63.0), ("vn_in_nv", 6.016), ("trim_code", 0.0),
                     ("vn_in_nv", 5.718)]
    assert figures_by(pairs, "trim_code") == {-63.0: {"vn_in_nv": 6.016},
                                              0.0: {"vn_in_nv": 5.718}}


@pytest.mark.parametrize("text", ["", "vn_in_nv = 6.0\nnoise_post: code 0: no such file\n",
                                  "vn_in_nv = six\n", "vn_in_nv = nan\n"])
def test_printed_figures_garbled(tmp_path, text):
    (tmp_path / "post.log").write_text(text)
    with pytest.raises(MeasurementError):
        printed_figures(tmp_path / "post.log")


def test_printed_figures_missing(tmp_path):
    with pytest.raises(MeasurementError):
        printed_figures(tmp_path / "post.log")


def test_one_figure():
    pairs = [("pm_dm_deg", 85.5), ("pm_dm_deg", 70.7), ("run_f_dm", 2.5e7), ("run_f_dm", 2.5e7)]
    assert one_figure(pairs, "run_f_dm") == 2.5e7
    with pytest.raises(MeasurementError):
        one_figure(pairs, "pm_dm_deg")
    with pytest.raises(MeasurementError):
        one_figure(pairs, "nolo_f_dm")


@pytest.mark.parametrize("pairs", [[("vn_in_nv", 6.0), ("trim_code", 0.0)],
                                   [("trim_code", 0.0), ("trim_code", 0.0)],
                                   [("trim_code", 0.0), ("gain", 1.0), ("gain", 2.0)],
                                   [("vn_in_nv", 6.0)]])
def test_figures_by_garbled(pairs):
    with pytest.raises(MeasurementError):
        figures_by(pairs, "trim_code")


# ----------------------------------------------------------------- shift table
def session_log(path, codes, value=asymmetric_shift, supply=1.8):
    """A session log as the trim testbench writes it, one operating point a code."""
    lines, prompt = ["Circuit: * fantail mixer trim search"], 35
    for code in codes:
        for command in trim_bench.code_commands(code, supply) + ["op"]:
            lines.append(f"ngspice {prompt} -> {command}")
            prompt += 1
        lines += ["No. of Data Rows : 1", "@@fantail_done@@",
                  f"ngspice {prompt} -> print fantail_value",
                  f"fantail_value = {value(code):.12e}", "@@fantail_done@@"]
        prompt += 1
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shift_table_decodes_every_code(tmp_path):
    order = list(CODES)[::2] + list(CODES)[1::2]
    table = shift_table_from_log(session_log(tmp_path / "trim.log", order))
    assert sorted(table) == list(CODES)
    for code in (-63, -32, -1, 0, 1, 31, 63):
        assert table[code] == pytest.approx(asymmetric_shift(code))
    assert table[5] != pytest.approx(table[-5])


def test_shift_table_after_offset_runs(tmp_path):
    # transient runs in the same log set pins but print no value
    path = session_log(tmp_path / "trim.log", CODES)
    extra = [f"ngspice 9000 -> {command}" for command in trim_bench.code_commands(-4, 1.8)]
    path.write_text(path.read_text() + "\n".join(extra + ["ngspice 9008 -> tran 1e-11 2e-7"])
                    + "\n")
    assert shift_table_from_log(path)[-4] == pytest.approx(asymmetric_shift(-4))


def test_shift_table_lacks_a_code(tmp_path):
    path = session_log(tmp_path / "trim.log", [code for code in CODES if code != 17])
    with pytest.raises(MeasurementError):
        shift_table_from_log(path)


def test_shift_table_code_twice(tmp_path):
    path = session_log(tmp_path / "trim.log", list(CODES) + [0])
    with pytest.raises(MeasurementError):
        shift_table_from_log(path)


def test_shift_table_garbled_value(tmp_path):
    path = session_log(tmp_path / "trim.log", CODES)
    path.write_text(path.read_text().replace(f"{asymmetric_shift(9):.12e}", "1.2.3", 1))
    with pytest.raises(MeasurementError):
        shift_table_from_log(path)


def test_shift_table_value_before_pins(tmp_path):
    path = tmp_path / "trim.log"
    path.write_text("ngspice 35 -> alter vt5 dc = 0\nfantail_value = 1.0\n")
    with pytest.raises(MeasurementError):
        shift_table_from_log(path)


def test_shift_table_missing(tmp_path):
    with pytest.raises(MeasurementError):
        shift_table_from_log(tmp_path / "trim.log")


# ----------------------------------------------------------------- trim records
WINDOW = 10e-9


def write_record(path, offset_mv, tail_mv=0.5, tau=100e-9, stop=500e-9):
    """Running integral of offset + tail exp(-t / tau) at 10 ns edges from 100 ns."""
    edges = np.arange(100e-9, stop + WINDOW / 2, WINDOW)
    charge = 1e-3 * (offset_mv * (edges - edges[0])
                     + tail_mv * tau * (np.exp(-edges[0] / tau) - np.exp(-edges / tau)))
    rows = ["edges charge level_p level_n level_cm"] + [
        f"{a:.12e} {b:.12e} 0.6 0.6 0.6" for a, b in zip(edges, charge)]
    path.write_text("\n".join(rows) + "\n")


def last_window_mv(offset_mv, tail_mv=0.5, tau=100e-9, stop=500e-9):
    start = stop - WINDOW
    return offset_mv + tail_mv * tau / WINDOW * (math.exp(-start / tau) - math.exp(-stop / tau))


def test_trim_offsets_known(tmp_path):
    write_record(tmp_path / "trim_-4", 1.5)
    write_record(tmp_path / "trim_0", -2.25, tail_mv=-3.0)
    (tmp_path / "trim.sp").write_text("* not a record\n")
    (tmp_path / "trim_0_check").write_text("* not a reading\n")
    offsets = trim_offsets_mv(tmp_path, WINDOW)
    assert sorted(offsets) == [-4, 0]
    assert offsets[-4] == pytest.approx(last_window_mv(1.5), abs=1e-9)
    assert offsets[0] == pytest.approx(last_window_mv(-2.25, tail_mv=-3.0), abs=1e-9)
    assert abs(offsets[0] - (-2.25)) > 0.02


def test_trim_offsets_garbled(tmp_path):
    write_record(tmp_path / "trim_0", 1.0)
    text = (tmp_path / "trim_0").read_text().splitlines()
    text[20] = text[20].replace("e-", "x-", 1)
    (tmp_path / "trim_0").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        trim_offsets_mv(tmp_path, WINDOW)


def test_trim_offsets_wrong_window_or_missing(tmp_path):
    with pytest.raises(MeasurementError):
        trim_offsets_mv(tmp_path, WINDOW)
    write_record(tmp_path / "trim_0", 1.0)
    with pytest.raises(MeasurementError):
        trim_offsets_mv(tmp_path, 2 * WINDOW)


# ----------------------------------------------------------------- loop phase
def test_phase_of_integrator_with_pole():
    f = np.logspace(6, 9, 61)
    ratio = 100 / (1j * f / 1e6) / (1 + 1j * f / 50e6)
    expected = -90 - np.degrees(np.arctan(f / 50e6))
    assert phase_deg(ratio) == pytest.approx(expected, abs=1e-9)
    assert phase_deg(-ratio) == pytest.approx(expected + 180, abs=1e-9)
    assert phase_deg(ratio * np.exp(1j * np.radians(-200)))[0] == pytest.approx(
        expected[0] - 200 + 360)


@pytest.mark.parametrize("ratio", [[], [1 + 1j, np.nan], [[1, 1j]]])
def test_phase_garbled(ratio):
    with pytest.raises(MeasurementError):
        phase_deg(np.array(ratio, dtype=complex))
