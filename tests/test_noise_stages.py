import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402
from noise import bench, cells, netlist, stages  # noqa: E402

VDD = 0.7
PS = 1e-12

LIBRARY = """* inverter chain
.subckt inv a z en vdd vss
N1 z a vdd vdd pmos_lvt l=20n nfin=2 asej={2 *1.19e-15}
+ adej={2 *1.19e-15}
N2 z a mid vss nmos_lvt l=20n nfin=2
N3 mid en vss vss nmos_lvt l=20n nfin=2
Cw z vss {0.15f *wscale}
.ends
.subckt chain in out en vdd vss
xa in n1 en vdd vss inv
xb n1 out en vdd vss inv
Rload out vss 10k
.ends
"""


def chain():
    library = netlist.subcircuits(LIBRARY)
    return netlist.flatten(library, "chain", "xdut", ["in", "out", "en", "vdd", "vss"])


# netlist

def test_flatten_names_nodes_as_ngspice_saves_them():
    devices, passives = chain()
    assert [device.name for device in devices] == ["xdut.xa.n1", "xdut.xa.n2", "xdut.xa.n3",
                                                   "xdut.xb.n1", "xdut.xb.n2", "xdut.xb.n3"]
    first = devices[0]
    assert (first.drain, first.gate, first.source, first.body) == ("xdut.n1", "in", "vdd", "vdd")
    assert first.params == "l=20n nfin=2 asej={2 *1.19e-15} adej={2 *1.19e-15}"
    assert first.fins == 2 and first.polarity == "p"
    assert devices[2].gate == "en" and devices[1].source == "xdut.xa.mid"
    assert [(p.name, p.first, p.value) for p in passives] == [
        ("xdut.xa.cw", "xdut.n1", "{0.15f *wscale}"), ("xdut.xb.cw", "out", "{0.15f *wscale}"),
        ("xdut.rload", "out", "10k")]
    assert netlist.nodes_under(devices, passives, "xdut") == ["xdut.n1", "xdut.xa.mid", "xdut.xb.mid"]


@pytest.mark.parametrize("text, cell, nodes", [
    (LIBRARY, "chain", ["in", "out", "vdd", "vss"]),
    (LIBRARY, "nothing", []),
    (LIBRARY.replace("Rload", "Lload"), "chain", ["in", "out", "en", "vdd", "vss"]),
])
def test_flatten_refuses_what_it_cannot_read(text, cell, nodes):
    with pytest.raises(MeasurementError):
        netlist.flatten(netlist.subcircuits(text), cell, "xdut", nodes)


@pytest.mark.parametrize("text", [".subckt a x\n", ".ends\n", "+ orphan\n",
                                  ".subckt a x\nN1 d g s b nmos nfin={1\n.ends\n"])
def test_subcircuits_refuse_a_garbled_netlist(text):
    with pytest.raises(MeasurementError):
        netlist.subcircuits(text)


# tracing

def ramp(time, crossing, rising, width=10 * PS):
    value = np.clip((time - crossing) / width + 0.5, 0, 1) * VDD
    return value if rising else VDD - value


def waves_of(crossings):
    time = np.arange(0, 400, 0.5) * PS
    vectors = {node: ramp(time, when * PS, rising) for node, (when, rising) in crossings.items()}
    return stages.Waves(time, vectors, {"vdd": VDD, "vss": 0.0, "en": VDD}, VDD / 2)


def test_trace_walks_back_to_the_input():
    devices, _ = chain()
    waves = waves_of({"in": (100, True), "xdut.n1": (112, False), "out": (130, True),
                      "xdut.xa.mid": (105, False), "xdut.xb.mid": (125, False)})
    found = stages.trace(devices, waves, "out", 131 * PS, {"in"}, 60 * PS)
    assert [stage.node for stage in found] == ["out", "xdut.n1"]
    assert [stage.direction for stage in found] == ["rising", "falling"]
    assert [stage.trigger for stage in found] == ["xdut.n1", "in"]
    assert found[-1].trigger_direction == "rising"
    assert [stage.delay / PS for stage in found] == pytest.approx([18, 12], abs=0.01)
    assert found[0].voltages["xdut.n1"] == pytest.approx(0.0, abs=1e-9)
    assert found[0].voltages["out"] == pytest.approx(VDD / 2, abs=0.02)
    assert found[1].voltages["in"] == pytest.approx(VDD, abs=1e-9)
    assert {device.name for device in found[0].devices} == {"xdut.xb.n1", "xdut.xb.n2", "xdut.xb.n3"}


