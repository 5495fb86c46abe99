import pathlib
import stat
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import bringup_bench  # noqa: E402
from bringup_bench import Case  # noqa: E402

# result lines as the testbench printed them for the committed tt fit and its unreachable variants
LOCK = ("result lock_n20 bringup ratio 20 complete 1 accesses 89 bus_errors 0 bad_offsets 0 cycles 1066 lock_us "
        "3.6927 lost_after_us -1.0000 relock_us -1.0000 locked_cycles 106 was_locked 1 held 64 watched 64 dut_band 8 "
        "dut_fine_low 87 dut_fine_high 88 dut_band_step 65 dut_trim_g 954 dut_kp 363 dut_ki 352 dut_state 9 dut_error "
        "0 dut_lock_lost 0 model_errors 0 torn_reads 0 mixed_errors 0 status ok wait_cycles 592 state 9 error_code 0 "
        "locked 1 lock_lost 0 band 8 fine 87 band_step 65 trim_g 954 kp 363 ki 352 sticky_status ok sticky 0 reads 86 "
        "writes 3 waits 75")
RELOCK = ("result relock_n20 relock ratio 20 complete 1 accesses 183 bus_errors 0 bad_offsets 0 cycles 2139 lock_us "
          "3.9947 lost_after_us 0.0127 relock_us 3.7327 locked_cycles 173 was_locked 1 held 64 watched 64 dut_band 8 "
          "dut_fine_low 86 dut_fine_high 88 dut_band_step 65 dut_trim_g 965 dut_kp 358 dut_ki 347 dut_state 9 dut_error "
          "0 dut_lock_lost 0 model_errors 0 torn_reads 0 mixed_errors 0 status ok wait_cycles 640 state 9 error_code 0 "
          "locked 1 lock_lost 0 band 8 fine 87 band_step 66 trim_g 971 kp 356 ki 345 before_status ok before 0 "
          "lost_seen 1 lost_wait_cycles 4 relock_status ok relock_wait_cycles 592 relock_state 9 relock_error_code 0 "
          "relock_locked 1 relock_lock_lost 1 relock_band 8 relock_fine 87 relock_band_step 65 relock_trim_g 965 "
          "relock_kp 358 relock_ki 347 clear_status ok sticky 1 after_bus_error 0 after_lock_lost 0 after_locked 1 "
          "reads 179 writes 4 waits 157")
ARGUMENT = ("result argument_n15 bringup ratio 15 complete 1 accesses 0 bus_errors 0 bad_offsets 0 cycles 64 lock_us "
            "-1.0000 lost_after_us -1.0000 relock_us -1.0000 locked_cycles 0 was_locked 0 held 0 watched 64 dut_band 16 "
            "dut_fine_low 64 dut_fine_high 64 dut_band_step 72 dut_trim_g 0 dut_kp 1024 dut_ki 4000 dut_state 2 dut_error "
            "0 dut_lock_lost 0 model_errors 0 torn_reads 0 mixed_errors 0 status bad_argument wait_cycles 0 state 0 "
            "error_code 0 locked 0 lock_lost 0 band 0 fine 0 band_step 0 trim_g 0 kp 0 ki 0 reads 0 writes 0 waits 0")
RANGE = ("result range_n24 bringup ratio 24 complete 1 accesses 65 bus_errors 0 bad_offsets 0 cycles 768 lock_us "
         "-1.0000 lost_after_us -1.0000 relock_us -1.0000 locked_cycles 0 was_locked 0 held 0 watched 64 dut_band 0 "
         "dut_fine_low 64 dut_fine_high 64 dut_band_step 72 dut_trim_g 0 dut_kp 1024 dut_ki 4000 dut_state 15 "
         "dut_error 2 dut_lock_lost 0 model_errors 0 torn_reads 0 mixed_errors 0 status range wait_cycles 400 state 15 "
         "error_code 2 locked 0 lock_lost 0 band 0 fine 64 band_step 72 trim_g 0 kp 1024 ki 4000 reads 62 writes 3 "
         "waits 51")
TORN = ("result torn_range_n16 torn ratio 16 complete 1 accesses 66 bus_errors 0 bad_offsets 0 cycles 771 lock_us "
        "-1.0000 lost_after_us -1.0000 relock_us -1.0000 locked_cycles 0 was_locked 0 held 0 watched 64 dut_band 31 "
        "dut_fine_low 64 dut_fine_high 64 dut_band_step 72 dut_trim_g 0 dut_kp 1024 dut_ki 4000 dut_state 15 "
        "dut_error 3 dut_lock_lost 0 model_errors 0 torn_reads 3 mixed_errors 1 status range wait_cycles 400 state 15 "
        "error_code 3 locked 0 lock_lost 0 band 31 fine 64 band_step 72 trim_g 0 kp 1024 ki 4000 reads 63 writes 3 "
        "waits 51")

