import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from measure.errors import MeasurementError  # noqa: E402
from noise import isf  # noqa: E402

PERIOD = 200e-12
START = 2.4e-9
CHARGE = 1e-15
NODES = ("a", "b", "c")
# crossing of each family in the first period: a rising first, as the bench orders them
OFFSETS = (0.0, 0.5, 2 / 3, 1 / 6, 1 / 3, 5 / 6)


def true_isf(node, phase):
    """A ring-like sensitivity in rad/C, each node a third of a period after the last."""
    shift = NODES.index(node) / 3
    return 1.2e13 * math.sin(2 * math.pi * (phase - shift + 0.25)) + 4e11


def kick_phases(kicks, isf_of=true_isf, period=PERIOD):
    """Phase of each kick in the ring's own frame, and the ring's total advance after it."""
    phases, advance = [], 0.0
    for time, node, sign in kicks:
        phase = ((time + isf.KICK_WIDTH / 2 + advance * period / (2 * math.pi)) / period) % 1.0
        advance += isf_of(node, phase) * sign * CHARGE
        phases.append((phase, advance))
    return phases


def synthetic_edges(kicks, isf_of=true_isf, period=PERIOD, stop=None):
    """Edge families of a steady ring whose phase steps by isf * charge at each kick."""
    stop = stop or kicks[-1][0] + 3 * period
    steps = [(time, advance) for (time, _, _), (_, advance) in zip(kicks, kick_phases(kicks, isf_of, period))]
    families = []
    for offset in OFFSETS:
        nominal = np.arange(offset * period, stop, period)
        shift = np.zeros_like(nominal)
        for time, total in steps:
            shift[nominal > time + isf.KICK_WIDTH] = total
        families.append(nominal - shift * period / (2 * math.pi))
    return families


def test_schedule_takes_turns_and_alternates_the_sign():
    kicks = isf.schedule(NODES, 4, START, PERIOD, 2)
    assert len(kicks) == 12
    assert [node for _, node, _ in kicks[:4]] == ["a", "b", "c", "a"]
    assert [sign for _, node, sign in kicks if node == "b"] == [1, -1, 1, -1]
    assert kicks[1][0] - kicks[0][0] == pytest.approx(2 * PERIOD + PERIOD / 12, abs=1e-18)
    phases = [((time - START) / PERIOD) % 1 for time, node, _ in kicks if node == "a"]
    assert phases == pytest.approx([0, 0.25, 0.5, 0.75], abs=1e-9)


def test_responses_recover_a_known_isf_and_its_phase():
    kicks = isf.schedule(NODES, 12, START, PERIOD, 2)
    found = isf.responses(synthetic_edges(kicks), kicks, CHARGE, PERIOD * 1.0005)
    assert len(found) == len(kicks)
    for (_, node, _), (expected_phase, _), (name, phase, value) in zip(kicks, kick_phases(kicks), found):
        assert name == node
        assert abs((phase - expected_phase + 0.5) % 1.0 - 0.5) < 1e-4
        assert value == pytest.approx(true_isf(node, phase), rel=0, abs=2e-3 * 1.2e13)


def test_charge_added_before_a_rising_edge_advances_the_ring():
    kicks = [(START - 0.1 * PERIOD, "a", 1)]
    families = synthetic_edges(kicks, lambda node, phase: 1e13)
    # the later edges come 1e13 * 1 fC / (2 pi) periods early
    assert families[0][-1] == pytest.approx(families[0][0] + (len(families[0]) - 1) * PERIOD
                                            - 0.01 * PERIOD / (2 * math.pi), rel=0, abs=1e-18)
    (_, _, value), = isf.responses(families, kicks, CHARGE, PERIOD)
    assert value == pytest.approx(1e13, rel=1e-6)
    (_, _, flipped), = isf.responses(families, [(START - 0.1 * PERIOD, "a", -1)], CHARGE, PERIOD)
    assert flipped == pytest.approx(-1e13, rel=1e-6)


def test_the_phase_is_taken_from_the_first_family():
    kicks = isf.schedule(NODES, 4, START, PERIOD, 2)
    families = synthetic_edges(kicks)
    rising = isf.responses(families, kicks, CHARGE, PERIOD)
    falling = isf.responses([families[1], families[0]] + families[2:], kicks, CHARGE, PERIOD)
    for (_, first, value), (_, second, same) in zip(rising, falling):
        assert (second - first) % 1.0 == pytest.approx(0.5, abs=1e-6)
        assert same == pytest.approx(value, rel=1e-6)


def test_responses_refuse_missing_or_unsteady_edges():
    kicks = isf.schedule(NODES, 2, START, PERIOD, 2)
    families = synthetic_edges(kicks)
    with pytest.raises(MeasurementError):
        isf.responses([family[family < kicks[2][0]] for family in families], kicks, CHARGE, PERIOD)
    rng = np.random.default_rng(1)
    noisy = [family + rng.normal(0, 1e-12, family.size) for family in families]
    with pytest.raises(MeasurementError):
        isf.responses(noisy, kicks, CHARGE, PERIOD)


def test_fourier_fit_recovers_a_series():
    phases = (np.arange(12) + 0.3) / 12
    values = 2.0 + 3.0 * np.cos(2 * math.pi * phases) - 1.5 * np.sin(4 * math.pi * phases)
    coefficients = isf.fourier_fit(phases, values, 4)
    assert coefficients[:5] == pytest.approx([2.0, 3.0, 0.0, 0.0, -1.5], abs=1e-9)
    grid = np.linspace(0, 1, 7)
    assert isf.evaluate(coefficients, grid) == pytest.approx(
        2.0 + 3.0 * np.cos(2 * math.pi * grid) - 1.5 * np.sin(4 * math.pi * grid), abs=1e-9)
    with pytest.raises(MeasurementError):
        isf.fourier_fit(phases[:8], values[:8], 4)


CELL = """* a cell
.subckt dco a b vdd vss
N1 ring1 a vdd vdd pmos_lvt l=20n nfin=2
N2 ring1 a vss vss nmos_lvt l=20n nfin=2
.ends
.subckt other x
.ends
"""


def test_kicked_cell_adds_one_source_a_node():
    kicks = [(1e-9, "ring1", 1), (2e-9, "stack", -1), (3e-9, "ring1", -1)]
    text = isf.kicked_cell(CELL, "dco", kicks, CHARGE, "vss")
    assert text.startswith(".subckt dco_kicked a b vdd vss\n")
    assert text.rstrip().endswith(".ends")
    assert ".subckt other" not in text
    sources = [line for line in text.splitlines() if line.startswith("Ikick")]
    assert [line.split()[:3] for line in sources] == [["Ikick_ring1", "vss", "ring1"], ["Ikick_stack", "vss", "stack"]]
    peak = 2 * CHARGE / isf.KICK_WIDTH
    assert f"{1e-9 + isf.KICK_WIDTH / 2:.6e} {peak:.6e}" in sources[0]
    assert f"{3e-9 + isf.KICK_WIDTH / 2:.6e} {-peak:.6e}" in sources[0]
    with pytest.raises(MeasurementError):
        isf.kicked_cell(CELL, "missing", kicks, CHARGE, "vss")
    with pytest.raises(MeasurementError, match="vss_dco"):
        isf.kicked_cell(CELL, "dco", kicks, CHARGE, "vss_dco")
