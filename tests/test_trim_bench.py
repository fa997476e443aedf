# ---------------------------------------------------------------------------
# test_trim_bench.py  Injected-offset core copy of the trim testbench
# ---------------------------------------------------------------------------

import re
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


# ----------------------------------------------------------------- readings of one code
class FakeSession:
    """Answers the testbench's commands from a known settling IF, without ngspice.

    The differential IF is offset_mv + step_mv exp(-t / tau), written as the
    running integral that ngspice would interpolate at the window edges.
    """

    def __init__(self, deck, log, offset_mv=1.0, step_mv=0.0, tau=60e-9, write=True,
                 plot=True):
        self.commands = []
        self.offset_mv = offset_mv
        self.step_mv = step_mv
        self.tau = tau
        self.write = write
        self.plot = plot

    def run(self, *commands):
        self.commands += commands
        lines = []
        for command in commands:
            if command.startswith("echo record_plot") and self.plot:
                lines.append("record_plot tran1")
            if command.startswith("wrdata") and self.write:
                self.record(command.split()[1])
        return lines

    def edges(self):
        let = next(command for command in reversed(self.commands)
                   if command.startswith("let edges"))
        match = re.match(r"let edges = (\S+) \+ (\S+) \* vector\((\d+)\)", let)
        start, width, count = float(match[1]), float(match[2]), int(match[3])
        return start + width * np.arange(count)

    def record(self, path):
        t = self.edges()
        charge = 1e-3 * (self.offset_mv * t + self.step_mv * self.tau * (1 - np.exp(-t / self.tau)))
        level = 1e-3 * (self.offset_mv + self.step_mv * np.exp(-t / self.tau)) / 2
        rows = [f"{a:.12e} {b:.15e} {0.6 + c:.12e} {0.6 - c:.12e} 0.6"
                for a, b, c in zip(t, charge, level)]
        Path(path).write_text("edges charge level_p level_n level_cm\n" + "\n".join(rows) + "\n")

    def tran(self):
        return [command.split() for command in self.commands if command.startswith("tran")]

    def close(self):
        return 0


def bench_with(monkeypatch, tmp_path, **options):
    monkeypatch.setattr(trim, "Session", lambda deck, log: FakeSession(deck, log, **options))
    return trim.TrimBench(tmp_path, "header.spice", "cells.spice", 1.8, 0.6, 1.2)


def window_mean(offset_mv, step_mv, tau, stop):
    start = stop - trim.WINDOW
    return offset_mv + step_mv * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / trim.WINDOW


@pytest.mark.parametrize("offset_mv, step_mv", [(1.0, 0.0), (-2.5, 0.0), (-34.5, 40.0),
                                               (34.5, -40.0)])
def test_reading_is_the_last_window_and_its_residue(monkeypatch, tmp_path, offset_mv, step_mv):
    bench = bench_with(monkeypatch, tmp_path, offset_mv=offset_mv, step_mv=step_mv)
    reading = bench.offset(63)
    last = window_mean(offset_mv, step_mv, 60e-9, trim.T_END)
    assert reading == pytest.approx(last, abs=1e-9)
    fit = bench.settling[63]
    assert fit.residue == pytest.approx(last - offset_mv, abs=1e-3 * abs(last - offset_mv) + 1e-9)
    assert fit.final == pytest.approx(offset_mv, abs=1e-6)


def test_residue_beside_every_reading(monkeypatch, tmp_path, capsys):
    bench = bench_with(monkeypatch, tmp_path, offset_mv=3.0, step_mv=40.0)
    for code in (-63, 0, 63):
        bench.offset(code)
    bench.print_settling()
    lines = capsys.readouterr().out.splitlines()
    assert sum(line.startswith("settle_residue_mv = ") for line in lines) == 3
    assert sum(line.startswith("settle_tau_ns = ") for line in lines) == 3
    assert (tmp_path / "trim_settling.txt").read_text().count("\n") == 4


def test_record_runs_from_the_fit_start(monkeypatch, tmp_path):
    bench = bench_with(monkeypatch, tmp_path)
    bench.offset(0)
    _, step, stop, start, largest = bench.session.tran()[-1]
    assert float(step) == float(largest) == trim.T_STEP
    assert trim.FIT_START - 2e-9 < float(start) < trim.FIT_START - trim.T_STEP
    assert float(stop) == pytest.approx(trim.T_END)
    edges = bench.session.edges()
    assert edges[0] == pytest.approx(trim.FIT_START)
    assert edges[-1] == pytest.approx(trim.T_END)
    assert np.allclose(np.diff(edges), trim.WINDOW)


def test_settled_value_at_the_check_time(monkeypatch, tmp_path):
    bench = bench_with(monkeypatch, tmp_path, offset_mv=-1.0, step_mv=5.0, tau=300e-9)
    value = bench.settled(63, trim.T_CHECK)
    assert value == pytest.approx(window_mean(-1.0, 5.0, 300e-9, trim.T_CHECK), abs=1e-9)
    assert float(bench.session.tran()[-1][2]) == pytest.approx(trim.T_CHECK)


def test_unsettled_reading_fails(monkeypatch, tmp_path):
    # tau far beyond the record looks like a ramp
    bench = bench_with(monkeypatch, tmp_path, offset_mv=0.0, step_mv=5.0, tau=20e-6)
    with pytest.raises(MeasurementError, match="undecided"):
        bench.offset(63)


@pytest.mark.parametrize("options", [{"write": False}, {"plot": False}])
def test_offset_fails_without_a_record(monkeypatch, tmp_path, options):
    bench = bench_with(monkeypatch, tmp_path, **options)
    with pytest.raises(MeasurementError):
        bench.offset(0)


def test_short_record_fails(monkeypatch, tmp_path):
    bench = bench_with(monkeypatch, tmp_path)
    original = bench.session.record

    def short(path):
        original(path)
        lines = Path(path).read_text().splitlines()
        Path(path).write_text("\n".join(lines[:-3]) + "\n")

    bench.session.record = short
    with pytest.raises(MeasurementError):
        bench.offset(0)


def test_settle_check_prints_each_code_once(monkeypatch, tmp_path, capsys):
    bench = bench_with(monkeypatch, tmp_path, offset_mv=2.0, step_mv=30.0, tau=200e-9)
    for code in (-63, 0, 63, 17):
        bench.offset(code)
    trim.settle_check(bench, 17)
    pairs = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    assert [float(value) for name, value in pairs if name == "check_code"] == [-63, 0, 63, 17]
    reading = window_mean(2.0, 30.0, 200e-9, trim.T_END)
    settled = window_mean(2.0, 30.0, 200e-9, trim.T_CHECK)
    differences = [float(value) for name, value in pairs if name == "check_difference_mv"]
    assert differences == [pytest.approx(reading - settled, abs=1e-4)] * 4
    assert reading - settled > 0.02