def test_trace_takes_the_gate_that_switched_last():
    devices = [netlist.Device("x.n1", "out", "a", "vdd", "vdd", "pmos_lvt", "nfin=1"),
               netlist.Device("x.n2", "out", "b", "vss", "vss", "nmos_lvt", "nfin=1")]
    for first, second, trigger in ((60, 80, "b"), (80, 60, "a")):
        waves = waves_of({"a": (first, False), "b": (second, False), "out": (100, True)})
        found = stages.trace(devices, waves, "out", 100 * PS, {"a", "b"}, 60 * PS)
        assert [stage.trigger for stage in found] == [trigger]
        assert found[0].delay == pytest.approx(20 * PS, abs=0.01 * PS)


def test_trace_refuses_a_stage_with_no_recent_input():
    devices, _ = chain()
    waves = waves_of({"in": (100, True), "xdut.n1": (112, False), "out": (300, True),
                      "xdut.xa.mid": (105, False), "xdut.xb.mid": (125, False)})
    with pytest.raises(MeasurementError):
        stages.trace(devices, waves, "out", 301 * PS, {"in"}, 60 * PS)
    with pytest.raises(MeasurementError):
        stages.trace(devices, waves, "out", 250 * PS, {"in"}, 60 * PS)
    with pytest.raises(MeasurementError):
        stages.trace(devices, waves_of({"in": (100, True)}), "out", 131 * PS, {"in"}, 60 * PS)


def test_noise_cell_leaves_the_stack_node_free():
    devices, _ = chain()
    waves = waves_of({"in": (100, True), "xdut.n1": (112, False), "out": (130, True),
                      "xdut.xa.mid": (105, False), "xdut.xb.mid": (125, False)})
    stage = stages.trace(devices, waves, "out", 131 * PS, {"in"}, 60 * PS)[0]
    cell = stages.noise_cell(stage)
    assert cell.sense == "out" and cell.free == ["xdut.xb.mid"]
    assert set(cell.held) == {"out", "xdut.n1", "vdd", "vss", "en"}


# noise cells

def test_split_recovers_flicker_and_white():
    frequencies = np.array(cells.FREQUENCIES)
    flicker, white = cells.split(3e-17 / frequencies + 8e-23)
    assert flicker == pytest.approx(3e-17, rel=1e-9, abs=0)
    assert white == pytest.approx(8e-23, rel=1e-9, abs=0)
    assert cells.split(np.full(6, 2e-24)) == pytest.approx((0.0, 2e-24), rel=1e-9, abs=1e-30)


@pytest.mark.parametrize("densities", [3e-10 / np.array(cells.FREQUENCIES) ** 2 + 1e-23,
                                       -np.ones(6) * 1e-23, np.zeros(6)])
def test_split_refuses_a_density_that_is_not_flicker_plus_white(densities):
    with pytest.raises(MeasurementError):
        cells.split(densities)


def log_of(rows):
    lines = []
    for number, (current, values) in enumerate(rows):
        lines.append(f"cell {number} current {current}")
    for number, (current, values) in enumerate(rows):
        lines.append(f"cell {number} noise " + " ".join(str(value) for value in values))
    return "\n".join(["ngspice banner"] + lines + ["cells done"]) + "\n"


def test_parse_reads_every_cell_and_squares_the_densities():
    rows = [(1e-3, [2e-11] * 6), (-5e-5, [1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12])]
    parsed = cells.parse(log_of(rows), 2)
    assert parsed[0][0] == pytest.approx(1e-3)
    assert parsed[1][1] == pytest.approx(np.array([1, 4, 9, 16, 25, 36]) * 1e-24, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("cells done", ""),
    lambda text: text.replace("cell 1 noise", "cell 7 noise"),
    lambda text: text.replace("cell 0 current 0.001", "cell 0 current x1"),
    lambda text: text.replace("cell 1 current -5e-05\n", "cell 1 current -5e-05\ncell 1 current 2\n"),
    lambda text: text.replace(" 6e-12", ""),
])
def test_parse_refuses_a_garbled_log(change):
    rows = [(1e-3, [2e-11] * 6), (-5e-5, [1e-12, 2e-12, 3e-12, 4e-12, 5e-12, 6e-12])]
    with pytest.raises(MeasurementError):
        cells.parse(change(log_of(rows)), 2)


