import io
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import margins  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

LIMITS = {"range_high": (6.0, None, "GHz", False), "peaking": (None, 1.5, "dB", False),
          "power": (None, 32.0, "mW", False)}


def values(text):
    return margins.read_values(io.StringIO(text))


def test_margin_of_either_limit():
    assert margins.margin(6.6, 6.0, None) == pytest.approx(0.6)
    assert margins.margin(1.13, None, 1.5) == pytest.approx(0.37)
    assert margins.margin(1.7, None, 1.5) == pytest.approx(-0.2)
    assert margins.margin(10.0, 8.0, 12.0) == pytest.approx(2.0)
    assert margins.margin(11.5, 8.0, 12.0) == pytest.approx(0.5)


def test_table_marks_a_margin_halved_at_ss_wire2():
    found = values("row,where,value,unit,netlist\n"
                   "range_high,ss,6.65,GHz,schematic\nrange_high,ss_wire2,6.60,GHz,schematic\n"
                   "peaking,ss,0.5,dB,schematic\npeaking,ss_wire2,1.2,dB,schematic\n"
                   "power,tt,2.3,mW,schematic\n")
    text = margins.table(LIMITS, found, "run X")
    lines = {line.split("|")[1].strip(): line for line in text.splitlines() if line.startswith("| ")}
    assert "| 0.65 | 6.6 | 0.6 |  |" in lines["range_high"]
    assert "| 1 | 1.2 | 0.3 | * |" in lines["peaking"]
    assert "Not measured at both corners: power." in text
    assert "run X" in text


def test_unmarked_when_ss_wire2_is_better():
    found = values("row,where,value\npeaking,ss,1.2,\npeaking,ss_wire2,0.5,\n")
    text = margins.table({"peaking": LIMITS["peaking"]}, found, "run X")
    assert "| 0.3 | 0.5 | 1 |  |" in text


@pytest.mark.parametrize("text", ["", "row,where\nrange_high,ss\n", "row,where,value\nrange_high,ss,abc\n",
                                  "row,where,value\nrange_high,ss,nan\n", "row,where,value\nrange_high,ss,\n"])
def test_missing_or_garbled_values_fail(text):
    with pytest.raises(MeasurementError):
        values(text)


def test_limits_are_read(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "peaking"\nfigure = "model.peaking_db"\nmax = 1.5\nunit = "dB"\n')
    assert margins.read_limits(path) == {"peaking": (None, 1.5, "dB", False)}
    path.write_text('[[spec]]\nname = "peaking"\nfigure = "model.peaking_db"\n')
    with pytest.raises(MeasurementError):
        margins.read_limits(path)
