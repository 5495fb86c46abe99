import os
import pathlib
import shutil
import stat
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic_bench  # noqa: E402
from logic import records  # noqa: E402
from logic.records import Outcome  # noqa: E402

SUMMARY = "reset_test output_bits 138 checks 64 unknown_outputs 0"
HOLD = "reset_test hold_pulse edges 22 escaped 0 hold_kept 1 released 1"
HELD = {"edges": 22, "escaped": 0, "hold_kept": 1, "released": 1}


def test_reset_test_line_known_answer():
    assert logic_bench.parse_reset_test(f"something\n{SUMMARY}\n") == 0
    assert logic_bench.parse_reset_test(SUMMARY.replace("outputs 0", "outputs 7")) == 7


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("outputs 0", "outputs x"),
    SUMMARY.replace("outputs 0", "outputs 139"),
    SUMMARY.replace("bits 138", "bits 100"),
    SUMMARY.replace(" checks 64", ""),
    f"{SUMMARY}\n{SUMMARY}",
])
def test_missing_or_garbled_reset_test_line_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_reset_test(text)


def test_hold_pulse_line_known_answer():
    assert logic_bench.parse_hold_pulse(f"{SUMMARY}\n{HOLD}\n") == HELD
    assert logic_bench.hold_pulse_passed(HELD)


@pytest.mark.parametrize("change", [
    {"escaped": 1}, {"hold_kept": 0}, {"released": 0}, {"edges": 19},
])
def test_hold_pulse_fails_on_any_escape_or_a_short_watch(change):
    assert not logic_bench.hold_pulse_passed({**HELD, **change})


@pytest.mark.parametrize("text", [
    "",
    HOLD.replace("escaped 0", "escaped x"),
    HOLD.replace("escaped 0", "escapes 0"),
    HOLD.replace(" released 1", ""),
    f"{HOLD}\n{HOLD}",
])
def test_missing_or_garbled_hold_pulse_line_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_hold_pulse(text)


def outcome(passed, name="case"):
    return Outcome(name, "lock", passed, {})


def test_a_listed_miss_is_printed_and_not_counted():
    listed = {"trim_low": "reads low"}
    outcomes = [outcome(False, "trim_low"), outcome(True)]
    assert logic_bench.summary(outcomes, 0, HELD, listed) == (0, 4)
    assert logic_bench.listed_misses(outcomes, listed) == ["listed_miss trim_low missed: reads low"]
    assert logic_bench.summary([outcome(False, "other"), outcome(False, "trim_low")], 0, HELD, listed) == (1, 4)
    assert "passed" in logic_bench.listed_misses([outcome(True, "trim_low")], listed)[0]


def test_failures_count_cases_unknown_outputs_and_the_hold_pulse():
    assert logic_bench.summary([outcome(True), outcome(True)], 0, HELD) == (0, 4)
    assert logic_bench.summary([outcome(False), outcome(True)], 0, HELD) == (1, 4)
    assert logic_bench.summary([outcome(False), outcome(True)], 5, HELD) == (2, 4)
    assert logic_bench.summary([outcome(True), outcome(True)], 0, {**HELD, "escaped": 2}) == (1, 4)


