import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"

# module, cycles of the short run, a planted difference in a copy of the module and the cycles it needs
MODULES = {
    "divider": (300000, ("{1'b0, trial} - {2'b0, divisor}", "{1'b0, trial} - {2'b0, divisor} - 18'd1"), 50000),
    "band_step_meter": (40000, ("24'sd2048);", "24'sd2047);"), 20000),
    "loop_trim": (200000, ("weight = 9'sd61;", "weight = 9'sd62;"), 100000),
}


def run_compare(folder, module, candidate, cycles, seed=1):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    top = f"tb_{module}_compare"
    image = folder / f"{top}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), str(LOGIC / f"{top}.sv"),
         str(LOGIC / "reference" / f"{module}_reference.sv"), str(candidate)],
        capture_output=True, text=True, timeout=120,
    )
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+cycles={cycles}", f"+seed={seed}"], capture_output=True,
                         text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def passed(output):
    lines = output.splitlines()
    return "PASS" in lines and "FAIL" not in lines and "0 failures" in lines


@pytest.mark.parametrize("module", sorted(MODULES))
def test_module_matches_its_reference(tmp_path, module):
    cycles = MODULES[module][0]
    code, output = run_compare(tmp_path, module, ROOT / "rtl" / f"{module}.sv", cycles)
    assert code == 0 and passed(output), output
    assert f"{cycles} cycles" in output


@pytest.mark.parametrize("module", sorted(MODULES))
def test_planted_difference_fails(tmp_path, module):
    _, (old, new), cycles = MODULES[module]
    text = (ROOT / "rtl" / f"{module}.sv").read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {module}.sv"
    candidate = tmp_path / f"{module}.sv"
    candidate.write_text(text.replace(old, new))
    _, output = run_compare(tmp_path, module, candidate, cycles)
    assert not passed(output), output
    assert "FAIL" in output.splitlines()
