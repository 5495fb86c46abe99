import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = [
    "model_params_pkg.sv", "refbuf_model.sv", "tdc_model.sv", "retime_model.sv",
    "dco_model.sv", "divider_model.sv", "outdrv_model.sv", "ref_source.sv",
]
BENCH = ROOT / "tests" / "model" / "tb_models.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_test.txt"


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is missing")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    require("iverilog")
    require("vvp")
    path = tmp_path_factory.mktemp("model") / "tb_models.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-s", "tb_models", "-o", str(path),
         *[str(ROOT / "model" / name) for name in BLOCKS], str(BENCH)],
        capture_output=True, text=True, timeout=120,
    )
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return path


def run(image, *arguments):
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def passed(output):
    lines = output.splitlines()
    return "PASS" in lines and "FAIL" not in lines and not any(line.startswith("FAIL ") for line in lines)


def test_known_answers(image):
    code, output = run(image, f"+model_params={PARAMS}")
    assert code == 0, output
    assert passed(output), output
    assert " 0 failures" in output, output


def edited(text, key, line):
    """The test file with the line of key replaced (None drops it, a list adds lines after it)."""
    lines = []
    for old in text.splitlines():
        if old.split("#")[0].split()[:1] == [key]:
            if line is None:
                continue
            if isinstance(line, list):
                lines.append(old)
                lines.extend(line)
                continue
            old = line
        lines.append(old)
    return "\n".join(lines) + "\n"


THRESHOLDS = "-56.5 -48.5 -40.5 -32.5 -24.5 -16.5 -8.5 -0.5 7.5 15.5 23.5 31.5 39.5 47.5 55.5 63.5"

BROKEN = {
    "missing": ("dco_temp_slope", None, "missing key dco_temp_slope"),
    "repeated": ("vdd", ["vdd 0.70"], "repeated key vdd"),
    "unknown": ("vdd", ["dco_gain_hz 4.1e6"], "unknown key dco_gain_hz"),
    "garbled": ("refbuf_delay_ps", "refbuf_delay_ps 25x", "garbled value 25x"),
    "empty": ("outdrv_delay_ps", "outdrv_delay_ps", "outdrv_delay_ps takes 1 values, found 0"),
    "short": ("tdc_thresholds_ps", "tdc_thresholds_ps " + THRESHOLDS.rsplit(" ", 1)[0],
              "tdc_thresholds_ps takes 16 values, found 15"),
    "descending": ("tdc_thresholds_ps", "tdc_thresholds_ps " + THRESHOLDS.replace("7.5 15.5", "15.5 7.5"),
                   "not ascending"),
    "band": ("dco_period_fine127_ps", "dco_period_fine127_ps" + " 90.0" * 32, "not slower at fine 127"),
    "weights_missing": ("dco_fine_weights", None, "missing key dco_fine_weights"),
    "weights_short": ("dco_fine_weights", "dco_fine_weights 1 2 4 8 16 32", "dco_fine_weights takes 7 values, found 6"),
    "weights_not_monotonic": ("dco_fine_weights", "dco_fine_weights 1 2 4 6 18 32 64",
                              "dco_fine_weights of bit 3 is not above the bits below it"),
    "weights_sum": ("dco_fine_weights", "dco_fine_weights 1 2 4 8 16 32 65", "add up to 128.0000, not 127"),
    "curvature": ("dco_fine_curvature", "dco_fine_curvature 0.8", "outside -0.1 to 0.1"),
    "sub_weights_missing": ("dco_sub_weights", None, "missing key dco_sub_weights"),
    "sub_weights_short": ("dco_sub_weights", "dco_sub_weights 0.15 0.31 0.62", "dco_sub_weights takes 4 values, found 3"),
    "sub_weights_negative": ("dco_sub_weights", "dco_sub_weights 0.15 -0.31 0.62 1.23",
                             "dco_sub_weights of bit 1 is not positive"),
    "sub_weights_sum": ("dco_sub_weights", "dco_sub_weights 0.5 1 2 4", "add up to 7.5000 fine codes"),
    "retime_edge_missing": ("retime_edge", None, "missing key retime_edge"),
    "retime_edge_garbled": ("retime_edge", "retime_edge both", "retime_edge is both, not falling or rising"),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_parameter_file_is_fatal(image, tmp_path, case):
    key, line, message = BROKEN[case]
    path = tmp_path / "params.txt"
    path.write_text(edited(PARAMS.read_text(), key, line))
    code, output = run(image, f"+model_params={path}")
    assert code != 0, output
    assert not passed(output), output
    assert message in output, output


def test_missing_parameter_file_is_fatal(image, tmp_path):
    code, output = run(image, f"+model_params={tmp_path / 'absent.txt'}")
    assert code != 0, output
    assert "can't open" in output, output


def test_missing_plusarg_is_fatal(image):
    code, output = run(image)
    assert code != 0, output
    assert "no +model_params=PATH" in output, output


def with_splits(tmp_path, split, early_split):
    text = edited(PARAMS.read_text(), "tdc_splits_ps", "tdc_splits_ps " + " ".join([f"{split:g}"] * 16))
    text = edited(text, "tdc_early_split_ps", f"tdc_early_split_ps {early_split:g}")
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def test_tdc_leans_toward_its_previous_bit(image, tmp_path):
    code, output = run(image, f"+model_params={with_splits(tmp_path, 4.0, 6.0)}", "+tdc_memory")
    assert code == 0, output
    assert passed(output), output


@pytest.mark.parametrize("split, early_split", [(0.0, 0.0), (-4.0, -6.0), (8.0, 12.0)])
def test_tdc_memory_check_catches_no_split_a_crossed_one_and_twice_it(image, tmp_path, split, early_split):
    code, output = run(image, f"+model_params={with_splits(tmp_path, split, early_split)}", "+tdc_memory")
    assert not passed(output), output
