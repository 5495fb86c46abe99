import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def numbered(prefix, count):
    return [f"{prefix}{k}" for k in range(count)]


CONTRACT = {
    "refbuf": ["ref_in", "ref_clk", "vdd", "vss"],
    "tdc": ["start", "stop", *numbered("therm", 16), "early", "vdd", "vss"],
    "retime": [*numbered("d", 17), "clk", *numbered("q", 17), "vdd", "vss"],
    "dco": [*numbered("band", 5), *numbered("fine", 7), *numbered("fine_sub", 4), "en", "clk", "div", "vdd", "vss_dco"],
    "presc45": ["in", "mc", "out", "vdd", "vss"],
    "swallow": ["clk", "p0", "p1", "p2", "s0", "s1", "mc", "div_clk", "vdd", "vss"],
    "divider": ["in", "p0", "p1", "p2", "s0", "s1", "div_clk", "vdd", "vss"],
    "outdrv": ["in", "out", "vdd", "vss"],
    "analog_top": ["ref_in", *numbered("band", 5), *numbered("fine", 7), *numbered("fine_sub", 4), "dco_en",
                   *numbered("p", 3), *numbered("s", 2), *numbered("q", 17), "ref_clk", "div_clk", "clk_out",
                   "vdd", "vdd_dco", "vss", "vss_dco"],
}


def subcircuit_ports(name):
    candidates = [ROOT / "build" / "netlist" / f"{name}.spice", ROOT / "design" / f"{name}.spice"]
    for path in candidates:
        if not path.exists():
            continue
        text = re.sub(r"\n\s*\+", " ", path.read_text())
        match = re.search(rf"^\s*\.subckt\s+{name}\s+(.*)$", text, re.M | re.I)
        if match:
            return [word for word in match.group(1).split() if "=" not in word]
    raise AssertionError(f"no subcircuit {name} in build/netlist or design (run make netlists)")


@pytest.mark.parametrize("name", sorted(CONTRACT))
def test_port_order(name):
    assert subcircuit_ports(name) == CONTRACT[name]


def test_missing_block_is_reported():
    with pytest.raises(AssertionError, match="absent_block"):
        subcircuit_ports("absent_block")
