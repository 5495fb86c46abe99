import pathlib
import shutil
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.trace import parse_trace  # noqa: E402
from model import agree, params  # noqa: E402

FIT = ROOT / "tests" / "cases" / "model_fit_tt.txt"
T_REF_PS = agree.T_REF * 1e12
CYCLES = 30
RESTART = 14

# band 8 of the tt fit near 5.0 GHz, with the integrator just above half a code and below the loaded fine, so that the
# first edge moves fine to round(integrator - 15/13), where the window keeps it while the integrator falls below half a
# code. A start that loaded fine from the integrator would then keep the code above. ki is odd, so the integrator's two
# bits below its 16 fraction bits move.
PRESET = {"ratio_p": 5, "ratio_s": 0, "band": 8, "kp": 281, "ki": 273}
INTEGRATOR = round(57.525 * 65536)
LOADED = {"integrator": INTEGRATOR, "integrator_quarter": 0, "fine": 58, "fine_sub": 0, "residue": 1 << 15,
          "held_before": 0, "bank_offset": 0, "bank_mode": 0, "last_sub": 0, "error_1": 0, "error_2": 0,
          "lfsr": 0x4A5D}


# the state read from the logic's trace

TRACE = [
    "# time_ns e early fine fine_sub integrator residue error_1 error_2 lfsr integrator_quarter held_before "
    "bank_offset bank_mode last_sub",
    "1.0500 0 0 72 0 71.7600097656 32768 0 0 19037 0 0 0 0 0",
    "5.0500 0 0 72 0 71.7600097656 32768 0 0 19037 0 0 0 0 0",
    "9.0500 3 1 70 11 71.9100036621 49152 0 0 19037 1 0 1240 1 0",
    "13.0500 1 1 70 12 71.9200057983 15360 -731 0 5307 2 1 1388 1 11",
]


def test_filter_state_is_read_from_the_trace():
    trace = parse_trace(TRACE)
    assert agree.filter_state(trace, 3) == {"integrator": round(71.9200057983 * 65536), "integrator_quarter": 2,
                                            "fine": 70, "fine_sub": 12, "residue": 15360, "held_before": 1,
                                            "bank_offset": 1388, "bank_mode": 1, "last_sub": 11, "error_1": -731,
                                            "error_2": 0, "lfsr": 5307}
    assert agree.filter_state(trace, 2)["bank_offset"] == 1240
    with pytest.raises(MeasurementError, match="no logic record"):
        agree.filter_state(trace, 4)


def test_start_is_the_edge_before_the_step():
    assert agree.start_cycle(5) == 4
    assert agree.start_cycle(2) == 1
    with pytest.raises(MeasurementError):
        agree.start_cycle(1)


def test_record_state_keys_match_the_trace_state():
    record = (1000.0, 8, -1, 70, 12, 4713349, 15360, 512, -731, 10614, 3, 1, -96, 2, 9)
    assert agree.record_state(record) == {"integrator": 4713349, "integrator_quarter": 3, "fine": 70, "fine_sub": 12,
                                          "residue": 15360, "held_before": 1, "bank_offset": -96, "bank_mode": 2,
                                          "last_sub": 9, "error_1": 512, "error_2": -731, "lfsr": 10614}
    assert set(agree.record_state(record)) == set(agree.filter_state(parse_trace(TRACE), 0))


# a model run restarted from its own record at one edge must go on exactly as the run itself

TESTBENCH = ROOT / "benches" / "model" / "agree_tb.sv"


def model_runner(folder, testbench=TESTBENCH):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog or vvp is missing")
    sources = [path for path in model_bench.model_sources() if path.name != "model_tb.sv"]
    image = agree.compile_model([*sources, testbench], folder)
    values = params.read_params(FIT)

    def run(name, state, offset_ps, cycles):
        return agree.model_response(image, folder, name, FIT, values, dict(PRESET, **state), offset_ps * 1e-12,
                                    [agree.T_REF] * (cycles - 1))
    return run


@pytest.fixture(scope="module")
def model(tmp_path_factory):
    return model_runner(tmp_path_factory.mktemp("agree_start"))


def restart_matches(model):
    """Whether a restart from the record of edge RESTART takes that state and repeats the run from there."""
    offsets, records = model("whole", LOADED, -20.0, CYCLES)
    state = agree.record_state(records[RESTART])
    again, repeated = model("restart", state, offsets[RESTART] * 1e12, CYCLES - RESTART + 1)
    return (agree.record_state(repeated[1]) == state
            and [record[1:] for record in repeated[2:]] == [record[1:] for record in records[RESTART + 1:]]
            and np.max(np.abs(again[1:] - offsets[RESTART:])) < 0.2e-12)


