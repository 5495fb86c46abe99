import pathlib
import sys

import numpy as np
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
    arguments = ["--table", str(table(tmp_path, rows(linear({4: 0.25})))),
                 "--sub-table", str(sub_runs(tmp_path, sub_periods()))]
    assert dco_dnl.main(arguments) == 0
    out = capsys.readouterr().out
    assert "fine_dnl_lsb = 0.2500" in out
    assert "band_step_codes = 70.00" in out
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert float(figures["sub_unit_lsb"]) == pytest.approx(0.15, abs=0.0005)
    assert float(figures["sub_dnl_lsb"]) == pytest.approx(0, abs=0.01)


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
    arguments = ["--table", str(table(tmp_path, data, header)),
                 "--sub-table", str(sub_runs(tmp_path, sub_periods()))]
    assert dco_dnl.main(arguments) == 1


def test_missing_table_fails(tmp_path):
    arguments = ["--table", str(tmp_path / "none.txt"), "--sub-table", str(sub_runs(tmp_path, sub_periods()))]
    assert dco_dnl.main(arguments) == 1


# sub-LSB bank

PERIOD = 200e-12
FINE_STEP = 0.2e-12
UNIT = 0.03e-12
SUPPLY = 0.7


def sub_periods(shifts=None):
    """Periods of an exactly binary bank of UNIT a code (0.15 LSB), with bit k's step raised by
    shifts[k] units."""
    periods = {(64, code): PERIOD + code * UNIT for code in dco_dnl.SUB_CODES}
    for k, shift in (shifts or {}).items():
        periods[(64, 2**k)] += shift * UNIT
    periods[(66, 0)] = PERIOD + 2 * FINE_STEP
    return periods


def clock(period, stop=6.3e-9, step=3e-12, supply=SUPPLY, phase=0.37):
    """Samples of a clock of the given period with 20 ps edges on an uneven time grid."""
    grid = np.arange(0, stop, step)
    time = np.sort(np.concatenate([grid, grid[1:-1] + 0.41 * step]))
    return time, supply / 2 * (1 + np.tanh(3 * np.sin(2 * np.pi * (time / period + phase))))


def write_waveform(path, time, value, header="time v(clk)"):
    path.write_text(header + "\n" + "".join(f"{t:.12e} {v:.12e}\n" for t, v in zip(time, value)))


def sub_runs(tmp_path, periods, band=9, supply=SUPPLY, edit=None):
    lines = ["band fine fine_sub supply_v waveform"]
    for (fine, sub), period in periods.items():
        name = f"dco_sub_{fine}_{sub}.txt"
        write_waveform(tmp_path / name, *clock(period, supply=supply))
        lines.append(f"{band} {fine} {sub} {supply} {name}")
    path = tmp_path / "dco_sub_codes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_fitted_period_of_a_known_clock():
    for period in (150e-12, 200e-12, 260e-12):
        time, value = clock(period)
        assert dco_dnl.fitted_period(time, value, SUPPLY / 2) == pytest.approx(period, abs=1e-16)


def test_fitted_period_resolves_a_thousandth_of_a_picosecond():
    first = dco_dnl.fitted_period(*clock(200e-12), SUPPLY / 2)
    second = dco_dnl.fitted_period(*clock(200.003e-12, phase=0.1), SUPPLY / 2)
    assert second - first == pytest.approx(0.003e-12, abs=0.0005e-12)


def test_fitted_period_of_a_short_run_fails():
    time, value = clock(200e-12, stop=5e-9)
    with pytest.raises(dco_dnl.DnlError, match="ends"):
        dco_dnl.fitted_period(time, value, SUPPLY / 2)


def test_fitted_period_without_a_clock_fails():
    time = np.linspace(0, 6.3e-9, 2000)
    with pytest.raises(dco_dnl.DnlError, match="edges"):
        dco_dnl.fitted_period(time, np.full(time.size, SUPPLY), SUPPLY / 2)


def test_fitted_period_of_an_irregular_clock_fails():
    time, value = clock(200e-12)
    value[(time > 3e-9) & (time < 3.25e-9)] = 0
    with pytest.raises(dco_dnl.DnlError, match="periods"):
        dco_dnl.fitted_period(time, value, SUPPLY / 2)


def test_binary_bank_has_its_unit_and_no_dnl():
    unit, worst = dco_dnl.sub_bank(sub_periods())
    # a unit over 30 or over 7.5 codes, or the LSB over one code, reads 2 or 4 times off
    assert unit == pytest.approx(0.15, abs=1e-9)
    assert worst == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("bit, shift", [(0, 0.2), (1, -0.3), (2, 0.25), (3, -0.2)])
