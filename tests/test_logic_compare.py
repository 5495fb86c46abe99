import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "tests" / "logic"

# module, cycles of the short run, a planted difference in a copy of a file of the module and the cycles it needs
MODULES = {
    "divider": (300000, ("divider.sv", "{1'b0, trial} - {2'b0, divisor}", "{1'b0, trial} - {2'b0, divisor} - 18'd1"),
                50000),
    "band_step_meter": (40000, ("band_step_meter.sv", "24'sd2048);", "24'sd2047);"), 20000),
    "loop_trim": (200000, ("loop_trim.sv", "weight = 9'sd61;", "weight = 9'sd62;"), 100000),
    "akita_regs": (400000, ("akita_regs.sv", "status_inverted <= ~status_meta;", "status_inverted <= status_meta;"),
                   100000),
    "akita_logic": (30000, ("akita_logic.sv", "(quotient[0] ? 28'(KP_PER_INVERSE) : 28'd0)",
                            "(quotient[0] ? 28'(KI_PER_INVERSE) : 28'd0)"), 60000),
}

# the whole loop is compared with its submodules, the earlier ones among them in the reference folder
LOOP_FILES = ["tdc_decode.sv", "pi_filter.sv", "edge_counter.sv", "phase_detector.sv", "band_search.sv", "divider.sv",
              "loop_trim.sv", "band_step_meter.sv", "lock_detect.sv", "akita_logic.sv"]


def candidate_files(module, replaced=None):
    names = LOOP_FILES if module == "akita_logic" else [f"{module}.sv"]
    files = [ROOT / "rtl" / name for name in names]
    if replaced is not None:
        files = [replaced if path.name == replaced.name else path for path in files]
    return files


def reference_files(module):
    if module == "akita_logic":
        return sorted((LOGIC / "reference").glob("*_reference.sv"))
    return [LOGIC / "reference" / f"{module}_reference.sv"]


def run_compare(folder, module, candidates, cycles, seed=1):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    top = f"tb_{module}_compare"
    image = folder / f"{top}.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", top, "-o", str(image), str(LOGIC / f"{top}.sv")]
        + [str(path) for path in reference_files(module) + candidates],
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
    code, output = run_compare(tmp_path, module, candidate_files(module), cycles)
    assert code == 0 and passed(output), output
    assert f"{cycles} cycles" in output or f"{cycles} steps" in output


@pytest.mark.parametrize("module", sorted(MODULES))
def test_planted_difference_fails(tmp_path, module):
    _, (name, old, new), cycles = MODULES[module]
    text = (ROOT / "rtl" / name).read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}"
    candidate = tmp_path / name
    candidate.write_text(text.replace(old, new))
    _, output = run_compare(tmp_path, module, candidate_files(module, candidate), cycles)
    assert not passed(output), output
    assert "FAIL" in output.splitlines()


# the serial trial against its parallel form, every seventh 1/g in the short run, and a sum that loses its top
# carry must fail
TRIAL_PLANT = ("akita_logic.sv", "trial_next[17:16] != '0", "trial_next[16]")


def run_trial(folder, candidates, stride):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    image = folder / "tb_akita_trial.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-s", "tb_akita_trial", "-o", str(image), str(LOGIC / "tb_akita_trial.sv")]
        + [str(path) for path in candidates],
        capture_output=True, text=True, timeout=120,
    )
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(image), f"+stride={stride}"], capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout + run.stderr


def test_trial_matches_parallel_form(tmp_path):
    code, output = run_trial(tmp_path, candidate_files("akita_logic"), 7)
    assert code == 0 and passed(output), output
    assert "9472 checks" in output


def test_trial_plant_fails(tmp_path):
    name, old, new = TRIAL_PLANT
    text = (ROOT / "rtl" / name).read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}"
    candidate = tmp_path / name
    candidate.write_text(text.replace(old, new))
    _, output = run_trial(tmp_path, candidate_files("akita_logic", candidate), 7)
    assert not passed(output), output
