import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = [
    "model_params_pkg.sv", "refbuf_model.sv", "tdc_model.sv", "retime_model.sv", "dco_model.sv",
    "divider_model.sv", "outdrv_model.sv", "ref_source.sv", "akita_model_top.sv",
]
BENCH = ROOT / "tests" / "model" / "tb_model_top.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_test.txt"


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is missing")


def sources():
    if not (ROOT / "rtl" / "akita_logic.sv").exists():
        pytest.fail("rtl/akita_logic.sv is missing")
    return [str(ROOT / "model" / name) for name in MODEL] + sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))


def passed(output):
    lines = output.splitlines()
    return "PASS" in lines and "FAIL" not in lines and " 0 failures" in output


def test_icarus_closed_loop(tmp_path):
    require("iverilog")
    require("vvp")
    image = tmp_path / "tb_model_top.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-I", str(ROOT / "rtl"), "-s", "tb_model_top", "-o", str(image), *sources(),
         str(BENCH)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    run = subprocess.run(["vvp", "-n", str(image), f"+model_params={PARAMS}"],
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert passed(output), output


def test_verilator_closed_loop(tmp_path):
    require("verilator")
    build = subprocess.run(
        ["verilator", "--binary", "--timing", "--top-module", "tb_model_top", f"-I{ROOT / 'rtl'}",
         "-Mdir", str(tmp_path), "-o", "tb_model_top", *sources(), str(BENCH)],
        capture_output=True, text=True, timeout=900,
    )
    assert build.returncode == 0, build.stdout[-4000:] + build.stderr
    run = subprocess.run([str(tmp_path / "tb_model_top"), f"+model_params={PARAMS}", "+verilator+error+limit+100"],
                         capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert passed(output), output


def test_make_builds_both_simulators():
    require("iverilog")
    require("verilator")
    sources()
    result = subprocess.run(["make", "-C", str(ROOT), "model", "model-verilator"],
                            capture_output=True, text=True, timeout=900)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr
    assert (ROOT / "build" / "model" / "akita_model_top.vvp").stat().st_size > 0
    assert (ROOT / "build" / "model" / "verilator" / "libVakita_model_top.a").stat().st_size > 0
