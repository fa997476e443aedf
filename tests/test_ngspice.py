# ---------------------------------------------------------------------------
# test_ngspice.py  Pipe session against a divider with a known answer
# ---------------------------------------------------------------------------

import pytest

from fantail import MeasurementError
from fantail.ngspice import Session

DIVIDER = """* divider
v1 a 0 1.8
r1 a b 1k
r2 b 0 2k
.end
"""


def test_session_values_and_alter(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session(deck, tmp_path / "log")
    session.run("op")
    assert session.value("v(b)") == pytest.approx(1.2, rel=1e-9)
    session.run("alter r1 = 2k", "op")
    assert session.value("1e3 * v(b)") == pytest.approx(900.0, rel=1e-9)
    session.close()


def test_session_error_raises(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER)
    session = Session(deck, tmp_path / "log")
    session.run("op")
    with pytest.raises(MeasurementError):
        session.value("v(nowhere)")
    session.close()