def test_missing_simulator_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: None if tool == "iverilog" else "/bin/true")
    assert logic_bench.main(["--work", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert "iverilog is missing" in output.err
    assert "failures =" not in output.out


def test_missing_fit_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(logic_bench.shutil, "which", lambda tool: "/bin/true")
    assert logic_bench.main(["--fits", str(tmp_path), "--work", str(tmp_path)]) == 1
    assert "model_fit_ss.txt is missing" in capsys.readouterr().err


def fake_vvp(folder, body):
    script = folder / "bin" / "vvp"
    script.parent.mkdir()
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return f"{script.parent}{os.pathsep}{os.environ['PATH']}"


def test_crashed_run_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", fake_vvp(tmp_path, "echo 'begin a'; exit 3"))
    with pytest.raises(logic_bench.BenchError, match="code 3"):
        logic_bench.run_vvp(["image"], tmp_path)


def test_runs_have_no_time_limit_of_their_own():
    """Runs are bounded by the testbench's cycle limits, and signoff's minutes bound the bench."""
    text = (ROOT / "benches" / "logic_bench.py").read_text()
    assert "timeout" not in text and "Timer" not in text


def test_reset_test_counts_an_unknown_reset_value(tmp_path):
    """A copy of the logic whose fine register resets to unknown gives 7 unknown output bits."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == "pi_filter.sv":
            assert "fine <= 7'd64;" in text
            text = text.replace("fine <= 7'd64;", "fine <= 7'bx;")
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    image = tmp_path / "reset_test.vvp"
    logic_bench.compile_image("reset_test", sources + logic_bench.RESET_SOURCES, image)
    unknown, _, _ = logic_bench.run_reset_test(image, tmp_path)
    assert unknown == 7

    clean = tmp_path / "clean.vvp"
    logic_bench.compile_image("reset_test", logic_bench.rtl_sources() + logic_bench.RESET_SOURCES, clean)
    assert logic_bench.run_reset_test(clean, tmp_path / "clean")[0] == 0


@pytest.mark.parametrize("old, new, count", [
    ("ID: prdata = ID_VALUE;", "ID: prdata = 'x;", 32),
    ("assign pready = 1'b1;", "assign pready = 1'bz;", 1),
])
def test_reset_test_counts_unknown_bus_outputs(tmp_path, old, new, count):
    """Copies of the register block with a deliberate test bug in one bus output."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == "akita_regs.sv":
            assert old in text
            text = text.replace(old, new)
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    image = tmp_path / "reset_test.vvp"
    logic_bench.compile_image("reset_test", sources + logic_bench.RESET_SOURCES, image)
    assert logic_bench.run_reset_test(image, tmp_path)[0] == count


def test_refused_ratio_case_catches_a_register_block_that_takes_n_25(tmp_path):
    """A copy of the register block with a deliberate test bug: N = 25 is taken."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == "akita_regs.sv":
            assert "pwdata[7:0] > 8'd24" in text
            text = text.replace("pwdata[7:0] > 8'd24", "pwdata[7:0] > 8'd25")
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    image = tmp_path / "logic_bench.vvp"
    logic_bench.compile_image("logic_bench", logic_bench.model_sources() + sources + logic_bench.BENCH_SOURCES,
                              image)
    fit = logic_bench.read_params(ROOT / "tests" / "cases" / "model_fit_tt.txt")
    _, (results, _), _ = logic_bench.run_simulation(image, tmp_path, "refused", fit, logic_bench.refused_cases(),
                                                    "fit tt")
    passed = {name: result[1] for name, result in results.items()}
    assert passed == {"refused_ratio_p6_s1": False, "refused_ratio_p3_s3": True, "refused_ratio_p7_s0": True}
    assert results["refused_ratio_p6_s1"][2]["pslverr"] == 0


def test_hold_pulse_catches_a_hold_that_rst_n_lets_go(tmp_path):
    """A copy of the register block with a deliberate test bug: the synchroniser of HOLD is reset by rst_n,
    as it was before, so the loop leaves reset for a cycle after a pulse of rst_n."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    old = "assign core_rst_n = rst_n && !hold && !hold_sync[1];"
    new = "assign core_rst_n = rst_n && !hold_sync[1];"
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == "akita_regs.sv":
            assert old in text
            text = text.replace(old, new)
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    image = tmp_path / "reset_test.vvp"
    logic_bench.compile_image("reset_test", sources + logic_bench.RESET_SOURCES, image)
    unknown, hold, _ = logic_bench.run_reset_test(image, tmp_path)
    assert unknown == 0
    assert hold["escaped"] > 0 and not logic_bench.hold_pulse_passed(hold)

    clean = tmp_path / "clean.vvp"
    logic_bench.compile_image("reset_test", logic_bench.rtl_sources() + logic_bench.RESET_SOURCES, clean)
    assert logic_bench.hold_pulse_passed(logic_bench.run_reset_test(clean, tmp_path / "clean")[1])


def test_edge_case_catches_an_end_band_judged_at_fine_64(tmp_path):
    """A copy of the band search with a deliberate test bug: band 0 is judged by its count at fine 64,
    as before the end rule, so the fit one count short at fine 64 ends in error 2 instead of locking."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    old = "too_slow <= band == 5'd0 && measured < WIDTH'(LONG);"
    new = "too_slow <= band == 5'd0 && fast_count < WIDTH'(LONG);"
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == "band_search.sv":
            assert old in text
            text = text.replace(old, new)
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    image = tmp_path / "logic_bench.vvp"
    logic_bench.compile_image("logic_bench", logic_bench.model_sources() + sources + logic_bench.BENCH_SOURCES,
                              image)
    fit_set = {label: logic_bench.fits.holding_table_ends(
                   logic_bench.read_params(ROOT / "tests" / "cases" / f"model_fit_{label}.txt"))
               for label in logic_bench.FIT_CORNERS}
    label, fit, cases, comment = logic_bench.edge_runs(fit_set)[0]
    assert label == "edge_slow"
    _, (results, _), _ = logic_bench.run_simulation(image, tmp_path, label, fit, cases[:1], comment)
    kind, passed, values = results[cases[0].name]
    assert not passed and values["lock_us"] < 0


def test_ff_sweep_catches_a_first_reading_that_steps_by_64(tmp_path):
    """A copy of the logic with a deliberate test bug: the first band-step reading steps fine by 64 codes,
    as before, which at the ff fit (H of 36 to 38, g up to 0.77) leaves the reading saturated."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    old = ("    assign trial = (state == TRACK || state == LOCK) ? band_step\n"
           "                 : (trial_product >> 10 < 23'(STEP_MIN)) ? STEP_MIN\n"
           "                 : (trial_product >> 10 < 23'(64)) ? 8'(trial_product >> 10) : 8'd64;\n")
    new = "    assign trial = (state == TRACK || state == LOCK) ? band_step : 8'd64;\n"
    sources = []
    for path in logic_bench.rtl_sources():
        text = path.read_text()
        if path.name == "akita_logic.sv":
            assert old in text
            text = text.replace(old, new)
        copy = tmp_path / path.name
        copy.write_text(text)
        sources.append(copy)
    image = tmp_path / "logic_bench.vvp"
    logic_bench.compile_image("logic_bench", logic_bench.model_sources() + sources + logic_bench.BENCH_SOURCES,
                              image)
    fit = logic_bench.fits.holding_table_ends(logic_bench.read_params(ROOT / "tests" / "cases" / "model_fit_ff.txt"))
    cases = [case for case in logic_bench.lock_cases("ff", fit) if case.ratio in (22, 23, 24)]
    _, (results, _), _ = logic_bench.run_simulation(image, tmp_path, "ff", fit, cases, "fit ff")
    failed = [name for name, (_, passed, _) in results.items() if not passed]
    assert len(failed) >= 4, results


def test_swing_case_catches_fine_moved_on_the_target(tmp_path):
    """The swing case on the present filter, then on a copy with the deliberate test bug of
    tests/faults/logic_fine_on_target.patch: fine kept or moved on the target with its proportional term."""
    for tool in ("iverilog", "vvp", "patch"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_fine_on_target.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    fit = logic_bench.fits.holding_table_ends(
        logic_bench.read_params(ROOT / "tests" / "cases" / f"model_fit_{logic_bench.SWING_FIT}.txt"))
    cases = logic_bench.swing_cases(logic_bench.SWING_FIT)
    outcomes = {}
    for label, sources in (("clean", logic_bench.rtl_sources()), ("planted", sorted((copy / "rtl").glob("*.sv")))):
        image = tmp_path / f"{label}.vvp"
        logic_bench.compile_image("logic_bench", logic_bench.model_sources() + sources + logic_bench.BENCH_SOURCES,
                                  image)
        _, (results, _), _ = logic_bench.run_simulation(image, tmp_path / label, label, fit, cases, "fit ss_wire2")
        kind, passed, values = results[cases[0].name]
        outcomes[label] = records.judge(cases[0], passed, values)
    assert outcomes["clean"].passed, outcomes["clean"].notes
    assert outcomes["clean"].values["window_moves"] == 0
    assert not outcomes["planted"].passed
    assert outcomes["planted"].values["window_moves"] > 0
