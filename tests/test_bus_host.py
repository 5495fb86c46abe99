import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
NAMES = ["CTRL", "RATIO", "BAND", "INTEGRATOR", "GAINS", "STATUS", "CODES", "TRIM", "GAINS_USED", "ID"]
VERILOG = re.compile(r"^\s*localparam\s+logic\s+\[5:0\]\s+(\w+)\s*=\s*6'h([0-9a-fA-F]+)\s*;", re.M)
C_HEADER = re.compile(r"^#define\s+AKITA_(\w+)\s+0x([0-9a-fA-F]+)u\s*$", re.M)


def offsets(text, pattern):
    found = {}
    for name, value in pattern.findall(text):
        if name in found:
            raise ValueError(f"{name} defined twice")
        found[name] = int(value, 16)
    return {name: value for name, value in found.items() if name in NAMES}


def test_include_offsets_match_the_register_block_and_the_c_header():
    include = offsets((ROOT / "rtl" / "akita_bus_host.svh").read_text(), VERILOG)
    block = offsets((ROOT / "rtl" / "akita_regs.sv").read_text(), VERILOG)
    header = offsets((ROOT / "sw" / "akita_regs.h").read_text(), C_HEADER)
    assert sorted(include) == sorted(NAMES)
    assert include == block
    assert include == header
    assert include["STATUS"] == 0x14 and include["ID"] == 0x24


def test_a_moved_or_missing_offset_is_seen():
    text = (ROOT / "rtl" / "akita_bus_host.svh").read_text()
    block = offsets((ROOT / "rtl" / "akita_regs.sv").read_text(), VERILOG)
    assert offsets(text.replace("STATUS = 6'h14", "STATUS = 6'h18"), VERILOG) != block
    assert sorted(offsets(text.replace("localparam logic [5:0] TRIM", "// TRIM"), VERILOG)) != sorted(NAMES)
    with pytest.raises(ValueError):
        offsets(text + "localparam logic [5:0] ID = 6'h24;\n", VERILOG)
