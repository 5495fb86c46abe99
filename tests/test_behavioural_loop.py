import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import trim_bench  # noqa: E402

DECKS = ROOT / "tests" / "behavioural"

LOCK_CODE = 2
JUDGED = 16
# the load edge and the skipped edge come ahead of the first edge at which the filter runs
LEAD_RECORDS = 2
RECORDS = 120
HALF_DCO_PERIOD_PS = 100.0
LOCK_FINE = 64.4167
LEAD_EDGES = (2, 26, 41, 106, 121)
STOP_LINE = "tran 1p 487n 0 5p"
BLOCKS_LINE = ".include behavioural_blocks.inc"
RESET_LINE = "vreset reset 0 pwl(0 {vdd} 20p {vdd} 40p 0 1n 0 1.02n {vdd})"

# the behavioural DCO gives 2.44 MHz a code above fine 64 and 2.6 below, so g is 0.244 to 0.26
TRIM_G = 0.25
TRIM_STOP_NS = 1400


def settings(integrator, **changes):
    """Overrides of the behavioural loop: band 16 at 5.0 GHz, the gains of g = 0.25."""
    values = loop_bench.logic_settings(16, integrator, 0.66, 0.010)
    values.update(changes)
    return values


@dataclass
class Run:
    codes: list
    fines: list
    leads: dict
    cpu_seconds: float
    load_fine: int


