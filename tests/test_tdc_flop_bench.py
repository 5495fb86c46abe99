import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import tdc_flop  # noqa: E402

OLD_FLOP = """.subckt tdc_flop d ck ckb q vdd vss
N4 mb m vss vss nmos_lvt l=20n nfin=1
N9 s ck mb vss nmos_lvt l=20n nfin=1
N10 s ckb mb vdd pmos_lvt l=20n nfin=1
N11 q s vdd vdd pmos_lvt l=20n nfin=1
N14 s ck g1 vdd pmos_lvt l=20n nfin=1
.ends
"""


def test_isolate_slave_feeds_the_slave_gate_from_a_copy_of_mb():
    text = tdc_flop.isolate_slave(OLD_FLOP)
    assert "N9 s ck mb_copy vss" in text
    assert "N10 s ckb mb_copy vdd" in text
    assert "N4 mb m vss vss" in text and "N14 s ck g1 vdd" in text
    assert text.index("Ecopy mb_copy vss mb vss 1") < text.index(".ends")


def test_isolate_slave_refuses_a_flop_without_that_gate():
    with pytest.raises(RuntimeError, match="no slave gate"):
        tdc_flop.isolate_slave(OLD_FLOP.replace("ck mb vss", "ck mo vss"))
    with pytest.raises(RuntimeError, match="no slave gate"):
        tdc_flop.isolate_slave(OLD_FLOP.replace("N10 s ckb mb", "N10 x ckb mb"))
    with pytest.raises(RuntimeError, match="no tdc_flop"):
        tdc_flop.isolate_slave(OLD_FLOP.replace("tdc_flop", "retime_flop"))


def test_passed_follows_the_edge_of_each_tap():
    assert tdc_flop.passed("rise", 0.98) is True
    assert tdc_flop.passed("rise", 0.01) is False
    assert tdc_flop.passed("fall", 0.98) is False
    assert tdc_flop.passed("fall", -0.002) is True
    assert tdc_flop.passed("early", 0.97) is True


def test_passed_refuses_a_level_in_between():
    with pytest.raises(RuntimeError, match="not a level"):
        tdc_flop.passed("rise", 0.5)
    with pytest.raises(RuntimeError, match="not a level"):
        tdc_flop.passed("fall", 1.4)


def test_parse_reads_needs_every_reading():
    lines = [f"read {name} {cycle} = 0.5" for name in tdc_flop.SAMPLERS for cycle in range(4)]
    reads, stage = tdc_flop.parse_reads("\n".join(lines) + "\nstage_ps = 6.8\n")
    assert reads[("fall", 3)] == 0.5 and stage == 6.8
    with pytest.raises(RuntimeError, match="no reading"):
        tdc_flop.parse_reads("\n".join(lines[1:]) + "\nstage_ps = 6.8\n")
    with pytest.raises(RuntimeError, match="no stage delay"):
        tdc_flop.parse_reads("\n".join(lines))


def test_start_source_falls_the_offset_ahead_of_the_reference():
    points = tdc_flop.start_pwl((10e-12, -20e-12)).split()
    times = [float(value) for value in points[0::2]]
    edges = tdc_flop.stop_edges()
    half = tdc_flop.EDGE / 2
    # no pulse in cycle 0, then cycle 1 at +10 ps, cycle 2 far ahead and cycle 3 at -20 ps
    assert times[1] == pytest.approx(edges[1] - 10e-12 - half)
    assert times[5] == pytest.approx(edges[2] - tdc_flop.FAR_AHEAD - half)
    assert times[9] == pytest.approx(edges[3] + 20e-12 - half)
    assert len(times) == 13


def fake_flop(below, above):
    """A sampler that needs the start edge below (after a lower word) or above (after a higher
    word) picoseconds ahead of the reference."""
    def run_once(folder, header, cells, offsets, index):
        outcome = {}
        for name in tdc_flop.SAMPLERS:
            outcome[name] = (offsets[name][0] >= below * 1e-12, offsets[name][1] >= above * 1e-12)
        return outcome, 7.0, 1.0
    return run_once


@pytest.mark.parametrize("below, above", [(12.3, 8.1), (-31.0, -28.5)])
def test_bisection_finds_both_thresholds_and_the_sign_of_the_split(monkeypatch, tmp_path, below, above):
    monkeypatch.setattr(tdc_flop, "run_once", fake_flop(below, above))
    monkeypatch.setattr(tdc_flop.spice, "corner_header", lambda corner, folder: folder / "h.sp")
    monkeypatch.setattr(tdc_flop, "read_cells", lambda isolate, netlists=None: "")
    results, stage, cpu = tdc_flop.bisect("tt", tmp_path, False)
    resolution = (tdc_flop.BRACKET[1] - tdc_flop.BRACKET[0]) / 2 ** tdc_flop.STEPS * 1e12
    assert results["rise"]["below_ps"] == pytest.approx(below, abs=resolution)
    assert results["fall"]["above_ps"] == pytest.approx(above, abs=resolution)
    assert results["early"]["split_ps"] == pytest.approx(below - above, abs=2 * resolution)
    assert cpu == tdc_flop.STEPS + 2


@pytest.mark.parametrize("below, above", [(250.0, 8.0), (8.0, -250.0)])
def test_bisection_refuses_a_threshold_outside_the_bracket(monkeypatch, tmp_path, below, above):
    monkeypatch.setattr(tdc_flop, "run_once", fake_flop(below, above))
    monkeypatch.setattr(tdc_flop.spice, "corner_header", lambda corner, folder: folder / "h.sp")
    monkeypatch.setattr(tdc_flop, "read_cells", lambda isolate, netlists=None: "")
    with pytest.raises(RuntimeError, match="bracket"):
        tdc_flop.bisect("tt", tmp_path, False)
