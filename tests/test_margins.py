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


ROWS = [
    {"name": "range_high", "min": 6.0, "max": None, "unit": "GHz", "stretch": False,
     "corners": margins.ALL_CORNERS, "source": "schematic"},
    {"name": "bandwidth", "min": 8.0, "max": 12.0, "unit": "MHz", "stretch": False,
     "corners": margins.ALL_CORNERS, "source": "model"},
    {"name": "power", "min": None, "max": 32.0, "unit": "mW", "stretch": False, "corners": ("tt",),
     "source": "schematic"},
]


def datasheet_lines(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.split("|")[2:-1]]
            for line in text.splitlines() if line.startswith("| ") and not line.startswith("| Row")}


def test_datasheet_least_margin_and_ss_wire2():
    found = values("row,where,value\nrange_high,tt,9.0\nrange_high,ss,6.7\nrange_high,ff,14\n"
                   "range_high,ss_wire2,6.6\nbandwidth,tt,10.6\nbandwidth,ss,9.1\nbandwidth,ff,11.5\n"
                   "bandwidth,ss_wire2,7.5\npower,tt,2.5\n")
    rows = datasheet_lines(margins.datasheet(ROWS, found, "run X"))
    assert rows["range_high"] == ["≥ 6 GHz", "9", "6.7", "14", "6.6", "0.6", "0.6", "schematic"]
    # the least margin of a band is its nearer end: 0.5 at ff under the top, -0.5 at ss_wire2 under the bottom
    assert rows["bandwidth"] == ["8 to 12 MHz", "10.6", "9.1", "11.5", "7.5 (unmet)", "-0.5", "-0.5", "model"]
    assert rows["power"] == ["≤ 32 mW", "2.5", "", "", "", "29.5", "", "schematic"]


def test_datasheet_least_margin_in_either_order():
    first = values("row,where,value\nrange_high,tt,6.2\nrange_high,ss,6.9\n")
    second = values("row,where,value\nrange_high,tt,6.9\nrange_high,ss,6.2\n")
    assert datasheet_lines(margins.datasheet(ROWS[:1], first, "a"))["range_high"][5] == "0.2"
    assert datasheet_lines(margins.datasheet(ROWS[:1], second, "b"))["range_high"][5] == "0.2"


def test_datasheet_marks_missing_figures():
    rows = datasheet_lines(margins.datasheet(ROWS[:1], values("row,where,value\nrange_high,tt,9.0\n"), "run"))
    assert rows["range_high"][2:5] == ["not measured"] * 3


def test_datasheet_rows_need_a_source(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "x"\nfigure = "a.b"\nmax = 1\nabout = "estimate of x"\n')
    with pytest.raises(MeasurementError):
        margins.read_rows(path)


def test_datasheet_rows_of_the_locked_limits():
    rows = margins.read_rows(ROOT / "signoff" / "akita.limits.toml")
    sources = {row["name"]: row["source"] for row in rows}
    assert sources["range_high"] == "schematic"
    assert sources["lock_time"] == "model"
    assert sources["flow_hold_slack"] == "layout of the logic"
    assert sources["agree_phase_step"] == "model and schematic"
    assert sources["logic_unknown_outputs"] == "logic RTL"
    assert dict((row["name"], row["corners"]) for row in rows)["power"] == ("tt",)