CASES = {
    "lock": Case("lock_n20", "bringup", 20, "lock"),
    "relock": Case("relock_n20", "relock", 20, "relock"),
    "argument": Case("argument_n15", "bringup", 15, "argument"),
    "range": Case("range_n24", "bringup", 24, "range", bringup_bench.ERROR_TOO_SLOW),
    "torn": Case("torn_range_n16", "torn", 16, "torn", bringup_bench.ERROR_TOO_FAST),
}
LINES = {"lock": LOCK, "relock": RELOCK, "argument": ARGUMENT, "range": RANGE, "torn": TORN}


def outcome_of(kind, line):
    case = CASES[kind]
    found, problems, _ = bringup_bench.parse_run(f"{line}\nend 1 cases\n", [case])
    if case.name in problems:
        return bringup_bench.failed(case, problems[case.name])
    return bringup_bench.judge(case, found[case.name])


def edited(line, key, value):
    words = line.split()
    index = words.index(key, 3)
    words[index + 1] = value
    return " ".join(words)


def test_known_lines_pass_with_their_values():
    for kind, line in LINES.items():
        outcome = outcome_of(kind, line)
        assert outcome.passed, (kind, outcome.notes)
    values = outcome_of("lock", LOCK).values
    assert values["lock_us"] == pytest.approx(3.6927)
    assert values["band"] == 8 and values["band_step"] == 65 and values["trim_g"] == 954
    assert outcome_of("relock", RELOCK).values["relock_us"] == pytest.approx(3.7327)
    assert bringup_bench.lock_times([outcome_of("lock", LOCK), outcome_of("relock", RELOCK)]) == \
        pytest.approx([3.6927, 3.9947, 3.7327])
    torn = outcome_of("torn", TORN).values
    assert (torn["status"], torn["error_code"], torn["mixed_errors"]) == ("range", 3, 1)


@pytest.mark.parametrize("kind, key, value", [
    ("lock", "lock_us", "7.3854"),
    ("lock", "lock_us", "-3.6927"),
    ("lock", "status", "timeout"),
    ("lock", "complete", "0"),
    ("lock", "held", "63"),
    ("lock", "band", "9"),
    ("lock", "band_step", "130"),
    ("lock", "kp", "726"),
    ("lock", "fine", "43"),
    ("lock", "model_errors", "1"),
    ("lock", "sticky", "1"),
    ("relock", "relock_us", "7.4574"),
    ("relock", "lost_seen", "0"),
    ("relock", "relock_lock_lost", "0"),
    ("relock", "sticky", "0"),
    ("relock", "after_lock_lost", "1"),
    ("relock", "after_locked", "0"),
    ("relock", "relock_band_step", "66"),
    ("argument", "accesses", "1"),
    ("argument", "status", "ok"),
    ("argument", "reads", "1"),
    ("range", "status", "ok"),
    ("range", "status", "trim_failed"),
    ("range", "error_code", "3"),
    ("range", "locked_cycles", "1"),
    ("range", "lock_us", "3.7000"),
    ("range", "complete", "0"),
    ("range", "torn_reads", "1"),
    ("torn", "status", "ratio_refused"),
    ("torn", "status", "unstable_read"),
    ("torn", "error_code", "1"),
    ("torn", "dut_error", "2"),
    ("torn", "mixed_errors", "0"),
    ("torn", "locked_cycles", "1"),
])
def test_a_wrong_value_fails(kind, key, value):
    outcome = outcome_of(kind, edited(LINES[kind], key, value))
    assert not outcome.passed


@pytest.mark.parametrize("line", [
    LOCK.replace("band 8 fine 87", "band 8 fine x7"),
    LOCK.replace("lock_us 3.6927", "lock_us nan"),
    LOCK.replace(" waits 75", " waits"),
    LOCK.replace(" model_errors 0", ""),
    LOCK.replace("result lock_n20 bringup", "result lock_n20 relock"),
    LOCK.replace("ratio 20", "ratio 16"),
    LOCK.replace("status ok", "status o%k"),
    LOCK + " band 8",
    LOCK[:200],
])
def test_a_garbled_line_fails(line):
    assert not outcome_of("lock", line).passed


def test_missing_duplicated_or_unended_output_fails():
    case = CASES["lock"]
    for text in ("", "end 1 cases\n", f"{LOCK}\n", f"{LOCK}\n{LOCK}\nend 1 cases\n", f"{LOCK}\nend 2 cases\n",
                 f"{LOCK}\nend 1 cases\nend 1 cases\n"):
        found, problems, _ = bringup_bench.parse_run(text, [case])
        assert case.name not in found and case.name in problems, text
    found, problems, voided = bringup_bench.parse_run(f"{LOCK}\n{LOCK.replace('lock_n20', 'lock_n99')}\nend 1 cases\n",
                                                      [case])
    assert not found and "unknown case" in problems[case.name] and "unknown case" in voided


def test_worst_lock_time_takes_the_largest():
    slow = outcome_of("lock", edited(LOCK, "lock_us", "4.5000"))
    fast = outcome_of("lock", LOCK)
    assert max(bringup_bench.lock_times([slow, fast])) == pytest.approx(4.5)
    assert max(bringup_bench.lock_times([fast, slow])) == pytest.approx(4.5)


