import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import duty_bench  # noqa: E402
from duty_bench import DutyError  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

VDD = 0.7


def clock(duty, period=200e-12, rise=10e-12, fall=10e-12, cycles=40, step=0.5e-12, vdd=VDD):
    """Trapezoid clock whose crossings of vdd/2 are duty·period apart, starting low."""
    time = np.arange(0, cycles * period, step)
    phase = np.mod(time, period)
    high = duty * period
    up = np.clip((phase - 10e-12) / rise + 0.5, 0, 1)
    down = np.clip((phase - 10e-12 - high) / fall + 0.5, 0, 1)
    return time, vdd * (up - down)


# statistic

def test_statistics_of_a_known_set():
    result = duty_bench.duty_statistics([48.0, 50.0, 52.0])
    assert result["mean"] == pytest.approx(50.0)
    assert result["sigma"] == pytest.approx(2.0)
    assert result["low"] == pytest.approx(44.0)
    assert result["high"] == pytest.approx(56.0)
    assert result["samples"] == 3


def test_statistics_in_both_orders():
    values = [47.0, 51.5, 49.0, 50.5]
    forward = duty_bench.duty_statistics(values)
    backward = duty_bench.duty_statistics(values[::-1])
    sigma = np.std(values, ddof=1)
    for result in (forward, backward):
        assert result["mean"] == pytest.approx(49.5)
        assert result["sigma"] == pytest.approx(sigma)
        assert result["low"] == pytest.approx(49.5 - 3 * sigma)
        assert result["high"] == pytest.approx(49.5 + 3 * sigma)


@pytest.mark.parametrize("values", [[], [50.0], [50.0, float("nan")], [50.0, 100.0], [0.0, 50.0]])
def test_statistics_refuse_bad_sets(values):
    with pytest.raises(MeasurementError):
        duty_bench.duty_statistics(values)


# bound error and seed schedule

def test_bound_error_of_a_known_case():
    # sqrt(1/10 + 9/18) = sqrt(0.6)
    assert duty_bench.bound_standard_error(2.0, 10) == pytest.approx(2.0 * 0.7745967, rel=1e-6)
    assert duty_bench.bound_standard_error(1.0, 24) == pytest.approx(0.48717, rel=1e-4)


def test_bound_error_matches_repeated_sets():
    # spread of mean - 3s over many normal sets of 24, against the estimate
    rng = np.random.default_rng(11)
    sets = rng.normal(50.0, 1.2, size=(20000, 24))
    bounds = sets.mean(axis=1) - 3 * sets.std(axis=1, ddof=1)
    expected = duty_bench.bound_standard_error(1.2, 24)
    assert np.std(bounds) == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("sigma, samples", [(1.0, 1), (1.0, 0), (float("nan"), 24), (-1.0, 24),
                                            (float("inf"), 24), (1.0, 24.0)])
def test_bound_error_refuses_bad_input(sigma, samples):
    with pytest.raises(MeasurementError):
        duty_bench.bound_standard_error(sigma, samples)


def statistics(mean, sigma, samples):
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "samples": samples}


def test_wide_margins_hold():
    # error 0.317 against margins 2.05 and 5.0
    check = duty_bench.bound_check(statistics(49.0, 0.65, 24), 45.0, 55.0)
    assert check["holds"]
    assert check["error"] == pytest.approx(0.65 * 0.48717, rel=1e-4)
    assert check["low_margin"] == pytest.approx(2.05)
    assert check["high_margin"] == pytest.approx(4.05)


def test_thin_low_margin_fails():
    # error 0.60 against a low margin of 0.18
    check = duty_bench.bound_check(statistics(48.87, 1.23, 24), 45.0, 55.0)
    assert not check["holds"]
    assert check["low_margin"] == pytest.approx(0.18)


def test_thin_high_margin_fails():
    # the mirror image: the high bound is the one near its limit
    check = duty_bench.bound_check(statistics(51.13, 1.23, 24), 45.0, 55.0)
    assert not check["holds"]
    assert check["high_margin"] == pytest.approx(0.18)
    assert check["low_margin"] > 2


def test_missed_limit_fails():
    check = duty_bench.bound_check(statistics(47.0, 1.0, 64), 45.0, 55.0)
    assert check["low_margin"] < 0
    assert not check["holds"]


