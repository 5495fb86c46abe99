import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402


def test_finished_steps_reads_a_whole_run():
    log = "Total analysis time\nloop_steps = 52655\nloop_end = 1.705e-07\n"
    assert spice.finished_steps(log, 1.705e-07) == 52655


def test_finished_steps_refuses_an_aborted_transient():
    log = "loop_steps = 1200\nloop_end = 4.2e-09\n"
    with pytest.raises(RuntimeError, match="stopped at 4.200 ns"):
        spice.finished_steps(log, 1.7e-07)


def test_finished_steps_refuses_a_missing_line_or_an_error():
    with pytest.raises(RuntimeError, match="did not finish"):
        spice.finished_steps("loop_steps = 10\n", 1e-9)
    with pytest.raises(RuntimeError, match="reported an error"):
        spice.finished_steps("Error: timestep too small\nloop_steps = 10\nloop_end = 1e-9\n", 1e-9)


def test_finished_steps_takes_the_six_digit_end_time():
    log = "loop_steps = 48334\nloop_end = 1.76612E-07\n"
    assert spice.finished_steps(log, 1.766124e-07) == 48334


def test_finished_steps_takes_the_six_digit_end_time_of_a_long_run():
    log = "loop_steps = 312000\nloop_end = 1.05687E-06\n"
    assert spice.finished_steps(log, 1.056874e-06) == 312000
    with pytest.raises(RuntimeError, match="stopped at 1056.800 ns"):
        spice.finished_steps("loop_steps = 312000\nloop_end = 1.0568E-06\n", 1.056874e-06)


def test_corner_header_of_the_limits(tmp_path):
    text = spice.corner_header("ss_wire2", tmp_path).read_text()
    assert "7nm_SS.pm" in text
    assert ".temp 125" in text.splitlines()
    assert ".param vdd=0.665 cscale=1.15 rscale=1.15 wscale=2.0" in text.splitlines()


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(RuntimeError, match="not in the limits"):
        spice.corner_header("nocorner", tmp_path)


def test_corner_environment_takes_the_cells_of_its_bench(tmp_path, monkeypatch):
    netlists = tmp_path / "root" / "build" / "netlist"
    netlists.mkdir(parents=True)
    (tmp_path / "root" / "signoff" / "parts").mkdir(parents=True)
    (tmp_path / "root" / "signoff" / "akita.limits.toml").write_text(
        (ROOT / "signoff" / "akita.limits.toml").read_text())
    (tmp_path / "root" / "signoff" / "parts" / "duty.toml").write_text(
        '[[bench]]\nname = "duty"\ncell = ["dco", "outdrv"]\n')
    monkeypatch.setattr(spice, "ROOT", tmp_path / "root")
    (netlists / "dco.spice").write_text(".subckt dco a\n.ends\n")
    with pytest.raises(RuntimeError, match="outdrv.spice is missing"):
        spice.corner_environment("tt", tmp_path / "run", "duty")
    (netlists / "outdrv.spice").write_text(".subckt outdrv a\n.ends\n")
    header, netlist, vdd = spice.corner_environment("tt", tmp_path / "run", "duty")
    assert vdd == pytest.approx(0.70)
    assert header.name == "header_tt.sp"
    assert netlist.read_text() == ".subckt dco a\n.ends\n\n.subckt outdrv a\n.ends\n"
