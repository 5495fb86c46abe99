import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import records  # noqa: E402
from logic.records import Case, RecordError  # noqa: E402

# band b at 100 + 10 b ps at fine 0 and 0.2 ps a code slower, an 8 ps TDC
FIT = {
    "dco_period_fine0_ps": [100.0 + 10 * band for band in range(32)],
    "dco_period_fine127_ps": [125.4 + 10 * band for band in range(32)],
    "tdc_thresholds_ps": [(k - 7.5) * 8.0 for k in range(16)],
}

LOCK = ("result lock_tt_n20_p3 lock pass n 20 phase 3 lock_us 3.9120 band 9 fine 47 held 1 peak_e -1 "
        "out_error 0 model_errors 0")
TRIM = ("result trim_a trim pass n 20 band 9 preset 1769472 period_ps 3999.65 lock_us 1.2 trim_g 1024 kp 338 "
        "ki 328 fine 27 held 1 peak_e 1 model_errors 0")

REFUSED = ("result refused_ratio_p7_s0 refused pass n 18 p 7 s 0 pslverr 1 n_read 18 n_used 18 lock_us 3.6220 "
           "held 1 out_error 0 model_errors 0")


def lock_case(name="lock_tt_n20_p3"):
    return Case(name, "lock", "", fit=FIT, ratio=20)


def test_result_line_known_values():
    name, kind, passed, values = records.parse_result(LOCK)
    assert (name, kind, passed) == ("lock_tt_n20_p3", "lock", True)
    assert values["lock_us"] == pytest.approx(3.912)
    assert values["peak_e"] == -1
    assert values["band"] == 9


@pytest.mark.parametrize("line", [
    LOCK.replace("lock_us 3.9120", "lock_us 3.9x"),
    LOCK.replace("lock_us", "lock_time"),
    LOCK.replace(" model_errors 0", ""),
    LOCK + " extra 1",
    LOCK.replace(" pass ", " maybe "),
    LOCK.replace(" lock pass", " unknown pass"),
    LOCK.replace("lock_us 3.9120", "lock_us nan"),
    "result",
])
def test_garbled_result_line_fails(line):
    with pytest.raises(RecordError):
        records.parse_result(line)


def test_run_with_every_case_parses():
    text = f"begin lock_tt_n20_p3\n{LOCK}\nhop lock_tt_n20_p3 leg 0 from 9 to 10 at_us 12.5 peak_e 3 step 74\nend 1 cases\n"
    results, hops = records.parse_run(text, [lock_case()])
    assert results["lock_tt_n20_p3"][0] == "lock"
    assert hops["lock_tt_n20_p3"][0]["peak_e"] == 3


def test_missing_result_line_fails():
    text = f"{LOCK}\nend 2 cases\n"
    with pytest.raises(RecordError, match="no result line"):
        records.parse_run(text, [lock_case(), lock_case("lock_tt_n20_p4")])


def test_run_that_stopped_early_fails():
    with pytest.raises(RecordError, match="end line"):
        records.parse_run(f"{LOCK}\n", [lock_case()])


def test_repeated_or_wrong_kind_fails():
    with pytest.raises(RecordError, match="twice"):
        records.parse_run(f"{LOCK}\n{LOCK}\nend 1 cases\n", [lock_case()])
    with pytest.raises(RecordError, match="expected relock"):
        records.parse_run(f"{LOCK}\nend 1 cases\n", [Case("lock_tt_n20_p3", "relock", "", fit=FIT, ratio=20)])


def test_refused_ratio_line_known_values():
    name, kind, passed, values = records.parse_result(REFUSED)
    assert (name, kind, passed) == ("refused_ratio_p7_s0", "refused", True)
    assert (values["p"], values["s"], values["pslverr"]) == (7, 0, 1)
    assert (values["n"], values["n_read"], values["n_used"]) == (18, 18, 18)
    assert values["lock_us"] == pytest.approx(3.622)
    outcome = records.judge(Case(name, "refused", ""), passed, values)
    assert outcome.passed


@pytest.mark.parametrize("line", [
    REFUSED.replace(" n_read 18", ""),
    REFUSED.replace("pslverr 1", "pslverr x"),
    REFUSED.replace(" refused pass", " refused maybe"),
])
def test_garbled_refused_ratio_line_fails(line):
    with pytest.raises(RecordError):
        records.parse_result(line)


def test_failed_refused_ratio_case_counts():
    name, kind, _, values = records.parse_result(REFUSED.replace(" pass ", " fail "))
    assert not records.judge(Case(name, kind, ""), False, values).passed


def test_garbled_hop_line_fails():
    with pytest.raises(RecordError):
        records.parse_run(f"{LOCK}\nhop lock_tt_n20_p3 leg 0 from 9 to\nend 1 cases\n", [lock_case()])


def test_nearest_band_passes_and_a_neighbour_fails():
    # at N = 20 band 9 (202.8 ps at fine 64) is 1.4% from 200 ps and band 8 (192.8 ps) 3.7%
    _, _, passed, values = records.parse_result(LOCK)
    assert records.judge(lock_case(), passed, dict(values)).passed
    values["band"] = 8
    outcome = records.judge(lock_case(), passed, dict(values))
    assert not outcome.passed
    assert "not the nearest" in outcome.notes[0]


def test_failed_simulation_check_counts():
    _, _, _, values = records.parse_result(LOCK)
    outcome = records.judge(lock_case(), False, values)
    assert not outcome.passed