# each drops one part of the start, in a copy of the testbench
PLANTED = {
    "lfsr": ("        force top.logic_top.core.filter.lfsr = 15'(lfsr);\n", ""),
    "fine": ("        force top.logic_top.core.filter.fine = 7'(start_fine);\n", ""),
    "bank_offset": ("        force top.logic_top.core.filter.bank_offset = 20'(bank_offset);\n", ""),
    "bank_mode": ("        force top.logic_top.core.filter.bank_mode = 2'(bank_mode);\n", ""),
    "last_sub": ("        force top.logic_top.core.filter.last_sub = 4'(last_sub);\n", ""),
    "integrator_quarter": ("        force top.logic_top.core.filter.integrator_quarter = 2'(integrator_quarter);\n", ""),
    "error_1": ("        force top.logic_top.core.filter.error_1 = 14'(error_1);\n", ""),
    "error_2": ("        force top.logic_top.core.filter.error_2 = 14'(error_2);\n", ""),
    # forced only after the filter's first edge
    "late": ("        #0.5;\n        force", "        #(2 * high_ps + 1.0);\n        force"),
}


@pytest.mark.parametrize("bug", sorted(PLANTED))
def test_planted_start_bug_is_caught(tmp_path, bug):
    old, new = PLANTED[bug]
    text = TESTBENCH.read_text()
    assert text.count(old) == 1
    copy = tmp_path / "agree_tb.sv"
    copy.write_text(f"// deliberate test bug: the start of agree_tb with its {bug} part dropped or late\n"
                    + text.replace(old, new))
    assert not restart_matches(model_runner(tmp_path, copy))


def test_model_restarted_from_a_record_repeats_the_run(model):
    offsets, records = model("whole", LOADED, -20.0, CYCLES)
    states = [agree.record_state(record) for record in records]
    assert states[1] == LOADED
    # the bank must be at work by the restart edge, or the test shows nothing
    assert len({state["fine_sub"] for state in states[RESTART - 6:RESTART + 1]}) > 1
    assert len({state["lfsr"] for state in states[RESTART - 6:RESTART + 1]}) > 1
    assert len({state["integrator_quarter"] for state in states[RESTART - 6:RESTART + 1]}) > 1
    assert states[RESTART]["fine"] != (states[RESTART]["integrator"] + (1 << 15)) >> 16
    assert states[RESTART]["integrator_quarter"] != 0

    again, repeated = model("restart", states[RESTART], offsets[RESTART] * 1e12, CYCLES - RESTART + 1)
    assert agree.record_state(repeated[1]) == states[RESTART]
    # from the filter's first edge on: state, code and the whole filter state
    assert [record[1:] for record in repeated[2:]] == [record[1:] for record in records[RESTART + 1:]]
    assert np.max(np.abs(again[1:] - offsets[RESTART:])) < 0.2e-12
    assert restart_matches(model)


def test_restart_without_the_bank_state_departs(model):
    offsets, records = model("whole", LOADED, -20.0, CYCLES)
    state = dict(agree.record_state(records[RESTART]), error_1=0, error_2=0)
    _, repeated = model("no_errors", state, offsets[RESTART] * 1e12, CYCLES - RESTART + 1)
    assert [record[4] for record in repeated[2:]] != [record[4] for record in records[RESTART + 1:]]


# the comparison hands the trace's state at the edge before the step to the model

def transistor_records(count=40, step=5):
    lines = [f"{1.05 + 4 * k:.4f} 0 0 70 {k % 13} 71.5 32768 {k - 20} {20 - k} {100 + k} {k % 4} 0 {1000 + k} 1 "
             f"{(k + 1) % 13}" for k in range(count)]
    offsets = np.array([np.nan] + [-5e-12] * (step - 1) + [-50e-12] * (count - step))
    return offsets, parse_trace(lines)


def fake_model(offsets, change=None):
    handed = {}

    def run(first, offset, state, cycles):
        handed.update(first=first, offset=offset, state=dict(state), cycles=cycles)
        started = dict(state, **(change or {}))
        record = (1000.0, 8, 0, started["fine"], started["fine_sub"], started["integrator"], started["residue"],
                  started["error_1"], started["error_2"], started["lfsr"], started["integrator_quarter"],
                  started["held_before"], started["bank_offset"], started["bank_mode"], started["last_sub"])
        return np.concatenate([[np.nan], offsets[first:first + cycles]]), [None, record]
    return run, handed


def test_compare_starts_from_the_state_before_the_step():
    offsets, trace = transistor_records()
    run, handed = fake_model(offsets)
    result = agree.compare("phase_step", (offsets, trace), run, 5)
    assert handed["first"] == 4 and handed["cycles"] == 5 + agree.COMPARED_CYCLES - 4
    assert handed["state"] == {"integrator": round(71.5 * 65536), "integrator_quarter": 0, "fine": 70, "fine_sub": 4,
                               "residue": 32768, "held_before": 0, "bank_offset": 1004, "bank_mode": 1,
                               "last_sub": 5, "error_1": -16, "error_2": 16, "lfsr": 104}
    assert handed["offset"] == pytest.approx(-5e-12)
    assert result["start_cycle"] == -1
    assert result["error_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("change", [{"fine_sub": 5}, {"lfsr": 105}, {"error_2": 15}, {"fine": 71},
                                    {"bank_offset": 1005}, {"last_sub": 4}, {"integrator_quarter": 1}])
def test_compare_fails_when_the_model_starts_elsewhere(change):
    offsets, trace = transistor_records()
    run, _ = fake_model(offsets, change)
    with pytest.raises(MeasurementError, match="another filter state"):
        agree.compare("phase_step", (offsets, trace), run, 5)