def test_dnl_at_each_carry(bit, shift):
    # the span from 0 to 15 stays, so the unit stays, and the carry into bit k moves by the shift
    periods = sub_periods({bit: shift})
    periods[(64, 15)] += shift * UNIT
    unit, worst = dco_dnl.sub_bank(periods)
    assert unit == pytest.approx(0.15 * (15 + shift) / 15, rel=1e-9)
    expected = [abs((2**k + (shift if k == bit else 0) - sum(2**j + (shift if j == bit else 0) for j in range(k)))
                    / ((15 + shift) / 15) - 1) for k in range(4)]
    assert worst == pytest.approx(max(expected), rel=1e-9)


@pytest.mark.parametrize("shifts", [{1: 0.2, 3: -0.1}, {1: -0.1, 3: 0.2}])
def test_worst_sub_carry_in_either_order(shifts):
    periods = sub_periods(shifts)
    periods[(64, 15)] += sum(shifts.values()) * UNIT
    worst = dco_dnl.sub_bank(periods)[1]
    unit = (15 + sum(shifts.values())) / 15
    steps = [2**k + shifts.get(k, 0) for k in range(4)]
    assert worst == pytest.approx(max(abs((steps[k] - sum(steps[:k])) / unit - 1) for k in range(4)), rel=1e-9)
    assert worst > 0.1


def test_bank_that_does_not_slow_fails():
    periods = sub_periods()
    periods[(64, 15)] = PERIOD - 15 * UNIT
    with pytest.raises(dco_dnl.DnlError):
        dco_dnl.sub_bank(periods)


def test_reversed_fine_step_fails():
    periods = sub_periods()
    periods[(66, 0)] = PERIOD - 2 * FINE_STEP
    with pytest.raises(dco_dnl.DnlError, match="fine 66"):
        dco_dnl.sub_bank(periods)


def test_bits_that_do_not_add_up_fail():
    periods = sub_periods()
    periods[(64, 15)] += 1.0 * UNIT
    with pytest.raises(dco_dnl.DnlError, match="add to"):
        dco_dnl.sub_bank(periods)


def test_missing_sub_point_fails():
    periods = sub_periods()
    del periods[(64, 4)]
    with pytest.raises(dco_dnl.DnlError, match="not measured"):
        dco_dnl.sub_bank(periods)


def test_sub_runs_from_waveforms(tmp_path):
    periods = sub_periods({2: 0.3})
    periods[(64, 15)] += 0.3 * UNIT
    band, unit, worst = dco_dnl.analyse_sub(dco_dnl.read_sub_table(sub_runs(tmp_path, periods)))
    assert band == 9
    assert unit == pytest.approx(0.15 * 15.3 / 15, abs=0.001)
    # the carry into bit 3 is 8 less 7.3 units of 1.02
    assert worst == pytest.approx(abs(0.7 / 1.02 - 1), abs=0.01)


@pytest.mark.parametrize("edit", ["header", "garble", "fields", "repeat", "bands", "waveform", "waveform_header",
                                  "waveform_garble", "supply"])
def test_garbled_sub_runs_fail(tmp_path, edit):
    path = sub_runs(tmp_path, sub_periods())
    lines = path.read_text().splitlines()
    if edit == "header":
        lines[0] = "band fine supply_v waveform"
    elif edit == "garble":
        lines[2] = lines[2].replace(" 1 ", " 1x ")
    elif edit == "fields":
        lines[2] = " ".join(lines[2].split()[:4])
    elif edit == "repeat":
        lines.append(lines[1])
    elif edit == "bands":
        lines[3] = "10" + lines[3][1:]
    elif edit == "waveform":
        (tmp_path / "dco_sub_64_8.txt").unlink()
    elif edit == "waveform_header":
        text = (tmp_path / "dco_sub_64_8.txt").read_text()
        (tmp_path / "dco_sub_64_8.txt").write_text(text.replace("v(clk)", "v(div)", 1))
    elif edit == "waveform_garble":
        text = (tmp_path / "dco_sub_64_8.txt").read_text().splitlines()
        text[100] = text[100] + "e"
        (tmp_path / "dco_sub_64_8.txt").write_text("\n".join(text) + "\n")
    elif edit == "supply":
        lines[1] = lines[1].replace(" 0.7 ", " 7 ")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((dco_dnl.DnlError, OSError)):
        dco_dnl.analyse_sub(dco_dnl.read_sub_table(path))
    arguments = ["--table", str(table(tmp_path, rows(linear()))), "--sub-table", str(path)]
    assert dco_dnl.main(arguments) == 1


def test_missing_sub_table_fails(tmp_path):
    arguments = ["--table", str(table(tmp_path, rows(linear()))), "--sub-table", str(tmp_path / "none.txt")]
    assert dco_dnl.main(arguments) == 1


def test_sub_runs_at_another_band_fail(tmp_path):
    arguments = ["--table", str(table(tmp_path, rows(linear()))),
                 "--sub-table", str(sub_runs(tmp_path, sub_periods(), band=10))]
    assert dco_dnl.main(arguments) == 1
