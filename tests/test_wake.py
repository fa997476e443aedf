# ---------------------------------------------------------------------------
# test_wake.py  Off current, running figures and settling of a wake
# ---------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import powerdown_post                                              # noqa: E402
from fantail import MeasurementError                               # noqa: E402
from fantail.wake import off_current, running_figures, settle_time  # noqa: E402


# ----------------------------------------------------------------- off current
def test_off_current_adds_the_sources_by_size():
    t = np.linspace(0, 40e-9, 401)
    ripple = 3e-6 * np.sin(2 * math.pi * 1.5e9 * t)
    vdd = -0.8e-6 + ripple
    vcm = np.full_like(t, 0.3e-6)
    assert off_current(t, [vdd, vcm], 10e-9, 40e-9) == pytest.approx(1.1e-6, rel=1e-3)
    assert off_current(t, [2 * vdd, vcm], 10e-9, 40e-9) == pytest.approx(1.9e-6, rel=1e-3)


def test_off_current_needs_sources_and_a_window():
    t = np.linspace(0, 40e-9, 401)
    with pytest.raises(MeasurementError):
        off_current(t, [], 10e-9, 40e-9)
    with pytest.raises(MeasurementError):
        off_current(t, [np.zeros_like(t)], 10e-9, 50e-9)


# ----------------------------------------------------------------- running figures
def wake_wave(t_on=50e-9, tau=200e-9, gain=20.0, offset=30e-3, cm=0.6, f_if=10e6, v_rf=10e-3):
    """Tone on at t_on, offset and common mode rising with tau."""
    t = np.linspace(0, 2.05e-6, 41001)
    on = t > t_on
    rise = np.where(on, 1 - np.exp(-(t - t_on) / tau), 0.0)
    differential = on * gain * v_rf * np.sin(2 * math.pi * f_if * t) + rise * offset
    common = rise * cm
    return t, common + differential / 2, common - differential / 2


def test_running_figures_read_the_settled_tone_offset_and_common_mode():
    t, v_p, v_n = wake_wave()
    ends, gain, offset, cm = running_figures(t, v_p, v_n, 10e-3, 10e6, 1.5e-6, 2.05e-6, 50e-9)
    assert ends[-1] == pytest.approx(2.05e-6)
    assert gain[-1] == pytest.approx(20 * math.log10(20), abs=1e-3)
    assert offset[-1] == pytest.approx(30e-3, rel=1e-4)
    assert cm[-1] == pytest.approx(0.6, rel=1e-4)

    # swapped outputs turn the offset over and keep gain and common mode
    _, gain_swap, offset_swap, cm_swap = running_figures(t, v_n, v_p, 10e-3, 10e6,
                                                         1.5e-6, 2.05e-6, 50e-9)
    assert offset_swap[-1] == pytest.approx(-30e-3, rel=1e-4)
    assert gain_swap[-1] == pytest.approx(gain[-1], abs=1e-6)
    assert cm_swap[-1] == pytest.approx(cm[-1], abs=1e-9)


def test_running_figures_refuse_windows_outside_the_data():
    t, v_p, v_n = wake_wave()
    with pytest.raises(MeasurementError):
        running_figures(t, v_p, v_n, 10e-3, 10e6, 50e-9, 2.05e-6, 50e-9)
    with pytest.raises(MeasurementError):
        running_figures(t, v_p, v_n, 10e-3, 10e6, 1e-6, 2.1e-6, 50e-9)


# ----------------------------------------------------------------- settling
@pytest.mark.parametrize("sign", (1, -1))
def test_settle_time_of_an_exponential(sign):
    ends = np.arange(100e-9, 3e-6, 1e-9)
    tau, step, band = 200e-9, 10e-3, 0.5e-3
    values = 0.6 + sign * step * np.exp(-ends / tau)
    expected = tau * math.log(step / band)
    assert settle_time(ends, values, band, 0.5e-6) == pytest.approx(expected, abs=2e-9)
    assert settle_time(ends, values, 2 * band, 0.5e-6) == pytest.approx(expected - tau * math.log(2),
                                                                       abs=2e-9)


def test_settle_time_takes_the_last_excursion():
    ends = np.arange(0, 2e-6, 10e-9)
    values = np.zeros_like(ends)
    values[20] = 1.0
    values[60] = -1.0
    assert settle_time(ends, values, 0.1, 0.5e-6) == pytest.approx(ends[61])


def test_settle_time_is_undecided_on_a_short_record():
    ends = np.arange(100e-9, 1e-6, 1e-9)
    values = np.exp(-ends / 200e-9)
    with pytest.raises(MeasurementError):
        settle_time(ends, values, 1e-3, 0.5e-6)
    with pytest.raises(MeasurementError):
        settle_time(ends, np.full_like(ends, np.nan), 1e-3, 0.1e-6)
    with pytest.raises(MeasurementError):
        settle_time(ends, values, 0.0, 0.1e-6)


# ----------------------------------------------------------------- testbench files
CONDITIONS = (10e-3, 10e6, 10e-9, 40e-9, 50e-9, 2.05e-6, 0.5e-6, 5e-9, 0.5, 0.5, 10.0)


def write_columns(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row)
                                for row in np.column_stack(columns)]
    path.write_text("\n".join(rows) + "\n")


def write_run(folder, conditions=CONDITIONS):
    write_columns(folder / "powerdown_conditions", ("condition_index", "condition"),
                  (np.arange(len(conditions)), np.array(conditions)))
    t, v_p, v_n = wake_wave()
    supply = np.where(t < 50e-9, -0.4e-6, -1.9e-3)
    for code in powerdown_post.CODES:
        write_columns(folder / f"powerdown_{code}", powerdown_post.COLUMNS,
                      (t, v_p, v_n, supply, np.full_like(t, 0.1e-6), np.zeros_like(t)))


def test_post_reads_a_known_wake(tmp_path):
    write_run(tmp_path)
    run = powerdown_post.conditions(tmp_path)
    current, level, wake, gain_db, offset, cm = powerdown_post.measure(
        tmp_path / "powerdown_63", run)
    assert current == pytest.approx(0.5e-6, rel=1e-6)
    assert level == pytest.approx(0.0, abs=1e-9)
    assert gain_db == pytest.approx(26.02, abs=0.01)
    assert offset == pytest.approx(30e-3, rel=1e-4)

    # 100 ns window means of the 200 ns exponential, credited at their ends
    tau, period = 200e-9, 100e-9
    lag = tau / period * (math.exp(period / tau) - 1)
    assert wake["offset"] == pytest.approx(tau * math.log(30 / 0.5 * lag), abs=6e-9)
    assert wake["cm"] == pytest.approx(tau * math.log(600 / 10 * lag), abs=6e-9)
    assert wake["gain"] == pytest.approx(period, abs=6e-9)


def test_post_fails_on_missing_or_garbled_input(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert powerdown_post.main() == 1
    write_run(tmp_path, CONDITIONS[:-1])
    assert powerdown_post.main() == 1
    write_run(tmp_path)
    (tmp_path / "powerdown_-63").write_text("time v(if_p)\n0 x\n")
    assert powerdown_post.main() == 1
