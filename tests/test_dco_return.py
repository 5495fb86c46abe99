import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco_presets  # noqa: E402
import dco_stress_check  # noqa: E402
import duty_bench  # noqa: E402
import loop_bench  # noqa: E402
from model import decks  # noqa: E402
from noise import decks as noise_decks  # noqa: E402

# subcircuits whose last port is the DCO's own return
CELLS = ("dco", "dco_kicked", "analog_top")


def returns(text):
    """Net on the return port of every instance of the DCO or the analog top, and the nets
    that a source ties straight to ground."""
    joined = re.sub(r"\n\+", " ", text)
    found = []
    for line in joined.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in CELLS:
            found.append((words[-1], words[-2]))
    sources = {words[1] for words in (line.split() for line in joined.splitlines())
               if len(words) >= 4 and words[0].lower().startswith("v") and words[2] == "0"}
    return found, sources


def check(text, cell):
    found, sources = returns(text)
    assert found == [(cell, "vss_dco")]
    assert "vss_dco" in sources


def test_dco_bench_deck():
    check((ROOT / "benches" / "dco.sp").read_text(), "dco")


def test_model_and_noise_decks():
    check(decks.dco_deck("h.sp", "n.spice", 8, 57, 6e-9, 4e-12, "run.txt"), "dco")
    check(noise_decks.kicked_dco_deck("h.sp", "n.spice", "kicked.spice", 8, 57, 6e-9, 1e-12, "dco.txt", ["clk"]),
          "dco_kicked")


def test_duty_and_preset_decks():
    check(duty_bench.duty_deck(pathlib.Path("/h.sp"), pathlib.Path("/n.spice"), 8, 87, 3), "dco")
    for prescaler in (True, False):
        check(dco_presets.deck("h.sp", "n.spice", 8, 64, 5e9, prescaler), "dco")


def test_stress_check_deck():
    netlist = ".subckt dco band0 fine0 en clk\n+ div vdd vss_dco\n.ends\n"
    codes, nets = dco_stress_check.dco_ports(netlist)
    text = dco_stress_check.DECK.format(corner="ff", header="h.sp", netlist="n.spice", stop="3e-9",
                                        codes="\n".join(f"V{code} {code} 0 0" for code in codes),
                                        ports=" ".join(nets), python="python3", script="stress.py", cells="dco")
    check(text, "dco")


def test_loop_deck():
    settings = loop_bench.logic_settings(9, 62.88, 0.35, 0.0053)
    check(loop_bench.deck("header.sp", "cells.spice", 0.7, settings, 13e-9, 30e-9, "loop.txt"), "analog_top")


def test_a_dco_on_the_shared_return_is_caught():
    text = decks.dco_deck("h.sp", "n.spice", 8, 57, 6e-9, 4e-12, "run.txt")
    with pytest.raises(AssertionError):
        check(text.replace("vdco vss_dco dco", "vdco vss dco"), "dco")
    with pytest.raises(AssertionError):
        check(text.replace("Vss_dco vss_dco 0", "Rss_dco vss_dco 0"), "dco")
