import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import spice  # noqa: E402
import tdc_lsb  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_device_count_follows_hierarchy(tmp_path):
    cells = write(tmp_path / "cells.spice", """
.subckt inv a y vdd vss
N1 y a vdd vdd pmos_lvt nfin=2
N2 y a vss vss nmos_lvt nfin=2
.ends inv
.subckt pair a y vdd vss
x1 a m vdd vss inv
x2 m y vdd vss
+ inv
N3 y a vss vss nmos_lvt nfin=1
.ends
""")
    top = write(tmp_path / "top.spice", """
.subckt analog_top a y vdd vss
xa a b vdd vss pair
xb b y vdd vss inv
.ends analog_top
""")
    assert loop_bench.count_devices([cells, top]) == 7
    assert loop_bench.count_devices([cells, top], top="pair") == 5


def test_device_count_refuses_a_missing_cell(tmp_path):
    top = write(tmp_path / "top.spice", ".subckt analog_top a y\nx1 a y nowhere\n.ends\n")
    with pytest.raises(RuntimeError, match="nowhere"):
        loop_bench.count_devices([top])


def rising_times(source_line, vdd):
    values = source_line.split("pwl(")[1].rstrip(")").split()
    points = [(float(t), float(v)) for t, v in zip(values[::2], values[1::2])]
    return [t0 for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 < vdd / 2 <= v1]


def test_reference_edges_start_the_clock_at_the_second_edge():
    vdd = 0.7
    line = loop_bench.reference_source(vdd, 13.0e-9, 30e-9)
    edges = rising_times(line, vdd)
    assert edges[0] == pytest.approx(loop_bench.FIRST_EDGE)
    assert edges[1] == pytest.approx(13.0e-9)
    assert [b - a for a, b in zip(edges[1:], edges[2:])] == pytest.approx([4e-9] * (len(edges) - 2))
    assert edges[-1] < 30e-9


def test_reference_held_when_no_second_edge():
    line = loop_bench.reference_source(0.7, None, 30e-9)
    assert len(rising_times(line, 0.7)) == 1


def write_edges_table(path, reference_rise, divider_rises, vdd=0.7, stop=20e-9):
    times = [k * 1e-12 for k in range(int(stop / 1e-12))]

    def level(t, rises, width):
        return vdd if any(r <= t < r + width for r in rises) else 0.0

    lines = ["time v(ref_clk) v(div_clk) i(vsupply)"]
    for t in times[::5]:
        lines.append(f"{t:.6e} {level(t, [reference_rise], 2e-9):.3f} "
                     f"{level(t, divider_rises, 0.8e-9):.3f} -1e-3")
    path.write_text("\n".join(lines) + "\n")


def test_start_edges_give_the_reference_delay(tmp_path):
    source_crossing = loop_bench.FIRST_EDGE + loop_bench.EDGE / 2
    table = tmp_path / "edges.txt"
    write_edges_table(table, source_crossing + 30e-12, [5e-9, 9e-9, 13e-9])
    edges, delay = loop_bench.start_edges(table, 0.7)
    assert delay == pytest.approx(30e-12, abs=3e-12)
    assert edges == pytest.approx([5e-9, 9e-9, 13e-9], abs=3e-12)


def test_start_edges_refuse_a_running_reference(tmp_path):
    table = tmp_path / "edges.txt"
    # a second reference edge means the held reference was not held
    write_edges_table(table, 1e-9, [5e-9])
    lines = table.read_text().splitlines()
    for index, line in enumerate(lines[1:], start=1):
        t = float(line.split()[0])
        if 11e-9 <= t < 12e-9:
            fields = line.split()
            fields[1] = "0.700"
            lines[index] = " ".join(fields)
    table.write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="2 ref_clk edges"):
        loop_bench.start_edges(table, 0.7)


def test_start_edges_refuse_a_missing_vector(tmp_path):
    table = tmp_path / "edges.txt"
    table.write_text("time v(ref_clk)\n0 0\n1e-9 0.7\n")
    with pytest.raises(Exception, match="div_clk"):
        loop_bench.start_edges(table, 0.7)


