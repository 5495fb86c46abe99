import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure import MeasurementError, parse_trace, parse_wrdata, read_trace, read_wrdata

SINGLE_SCALE = """\
 time            v(ref_clk)      i(vsupply)
 0.00000000e+00  0.00000000e+00 -7.00000000e-04
 1.00000000e-13  7.00000000e-03 -7.00000000e-04
 2.00000000e-13  1.40000000e-02 -7.10000000e-04
"""


def test_wrdata_single_scale():
    waves = parse_wrdata(SINGLE_SCALE.splitlines())
    assert waves.names == ["v(ref_clk)", "i(vsupply)"]
    assert np.allclose(waves.time, [0.0, 1e-13, 2e-13])
    assert waves["V(REF_CLK)"][2] == pytest.approx(0.014)
    assert waves["i(vsupply)"][2] == pytest.approx(-7.1e-4)


@pytest.mark.parametrize(
    "text, message",
    [
        (" time v(ref_clk) time i(vsupply)\n 0 0 0 1\n 1e-13 0.1 1e-13 1\n", "wr_singlescale"),
        (" 0 0 1\n 1e-13 0.1 1\n", "wr_vecnames"),
        (" index v(ref_clk)\n 0 0\n 1 0.1\n", "not time"),
        (" time v(a)\n 0 0\n 1e-13\n", "fields"),
        (" time v(a)\n 0 0\n 1e-13 0.1x\n", "not a number"),
        (" time v(a)\n 0 0\n 1e-13 nan\n", "not finite"),
        (" time v(a)\n 2e-13 0\n 1e-13 0.1\n", "decreases"),
        (" time v(a)\n 0 0\n", "fewer than 2"),
        (" time v(a) v(a)\n 0 0 0\n 1e-13 0 0\n", "repeated"),
        ("", "empty"),
    ],
)
def test_wrdata_refused(text, message):
    with pytest.raises(MeasurementError, match=message):
        parse_wrdata(text.splitlines())


def test_wrdata_missing_vector():
    waves = parse_wrdata(SINGLE_SCALE.splitlines())
    with pytest.raises(MeasurementError, match="v\\(clk_out\\)"):
        waves["v(clk_out)"]


def test_missing_files(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(FileNotFoundError):
        read_trace(tmp_path / "absent.txt")


def test_trace_with_comments():
    lines = [
        "# time_ns e early fine fine_sub integrator residue error_1 error_2 lfsr integrator_quarter held_before "
        "bank_offset bank_mode last_sub",
        "",
        "5.05 3 1 64 0 64.25 32768 0 0 19037 0 0 0 0 0",
        "9.05 -1 0 65 13 67.50 16384 -2048 2048 5947 3 1 -1536 1 12  # after the step",
    ]
    trace = parse_trace(lines)
    assert len(trace) == 2
    assert list(trace.code) == [3, -1]
    assert list(trace.early) == [1, 0]
    assert list(trace.fine) == [64, 65]
    assert list(trace.fine_sub) == [0, 13]
    assert trace.integrator[1] == pytest.approx(67.5)
    assert list(trace.residue) == [32768, 16384]
    assert list(trace.error_1) == [0, -2048]
    assert list(trace.error_2) == [0, 2048]
    assert list(trace.lfsr) == [19037, 5947]
    assert list(trace.integrator_quarter) == [0, 3]
    assert list(trace.held_before) == [0, 1]
    assert list(trace.bank_offset) == [0, -1536]
    assert list(trace.bank_mode) == [0, 1]
    assert list(trace.last_sub) == [0, 12]
    assert list(trace.effective_fine()) == pytest.approx([64.0, 67.0])
    last = trace.last(1)
    assert last.time_ns[0] == pytest.approx(9.05)
    assert (last.fine_sub[0], last.error_1[0], last.lfsr[0]) == (13, -2048, 5947)


GOOD = "5.05 0 0 64 0 64.0 32768 0 0 19037 0 0 0 1 0"


@pytest.mark.parametrize(
    "line, message",
    [
        # a record of the trace before the sub-LSB bank
        ("9.05 1 1 64 64.0", "fields"),
        ("9.05 1 1 64 3 64.0 32768 0 0", "fields"),
        # a record of the trace before the bank's offset was registered
        ("9.05 1 1 64 3 64.0 32768 0 0 19037", "fields"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 0 0 1 0 7", "fields"),
        ("9.05 one 1 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "not an integer"),
        ("9.05 1.5 1 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "not an integer"),
        ("9.05 9 1 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "outside"),
        ("9.05 -9 0 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "outside"),
        ("9.05 1 2 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "outside"),
        ("9.05 1 1 128 3 64.0 32768 0 0 19037 0 0 0 1 0", "outside"),
        ("9.05 1 1 64 16 64.0 32768 0 0 19037 0 0 0 1 0", "fine_sub 16 outside"),
        ("9.05 1 1 64 -1 64.0 32768 0 0 19037 0 0 0 1 0", "fine_sub -1 outside"),
        ("9.05 1 1 64 x 64.0 32768 0 0 19037 0 0 0 1 0", "fine_sub 'x' is not an integer"),
        ("9.05 1 1 64 3 inf 32768 0 0 19037 0 0 0 1 0", "not finite"),
        ("9.05 1 1 64 3 x 32768 0 0 19037 0 0 0 1 0", "integrator 'x' is not a number"),
        ("9.05 1 1 64 3 64.0 65536 0 0 19037 0 0 0 1 0", "residue 65536 outside"),
        ("9.05 1 1 64 3 64.0 32768 2049 0 19037 0 0 0 1 0", "error_1 2049 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 -2049 19037 0 0 0 1 0", "error_2 -2049 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 32768 0 0 0 1 0", "lfsr 32768 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 x 0 0 0 1 0", "lfsr 'x' is not an integer"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 4 0 0 1 0", "integrator_quarter 4 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 2 0 1 0", "held_before 2 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 0 524288 1 0", "bank_offset 524288 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 0 -524289 1 0", "bank_offset -524289 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 0 0 3 0", "bank_mode 3 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 0 0 1 16", "last_sub 16 outside"),
        ("9.05 1 1 64 3 64.0 32768 0 0 19037 0 0 0 x 0", "bank_mode 'x' is not an integer"),
        ("9.05ns 1 1 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "not a number"),
        ("5.05 1 1 64 3 64.0 32768 0 0 19037 0 0 0 1 0", "does not follow"),
        ("locked", "fields"),
    ],
)
def test_trace_garbled_line(line, message):
    with pytest.raises(MeasurementError, match=message):
        parse_trace([GOOD, line])


def test_trace_without_records():
    with pytest.raises(MeasurementError, match="no records"):
        parse_trace(["# header only", ""])


def test_trace_shorter_than_judged_window():
    trace = parse_trace([GOOD, "9.05 0 0 64 0 64.0 32768 0 0 5947 0 0 0 1 0"])
    with pytest.raises(MeasurementError, match="judged"):
        trace.last(16)