def flat_transfer(bandwidth_hz, peaking_db):
    return lambda kp, ki, g: (bandwidth_hz, peaking_db)


def trim_case(g_true):
    return Case("trim_a", "trim", "", g_true=g_true)


def test_trim_read_within_tolerance_passes():
    _, _, passed, values = records.parse_result(TRIM)
    outcome = records.judge(trim_case(0.5), passed, values, flat_transfer(10e6, 0.6))
    assert outcome.passed
    assert outcome.values["g_error_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("g_true", [0.25, 1.0, 0.544, 0.462])
def test_trim_g_off_by_a_factor_or_by_eight_percent_fails(g_true):
    _, _, passed, values = records.parse_result(TRIM)
    assert not records.judge(trim_case(g_true), passed, values, flat_transfer(10e6, 0.6)).passed


@pytest.mark.parametrize("bandwidth, peaking", [(21e6, 1.3), (7.5e6, 0.3), (10e6, 1.6)])
def test_trim_bandwidth_or_peaking_out_of_limits_fails(bandwidth, peaking):
    _, _, passed, values = records.parse_result(TRIM)
    assert not records.judge(trim_case(0.5), passed, values, flat_transfer(bandwidth, peaking)).passed


def test_trim_gains_reach_the_transfer_calculation_scaled():
    seen = []
    _, _, passed, values = records.parse_result(TRIM)
    records.judge(trim_case(0.5), passed, values, lambda kp, ki, g: seen.append((kp, ki, g)) or (10e6, 0.6))
    assert seen == [(pytest.approx(338 / 1024), pytest.approx(328 / 65536), 0.5)]


def test_trim_with_gains_that_leave_no_bandwidth_fails():
    def unstable(kp, ki, g):
        raise records.MeasurementError("unstable")

    _, _, passed, values = records.parse_result(TRIM)
    outcome = records.judge(trim_case(0.5), passed, values, unstable)
    assert not outcome.passed
    assert "unstable" in outcome.notes[-1]


def test_trim_without_transfer_calculation_fails():
    _, _, passed, values = records.parse_result(TRIM)
    with pytest.raises(RecordError):
        records.judge(trim_case(0.5), passed, values, None)


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert records.worst([3.0, -4.5]) == -4.5
    assert records.worst([-4.5, 3.0]) == -4.5
    assert records.worst([2.0, 4.9, 4.1]) == 4.9
    assert records.worst([4.1, 4.9, 2.0]) == 4.9
    assert records.worst([]) is None


BANK = ("result bank_tt_f02 bank pass n 20 band 9 preset 4195615 period_ps 3999.9 lock_us 1.3 fine_low 63 "
        "fine_changes 0 sub_low 3 sub_high 10 error_peak 0.7490 mean_code 64.01840 filter_code 64.02100 held 1 "
        "peak_e 1 model_errors 0")


def bank_outcome(line):
    name, kind, passed, values = records.parse_result(line)
    return records.judge(Case(name, kind, ""), passed, values)


def test_bank_line_known_values():
    outcome = bank_outcome(BANK)
    assert outcome.passed, outcome.notes
    assert outcome.values["fraction"] == pytest.approx(0.021)
    assert outcome.values["mean_error"] == pytest.approx(-0.0026)
    assert outcome.values["sub_high"] == 10


@pytest.mark.parametrize("mean_code", ["64.04200", "64.00000", "128.04200", "32.01050"])
def test_bank_mean_code_off_the_filter_fails(mean_code):
    outcome = bank_outcome(BANK.replace("mean_code 64.01840", f"mean_code {mean_code}"))
    assert not outcome.passed
    assert any("mean code" in note for note in outcome.notes)


@pytest.mark.parametrize("line", [
    BANK.replace(" error_peak 0.7490", ""),
    BANK.replace("filter_code 64.02100", "filter_code x"),
    BANK.replace("mean_code", "mean"),
])
def test_garbled_bank_line_fails(line):
    with pytest.raises(RecordError):
        records.parse_result(line)


def test_failed_bank_simulation_check_counts():
    outcome = bank_outcome(BANK.replace("bank pass", "bank fail"))
    assert not outcome.passed


SWING = ("result swing_ss_wire2 swing pass n 20 band 2 kp 427 ki 414 preset 3236534 cycles 1459 minus_two 648 "
         "plus_one 810 moves 1 window_moves 0 offset_low 2.5063 offset_high 12.4843 model_errors 0")


def swing_outcome(line):
    name, kind, passed, values = records.parse_result(line)
    return records.judge(Case(name, kind, ""), passed, values)


def test_swing_line_known_values():
    outcome = swing_outcome(SWING)
    assert outcome.passed, outcome.notes
    assert outcome.values["kp"] == 427 and outcome.values["window_moves"] == 0


@pytest.mark.parametrize("change, note", [
    ("window_moves 0", "window_moves 1"),
    ("offset_low 2.5063", "offset_low 3.2500"),
    ("offset_high 12.4843", "offset_high 9.7500"),
    ("minus_two 648", "minus_two 0"),
    ("plus_one 810", "plus_one 0"),
])
def test_swing_with_a_move_or_a_short_sweep_fails_even_if_the_simulation_passed(change, note):
    outcome = swing_outcome(SWING.replace(change, note))
    assert not outcome.passed and outcome.notes


@pytest.mark.parametrize("line", [
    SWING.replace(" window_moves 0", ""),
    SWING.replace("offset_low 2.5063", "offset_low x"),
])
def test_garbled_swing_line_fails(line):
    with pytest.raises(RecordError):
        records.parse_result(line)