def test_corrected_fine_moves_a_fast_ring_to_a_higher_code():
    assert loop_bench.corrected_fine(88, 5.0068e9, -3.8e6) == pytest.approx(89.789, abs=1e-3)
    assert loop_bench.corrected_fine(88, 4.9962e9, -3.8e6) == pytest.approx(87.0, abs=1e-3)


def test_corrected_fine_refuses_a_rising_slope():
    with pytest.raises(RuntimeError, match="slower"):
        loop_bench.corrected_fine(88, 5.01e9, 3.8e6)


def test_loop_frequency_over_whole_periods(tmp_path):
    table = tmp_path / "open.txt"
    period = 200e-12
    lines = ["time v(clk_out) v(ref_clk)"]
    for k in range(0, 20000):
        t = k * 0.5e-12
        phase = (t % period) / period
        lines.append(f"{t:.6e} {0.7 if phase < 0.5 else 0.0:.3f} 0")
    table.write_text("\n".join(lines) + "\n")
    assert loop_bench.loop_frequency(table, 0.7, 2e-9) == pytest.approx(5e9, rel=1e-4)


def test_loop_gains_from_slope_and_tdc_step():
    g, kp, ki = loop_bench.loop_gains(-4.10e6, 6.93e-12)
    assert g == pytest.approx(0.4733, abs=1e-4)
    assert kp == pytest.approx(0.165 / 0.4733, rel=1e-3)
    assert ki == pytest.approx(0.0025 / 0.4733, rel=1e-3)
    # a longer step means fewer codes a cycle
    assert loop_bench.loop_gains(-4.10e6, 2 * 6.93e-12)[0] == pytest.approx(g / 2)


def test_loop_gains_refuse_a_rising_slope_or_no_step():
    with pytest.raises(RuntimeError, match="slower"):
        loop_bench.loop_gains(4.10e6, 6.93e-12)
    with pytest.raises(RuntimeError, match="not positive"):
        loop_bench.loop_gains(-4.10e6, 0.0)


def test_logic_settings_codes():
    settings = loop_bench.logic_settings(16, 64.4167, 0.66, 0.010)
    assert settings["integrator_value"] == 4221613
    assert settings["kp_value"] == 676
    assert settings["ki_value"] == 655
    assert (settings["ratio_p"], settings["ratio_s"]) == (5, 0)
    assert (settings["band_override"], settings["integrator_override"], settings["gain_override"]) == (1, 1, 1)
    assert loop_bench.logic_settings(16, 64.0, 0.0, 0.0, gain_override=False)["gain_override"] == 0


@pytest.mark.parametrize("band, integrator, kp, ki", [
    (32, 64.0, 0.5, 0.01),
    (-1, 64.0, 0.5, 0.01),
    (16, 128.0, 0.5, 0.01),
    (16, 64.0, 4.0, 0.01),
    (16, 64.0, 0.5, 0.0625),
])
def test_logic_settings_refuse_codes_that_do_not_fit(band, integrator, kp, ki):
    with pytest.raises(RuntimeError, match="does not fit"):
        loop_bench.logic_settings(band, integrator, kp, ki)


def test_override_bits_in_port_order_bit_zero_first():
    settings = loop_bench.logic_settings(3, 64.25, 1.0, 0.0)
    settings["ratio_p"], settings["ratio_s"] = 6, 1
    bits = loop_bench.override_bits(settings)
    assert len(bits) == 61
    assert bits[:5] == [("ratio_p0", 0), ("ratio_p1", 1), ("ratio_p2", 1), ("ratio_s0", 1), ("ratio_s1", 0)]
    assert bits[5] == ("band_override", 1)
    assert bits[6:11] == [(f"band_value{k}", int(k < 2)) for k in range(5)]
    integrator = dict(bits)
    assert [k for k in range(23) if integrator[f"integrator_value{k}"]] == [14, 22]
    assert [k for k in range(12) if integrator[f"kp_value{k}"]] == [10]
    assert bits[-1] == ("lock_lost_clear", 0)


def test_override_bits_refuse_missing_unknown_or_garbled_settings():
    settings = loop_bench.logic_settings(3, 64.0, 1.0, 0.0)
    missing = dict(settings)
    del missing["ki_value"]
    with pytest.raises(RuntimeError, match="missing"):
        loop_bench.override_bits(missing)
    with pytest.raises(RuntimeError, match="unknown"):
        loop_bench.override_bits({**settings, "kd_value": 1})
    with pytest.raises(RuntimeError, match="does not fit"):
        loop_bench.override_bits({**settings, "ratio_s": 1.0})