def test_rule_needs_more_than_three_errors_of_margin():
    error = duty_bench.bound_standard_error(1.0, 24)
    for scale, holds in ((1 - 1e-9, False), (1 + 1e-9, True)):
        result = statistics(50.0, 1.0, 24)
        result["low"] = 45.0 + 3 * error * scale
        assert duty_bench.bound_check(result, 45.0, 55.0)["holds"] is holds
        result = statistics(50.0, 1.0, 24)
        result["high"] = 55.0 - 3 * error * scale
        assert duty_bench.bound_check(result, 45.0, 55.0)["holds"] is holds


def test_schedule_steps():
    assert duty_bench.next_seed_count(24, False) == 32
    assert duty_bench.next_seed_count(56, False) == 64
    assert duty_bench.next_seed_count(64, False) is None
    assert duty_bench.next_seed_count(24, True) is None
    assert duty_bench.next_seed_count(40, True) is None


@pytest.mark.parametrize("count", [0, 23, 25, 65, 100])
def test_schedule_refuses_other_counts(count):
    with pytest.raises(DutyError):
        duty_bench.next_seed_count(count, False)


def spread_measure(sigma, calls):
    """Duty of each seed from a fixed normal draw of the given sigma, recording the seeds asked."""
    draws = 50.0 + sigma * np.random.default_rng(5).standard_normal(duty_bench.MOST_SEEDS)

    def measure(seed):
        calls.append(seed)
        return float(draws[seed - 1])
    return measure


def test_narrow_spread_stops_at_the_first_seeds(capsys):
    calls = []
    result, check, duties = duty_bench.run_seeds(spread_measure(0.3, calls), 45.0, 55.0)
    assert calls == list(range(1, 25))
    assert result["samples"] == 24 and len(duties) == 24
    assert check["holds"]
    assert capsys.readouterr().out.count(" seeds: ") == 1


def test_wide_spread_runs_the_most_seeds(capsys):
    calls = []
    result, check, _ = duty_bench.run_seeds(spread_measure(1.5, calls), 45.0, 55.0)
    assert calls == list(range(1, 65))
    assert result["samples"] == 64
    assert not check["holds"]
    out = capsys.readouterr().out
    assert [line.split()[0] for line in out.splitlines()] == ["24", "32", "40", "48", "56", "64"]
    assert "not under a third" in out.splitlines()[-1]


def test_schedule_stops_when_the_rule_first_holds():
    # 49 and 51 for the first 24 seeds, then 50: s = sqrt(24/(n - 1)), and the rule holds
    # against 46.5 and 53.5 from 40 seeds (46.76 needed) but not at 32 (46.25)
    calls = []
    duties = [49.0, 51.0] * 12 + [50.0] * 40
    result, check, _ = duty_bench.run_seeds(lambda seed: calls.append(seed) or duties[seed - 1],
                                            46.5, 53.5)
    assert check["holds"]
    assert calls == list(range(1, 41))
    assert result["sigma"] == pytest.approx((24 / 39) ** 0.5)


def test_fixed_count_does_not_extend():
    calls = []
    result, check, _ = duty_bench.run_seeds(spread_measure(1.5, calls), 45.0, 55.0, first=5, fixed=True)
    assert calls == [1, 2, 3, 4, 5]
    assert not check["holds"]


def test_failed_seed_stops_the_schedule():
    def measure(seed):
        if seed == 30:
            raise MeasurementError("no clock")
        return 50.0 + 2.0 * (-1) ** seed
    with pytest.raises(MeasurementError):
        duty_bench.run_seeds(measure, 45.0, 55.0)


# limits

def test_limits_are_read_from_the_locked_file():
    assert duty_bench.duty_limits(ROOT / "signoff" / "akita.limits.toml") == (45.0, 55.0)


LOW_ROW = '[[spec]]\nname = "duty_low"\nfigure = "duty.duty_low_pct"\nmin = 45\n'
HIGH_ROW = '[[spec]]\nname = "duty_high"\nfigure = "duty.duty_high_pct"\nmax = 55\n'


