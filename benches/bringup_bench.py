#!/usr/bin/env python3
"""Bring-up bench: the C bring-up code through DPI in Verilator against the model top."""

import argparse
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import fits  # noqa: E402
from logic_bench import UNREACHABLE_MARGIN  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model.params import format_params, read_params  # noqa: E402

BINARY = ROOT / "build" / "bringup" / "Vbringup_tb"

LOCK_LIMIT_US = 5.0
ERROR_TOO_SLOW = 2
ERROR_TOO_FAST = 3

# keys every result line carries, from the testbench and from the code's own report
BENCH_KEYS = ["ratio", "complete", "accesses", "bus_errors", "bad_offsets", "cycles", "lock_us", "lost_after_us",
              "relock_us", "locked_cycles", "was_locked", "held", "watched", "dut_band", "dut_fine_low",
              "dut_fine_high", "dut_band_step", "dut_trim_g", "dut_kp", "dut_ki", "dut_state", "dut_error",
              "dut_lock_lost", "model_errors", "torn_reads", "mixed_errors"]
LOOP_KEYS = ["status", "wait_cycles", "state", "error_code", "locked", "lock_lost", "band", "fine", "band_step",
             "trim_g", "kp", "ki"]
CALL_KEYS = ["reads", "writes", "waits"]
WORD_KEYS = {"status", "relock_status", "sticky_status", "before_status", "clear_status"}

PRINTED = {
    "lock": ["lock_us", "band", "fine", "band_step", "trim_g", "kp", "ki", "accesses"],
    "relock": ["lock_us", "lost_after_us", "relock_us", "relock_band", "relock_band_step", "sticky",
               "after_lock_lost", "accesses"],
    "range": ["status", "error_code", "band", "locked_cycles", "accesses"],
    "torn": ["status", "error_code", "band", "torn_reads", "mixed_errors", "accesses"],
    "argument": ["status", "accesses"],
}


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    name: str
    program: str
    ratio: int
    kind: str
    error: int = 0

    @property
    def line(self):
        return f"{self.program} {self.name} {self.ratio}"


@dataclass
class Outcome:
    name: str
    kind: str
    passed: bool
    values: dict
    notes: list = field(default_factory=list)


def tt_cases():
    cases = [Case(f"lock_n{ratio}", "bringup", ratio, "lock") for ratio in (16, 20, 24)]
    cases.append(Case("relock_n20", "relock", 20, "relock"))
    cases += [Case(f"argument_n{ratio}", "bringup", ratio, "argument") for ratio in (15, 25)]
    return cases


def slow_cases():
    return [Case("range_n24", "bringup", 24, "range", ERROR_TOO_SLOW)]


# every STATUS read that differs from the last one is torn, so the error code first reads 1
def fast_cases():
    return [Case("range_n16", "bringup", 16, "range", ERROR_TOO_FAST),
            Case("torn_range_n16", "torn", 16, "torn", ERROR_TOO_FAST)]


def slow_fit(fit):
    """The tt fit with its whole range below N = 24, as the logic bench makes it."""
    _, high = fits.frequency_range(fit)
    return fits.with_scaled_periods(fit, high / (24 * fits.F_REF * (1 - UNREACHABLE_MARGIN)), "unreachable_slow")


def fast_fit(fit):
    """The tt fit with its whole range above N = 16, as the logic bench makes it."""
    low, _ = fits.frequency_range(fit)
    return fits.with_scaled_periods(fit, low / (16 * fits.F_REF * (1 + UNREACHABLE_MARGIN)), "unreachable_fast")


# result lines

def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    if not math.isfinite(value):
        return None
    return int(value) if value.is_integer() and "." not in text else value


def parse_result(line, case):
    """Key-value pairs of one result line; raises BenchError on anything garbled or missing."""
    words = line.split()
    if len(words) < 3 or words[0] != "result" or words[1] != case.name or words[2] != case.program:
        raise BenchError(f"garbled result line: {line!r}")
    pairs = words[3:]
    if len(pairs) % 2 != 0:
        raise BenchError(f"result line of {case.name} has a key without a value")
    values = {}
    for key, text in zip(pairs[0::2], pairs[1::2]):
        if key in values:
            raise BenchError(f"result line of {case.name} repeats {key}")
        if key in WORD_KEYS:
            if not text.replace("_", "").isalpha():
                raise BenchError(f"result line of {case.name}: {key} is {text!r}")
            values[key] = text
        else:
            value = number(text)
            if value is None:
                raise BenchError(f"result line of {case.name}: {key} is {text!r}, not a number")
            values[key] = value
    # a program that stops early reports only what it reached, and the judgement fails it on the rest
    keys = BENCH_KEYS + LOOP_KEYS + CALL_KEYS
    missing = [key for key in keys if key not in values]
    if missing:
        raise BenchError(f"result line of {case.name} lacks {', '.join(missing)}")
    if values["ratio"] != case.ratio:
        raise BenchError(f"result line of {case.name} is for N = {values['ratio']}, not {case.ratio}")
    return values