def test_override_sources_tie_each_bit():
    lines = loop_bench.override_sources(loop_bench.logic_settings(1, 0.0, 0.0, 0.0)).splitlines()
    assert len(lines) == 61
    assert "vband_value0 band_value0 0 {vdd}" in lines
    assert "vband_value1 band_value1 0 0" in lines


def shim_ports():
    text = (ROOT / "benches" / "cosim" / "akita_logic_cosim.sv").read_text()
    ports = []
    for direction, low, high, name in re.findall(
            r"^\s*(input|output)\s+logic\s+(?:\[(\d+):(\d+)\]\s+)?(\w+)", text, re.M):
        if low:
            assert low == "0", f"{name} must ascend from bit 0"
            ports += [f"{name}{k}" for k in range(int(high) + 1)]
        else:
            ports.append(name)
    return ports


def test_bridged_subcircuit_matches_the_shim_and_the_deck():
    text = (ROOT / "benches" / "cosim" / "akita_logic_bridged.inc").read_text()
    header = re.search(r"^\.subckt akita_logic_bridged (.*?)\n(?!\+)", text, re.S | re.M).group(1)
    subcircuit_ports = header.replace("\n+", " ").split()
    renamed = {f"q{k}": f"word{k}" for k in range(17)}
    deck_order = ["ref_clk", "div_clk", "rst_n", *loop_bench.WORD, *loop_bench.override_nodes(),
                  *loop_bench.OUTPUTS]
    assert subcircuit_ports == deck_order
    assert [renamed.get(port, port) for port in subcircuit_ports] == shim_ports()


def test_loop_deck_ties_every_override_and_instantiates_the_logic():
    settings = loop_bench.logic_settings(9, 62.88, 0.35, 0.0053)
    text = loop_bench.deck("header.sp", "cells.spice", 0.7, settings, 13e-9, 30e-9, "loop.txt")
    joined = text.replace("\n+", " ")
    logic = re.search(r"^xlogic (.*) akita_logic_bridged$", joined, re.M).group(1).split()
    assert logic == ["ref_clk", "div_clk", "rst_n", *loop_bench.WORD, *loop_bench.override_nodes(),
                     *loop_bench.OUTPUTS]
    for node, bit in loop_bench.override_bits(settings):
        assert f"\nv{node} {node} 0 {'{vdd}' if bit else '0'}\n" in text
    assert 'echo "loop_end = $&last"' in text


def loop_options_line():
    settings = loop_bench.logic_settings(9, 62.88, 0.35, 0.0053)
    text = loop_bench.deck("header.sp", "cells.spice", 0.7, settings, 13e-9, 30e-9, "loop.txt")
    lines = [line for line in text.splitlines() if line.lower().startswith(".option")]
    assert len(lines) == 1
    return lines[0]


def test_loop_deck_selects_klu():
    assert loop_options_line().split() == [".options", "method=trap", "klu"]


