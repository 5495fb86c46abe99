import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "plot_phase_noise.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
BUDGET = """# test budget
f_osc 5.0e9
dco_white 3.5e4
dco_flicker 5.3e10
tdc_lsb 6.95e-12
fine_step 3.28e-12
sub_unit 0.1538
sub_dither 0.0625
trim_g 0.4717
kp 0.3496
ki 0.00529
reference_variance 1.9e-26
reference_flicker 2e-30
divider_variance 7e-26
divider_flicker 8e-30
output_variance 1.4e-26
output_flicker 1.3e-30
deterministic 4e-13
"""


def run_plot(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def test_plot_from_a_budget_file(tmp_path):
    budget = tmp_path / "noise_budget.txt"
    budget.write_text(BUDGET)
    output = tmp_path / "phase_noise.png"
    result = run_plot(budget, "--run", "test run", "--out", output)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == PNG_SIGNATURE
    assert 5000 < output.stat().st_size < 100_000


def test_plot_refuses_a_garbled_or_missing_budget(tmp_path):
    budget = tmp_path / "noise_budget.txt"
    budget.write_text(BUDGET.replace("kp 0.3496\n", ""))
    output = tmp_path / "phase_noise.png"
    assert run_plot(budget, "--run", "test run", "--out", output).returncode != 0
    assert run_plot(tmp_path / "missing.txt", "--run", "test run", "--out", output).returncode != 0
    assert not output.exists()
