import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "measure" / "stress.py"
sys.path.insert(0, str(ROOT / "benches"))

from measure import stress  # noqa: E402

# level 1 devices on ideal sources, so every terminal follows a known waveform: drain ramps
# 0 to 0.9 V and back, gate 0.2 V in the first run and 0.5 V in the second, source 0, body
# -0.3 V. the device of the cell that is not named sees 2 V and must not count
DECK = """\
stress of known waveforms
.model nch nmos level=1
.subckt cellx d g s b
m1 d g s b nch w=1u l=1u
.ends
.subckt other d g s b
m1 d g s b nch w=1u l=1u
.ends
.subckt wrap d g s b
xinner d g s b cellx
.ends
vd d 0 pwl(0 0 1n 0.9 2n 0)
vg g 0 0.2
vb b 0 -0.3
vh h 0 2
xdut d g 0 b wrap
xspare h 0 0 0 other
.control
set num_threads=1
listing > stress_listing.txt
listing e > stress_expanded.txt
shell {python} {script} plan --logical stress_listing.txt --expanded stress_expanded.txt --prefix stress --every-cell cellx
source stress_save.ctl
source stress_setup.ctl
tran 10p 2n
source stress_peak.ctl
alter vg dc=0.5
tran 10p 2n
source stress_peak.ctl
source stress_write.ctl
echo "analysis finished"
.endc
.end
"""


def run_deck(folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the path"
    (folder / "known.sp").write_text(DECK.format(python=sys.executable, script=SCRIPT))
    result = subprocess.run([ngspice, "-b", "known.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "analysis finished" in result.stdout, result.stdout + result.stderr
    return result


def report(folder, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), "report", "--folder", str(folder), "--prefix", "stress",
                           *extra], capture_output=True, text=True, timeout=60)


def figure(output, name="stress_v"):
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_known_waveforms_through_ngspice(tmp_path):
    run_deck(tmp_path)
    peaks, runs = stress.read_record((tmp_path / "stress_peaks.txt").read_text(), "record")
    assert runs == 2

    result = report(tmp_path, "cellx")
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout) == pytest.approx(1.2, abs=0.005)
    assert "m.xdut.xinner.m1 (cellx) drain to body" in result.stdout


def test_pairs_of_the_known_run(tmp_path):
    run_deck(tmp_path)
    devices = stress.read_devices(tmp_path / "stress_listing.txt", tmp_path / "stress_expanded.txt", ["cellx"])
    assert [device.name for device in devices] == ["m.xdut.xinner.m1"]
    peaks, _ = stress.read_record((tmp_path / "stress_peaks.txt").read_text(), "record")
    by_terminals = {(first, second): peaks[pair] for first, second, pair in devices[0].pairs()}
    assert by_terminals[("drain", "body")] == pytest.approx(1.2, abs=0.005)
    assert by_terminals[("drain", "source")] == pytest.approx(0.9, abs=0.005)
    assert by_terminals[("drain", "gate")] == pytest.approx(0.7, abs=0.005)
    assert by_terminals[("gate", "source")] == pytest.approx(0.5, abs=0.005)
    assert by_terminals[("gate", "body")] == pytest.approx(0.8, abs=0.005)
    assert by_terminals[("source", "body")] == pytest.approx(0.3, abs=0.005)


def test_named_cell_absent_fails(tmp_path):
    run_deck(tmp_path)
    result = report(tmp_path, "cellx", "nocell")
    assert result.returncode != 0
    assert "stress_v =" not in result.stdout
    assert "nocell" in result.stderr


def device(name, drain, gate, source, body):
    return stress.Device(name, "cellx", [drain, gate, source, body])


def record(peaks, runs=3, missed=0, end=None):
    lines = [f"runs {runs} missed {missed}"] + [f"{a} {b} {value}" for (a, b), value in peaks.items()]
    lines.append(f"end {len(peaks) if end is None else end}")
    return "\n".join(lines) + "\n"