def parse_run(text, cases):
    """Values of the cases of a run, the reason each other case has none, and what voids the run as a whole.

    The run must end with its own count of cases, and a line of a case not asked for voids every case.
    """
    found = {}
    problems = {}
    by_name = {case.name: case for case in cases}
    run_problem = None
    lines = text.splitlines()
    for line in lines:
        if not line.startswith("result "):
            continue
        words = line.split()
        name = words[1] if len(words) > 1 else ""
        if name not in by_name:
            run_problem = f"result line of an unknown case: {line[:80]!r}"
            continue
        if name in found or name in problems:
            problems[name] = "more than one result line"
            found.pop(name, None)
            continue
        try:
            found[name] = parse_result(line, by_name[name])
        except BenchError as error:
            problems[name] = str(error)
    ends = [line for line in lines if line.startswith("end ")]
    if ends != [f"end {len(cases)} cases"]:
        run_problem = run_problem or "the run did not end with its count of cases"
    if run_problem is not None:
        found.clear()
        for case in cases:
            problems[case.name] = run_problem
    for case in cases:
        if case.name not in found:
            problems.setdefault(case.name, "no result line")
    return found, problems, run_problem


# judgement

def check(notes, condition, text):
    if not condition:
        notes.append(text)


def check_readback(notes, values, prefix):
    for key in ("band", "band_step", "trim_g", "kp", "ki"):
        check(notes, values.get(prefix + key) == values["dut_" + key],
              f"{prefix}{key} read {values.get(prefix + key)}, loop has {values['dut_' + key]}")
    fine = values.get(prefix + "fine", -99)
    check(notes, values["dut_fine_low"] - 1 <= fine <= values["dut_fine_high"] + 1,
          f"{prefix}fine read {fine}, loop at {values['dut_fine_low']} to {values['dut_fine_high']}")


def check_lock_time(notes, value, label):
    check(notes, 0.0 < value <= LOCK_LIMIT_US, f"{label} {value} us, not within 0 to {LOCK_LIMIT_US} us")


def judge(case, values):
    notes = []
    check(notes, values["complete"] == 1, "the code did not finish within the cycle or access count")
    check(notes, values["bad_offsets"] == 0, "offset outside the register block")
    check(notes, values["model_errors"] == 0, f"{values['model_errors']} model errors")
    if case.kind == "torn":
        check(notes, values["mixed_errors"] > 0, "no read returned a mixed error code")
    else:
        check(notes, values["torn_reads"] == 0, f"{values['torn_reads']} torn reads in an untorn case")
    if case.kind == "argument":
        check(notes, values["status"] == "bad_argument", f"status {values['status']}, not bad_argument")
        check(notes, values["accesses"] == 0, f"{values['accesses']} bus accesses")
        check(notes, values["reads"] + values["writes"] + values["waits"] == 0, "the code called the platform")
    elif case.kind in ("range", "torn"):
        check(notes, values["status"] == "range", f"status {values['status']}, not range")
        check(notes, values["error_code"] == case.error, f"logic error {values['error_code']} read")
        check(notes, values["dut_error"] == case.error, f"logic error {values['dut_error']} at the end")
        check(notes, values["locked"] == 0 and values["locked_cycles"] == 0 and values["lock_us"] < 0,
              "lock was claimed")
        check(notes, values["bus_errors"] == 0, f"{values['bus_errors']} bus errors")
    else:
        check(notes, values["status"] == "ok", f"status {values['status']}")
        check(notes, values["bus_errors"] == 0, f"{values['bus_errors']} bus errors")
        check(notes, values["held"] == values["watched"] and values["watched"] > 0,
              f"lock held {values['held']} of {values['watched']} cycles after the code returned")
        check(notes, values["dut_lock_lost"] == 0, "lock_lost set at the end")
        if values["status"] == "ok":
            check_lock_time(notes, values["lock_us"], "lock")
        if case.kind == "lock" and values["status"] == "ok":
            check(notes, values["locked"] == 1 and values["error_code"] == 0, "STATUS did not read locked")
            check(notes, values.get("sticky_status") == "ok" and values.get("sticky") == 0,
                  "sticky bit set after lock")
            check(notes, values["trim_g"] > 0, "trim_g read 0")
            check_readback(notes, values, "")
        if case.kind == "relock" and values["status"] == "ok":
            relock_checks(notes, values)
    return Outcome(case.name, case.kind, not notes, values, notes)