def fake_binary(tmp_path, body):
    script = tmp_path / "Vbringup_tb"
    script.write_text(f"#!/bin/sh\n{body}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    return script


def run_fake(monkeypatch, tmp_path, body):
    monkeypatch.setattr(bringup_bench, "BINARY", fake_binary(tmp_path, body))
    params = tmp_path / "model_params.txt"
    params.write_text("")
    return bringup_bench.run_binary(tmp_path, params, [CASES["lock"]])


def test_crashed_binary_fails(monkeypatch, tmp_path):
    _, problem = run_fake(monkeypatch, tmp_path, f"echo '{LOCK}'; echo 'end 1 cases'; exit 134")
    assert problem == "ended with code 134"
    text, problem = run_fake(monkeypatch, tmp_path, f"echo '{LOCK}'; echo 'end 1 cases'")
    assert problem is None and LOCK in text


def test_build_and_run_have_no_wall_clock_limit(monkeypatch, tmp_path):
    calls = []

    def recording_run(command, **options):
        calls.append(options)
        if "stdout" in options:
            options["stdout"].write(f"{LOCK}\nend 1 cases\n")
        return subprocess.CompletedProcess(command, 0, "", "")

    monkeypatch.setattr(bringup_bench.subprocess, "run", recording_run)
    monkeypatch.setattr(bringup_bench, "BINARY", fake_binary(tmp_path, "exit 0"))
    bringup_bench.build(skip=False)
    params = tmp_path / "model_params.txt"
    params.write_text("")
    text, problem = bringup_bench.run_binary(tmp_path, params, [CASES["lock"]])
    assert problem is None and LOCK in text
    assert len(calls) == 2 and all("timeout" not in options for options in calls)


def test_missing_binary_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(bringup_bench, "BINARY", tmp_path / "Vbringup_tb")
    with pytest.raises(bringup_bench.BenchError, match="missing"):
        bringup_bench.build(skip=True)


def test_missing_fit_fails(tmp_path, capsys):
    assert bringup_bench.main(["--fit", str(tmp_path / "nofit.txt"), "--work", str(tmp_path), "--no-build"]) == 1
    output = capsys.readouterr()
    assert "nofit.txt is missing" in output.err
    assert "failures =" not in output.out


def test_unreachable_fits_lie_outside_n16_to_n24():
    fit = bringup_bench.read_params(ROOT / "tests" / "cases" / "model_fit_tt.txt")
    f_ref = bringup_bench.fits.F_REF
    margin = bringup_bench.UNREACHABLE_MARGIN
    _, fastest = bringup_bench.fits.frequency_range(bringup_bench.slow_fit(fit))
    assert fastest < 24 * f_ref
    assert fastest == pytest.approx(24 * f_ref * (1 - margin), rel=1e-3)
    slowest, _ = bringup_bench.fits.frequency_range(bringup_bench.fast_fit(fit))
    assert slowest > 16 * f_ref
    assert slowest == pytest.approx(16 * f_ref * (1 + margin), rel=1e-3)


def host_check(tmp_path, code):
    binary = tmp_path / "host_check"
    subprocess.run(["gcc", "-std=c11", "-O2", "-Wall", "-Wextra", "-Wpedantic", "-Werror", f"-I{ROOT / 'sw'}",
                    str(code), str(ROOT / "benches" / "bringup" / "host_check.c"), "-o", str(binary)], check=True)
    result = subprocess.run([str(binary)], capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def test_bringup_code_against_a_fake_register_block(tmp_path):
    code, lines = host_check(tmp_path, ROOT / "sw" / "akita_bringup.c")
    assert code == 0, lines
    assert lines[-1] == "host_check failures 0"
    assert sum(line.endswith(" pass") for line in lines) == 25
    for name in ("torn_fast", "torn_lock", "error_moving"):
        assert f"check {name} pass" in lines


def test_error_code_of_a_single_read_fails_the_torn_check(tmp_path):
    copy = tmp_path / "copy"
    (copy / "sw").mkdir(parents=True)
    (copy / "sw" / "akita_bringup.c").write_text((ROOT / "sw" / "akita_bringup.c").read_text())
    patch = ROOT / "tests" / "faults" / "bringup_torn_status.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    code, lines = host_check(tmp_path, copy / "sw" / "akita_bringup.c")
    failed = [line.split()[1] for line in lines if line.endswith(" FAIL")]
    assert code == 1 and failed == ["torn_fast", "error_moving"]


def test_crashed_or_short_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    for body in ("exit 3", f"echo '{LOCK}'"):
        monkeypatch.setattr(bringup_bench, "BINARY", fake_binary(tmp_path, body))
        assert bringup_bench.main(["--work", str(tmp_path), "--no-build"]) == 1
        output = capsys.readouterr()
        assert "failures = 9" in output.out
        assert "case lock_n20 lock FAIL" in output.out