def solver_used(tmp_path, options_line):
    deck = tmp_path / "rc.sp"
    deck.write_text(f"""rc with the loop deck's options
v1 in 0 pulse(0 0.7 0 20p 20p 200p 400p)
r1 in out 1k
c1 out 0 20f
{options_line}
.control
set num_threads=1
tran 1p 1n
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^Using (.+) as Direct Linear Solver", result.stdout, re.M)
    assert len(found) == 1, result.stdout
    return found[0]


def test_ngspice_takes_klu_from_the_loop_options_line(tmp_path):
    assert solver_used(tmp_path, loop_options_line()) == "KLU"
    assert solver_used(tmp_path, ".options method=trap") == "SPARSE 1.3"


KLU_OPTION = re.compile(r"""(?:^|["'])\s*\.?options?\s[^"'\n]*\bklu\b""", re.M | re.I)


def test_klu_stays_out_of_shared_pieces_and_noise_decks():
    assert KLU_OPTION.search(loop_options_line())
    control = spice.control_block(30e-9, ["v(clk_out)"], "loop.txt")
    assert "klu" not in control.lower()
    assert "klu" not in tdc_lsb.deck("header.sp", "cells.spice", [], control).lower()
    for path in (ROOT / "benches").rglob("*.py"):
        text = path.read_text()
        if re.search(r"^\.noise\b|\bnoise\s+v\(", text, re.M | re.I):
            assert not KLU_OPTION.search(text), path
            assert not re.search(r"loop_bench\.SOLVER|import[^\n]*\bSOLVER\b", text), path


def tap_table(rises, glitch=None):
    """Waveforms of the even taps, each rising once at its time (never for None)."""
    from measure.wrdata import parse_wrdata

    lines = ["time " + " ".join(tdc_lsb.vectors())]
    for k in range(0, 2000):
        t = k * 0.5e-12
        levels = []
        for index, rise in enumerate(rises):
            high = rise is not None and t >= rise
            if index == glitch and 100e-12 <= t < 120e-12:
                high = True
            levels.append("0.7" if high else "0.0")
        lines.append(f"{t:.6e} " + " ".join(levels))
    return parse_wrdata(lines)


def line_rises(step):
    return [tdc_lsb.START + 20e-12 + step * tap for tap in tdc_lsb.TAPS]


def test_tdc_step_from_the_taps():
    assert tdc_lsb.lsb_from_waves(tap_table(line_rises(7e-12)), 0.7) == pytest.approx(7e-12, abs=0.05e-12)
    assert tdc_lsb.lsb_from_waves(tap_table(line_rises(14e-12)), 0.7) == pytest.approx(14e-12, abs=0.05e-12)
    # a glitch before the start edge is not the start edge
    assert tdc_lsb.lsb_from_waves(tap_table(line_rises(7e-12), glitch=3), 0.7) == pytest.approx(
        7e-12, abs=0.05e-12)


def test_tdc_step_refuses_a_garbled_line():
    from measure.wrdata import parse_wrdata

    with pytest.raises(MeasurementError, match="in order"):
        tdc_lsb.lsb_from_waves(tap_table(line_rises(7e-12)[::-1]), 0.7)
    with pytest.raises(MeasurementError, match="0 times"):
        tdc_lsb.lsb_from_waves(tap_table([None] * len(tdc_lsb.TAPS)), 0.7)
    with pytest.raises(MeasurementError, match="outside"):
        tdc_lsb.lsb_from_waves(tap_table(line_rises(40e-12)), 0.7)
    with pytest.raises(MeasurementError, match="no vector"):
        tdc_lsb.lsb_from_waves(parse_wrdata(["time v(xtdc.tap0)", "0 0", "1e-9 0.7"]), 0.7)


STATUS_HEADER = "# time_ns state locked lock_lost error_code band kp ki trim_g band_step"


def test_status_records():
    records = loop_bench.parse_status([STATUS_HEADER, "2.0000 1 0 0 0 9 512 1966 0 72",
                                       "6.0000 5 0 0 0 9 512 1966 0 72  # trim"])
    assert len(records) == 2
    assert records[1]["state"] == 5
    assert records[1]["kp"] == 512
    assert records[0]["time_ns"] == pytest.approx(2.0)


@pytest.mark.parametrize("line, message", [
    ("10.0 8 0 0 0 9 512 1966 0", "fields"),
    ("10.0 8 0 0 0 9 512 1966 0 72 1", "fields"),
    ("10.0 8 0 0 0 9 512 x 0 72", "not a number"),
    ("10.0 8 0 0 0 9 512 1966 4096 72", "does not fit"),
    ("10.0 16 0 0 0 9 512 1966 0 72", "does not fit"),
    ("2.0 8 0 0 0 9 512 1966 0 72", "does not follow"),
])
def test_status_refuses_a_garbled_line(line, message):
    with pytest.raises(MeasurementError, match=message):
        loop_bench.parse_status(["2.0 1 0 0 0 9 512 1966 0 72", line])


def test_status_without_records():
    with pytest.raises(MeasurementError, match="no records"):
        loop_bench.parse_status([STATUS_HEADER])


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RuntimeError, match="SIGNOFF_HEADER"):
        loop_bench.main([])
    with pytest.raises(SystemExit):
        loop_bench.main(["--corner", "tt"])