def test_limits_of_a_written_file(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(HIGH_ROW + LOW_ROW.replace("45", "44.5"))
    assert duty_bench.duty_limits(path) == (44.5, 55.0)


@pytest.mark.parametrize("text", [
    "",
    LOW_ROW,
    HIGH_ROW,
    LOW_ROW + HIGH_ROW.replace("max", "min"),
    LOW_ROW + HIGH_ROW.replace("55", '"55"'),
    LOW_ROW + HIGH_ROW + LOW_ROW,
    LOW_ROW.replace("45", "56") + HIGH_ROW,
    LOW_ROW + HIGH_ROW.replace("= 55", "= "),
    LOW_ROW + HIGH_ROW.replace("55", "nan"),
])
def test_limit_refusals(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(DutyError):
        duty_bench.duty_limits(path)


def test_missing_limits_file_fails(tmp_path):
    with pytest.raises(DutyError):
        duty_bench.duty_limits(tmp_path / "none.toml")


# seeding

def test_draw_is_reproducible():
    assert duty_bench.delvtrand(1, "dco", "n61", 5) == pytest.approx(-0.0211067101, abs=1e-9)
    assert duty_bench.delvtrand(1, "DCO", "N61", 5) == duty_bench.delvtrand(1, "dco", "n61", 5)
    assert duty_bench.delvtrand(2, "dco", "n61", 5) != duty_bench.delvtrand(1, "dco", "n61", 5)
    assert duty_bench.delvtrand(1, "dco", "n62", 5) != duty_bench.delvtrand(1, "dco", "n61", 5)


def test_draw_scales_with_inverse_root_of_fins():
    one = duty_bench.delvtrand(7, "outdrv", "n1", 1)
    assert duty_bench.delvtrand(7, "outdrv", "n1", 4) == pytest.approx(one / 2)
    assert duty_bench.delvtrand(7, "outdrv", "n1", 16) == pytest.approx(one / 4)


def test_draw_sigma_is_30_mv_over_root_fins():
    draws = [duty_bench.delvtrand(3, "cell", f"n{k}", 4) for k in range(4000)]
    assert np.std(draws) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(draws)) < 0.001


def test_draw_refuses_no_fins():
    with pytest.raises(DutyError):
        duty_bench.delvtrand(1, "dco", "n1", 0)


NETLIST = """* cells
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt l=20n nfin=2
+ asej={2 *1.19e-15}
N2 y a vss vss nmos_lvt l=20n nfin=8 asej={8 *1.19e-15}
Cw1 y vss {0.15f *wscale}
.ends
.subckt buf a y vdd vss
N1 m a vdd vdd pmos_lvt l=20n nfin=1
N2 m a vss vss nmos_lvt l=20n nfin=1
.ends buf
"""


def test_netlist_gets_one_draw_a_device():
    text, draws = duty_bench.mismatch_netlist(NETLIST, 5)
    assert sorted(draws) == [("buf", "n1"), ("buf", "n2"), ("inv", "n1"), ("inv", "n2")]
    assert draws[("inv", "n2")][0] == 8
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert len(lines) == 4
    for line in lines:
        assert line.count("delvtrand=") == 1
    first = [line for line in lines if "nfin=2" in line][0]
    assert "asej={2 *1.19e-15}" in first
    value = float(first.split("delvtrand=")[1])
    assert value == pytest.approx(duty_bench.delvtrand(5, "inv", "n1", 2), rel=1e-6)
    assert "Cw1 y vss {0.15f *wscale}" in text
    assert duty_bench.mismatch_netlist(NETLIST, 5)[0] == text
    assert duty_bench.mismatch_netlist(NETLIST, 6)[0] != text


def test_one_sigma_on_one_device_alone():
    text = duty_bench.one_sigma_netlist(NETLIST, ("inv", "n2"))
    shifted = [line for line in text.splitlines() if "delvtrand=" in line]
    assert len(shifted) == 1
    assert shifted[0].startswith("N2 y a vss vss nmos_lvt l=20n nfin=8")
    assert float(shifted[0].split("delvtrand=")[1]) == pytest.approx(0.030 / 8 ** 0.5, rel=1e-6)
    with pytest.raises(DutyError):
        duty_bench.one_sigma_netlist(NETLIST, ("inv", "n9"))


@pytest.mark.parametrize("text", [
    ".subckt c a\nN1 a a 0 0 nmos_lvt l=20n\n.ends\n",
    ".subckt c a\nN1 a a 0 0 nmos_lvt l=20n nfin={2*k}\n.ends\n",
    ".subckt c a\nN1 a a 0 0 nmos_lvt l=20n nfin=2 delvtrand=0.01\n.ends\n",
    ".subckt c a\nN1 a a 0 0 nmos_lvt l=20n nfin=2\nN1 a a 0 0 nmos_lvt l=20n nfin=2\n.ends\n",
    ".subckt c a\nN1 a a 0 0 nmos_lvt l=20n nfin=2\nx1 a inv\n.ends\n",
    "N1 a a 0 0 nmos_lvt l=20n nfin=2\n",
    ".subckt c a\nR1 a 0 1k\n.ends\n",
])
def test_netlist_refusals(text):
    with pytest.raises(DutyError):
        duty_bench.mismatch_netlist(text, 1)


# duty measurement

def test_known_duty_is_measured():
    time, value = clock(0.45)
    duty, frequency = duty_bench.window_duty(time, value, VDD / 2, start=1e-9)
    assert duty == pytest.approx(45.0, abs=0.01)
    assert frequency == pytest.approx(5e9, rel=1e-6)


def test_swapped_edges_give_the_complement():
    time, value = clock(0.45)
    duty, _ = duty_bench.window_duty(time, VDD - value, VDD / 2, start=1e-9)
    assert duty == pytest.approx(55.0, abs=0.01)


def test_unequal_edges_cross_at_half_supply():
    time, value = clock(0.52, rise=8e-12, fall=30e-12)
    duty, _ = duty_bench.window_duty(time, value, VDD / 2, start=1e-9)
    assert duty == pytest.approx(52.0, abs=0.01)


def test_window_takes_whole_periods_after_start():
    time, value = clock(0.45)
    late = time >= 3e-9
    value = np.where(late, value, clock(0.30)[1])
    duty, _ = duty_bench.window_duty(time, value, VDD / 2, start=3e-9)
    assert duty == pytest.approx(45.0, abs=0.01)


def test_short_window_fails():
    time, value = clock(0.45, cycles=8)
    with pytest.raises(MeasurementError):
        duty_bench.window_duty(time, value, VDD / 2, start=1e-9, periods=10)


def test_glitch_fails():
    time, value = clock(0.45)
    value = value.copy()
    value[(time > 1.25e-9) & (time < 1.253e-9)] = 0.0
    with pytest.raises(MeasurementError):
        duty_bench.window_duty(time, value, VDD / 2, start=1e-9)


def test_drifting_duty_fails():
    time, first = clock(0.45)
    _, second = clock(0.47)
    value = np.where(time < 1.5e-9, first, second)
    with pytest.raises(MeasurementError, match="not settled"):
        duty_bench.window_duty(time, value, VDD / 2, start=1e-9)


def test_flat_output_fails():
    time = np.arange(0, 8e-9, 1e-12)
    with pytest.raises(MeasurementError):
        duty_bench.window_duty(time, np.full(time.shape, VDD), VDD / 2, start=1e-9)


# device check and decks

def test_device_check_is_read():
    text = "noise\ncheck_nmos_id_change = 3.985e+01\ncheck_pmos_id_change = 4.043e+01\n"
    assert duty_bench.read_device_check(text) == {"nmos": pytest.approx(39.85), "pmos": pytest.approx(40.43)}


@pytest.mark.parametrize("text", [
    "",
    "check_nmos_id_change = 39.8\n",
    "check_nmos_id_change = 39.8\ncheck_pmos_id_change = nan\n",
    "check_nmos_id_change = 39.8\ncheck_pmos_id_change = 4o.4\n",
    "check_nmos_id_change = 0.001\ncheck_pmos_id_change = 40.4\n",
    "check_nmos_id_change = 39.8\ncheck_nmos_id_change = 39.8\ncheck_pmos_id_change = 40.4\n",
])
def test_device_check_failures(text):
    with pytest.raises(DutyError):
        duty_bench.read_device_check(text)


def test_duty_deck_loads():
    deck = duty_bench.duty_deck(pathlib.Path("/h.sp"), pathlib.Path("/n.spice"), 8, 87, 3)
    assert deck.splitlines()[0].startswith("duty cycle run")
    assert "Clane clk_out vss {200f*cscale}" in deck
    assert "Cout clk_out vss {1f*wscale}" in deck
    assert "xpresc div mc presc_out vload vss presc45" in deck
    assert ".options method=trap" in deck
    assert f"0 {duty_bench.MAX_STEP:.3e} uic" in deck
    # band 8 and fine 87 = 1010111
    assert "Vband3 band3_src 0 pwl(0 0 40p {vdd})" in deck
    assert "Vband2 band2_src 0 pwl(0 0 40p 0)" in deck
    for bit, level in enumerate("1110101"):
        expected = "{vdd}" if level == "1" else "0"
        assert f"Vfine{bit} fine{bit}_src 0 pwl(0 0 40p {expected})" in deck


# the command

def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


def run_bench(tmp_path, fake, netlist=None):
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist if netlist is not None else "\n".join(
        f".subckt {cell} a\nN1 a a 0 0 nmos_lvt l=20n nfin=2\n.ends\n" for cell in duty_bench.CELLS))
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="0.7",
               PATH=f"{fake}{os.pathsep}{os.environ['PATH']}")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "duty_bench.py"), "--seeds", "2"],
                          capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)


