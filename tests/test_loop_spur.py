import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_spur  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

F_REF = 250e6
F_OUT = 5.0e9
BIN = F_REF / 256
VDD = 0.7
STATUS_HEADER = "# time_ns state locked lock_lost error_code band kp ki trim_g band_step\n"


def tone(level_dbc, offset_hz, count, phase=0.4):
    beta = 2 * 10 ** (level_dbc / 20)
    return beta / (2 * math.pi * F_OUT) * np.sin(2 * math.pi * offset_hz * np.arange(count) / F_REF + phase)


def ramp_wave(edges, times):
    """Square wave whose rising edges cross VDD / 2 exactly at edges, sampled at times."""
    points, values = [0.0], [0.0]
    for edge in edges:
        points += [edge - 5e-12, edge + 5e-12, edge + 1.5e-9, edge + 1.51e-9]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(times, points, values)


def write_run(folder, errors, codes=None, integrators=None, lead_ps=-14.0, end_gap=0.0, loop_end=None,
              fields=5):
    """A loop bench folder: reference edges every 4 ns from 5 ns, divider edges errors later, and one
    trace and status record at every reference edge."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    count = len(errors)
    ref_edges = 5e-9 + np.arange(count) / F_REF
    div_edges = ref_edges + lead_ps * 1e-12 + np.asarray(errors)
    stop = ref_edges[-1] + 1e-9
    times = np.unique(np.concatenate([np.linspace(0, stop, 20 * count),
                                      *((edges[:, None] + np.array([-5e-12, 5e-12, 1.5e-9, 1.51e-9])).ravel()
                                        for edges in (ref_edges, div_edges))]))
    times = times[(times >= 0) & (times <= stop)]
    ref, div = ramp_wave(ref_edges, times), ramp_wave(div_edges, times)
    supply = -1e-3 * np.ones_like(times)
    with (folder / "loop.txt").open("w") as handle:
        handle.write("time v(ref_clk) v(clk_out) v(div_clk) i(vsupply)\n")
        for row in zip(times, ref, ref, div, supply):
            handle.write(" ".join(f"{value:.15e}" for value in row) + "\n")

    (folder / "loop.sp").write_text(f"closed loop\n.control\ntran 1p {stop:.6e} 0 4.000e-12 uic\n.endc\n.end\n")
    end = stop if loop_end is None else loop_end
    (folder / "loop.log").write_text(f"loop_steps = {times.size}\nloop_end = {end:.6e}\n")
    (folder / "header_tt.sp").write_text(f".temp 25\n.param vdd={VDD} cscale=1.0 rscale=1.0 wscale=1.0\n")

    codes = np.zeros(count, dtype=int) if codes is None else codes
    integrators = 71.8 * np.ones(count) if integrators is None else integrators
    trace_lines = ["# time_ns e early fine integrator\n"]
    status_lines = [STATUS_HEADER]
    for edge, code, integrator in zip(ref_edges + end_gap, codes, integrators):
        fine = int(round(integrator))
        if fields == 5:
            trace_lines.append(f"{edge * 1e9:.4f} {code} 1 {fine} {integrator:.10f}\n")
        else:
            trace_lines.append(f"{edge * 1e9:.4f} {code} 1 {fine - 1} 7 {integrator:.10f} 32768 0 0 19037 0 0 2048 1 7\n")
        status_lines.append(f"{edge * 1e9:.4f} 9 1 0 0 8 281 272 0 0\n")
    (folder / "akita_logic.trace").write_text("".join(trace_lines))
    (folder / "akita_logic.status").write_text("".join(status_lines))
    return folder


# known modulation

def test_tone_level_offset_and_rms(tmp_path):
    errors = tone(-45.0, 37 * BIN, 300)
    result = loop_spur.measure_run(write_run(tmp_path, errors))
    assert result["spur_offset_mhz"] == pytest.approx(37 * BIN / 1e6)
    assert result["spur_dbc"] == pytest.approx(-45.0, abs=0.5)
    peak = 2 * 10 ** (-45.0 / 20) / (2 * math.pi * F_OUT)
    assert result["rms_ps"] == pytest.approx(peak / math.sqrt(2) * 1e12, rel=0.05)
    assert (result["kp_code"], result["ki_code"]) == (281, 272)
    assert result["reference_cycles"] == 300


def test_factor_of_two_is_seen(tmp_path):
    low = loop_spur.measure_run(write_run(tmp_path / "low", tone(-50.0, 60.4 * BIN, 300)))
    high = loop_spur.measure_run(write_run(tmp_path / "high", 2 * tone(-50.0, 60.4 * BIN, 300)))
    assert high["spur_dbc"] - low["spur_dbc"] == pytest.approx(6.02, abs=0.1)
    assert high["rms_ps"] / low["rms_ps"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("larger_first", [True, False])
def test_largest_of_two_tones_in_either_order(larger_first):
    levels = (-40.0, -52.0) if larger_first else (-52.0, -40.0)
    errors = tone(levels[0], 20 * BIN, 256) + tone(levels[1], 90 * BIN, 256, phase=1.3)
    codes, integrators = np.zeros(256, dtype=int), 57.2 * np.ones(256)
    result = loop_spur.figures(errors, codes, integrators, 256)
    assert result["spur_offset_mhz"] == pytest.approx((20 if larger_first else 90) * BIN / 1e6)
    assert result["spur_dbc"] == pytest.approx(-40.0, abs=0.5)


def test_divider_edge_sign():
    reference = np.array([10e-9, 14e-9, 18e-9])
    divider = reference + np.array([-20e-12, 5e-12, -1e-12])
    assert loop_spur.edge_errors(reference, divider) == pytest.approx([-20e-12, 5e-12, -1e-12])
    assert loop_spur.edge_errors(divider, reference) == pytest.approx([20e-12, -5e-12, 1e-12])


def test_lowest_bin_is_in_the_band():
    errors = tone(-48.0, BIN, 256)
    result = loop_spur.figures(errors, np.zeros(256, dtype=int), 64.5 * np.ones(256), 256)
    assert result["spur_offset_mhz"] == pytest.approx(BIN / 1e6)


def test_settled_fraction_from_the_judged_integrator(tmp_path):
    integrators = np.concatenate([60.0 * np.ones(44), 71.75 + 0.1 * (np.arange(256) % 2)])
    result = loop_spur.measure_run(write_run(tmp_path, tone(-60.0, 33 * BIN, 300), integrators=integrators))
    assert result["mean_target"] == pytest.approx(71.8)
    assert result["settled_fraction"] == pytest.approx(0.8)


def test_present_trace_of_fifteen_fields(tmp_path):
    integrators = 57.16 * np.ones(300)
    result = loop_spur.measure_run(write_run(tmp_path, tone(-45.0, 37 * BIN, 300), integrators=integrators,
                                             fields=15))
    assert result["settled_fraction"] == pytest.approx(0.16)
    assert result["spur_dbc"] == pytest.approx(-45.0, abs=0.5)


# lock

def test_unlocked_cycle_in_the_record_fails(tmp_path):
    codes = np.zeros(300, dtype=int)
    codes[200] = 3
    with pytest.raises(MeasurementError, match="not locked"):
        loop_spur.measure_run(write_run(tmp_path, tone(-60.0, 33 * BIN, 300), codes=codes))


def test_code_of_the_edge_before_the_record_does_not_count(tmp_path):
    # 300 edges: the record is edges 43 to 298, judged by the records of edges 44 to 299
    codes = np.zeros(300, dtype=int)
    codes[43] = -5
    loop_spur.measure_run(write_run(tmp_path / "pass", tone(-60.0, 33 * BIN, 300), codes=codes))
    codes[44] = -3
    with pytest.raises(MeasurementError, match="not locked"):
        loop_spur.measure_run(write_run(tmp_path / "fail", tone(-60.0, 33 * BIN, 300), codes=codes))


def test_slipped_divider_edge_fails(tmp_path):
    errors = tone(-60.0, 33 * BIN, 300)
    errors[250] += 2e-9
    with pytest.raises(MeasurementError, match="slip"):
        loop_spur.measure_run(write_run(tmp_path, errors))


# short, garbled or missing input

def test_short_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="256 needed"):
        loop_spur.measure_run(write_run(tmp_path, tone(-60.0, 33 * BIN, 200)))


def test_garbled_trace_fails(tmp_path):
    folder = write_run(tmp_path, tone(-60.0, 33 * BIN, 300))
    lines = (folder / "akita_logic.trace").read_text().splitlines(keepends=True)
    lines[150] = lines[150].replace(" 71.8", " x", 1)
    (folder / "akita_logic.trace").write_text("".join(lines))
    with pytest.raises(MeasurementError):
        loop_spur.measure_run(folder)


def test_trace_of_another_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="trace ends"):
        loop_spur.measure_run(write_run(tmp_path, tone(-60.0, 33 * BIN, 300), end_gap=-4e-9))


def test_unfinished_transient_fails(tmp_path):
    with pytest.raises(MeasurementError, match="stopped"):
        loop_spur.measure_run(write_run(tmp_path, tone(-60.0, 33 * BIN, 300), loop_end=1.0e-6))


def test_missing_waveforms_fail(tmp_path):
    folder = write_run(tmp_path, tone(-60.0, 33 * BIN, 300))
    (folder / "loop.txt").unlink()
    assert loop_spur.main([str(folder)]) == 1


def test_printed_row(tmp_path, capsys):
    assert loop_spur.main([str(write_run(tmp_path, tone(-45.0, 37 * BIN, 300))), "--label", "before"]) == 0
    out = capsys.readouterr().out
    assert "spur_band_mhz = 0.9766 to 125" in out
    assert "row: | before | 300 | 281, 272 | 71.8000 (0.800) | +0 to +0 | -45.0 | 36.13 |" in out


# model side

def test_record_figures_take_the_drift_out():
    # a drift far beyond the model record's bound, which this short record takes out
    errors = tone(-45.0, 37 * BIN, 256) + 200e-12 * np.arange(256) / 255
    result = loop_spur.record_figures(errors, 256)
    assert result["spur_dbc"] == pytest.approx(-45.0, abs=0.5)


def test_record_figures_take_the_first_cycles():
    errors = np.concatenate([tone(-42.0, 50 * BIN, 256), tone(-70.0, 90 * BIN, 256)])
    result = loop_spur.record_figures(errors, 256)
    assert result["spur_offset_mhz"] == pytest.approx(50 * BIN / 1e6)
    assert result["spur_dbc"] == pytest.approx(-42.0, abs=0.5)
    with pytest.raises(MeasurementError, match="256 needed"):
        loop_spur.record_figures(errors[:255], 256)


def test_model_run_settles_at_the_asked_fraction(tmp_path):
    fit = Path(__file__).resolve().parent / "cases" / "model_fit_tt.txt"
    model = loop_spur.model_run(fit, 322, 312, 0.16, tmp_path)
    assert model["long"]["settled"] == pytest.approx(0.16, abs=0.005)
    # the model is deterministic, so the first cycles of the long record are the short record
    assert model["first"]["spur_dbc"] == pytest.approx(model["short"]["spur_dbc"], abs=1e-9)
    assert model["first"]["rms_ps"] == pytest.approx(model["short"]["rms_ps"], rel=1e-9)
    assert model["long"]["level_dbc"] < -10.0 and abs(model["long"]["drift_s"]) < 25e-12
    rows = loop_spur.model_rows("after", model, 322, 312)
    assert len(rows) == 3 and all(row.startswith("| after | ") for row in rows)
