import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_bench  # noqa: E402
from model.params import read_params  # noqa: E402

SOURCES = [ROOT / "model" / name for name in ("model_params_pkg.sv", "dco_model.sv", "retime_model.sv")]
BENCH = ROOT / "tests" / "model" / "tb_model_laws.sv"
PARAMS = ROOT / "tests" / "cases" / "model_params_test.txt"
CODES = [0, 1, 63, 64, 86, 87, 88, 127]

# band 10 of the test file runs from 200.0 ps at fine 0 to 225.4 ps at fine 127
LOW, HIGH = 200.0, 225.4
CURVED_WEIGHTS = [0.9, 2.0, 4.0, 8.0, 16.0, 32.0, 64.1]
CURVATURE = 0.03


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is missing")


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    require("iverilog")
    require("vvp")
    path = tmp_path_factory.mktemp("laws") / "tb_model_laws.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "tb_model_laws", "-o", str(path),
                            *map(str, SOURCES), str(BENCH)], capture_output=True, text=True, timeout=120)
    if build.returncode != 0:
        pytest.fail(f"iverilog failed:\n{build.stdout}{build.stderr}")
    return path


def with_lines(tmp_path, replacements):
    text = PARAMS.read_text()
    for key, line in replacements.items():
        text = re.sub(rf"^{key} .*$", line, text, count=1, flags=re.M)
    path = tmp_path / "params.txt"
    path.write_text(text)
    return path


def simulate(image, params):
    run = subprocess.run(["vvp", "-n", str(image), f"+model_params={params}"], capture_output=True, text=True,
                         timeout=120)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert "done" in output.splitlines(), output
    assert "ERROR" not in output, output
    periods = {int(fine): float(value)
               for fine, value in re.findall(r"^period band 10 fine (\d+) ([-0-9.]+)$", output, re.M)}
    captures = [(int(word, 16), float(time)) for word, time in re.findall(r"^retime q (\w+) at ([0-9.]+)$", output, re.M)]
    return periods, captures


def expected_period(fine, weights, curvature):
    share = sum(weight for bit, weight in enumerate(weights) if fine >> bit & 1) / sum(weights)
    return LOW + (HIGH - LOW) * (share + curvature * share * (1 - share))


def test_binary_weights_without_bend_give_the_linear_law(image):
    periods, _ = simulate(image, PARAMS)
    assert sorted(periods) == CODES
    for fine in CODES:
        assert periods[fine] == pytest.approx(LOW + (HIGH - LOW) * fine / 127, abs=1e-3)


def test_curved_law_with_a_light_lowest_bit(image, tmp_path):
    params = with_lines(tmp_path, {
        "dco_fine_weights": "dco_fine_weights " + " ".join(map(str, CURVED_WEIGHTS)),
        "dco_fine_curvature": f"dco_fine_curvature {CURVATURE}",
    })
    periods, _ = simulate(image, params)
    for fine in CODES:
        assert periods[fine] == pytest.approx(expected_period(fine, CURVED_WEIGHTS, CURVATURE), abs=1e-3)
    assert periods[88] == pytest.approx(217.7819, abs=1e-3)
    # the carry into bit 3 is steeper than the step after it, by the light lowest bit
    assert periods[88] - periods[87] > 1.05 * (periods[87] - periods[86])


@pytest.mark.parametrize("edge, wanted", [
    ("falling", [(0x15a5a, 4030.0), (0x00ff0, 7030.0)]),
    ("rising", [(0x0a5a5, 2030.0), (0x00ff0, 6030.0)]),
])
def test_retime_captures_on_the_given_edge(image, tmp_path, edge, wanted):
    params = with_lines(tmp_path, {"retime_edge": f"retime_edge {edge}"})
    _, captures = simulate(image, params)
    assert [word for word, _ in captures] == [word for word, _ in wanted]
    for (_, time), (_, want) in zip(captures, wanted):
        assert time == pytest.approx(want, abs=1e-3)


def test_trim_bench_model_g_reads_the_slope_near_the_target():
    values = read_params(PARAMS)
    values["dco_fine_weights"] = CURVED_WEIGHTS
    values["dco_fine_curvature"] = CURVATURE
    # band 9 runs from 190.0 to 215.4 ps, so 200 ps (5.0 GHz) lies at fine 49
    low, high = 190.0, 215.4

    def period(fine):
        return low + (high - low) * (expected_period(fine, CURVED_WEIGHTS, CURVATURE) - LOW) / (HIGH - LOW)

    code = min(range(128), key=lambda fine: abs(period(fine) - 200.0))
    assert code == 49
    slope = (period(57) - period(41)) / 16
    assert trim_bench.model_g(values, 9) == pytest.approx(slope * 5.0e9 * 4e-9 / 8.0, rel=1e-6)
    assert trim_bench.model_g(values, 9) != pytest.approx(0.2 * 5.0e9 * 4e-9 / 8.0, rel=1e-3)