def require(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is missing")


@pytest.fixture(scope="module")
def cosim(tmp_path_factory):
    # an image of this test process's own, since parallel workers would rebuild build/cosim together
    require("iverilog")
    require("ngspice")
    folder = tmp_path_factory.mktemp("cosim")
    result = subprocess.run(["make", "-C", str(ROOT), "cosim", f"COSIM_DIR={folder}"], capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    image = folder / loop_bench.COSIM_IMAGE.name
    assert image.stat().st_size > 0
    return image


def read_trace(path):
    """TDC codes and the load codes that the DCO sees, fine + fine_sub/6.5."""
    codes, fines = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 15:
            raise AssertionError(f"{path}:{number}: garbled record {line!r}")
        codes.append(int(fields[1]))
        fines.append(int(fields[3]) + int(fields[4]) / 6.5)
    if not codes:
        raise AssertionError(f"{path}: no records")
    return codes, fines


def logic_include(overrides):
    instance = loop_bench.cosim_instance("ref_clk", "div_clk", "rst_n", loop_bench.WORD, loop_bench.OUTPUTS)
    return loop_bench.digital_overrides(overrides) + "\n" + instance + "\n"


def run_deck(deck, folder, cosim, overrides, stop_ns=None):
    """Runs a deck of tests/behavioural, or a copy of it that stops at stop_ns."""
    folder.mkdir()
    if overrides is not None:
        (folder / "akita_logic.inc").write_text(logic_include(overrides))
    (folder / cosim.name).symlink_to(cosim)
    path = DECKS / deck
    records = RECORDS
    if stop_ns is not None:
        text = path.read_text()
        assert STOP_LINE in text and BLOCKS_LINE in text
        path = folder / deck
        path.write_text(text.replace(STOP_LINE, f"tran 1p {stop_ns}n 0 5p")
                        .replace(BLOCKS_LINE, f".include {DECKS / 'behavioural_blocks.inc'}"))
        records = (stop_ns - 2) // 4 + 1 - LEAD_RECORDS
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = result.stdout + result.stderr
    leads = {int(edge): float(value) for edge, value in re.findall(r"^lead_ps_(\d+) = (\S+)$", output, re.M)}
    if result.returncode != 0 or set(leads) != set(LEAD_EDGES):
        raise AssertionError(f"{deck} did not finish (exit {result.returncode}):\n{output[-3000:]}")
    codes, fines = read_trace(folder / loop_bench.TRACE)
    if len(codes) != LEAD_RECORDS + records:
        raise AssertionError(f"{len(codes)} records, {LEAD_RECORDS + records} expected")
    print(f"\n{deck} in {folder.name}: {cpu:.1f} s CPU, leads {leads}")
    return Run(codes[LEAD_RECORDS:], fines[LEAD_RECORDS:], leads, cpu, fines[0])


def locked(run, last):
    """Every code of the last 16 records up to record `last` within 2, and no cycle slipped.

    Record r holds the code of the divider edge paired with reference rising edge r + 1. When the
    divider edge sits within half a DCO period of its own reference edge at both ends of the window,
    exactly 15 N DCO cycles lie between them.
    """
    if len(run.codes) < last:
        raise AssertionError(f"{len(run.codes)} records, {last} needed")
    window = run.codes[last - JUDGED:last]
    first_edge, last_edge = last - JUDGED + 2, last + 1
    in_step = all(abs(run.leads[edge]) < HALF_DCO_PERIOD_PS for edge in (first_edge, last_edge))
    return all(abs(code) <= LOCK_CODE for code in window) and in_step


def test_locks_from_8_lsb(cosim, tmp_path):
    run = run_deck("loop_behavioural.sp", tmp_path / "lock", cosim, settings(LOCK_FINE))
    assert run.load_fine == round(LOCK_FINE)
    assert run.codes[0] == 8
    assert 64.0 <= run.leads[2] < 72.0
    assert locked(run, 40), run.codes[:40]
    mean_fine = sum(run.fines[40 - JUDGED:40]) / JUDGED
    assert abs(mean_fine - LOCK_FINE) <= 1.0


@pytest.mark.parametrize("offset", [5, -5])
def test_settles_from_offset_preset(cosim, tmp_path, offset):
    run = run_deck("loop_behavioural.sp", tmp_path / f"offset{offset:+d}", cosim, settings(LOCK_FINE + offset))
    assert locked(run, RECORDS), run.codes
    # a preset above the lock code makes the DCO slow, so the codes stay negative while the integrator comes down
    assert all(code * offset <= 0 for code in run.codes[10:40])


def test_inverted_sign_does_not_lock(cosim, tmp_path):
    run = run_deck("loop_behavioural_inverted.sp", tmp_path / "inverted", cosim, settings(LOCK_FINE))
    assert not locked(run, 40)
    assert not locked(run, RECORDS)


def test_missing_overrides_stop_the_run(cosim, tmp_path):
    with pytest.raises(AssertionError, match="did not finish"):
        run_deck("loop_behavioural.sp", tmp_path / "bad", cosim, None)


def stopped_run(folder, cosim, overrides, title=None, reset=None):
    """The first 40 ns of the lock deck, or of a copy with its own title line and reset pulse; returns
    the ngspice output and the trace's lines."""
    folder.mkdir()
    (folder / "akita_logic.inc").write_text(logic_include(overrides))
    (folder / cosim.name).symlink_to(cosim)
    lines = (DECKS / "loop_behavioural.sp").read_text().splitlines()
    text = "\n".join(lines[1:]) + "\n"
    assert STOP_LINE in text and BLOCKS_LINE in text and RESET_LINE in text
    text = (text.replace(STOP_LINE, "tran 1p 40n 0 5p")
            .replace(BLOCKS_LINE, f".include {DECKS / 'behavioural_blocks.inc'}")
            .replace(RESET_LINE, reset or RESET_LINE))
    path = folder / "loop_behavioural.sp"
    path.write_text(f"{title or lines[0]}\n{text}")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr, (folder / loop_bench.TRACE).read_text().splitlines()


def test_presets_reach_the_logic_through_the_registers(cosim, tmp_path):
    output, trace = stopped_run(tmp_path / "good", cosim, settings(LOCK_FINE))
    assert "akita_logic_cosim" not in output, output[-2000:]
    # the skipped edge: fine and the integrator as loaded, the bank and its state as reset
    fields = trace[1].split()
    assert fields[3:10] == ["64", "0", "64.4167022705", "32768", "0", "0", "19037"]
    # integrator_quarter, held_before, the bank's offset, its mode (cleared by the load) and kept code
    assert fields[10:] == ["0", "0", "0", "0", "0"]
    assert len(trace) == 11


def test_refused_ratio_stops_the_run(cosim, tmp_path):
    # P 7 and S 0 make N = 28, which the register block refuses
    output, trace = stopped_run(tmp_path / "ratio", cosim, settings(LOCK_FINE, ratio_p=7))
    assert "Error: akita_logic_cosim: register 0x04 refused 0x0000001c" in output, output[-2000:]
    assert trace[1:] == ["error register 0x04 refused 0x0000001c"]
    with pytest.raises(loop_bench.MeasurementError):
        loop_bench.read_status(tmp_path / "ratio" / loop_bench.STATUS)


def test_presets_after_the_reset_stop_the_run(cosim, tmp_path):
    output, trace = stopped_run(tmp_path / "late", cosim, settings(LOCK_FINE),
                                title="deliberate test bug: the reset pulse ends before the presets are written",
                                reset="vreset reset 0 pwl(0 {vdd} 20p {vdd} 40p 0 0.1n 0 0.12n {vdd})")
    assert "Error: akita_logic_cosim: rst_n rose before the presets were written" in output, output[-2000:]
    assert trace[1:] == ["error rst_n rose before the presets were written"]


def test_bridged_wiring_and_reset_values(cosim, tmp_path):
    folder = tmp_path / "wiring"
    folder.mkdir()
    (folder / cosim.name).symlink_to(cosim)
    result = subprocess.run(["ngspice", "-b", str(DECKS / "cosim_wiring.sp")], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    output = result.stdout + result.stderr
    codes = {when: [round(float(value), 3) for value in values.split()]
             for when, values in re.findall(r"^codes_(\S+) = (.+)$", output, re.M)}
    assert result.returncode == 0, output
    # fine, fine_sub, band, p, s, dco_en: reset values, then the presets, then 64.25 + 3.5 (the code plus half
    # a code in lock) carried by fine 67 and the sub-LSB bank (5, 5 and 4 units of 1/6.5 code), whose bits a
    # reversed order would read as 10, 10 and 2
    assert codes == {
        "1.5n": [64, 0, 16, 5, 0, 0],
        "5n": [64, 0, 3, 4, 1, 1],
        "9n": [64, 0, 3, 4, 1, 1],
        "11n": [67, 5, 3, 4, 1, 1],
        "15n": [67, 5, 3, 4, 1, 1],
        "19n": [67, 4, 3, 4, 1, 1],
    }, output[-2000:]
    trace = (folder / loop_bench.TRACE).read_text().splitlines()
    records = [line.split() for line in trace if not line.startswith("#")]
    assert len(records) == 5
    assert [record[3:6] for record in records[:2]] == [["64", "0", "64.2500000000"]] * 2
    # in lock fine sits one code under the rounded target and the bank carries the rest
    assert [record[1:4] for record in records[2:]] == [["3", "0", "67"]] * 3
    status = loop_bench.read_status(folder / loop_bench.STATUS)
    assert [record["band"] for record in status] == [3] * 5
    assert [record["state"] for record in status[1:]] == [loop_bench.STATE_TRACK] * 4
    assert [(record["kp"], record["ki"]) for record in status[1:]] == [(1024, 0)] * 4


def test_trim_on_behavioural_blocks(cosim, tmp_path):
    run = run_deck("loop_behavioural.sp", tmp_path / "trim", cosim, settings(LOCK_FINE, gain_override=0),
                   stop_ns=TRIM_STOP_NS)
    status = loop_bench.read_status(tmp_path / "trim" / loop_bench.STATUS)
    result = trim_bench.trim_result(status)
    print(f"trim: {result}")
    assert result["trim_g"] == pytest.approx(TRIM_G, rel=0.10)
    assert result["trim_kp"] * result["trim_g"] == pytest.approx(0.165, rel=0.02)
    assert result["trim_ki"] * result["trim_g"] == pytest.approx(0.0025, rel=0.02)
    assert result["trim_final_state"] == loop_bench.STATE_LOCK
    assert all(abs(code) <= LOCK_CODE for code in run.codes[-JUDGED:]), run.codes[-40:]
