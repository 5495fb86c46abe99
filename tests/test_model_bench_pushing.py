import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model import decks  # noqa: E402


class RingBench(model_bench.Bench):
    """A ring at 5.0 GHz whose frequency moves by supply_hz_per_v with vdd_dco and by
    ground_hz_per_v with vss_dco, in place of the DCO runs."""

    def __init__(self, supply_hz_per_v, ground_hz_per_v, missing=None):
        super().__init__("header.sp", "netlist.spice", "run", 0.7, 25.0, "tt")
        self.supply_hz_per_v = supply_hz_per_v
        self.ground_hz_per_v = ground_hz_per_v
        self.missing = missing
        self.calls = []

    def long_period(self, band, fine, guess, name, sub=0, dco_offset=0.0, ground_offset=0.0):
        self.calls.append((name, dco_offset, ground_offset))
        if name == self.missing:
            raise MeasurementError(f"{name}: no clk edges in the window")
        return 1 / (5.0e9 + self.supply_hz_per_v * dco_offset + self.ground_hz_per_v * ground_offset)


def figures(text):
    return {name: value for name, value in re.findall(r"^(\w+) = (.+)$", text, re.M)}


def test_both_rails_give_their_own_pushing_and_ripple(capsys):
    # unequal slopes, so that swapped rails or a lost sign show
    bench = RingBench(9.3e9, -4.65e9)
    bench.measure_pushing(8, 57, 200e-12)
    printed = figures(capsys.readouterr().out)
    assert float(printed["dco_pushing_mhz_per_mv"]) == pytest.approx(9.3, abs=1e-4)
    assert float(printed["dco_ground_pushing_mhz_per_mv"]) == pytest.approx(-4.65, abs=1e-4)
    # A = 2 * 250 MHz * 0.01 / |K|
    assert float(printed["ripple_for_40dbc_mv"]) == pytest.approx(0.5376, abs=1e-4)
    assert float(printed["ground_ripple_for_40dbc_mv"]) == pytest.approx(1.0753, abs=1e-4)
    assert printed["dco_pushing_sign"].startswith("positive") and printed["dco_pushing_sign"].endswith("vdd_dco rises")
    assert printed["dco_ground_pushing_sign"].startswith("negative")
    assert printed["dco_ground_pushing_sign"].endswith("vss_dco rises")


def test_each_run_moves_one_rail_alone():
    bench = RingBench(9.3e9, -9.3e9)
    bench.measure_pushing(8, 57, 200e-12)
    supply = [call for call in bench.calls if "vdd_dco" in call[0]]
    ground = [call for call in bench.calls if "vss_dco" in call[0]]
    assert [(dco, gnd) for _, dco, gnd in supply] == [(-0.01, 0.0), (0.01, 0.0)]
    assert [(dco, gnd) for _, dco, gnd in ground] == [(0.0, -0.01), (0.0, 0.01)]
    assert len(bench.calls) == 4


def test_a_missing_ground_run_fails():
    bench = RingBench(9.3e9, -9.3e9, missing="band8_fine57_vss_dco+10mV")
    with pytest.raises(MeasurementError, match="vss_dco"):
        bench.measure_pushing(8, 57, 200e-12)


def test_a_ground_that_moves_nothing_fails():
    with pytest.raises(MeasurementError):
        RingBench(9.3e9, 0.0).measure_pushing(8, 57, 200e-12)


def test_dco_deck_moves_its_own_return_alone():
    moved = decks.dco_deck("h.sp", "n.spice", 8, 57, 6e-9, 4e-12, "run.txt", ground_offset=0.01)
    assert "Vss_dco vss_dco 0 0.01\n" in moved
    assert "vss_dco +10 mV" in moved.splitlines()[0]
    assert "+ fine_sub3 en clk div vdco vss_dco dco\n" in moved
    # the loads, codes and enable stay on the bench's vss, and vdd_dco at the supply
    assert "xoutdrv clk clk_out vload vss outdrv" in moved
    assert "xpresc div mc presc_out vload vss presc45" in moved
    assert "Cen en vss 10f" in moved
    assert ".param dco_supply={vdd*1+0}" in moved

    still = decks.dco_deck("h.sp", "n.spice", 8, 57, 6e-9, 4e-12, "run.txt", dco_offset=0.01)
    assert "Vss_dco vss_dco 0 0\n" in still
    assert ".param dco_supply={vdd*1+0.01}" in still
    assert "vss_dco" not in still.splitlines()[0]
