import subprocess
import sys
from pathlib import Path

import numpy as np

from measure_signals import VDD, closed_loop_run

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "plot_lock.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run_plot(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def pull_in_trace(folder):
    codes = np.array([8, 8, 8, 7, 5, 4, 3, 2, 2, 1, 1, 0, 1, 0, -1, 0, 1, 0, 0, -1, 0, 1, 0, 0])
    fines = np.array([60, 62, 64, 65, 66, 66, 66, 66] + [66] * 16)
    subs = np.array([0] * 6 + [5, 6] + [7, 9, 8, 6] * 4)
    return closed_loop_run(folder, codes=codes, fines=fines, fine_subs=subs)


def test_plot_from_trace(tmp_path):
    _, trace, _, _ = pull_in_trace(tmp_path)
    output = tmp_path / "lock_tt.png"
    result = run_plot(trace, "-o", output, "--corner", "tt")
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == PNG_SIGNATURE
    assert output.stat().st_size > 5000


def test_plot_with_waveforms(tmp_path):
    wrdata, trace, _, _ = pull_in_trace(tmp_path)
    output = tmp_path / "lock_ss.png"
    result = run_plot(trace, "-o", output, "--corner", "ss", "--wrdata", wrdata, "--vdd", VDD)
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == PNG_SIGNATURE


def test_plot_of_garbled_or_missing_trace_fails(tmp_path):
    output = tmp_path / "lock.png"
    assert run_plot(tmp_path / "absent.txt", "-o", output, "--corner", "tt").returncode != 0
    garbled = tmp_path / "trace.txt"
    garbled.write_text("1.0 0 0 64 0 64.0 32768 0 0 19037\n2.0 zero 0 64 0 64.0 32768 0 0 5947\n")
    assert run_plot(garbled, "-o", output, "--corner", "tt").returncode != 0
    assert not output.exists()


def test_plot_of_trace_without_the_bank_fails(tmp_path):
    output = tmp_path / "lock.png"
    old = tmp_path / "trace.txt"
    old.write_text("1.0 0 0 64 64.0\n2.0 0 0 64 64.0\n")
    result = run_plot(old, "-o", output, "--corner", "tt")
    assert result.returncode != 0
    assert "fields" in result.stderr
    assert not output.exists()
