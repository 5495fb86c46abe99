import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "plot_model_lock.py"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def run_plot(*arguments):
    command = [sys.executable, str(SCRIPT), *map(str, arguments)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def lock_trace(path):
    lines = ["release 20.300"]
    for k in range(1200):
        state = 1 if k < 16 else 2 if k < 600 else 4 if k < 700 else 5 if k < 850 else 8 if k < 900 else 9
        band = 16 if k < 100 else 9
        fine = 64 if k < 600 else 60 + k % 3
        code = 8 if 600 <= k < 620 else k % 3 - 1
        lines.append(f"cycle {2.025 + 4 * k:.3f} {state} {band} {fine} {code} {fine:.5f} {int(k >= 900)} 0")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_plot_of_a_lock(tmp_path):
    output = tmp_path / "model_lock_tt.png"
    result = run_plot(lock_trace(tmp_path / "trace.txt"), "-o", output, "--title", "model bench, tt")
    assert result.returncode == 0, result.stderr
    assert output.read_bytes()[:8] == PNG_SIGNATURE
    assert 5000 < output.stat().st_size < 60000


def test_plot_of_a_missing_garbled_or_unlocked_trace_fails(tmp_path):
    output = tmp_path / "lock.png"
    assert run_plot(tmp_path / "absent.txt", "-o", output, "--title", "x").returncode != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("release 20.3\ncycle 22.0 2 16 64 0 64.0 0 0\ncycle 26.0 2 sixteen 64 0 64.0 0 0\n")
    assert run_plot(garbled, "-o", output, "--title", "x").returncode != 0
    unlocked = tmp_path / "unlocked.txt"
    unlocked.write_text("release 20.3\ncycle 22.0 2 16 64 0 64.0 0 0\ncycle 26.0 2 16 64 0 64.0 0 0\n")
    assert run_plot(unlocked, "-o", output, "--title", "x").returncode != 0
    assert not output.exists()