def test_silent_simulator_fails(tmp_path):
    fake = fake_ngspice(tmp_path / "bin", "exit 0\n")
    result = run_bench(tmp_path, fake)
    assert result.returncode == 1
    assert "duty_low_pct" not in result.stdout
    assert "device check" in result.stderr


def test_failed_preset_runs_fail(tmp_path):
    # the device check passes, every later run prints nothing
    fake = fake_ngspice(tmp_path / "bin", """case "$2" in
device_check.sp) echo "check_nmos_id_change = 39.8"; echo "check_pmos_id_change = 40.4" ;;
esac
exit 0
""")
    result = run_bench(tmp_path, fake)
    assert result.returncode == 1
    assert "duty_low_pct" not in result.stdout
    assert "delvtrand_nmos_id_change_pct = 39.80" in result.stdout


def test_missing_cell_fails(tmp_path):
    fake = fake_ngspice(tmp_path / "bin", "exit 0\n")
    result = run_bench(tmp_path, fake, netlist=".subckt dco a\n.ends\n")
    assert result.returncode == 1
    assert "no subcircuit outdrv" in result.stderr


def test_missing_environment_fails():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "duty_bench.py")],
                            capture_output=True, text=True, env=env, cwd=ROOT, timeout=60)
    assert result.returncode == 1
    assert "SIGNOFF_HEADER" in result.stderr


