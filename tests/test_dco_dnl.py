import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))

import dco_dnl  # noqa: E402

F0 = 5.2e9
LSB = 3.0e6


def linear(shifts=None):
    """A fine bank of exactly LSB per code, with code 2^k - 1 raised by shifts[k] LSB."""
    points = {code: F0 - code * LSB for code in dco_dnl.CODES}
    for k, shift in (shifts or {}).items():
        points[2**k - 1] += shift * LSB
    return points


def table(tmp_path, rows, header="band fine freq_hz"):
    path = tmp_path / "dco_fine_codes.txt"
    path.write_text(header + "\n" + "".join(f"{b} {f} {g}\n" for b, f, g in rows))
    return path


def rows(points, band=9, other=10, other_hz=F0 - 134 * LSB):
    return [(band, code, f) for code, f in points.items()] + [(other, 64, other_hz)]


def test_linear_bank_has_no_dnl():
    worst, lsb = dco_dnl.fine_dnl(linear())
    assert worst == pytest.approx(0, abs=1e-9)
    assert lsb == pytest.approx(LSB)


def test_wide_and_narrow_carries():
    # the 63 to 64 step is 1.5 LSB, and a reversed subtraction would read 2.5
    assert dco_dnl.fine_dnl(linear({6: 0.5}))[0] == pytest.approx(0.5, abs=1e-6)
    assert dco_dnl.fine_dnl(linear({6: -0.4}))[0] == pytest.approx(0.4, abs=1e-6)


def test_non_monotonic_carry_reads_above_one():
    assert dco_dnl.fine_dnl(linear({5: -1.3}))[0] == pytest.approx(1.3, abs=1e-6)


@pytest.mark.parametrize("shifts", [{2: 0.2, 5: -0.7}, {2: -0.7, 5: 0.2}])
def test_worst_carry_in_either_order(shifts):
    assert dco_dnl.fine_dnl(linear(shifts))[0] == pytest.approx(0.7, abs=1e-6)


def test_band_step_in_fine_codes(tmp_path):
    band, worst, lsb, step = dco_dnl.analyse(dco_dnl.read_codes(table(tmp_path, rows(linear()))))
    assert (band, step) == (9, pytest.approx(70.0))
    assert lsb == pytest.approx(LSB)


def test_band_step_from_the_faster_neighbour(tmp_path):
    path = table(tmp_path, rows(linear(), band=31, other=30, other_hz=F0 + 8 * LSB))
    assert dco_dnl.analyse(dco_dnl.read_codes(path))[3] == pytest.approx(72.0)


def test_reversed_band_step_is_negative(tmp_path):
    path = table(tmp_path, rows(linear(), other_hz=F0 + 6 * LSB))
    assert dco_dnl.analyse(dco_dnl.read_codes(path))[3] == pytest.approx(-70.0)


def test_main_prints_figures(tmp_path, capsys):
    assert dco_dnl.main(["--table", str(table(tmp_path, rows(linear({4: 0.25}))))]) == 0
    out = capsys.readouterr().out
    assert "fine_dnl_lsb = 0.2500" in out
    assert "band_step_codes = 70.00" in out


def test_fine_bank_that_does_not_slow_fails():
    points = linear()
    points[127] = points[0] + LSB
    with pytest.raises(dco_dnl.DnlError):
        dco_dnl.fine_dnl(points)


@pytest.mark.parametrize("edit", ["drop_carry", "drop_other", "garble", "header", "repeat", "far"])
def test_incomplete_or_garbled_table_fails(tmp_path, edit):
    data = rows(linear())
    header = "band fine freq_hz"
    if edit == "drop_carry":
        data = [row for row in data if row[1] != 32]
    elif edit == "drop_other":
        data = data[:-1]
    elif edit == "garble":
        data[3] = (9, 3, "4.9e9x")
    elif edit == "header":
        header = "band freq_hz"
    elif edit == "repeat":
        data.append(data[0])
    elif edit == "far":
        data[-1] = (12, 64, F0 - 264 * LSB)
    assert dco_dnl.main(["--table", str(table(tmp_path, data, header))]) == 1


def test_missing_table_fails(tmp_path):
    assert dco_dnl.main(["--table", str(tmp_path / "none.txt")]) == 1
