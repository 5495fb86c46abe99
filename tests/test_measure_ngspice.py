import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from measure.cli import main

# ideal sources, since the deck checks only the table format and the current sign
DECK = """\
wrdata format and supply sign
vsupply vdd 0 0.7
rload vdd 0 140
vsupply_dco vdd_dco 0 0.7
rload_dco vdd_dco 0 350
vref ref_clk 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vout clk_out 0 pulse(0 0.7 1.1n 10p 10p 90p 200p)
.control
set num_threads=1
tran 5p 70n
set wr_singlescale
set wr_vecnames
wrdata run.txt v(ref_clk) v(clk_out) i(vsupply) i(vsupply_dco)
echo "analysis finished"
.endc
.end
"""


def test_ngspice_table_and_supply_sign(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    (tmp_path / "format.sp").write_text(DECK)
    result = subprocess.run([ngspice, "-b", "format.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "analysis finished" in result.stdout, result.stdout + result.stderr

    trace = tmp_path / "trace.txt"
    trace.write_text("".join(f"{5.9 + 4 * k:.3f} {(-1) ** k} {1 - k % 2} 64 0 64.0 32768 0 0 19037 0 0 0 1 0\n"
                             for k in range(17)))
    status = main(["--wrdata", str(tmp_path / "run.txt"), "--trace", str(trace), "--n", "20",
                   "--vdd", "0.7", "--preset-fine", "64"])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["locked"] == "1"
    assert float(figures["power_mw"]) == pytest.approx(0.7**2 * (1 / 140 + 1 / 350) * 1e3, rel=1e-3)
