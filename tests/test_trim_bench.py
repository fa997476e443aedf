# ---------------------------------------------------------------------------
# test_trim_bench.py  Injected-offset core copy of the trim testbench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim                                     # noqa: E402
from fantail import MeasurementError            # noqa: E402


def test_offset_source_sits_in_series_with_one_input(tmp_path):
    text = trim.core_with_offset(tmp_path, -0.8).read_text()
    assert "xopamp x_n_offset x_p" in text
    assert "vinjected x_n_offset x_n dc -0.8m" in text
    assert text.count("vinjected") == 1


def test_offset_copy_fails_without_the_op_amp(tmp_path, monkeypatch):
    fake = tmp_path / "root"
    (fake / "spice").mkdir(parents=True)
    (fake / "spice/fm_core.spice").write_text(".subckt fm_core a b\n.ends fm_core\n")
    monkeypatch.setattr(trim, "ROOT", fake)
    with pytest.raises(MeasurementError):
        trim.core_with_offset(tmp_path, 0.8)


# ----------------------------------------------------------------- window of one code
class FakeSession:
    """Writes a known IF record for each wrdata instead of running ngspice."""

    def __init__(self, deck, log, offset_mv=1.0, write=True):
        self.commands = []
        self.offset_mv = offset_mv
        self.write = write

    def run(self, *commands):
        self.commands += commands
        for command in commands:
            if command.startswith("wrdata") and self.write:
                self.record(command.split()[1])
        return []

    def record(self, path):
        start = float(self.tran()[3])
        time = np.arange(start, float(self.tran()[2]) + trim.T_STEP / 2, trim.T_STEP)
        ripple = 0.02 * np.sin(2 * np.pi * trim.F_LO * time)
        half = self.offset_mv / 2e3 + np.where(time < trim.T_SETTLE - 0.5e-9, 0.05, 0.0) + ripple
        rows = [f"{t:.12e} {0.6 + h:.12e} {0.6 - h:.12e} 0.6" for t, h in zip(time, half)]
        Path(path).write_text("time v(if_p) v(if_n) v(vcm)\n" + "\n".join(rows) + "\n")

    def tran(self):
        return next(command.split() for command in self.commands if command.startswith("tran"))

    def close(self):
        return 0


def bench_with(monkeypatch, tmp_path, **options):
    monkeypatch.setattr(trim, "Session", lambda deck, log: FakeSession(deck, log, **options))
    return trim.TrimBench(tmp_path, "header.spice", "cells.spice", 1.8, 0.6, 1.2)


@pytest.mark.parametrize("offset_mv", [1.0, -2.5])
def test_offset_is_the_window_mean_after_settling(monkeypatch, tmp_path, offset_mv):
    bench = bench_with(monkeypatch, tmp_path, offset_mv=offset_mv)
    assert bench.offset(63) == pytest.approx(offset_mv, abs=1e-3)


def test_record_starts_ahead_of_the_window(monkeypatch, tmp_path):
    bench = bench_with(monkeypatch, tmp_path)
    bench.offset(0)
    _, step, stop, start, largest = bench.session.tran()
    assert float(step) == float(largest) == trim.T_STEP
    assert trim.T_SETTLE - 2e-9 < float(start) < trim.T_SETTLE - trim.T_STEP
    assert float(stop) > trim.T_SETTLE + trim.PERIODS / trim.F_LO


def test_offset_fails_without_a_record(monkeypatch, tmp_path):
    bench = bench_with(monkeypatch, tmp_path, write=False)
    with pytest.raises(MeasurementError):
        bench.offset(0)