def fake_bench(monkeypatch, tmp_path, sigma):
    """main() with the device check, the preset search and each seed's run replaced by draws."""
    cells = tmp_path / "cells.spice"
    cells.write_text("\n".join(f".subckt {cell} a\nN1 a a 0 0 nmos_lvt l=20n nfin=2\n.ends\n"
                               for cell in duty_bench.CELLS))
    header = tmp_path / "header.sp"
    header.write_text(".param vdd=0.7\n")
    for key, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", cells),
                       ("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_VDD", "0.7")):
        monkeypatch.setenv(key, str(value))
    draws = 50.0 + sigma * np.random.default_rng(5).standard_normal(duty_bench.MOST_SEEDS)
    monkeypatch.setattr(duty_bench, "device_check", lambda header, folder: ({"nmos": 40.0, "pmos": 40.0}, 0.1))
    monkeypatch.setattr(duty_bench.dco_presets, "find_presets",
                        lambda header, netlist, target, folder: {"band": 2, "fine": 70.4})

    def run_duty(text, header, folder, band, fine, vdd, name):
        return float(draws[int(name.removeprefix("seed")) - 1]), 5.0e9, 1.0
    monkeypatch.setattr(duty_bench, "run_duty", run_duty)


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


def test_bench_prints_the_seed_figures(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, 0.3)
    assert duty_bench.main([]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["seeds"] == "24"
    assert float(found["bound_se_pct"]) == pytest.approx(
        duty_bench.bound_standard_error(float(found["duty_sigma_pct"]), 24), abs=2e-3)
    assert "is not under a third" not in out


def test_bench_says_when_the_rule_fails(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, tmp_path, 1.5)
    assert duty_bench.main([]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["seeds"] == "64"
    assert "duty_low_pct" in found and "duty_high_pct" in found
    assert "is not under a third of their margins" in out