PEAKS = {("a", "0"): 0.6, ("b", "0"): 0.9, ("a", "b"): 0.3, ("c", "0"): 0.1}


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_worst_of_two_devices_in_both_orders(order):
    made = {"low": device("n.x.low", "a", "c", "0", "0"), "high": device("n.x.high", "b", "c", "0", "0")}
    peaks = {stress.node_pair(a, b): value for (a, b), value in PEAKS.items()}
    peaks[stress.node_pair("a", "c")] = 0.5
    peaks[stress.node_pair("b", "c")] = 0.8
    value, found, first, second = stress.worst([made[key] for key in order], peaks)
    assert found.name == "n.x.high"
    assert value == pytest.approx(0.9)
    assert (first, second) == ("drain", "source")


def test_pair_order_does_not_matter():
    assert stress.node_pair("b", "a") == stress.node_pair("a", "b") == ("a", "b")
    assert stress.node_pair("0", "a") == stress.node_pair("a", "gnd") == ("a", "0")
    assert stress.node_pair("gnd", "0") is None


def test_device_missing_from_record_fails():
    known = device("n.x.known", "a", "b", "0", "0")
    unknown = device("n.x.unknown", "a", "d", "0", "0")
    peaks = {stress.node_pair(a, b): value for (a, b), value in PEAKS.items()}
    stress.worst([known], peaks)
    with pytest.raises(stress.StressError, match="n.x.unknown"):
        stress.worst([known, unknown], peaks)


@pytest.mark.parametrize("text", [
    "",
    "runs 3\na 0 0.5\nend 1\n",
    record(PEAKS).replace("0.9", "0.9e"),
    record(PEAKS).replace("0.9", "nan"),
    record(PEAKS).replace("0.9", "-0.9"),
    record(PEAKS).replace("b 0 0.9", "b 0.9"),
    record(PEAKS, end=3),
    record(PEAKS, runs=0),
    record(PEAKS, missed=1),
    record(PEAKS).rsplit("end", 1)[0],
    record(PEAKS).replace("c 0 0.1", "a 0 0.1"),
])
def test_garbled_record_fails(text):
    with pytest.raises(stress.StressError):
        stress.read_record(text, "record")


def test_good_record_reads():
    peaks, runs = stress.read_record(record(PEAKS), "record")
    assert runs == 3
    assert peaks[("a", "b")] == 0.3 and peaks[("b", "0")] == 0.9


def test_garbled_listing_fails():
    good = "\ttitle\n\n     1 : title\n     2 : .subckt cellx d g s b\n     3 : m1 d g s b nch\n     4 : .ends\n     5 : .end\n"
    assert stress.listing_lines(good, "listing")[-1] == ".end"
    with pytest.raises(stress.StressError):
        stress.listing_lines(good.replace("     5 : .end\n", ""), "listing")
    with pytest.raises(stress.StressError):
        stress.listing_lines(good + "something else\n", "listing")
    with pytest.raises(stress.StressError):
        stress.cell_instances(["xa d g s b undefined", ".end"], {"cellx"})


def test_device_without_terminals_fails():
    with pytest.raises(stress.StressError):
        stress.devices_of(["n.xa.n1 d g nch nfin=2"], {"xa": "cellx"})


def test_report_without_record_fails(tmp_path):
    run_deck(tmp_path)
    (tmp_path / "stress_peaks.txt").unlink()
    result = report(tmp_path, "cellx")
    assert result.returncode != 0 and "stress_v =" not in result.stdout


def test_stress_check_connects_ports_by_name():
    import dco_stress_check

    text = ".subckt dco band0 band1 fine0 fine_sub3 en clk\n+ div vdd vss_dco\nN1 a b c d pmos_lvt\n.ends\n"
    codes, nets = dco_stress_check.dco_ports(text)
    assert codes == ["band0", "band1", "fine0", "fine_sub3"]
    assert nets == ["band0", "band1", "fine0", "fine_sub3", "en", "clk", "div", "vdd_dco", "vss_dco"]
    with pytest.raises(RuntimeError, match="trim0"):
        dco_stress_check.dco_ports(".subckt dco band0 trim0 en clk div vdd vss\n.ends\n")
    with pytest.raises(RuntimeError):
        dco_stress_check.dco_ports(".subckt other a b\n.ends\n")
    assert dco_stress_check.stress_limit() == pytest.approx(0.81)
