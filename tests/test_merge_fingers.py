# ---------------------------------------------------------------------------
# test_merge_fingers.py  Finger merge of a hand-written extraction
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers                                # noqa: E402
from merge_fingers import NetlistError, merge       # noqa: E402

CASE = ROOT / "tests/cases/fingers.spice"


def devices(text):
    """Element lines by name, with their nodes and parameters."""
    table = {}
    for line in text.splitlines():
        if line[:1] in ("X", "C"):
            tokens = line.split()
            params = dict(token.split("=") for token in tokens if "=" in token)
            nodes = [token for token in tokens[1:] if "=" not in token]
            table[tokens[0]] = (nodes, {key: float(value) for key, value in params.items()})
    return table


@pytest.fixture
def merged():
    text, _ = merge(CASE.read_text(), "fingers")
    return text


def totals(params):
    return {key: params["m"] * params[key] for key in ("ad", "as", "pd", "ps")}


# ----------------------------------------------------------------- sums
def test_switch_fingers_become_one_line(merged):
    table = devices(merged)
    assert "X1" not in table and "X2" not in table
    nodes, params = table["X0"]
    assert nodes == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert params["m"] == 3 and params["mult"] == 3
    assert params["w"] == 5 and params["l"] == 0.15
    assert totals(params) == pytest.approx({"ad": 3.5, "as": 3.1, "pd": 23.24, "ps": 21.24})


def test_swapped_twin_keeps_drain_areas_on_the_drain(merged):
    nodes, params = devices(merged)["X6"]
    assert nodes[:4] == ["vdd", "g", "a", "vdd"]
    assert params["m"] == 2
    assert totals(params) == pytest.approx({"ad": 6.96, "as": 2.32, "pd": 49.16, "ps": 16.58})


# ----------------------------------------------------------------- kept apart
def test_series_pair_and_other_length_stay(merged):
    table = devices(merged)
    for name in ("X3", "X4", "X5"):
        assert "m" not in table[name][1]
    assert table["X3"][0][:3] == ["a", "g", "mid"]
    assert table["X4"][0][:3] == ["mid", "g", "b"]
    assert table["X5"][1]["l"] == 0.3


def test_every_finger_is_counted(merged):
    copies = sum(int(params.get("m", 1)) for name, (nodes, params) in devices(merged).items()
                 if "fet" in nodes[-1])
    assert copies == 8


def test_capacitors_ports_and_others_kept(merged):
    source = CASE.read_text().splitlines()
    lines = merged.splitlines()
    assert [line for line in lines if line.startswith("C")] == \
           [line for line in source if line.startswith("C")]
    assert ".subckt fingers a b mid g vdd vss" in lines
    assert lines[-1] == ".ends fingers"
    assert "X8 a mid vss sky130_fd_pr__res_high_po_0p69 l=20.55" in lines
    assert "X9 a g sky130_fd_pr__cap_mim_m3_1 l=16 w=16" in lines


# ----------------------------------------------------------------- bad input
@pytest.mark.parametrize("old, new", [
    ("X4 mid g b vss sky130_fd_pr__nfet_01v8", "X4 mid g b sky130_fd_pr__nfet_01v8"),
    ("ad=0.4 pd=2", "ad=0.4 pd=two"),
    ("ad=0.4 pd=2", "ad=0.4"),
    ("w=5 l=0.3", "w=5 l=0.3 m=2"),
    ("X8 a mid vss sky130_fd_pr__res_high_po_0p69", "X8 a mid vss"),
    ("X8 a mid vss sky130_fd_pr__res_high_po_0p69 l=20.55", "X8 l=20.55 w=1"),
    ("C2 mid vss 0.031f", "C2 mid vss"),
    ("C2 mid vss 0.031f", "Q2 mid vss 0.031f"),
    (".ends fingers", ""),
])
def test_garbled_line_fails(old, new):
    text = CASE.read_text()
    assert old in text
    with pytest.raises(NetlistError):
        merge(text.replace(old, new, 1), "fingers")


def test_missing_file_fails(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(target)]) != 0
    assert "absent.spice" in capsys.readouterr().err
    assert not target.exists()


def test_command_line_writes_the_netlist(tmp_path):
    target = tmp_path / "pex" / "fingers.spice"
    assert merge_fingers.main([str(CASE), str(target)]) == 0
    assert target.read_text() == merge(CASE.read_text(), str(CASE))[0]
