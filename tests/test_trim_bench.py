# ---------------------------------------------------------------------------
# test_trim_bench.py  Injected-offset core copy of the trim testbench
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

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