def test_deck_runs_one_noise_analysis_a_cell_and_holds_the_sensed_node():
    devices, passives = chain()
    held = {"xdut.n1": 0.35, "in": 0.3, "vdd": VDD, "vss": 0.0, "en": VDD}
    cell = cells.Cell("inverter", devices[:3], held, "xdut.n1", ["xdut.xa.mid"])
    resistor = cells.Cell("load", [passives[2]], {"out": 0.1, "vss": 0.0}, "out")
    text = cells.deck("header.sp", [cell, resistor])
    assert text.count("\nnoise v(out") == 2
    assert "klu" not in text.lower()
    assert "Vsense0 c0_xdut_n1 0 dc 0.350000 ac 1" in text
    assert "R1_0 c1_out c1_vss 10k" in text
    with pytest.raises(MeasurementError):
        cells.deck("header.sp", [cells.Cell("bad", devices[:3], held, "out", ["xdut.xa.mid"])])
    with pytest.raises(MeasurementError):
        cells.deck("header.sp", [cells.Cell("loose", devices[:3], held, "xdut.n1")])
    with pytest.raises(MeasurementError):
        cells.deck("header.sp", [cells.Cell("capacitor", [passives[0]], {"xdut.n1": 0.0, "vss": 0.0}, "xdut.n1")])


# sums of the bench

def test_stage_sums_add_each_stage_and_refuse_a_current_of_the_wrong_sign():
    devices, _ = chain()
    rising = stages.Stage("out", 0.0, "rising", 10 * PS, "n1", "falling", devices, {}, {})
    falling = stages.Stage("n1", 0.0, "falling", 20 * PS, "in", "rising", devices, {}, {})
    results = [(50e-6, 1e-16, 4e-24), (-20e-6, 2e-17, 1e-24)]
    variance, flicker = bench.stage_sums([(rising, 0), (falling, 1)], results)
    assert variance == pytest.approx(4e-24 / 2 * 10 * PS / 50e-6 ** 2 + 1e-24 / 2 * 20 * PS / 20e-6 ** 2,
                                     rel=1e-9, abs=0)
    assert flicker == pytest.approx((10 * PS / 50e-6) ** 2 * 1e-16 + (20 * PS / 20e-6) ** 2 * 2e-17,
                                    rel=1e-9, abs=0)
    with pytest.raises(MeasurementError):
        bench.stage_sums([(rising, 1)], results)


def test_dco_sums_weight_each_source_by_its_isf():
    # the last bias point has its drain current reversed, so its flicker acts the other way
    isf_eff = np.array([1.0, -1.0, 2.0, 1.0]) * 1e13
    results = [(-1e-3, 4e-16, 1e-22), (-1e-3, 4e-16, 1e-22), (-1e-3, 0.0, 3e-22), (1e-3, 4e-16, 1e-22)]
    white, flicker, parts = bench.dco_sums([("n1", isf_eff, [0, 1, 2, 3])], results)
    assert white == pytest.approx(np.mean(isf_eff ** 2 * np.array([1, 1, 3, 1]) * 1e-22), rel=1e-9, abs=0)
    assert flicker == pytest.approx((1e13 * 2e-8 * (1 - 1 + 0 - 1) / 4) ** 2, rel=1e-9, abs=0)
    assert parts == [("n1", white, flicker)]


def params_values(weights=(1, 2, 4, 8, 16, 32, 64), curvature=0.0):
    fine0 = [180.0 + 10 * band for band in range(32)]
    return {"dco_period_fine0_ps": fine0, "dco_period_fine127_ps": [value + 20.0 for value in fine0],
            "dco_fine_weights": list(weights), "dco_fine_curvature": curvature,
            "dco_sub_weights": [1 / 6.5, 2 / 6.5, 4 / 6.5, 8 / 6.5]}


def test_operating_point_is_the_code_nearest_5ghz_and_its_local_slope():
    band, fine, step = bench.operating_point(params_values())
    assert band == 1
    # band 1 runs from 190 to 210 ps, so 200 ps is code 63.5 and the slope 20/127 ps a code
    assert fine in (63, 64)
    assert step == pytest.approx(20 * 20e-12 / 127, rel=1e-9, abs=0)
    _, _, bent = bench.operating_point(params_values(curvature=0.5))
    assert bent != pytest.approx(step, rel=0.05, abs=0)