def relock_checks(notes, values):
    check(notes, values.get("before_status") == "ok" and values.get("before") == 0, "sticky bit set before the jump")
    check(notes, values.get("lost_seen") == 1, "loss of lock not read after the jump")
    if values.get("lost_seen") != 1:
        return
    check(notes, values["lost_after_us"] > 0.0, "loop did not declare the loss")
    check(notes, values.get("relock_status") == "ok", f"relock status {values.get('relock_status')}")
    if values.get("relock_status") != "ok":
        return
    check_lock_time(notes, values["relock_us"], "relock")
    check(notes, values.get("relock_lock_lost") == 1, "sticky bit not read in the relock")
    check(notes, values.get("clear_status") == "ok", f"clear status {values.get('clear_status')}")
    check(notes, values.get("sticky") == 1, "sticky bit not read by the clear")
    check(notes, values.get("after_bus_error") == 0 and values.get("after_lock_lost") == 0,
          "sticky bit still set after the clear")
    check(notes, values.get("after_locked") == 1, "not locked after the clear")
    check_readback(notes, values, "relock_")


def failed(case, reason):
    return Outcome(case.name, case.kind, False, {}, [reason])


def case_line(outcome):
    parts = [f"case {outcome.name} {outcome.kind} {'pass' if outcome.passed else 'FAIL'}"]
    for key in PRINTED[outcome.kind]:
        if key in outcome.values:
            value = outcome.values[key]
            parts.append(f"{key} {value:.4f}" if isinstance(value, float) else f"{key} {value}")
    if outcome.notes:
        parts.append("(" + "; ".join(outcome.notes) + ")")
    return " ".join(parts)


def lock_times(outcomes):
    times = []
    for outcome in outcomes:
        if outcome.passed and outcome.kind in ("lock", "relock"):
            times.append(outcome.values["lock_us"])
            if outcome.kind == "relock":
                times.append(outcome.values["relock_us"])
    return times


# runs

def build(skip):
    if not skip:
        result = subprocess.run(["make", "-j2", "bringup"], cwd=ROOT, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError(f"make bringup failed:\n{(result.stdout + result.stderr)[-3000:]}")
    if not os.access(BINARY, os.X_OK):
        raise BenchError(f"{BINARY} is missing; run make bringup")


def run_binary(folder, params, cases):
    """The testbench's output, or the reason the run failed as a whole.

    The testbench bounds every case by its own counts of cycles and transfers; signoff's minutes
    bound the bench.
    """
    case_file = folder / "cases.txt"
    case_file.write_text("".join(case.line + "\n" for case in cases))
    log = folder / "run.log"
    command = [str(BINARY), f"+model_params={params}", f"+cases={case_file}"]
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, cwd=folder)
    text = log.read_text()
    if result.returncode != 0:
        return text, f"ended with code {result.returncode}"
    return text, None


def run_cases(folder, label, fit, comment, cases):
    folder = folder / label
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "model_params.txt"
    params.write_text(format_params(fit, [comment]))
    text, problem = run_binary(folder, params, cases)
    if problem is not None:
        problem = f"run {label} {problem}"
        return [failed(case, problem) for case in cases], problem
    found, problems, problem = parse_run(text, cases)
    if problem is not None:
        problem = f"run {label}: {problem}"
    return [judge(case, found[case.name]) if case.name in found else failed(case, problems[case.name])
            for case in cases], problem


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fit", type=pathlib.Path, default=ROOT / "tests" / "cases" / "model_fit_tt.txt")
    parser.add_argument("--work", type=pathlib.Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--no-build", action="store_true", help="use the binary of an earlier make bringup")
    arguments = parser.parse_args(argv)

    started = time.time()
    try:
        if not arguments.fit.exists():
            raise BenchError(f"{arguments.fit} is missing")
        fit = read_params(arguments.fit)
        slow = slow_fit(fit)
        fast = fast_fit(fit)
        work = arguments.work or pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="bringup_"))
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        build(arguments.no_build)
        outcomes, problem = run_cases(work, "tt", fit, f"fit tt from {arguments.fit}", tt_cases())
        problems = [problem]
        for label, variant, cases in (("unreachable_slow", slow, slow_cases()),
                                      ("unreachable_fast", fast, fast_cases())):
            more, problem = run_cases(work, label, variant, f"fit tt with every period scaled to {label}", cases)
            outcomes += more
            problems.append(problem)
        problems = [text for text in problems if text is not None]
    except (BenchError, MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"bringup: {error}", file=sys.stderr)
        return 1

    for outcome in outcomes:
        print(case_line(outcome))
    times = lock_times(outcomes)
    if times:
        print(f"lock_time_worst_us = {max(times):.3f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    print(f"failures = {sum(not outcome.passed for outcome in outcomes)}")
    print(f"cases = {len(outcomes)}")

    # a simulation that crashed, hung or stopped short fails the bench as a whole
    for text in problems:
        print(f"bringup: {text}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
