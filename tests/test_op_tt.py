# ---------------------------------------------------------------------------
# test_op_tt.py  Trim pins and echo parsing of the sheet operating point
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location(
    "op_tt", Path(__file__).resolve().parents[1] / "xschem/op_tt.py")
op_tt = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(op_tt)


def pins(code):
    return {line.split()[1]: float(line.split()[3])
            for line in op_tt.trim_sources(code, 1.8).splitlines()}


# ----------------------------------------------------------------- trim pins
def test_positive_code_sets_its_bits():
    levels = pins(37)
    assert [levels[f"trim{bit}"] for bit in range(6)] == [1.8, 0, 1.8, 0, 0, 1.8]
    assert levels["trim_sign"] == 0


def test_negative_code_sets_sign_and_magnitude():
    levels = pins(-2)
    assert [levels[f"trim{bit}"] for bit in range(6)] == [0, 1.8, 0, 0, 0, 0]
    assert levels["trim_sign"] == 1.8
    assert pins(2)["trim_sign"] == 0


# ----------------------------------------------------------------- echo parsing
def test_parse_reads_named_values():
    text = "Circuit: x\nhp 1.2\nsum 8.881e-01\nnoise line with words\n"
    assert op_tt.parse_values(text, ["hp", "sum"]) == {"hp": 1.2, "sum": pytest.approx(0.8881)}


def test_parse_fails_on_missing_value():
    with pytest.raises(SystemExit, match="sum"):
        op_tt.parse_values("hp 1.2\n", ["hp", "sum"])


def test_parse_fails_on_garbled_value():
    with pytest.raises(ValueError):
        op_tt.parse_values("hp 1.2\nsum nan?\n", ["hp", "sum"])


def test_parse_fails_on_repeated_name():
    with pytest.raises(SystemExit, match="twice"):
        op_tt.parse_values("hp 1.2\nhp 1.1\n", ["hp"])


def test_parse_fails_on_value_that_is_not_finite():
    with pytest.raises(SystemExit, match="sum"):
        op_tt.parse_values("hp 1.2\nsum nan\n", ["hp", "sum"])


# ----------------------------------------------------------------- headroom
def test_headroom_of_a_pmos_is_vsd_over_vdsat():
    values = {"pair.vds": -0.60, "pair.vdsat": -0.25, "tail.vds": -0.70, "tail.vdsat": 0.20}
    rooms = op_tt.headroom(values, ["pair", "tail"])
    assert rooms == {"pair": pytest.approx(0.35), "tail": pytest.approx(0.50)}


def test_headroom_fails_without_vdsat():
    with pytest.raises(SystemExit, match="pair.vdsat"):
        op_tt.headroom({"pair.vds": -0.60}, ["pair"])
