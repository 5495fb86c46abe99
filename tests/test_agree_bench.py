import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model import agree  # noqa: E402

SETTINGS = {"ratio_p": 5, "ratio_s": 0, "band_value": 8, "kp_value": 281, "ki_value": 272}


class Runs:
    """Stand-ins for the ngspice runs of the bench, which record when each ran and how many ran at once."""

    def __init__(self, prepare_s=0.05, wide_s=0.3, narrow_s=0.3, step_s=0.1, failing=None):
        self.prepare_s, self.wide_s, self.narrow_s, self.step_s = prepare_s, wide_s, narrow_s, step_s
        self.failing = failing
        self.lock = threading.Lock()
        self.running = 0
        self.most = 0
        self.times = {}

    def process(self, name, seconds):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
            self.times[name] = [time.monotonic(), None]
        time.sleep(seconds)
        with self.lock:
            self.running -= 1
            self.times[name][1] = time.monotonic()

    def prepare(self, header, netlist, vdd, folder, phase_steps):
        self.process("prepare", self.prepare_s)
        return {"lsb": 6.75e-12, "second_edge": 10e-9, "settings": dict(SETTINGS)}

    def fit(self, narrowed):
        wide = [threading.Thread(target=self.process, args=(f"fit{k}", self.wide_s)) for k in range(2)]
        for thread in wide:
            thread.start()
        for thread in wide:
            thread.join()
        if self.failing == "wide":
            raise MeasurementError("the fit failed early")
        narrowed.set()
        self.process("fit_last", self.narrow_s)
        if self.failing == "narrow":
            raise MeasurementError("the fit failed late")
        return {"tdc_thresholds_ps": [6.75 * (k - 7.5) for k in range(16)]}, pathlib.Path("model_params.txt")

    def transistor_run(self, header, netlist, vdd, folder, settings, edges, stop):
        self.process(folder.name, self.step_s)
        return {"cpu_s": self.step_s}


@pytest.fixture
def bench(monkeypatch, tmp_path):
    def make(**options):
        runs = Runs(**options)
        monkeypatch.setattr(loop_bench, "prepare", runs.prepare)
        monkeypatch.setattr(loop_bench, "write_spiceinit", lambda folder: None)
        monkeypatch.setattr(loop_bench, "link_cosim", lambda folder: None)
        monkeypatch.setattr(agree, "transistor_run", runs.transistor_run)
        monkeypatch.setattr(agree, "compile_model", lambda sources, folder: folder / "agree_tb.vvp")
        monkeypatch.setattr(agree, "transistor_response", lambda folder, vdd: folder.name)
        monkeypatch.setattr(agree, "compare", lambda name, transistor, model_run, step: {
            "error_pct": {"phase_step": 12.5, "frequency_step": 7.25}[transistor], "start_cycle": -1,
            "start_offset": -6.5e-12, "response_ps": 22.0, "table": [(-1, -6.5, -6.4)]})

        def run():
            return agree.run_bench("header.sp", "netlist.spice", tmp_path, 0.7, 25.0, "tt", runs.fit, [])
        return runs, run
    return make


def test_step_runs_wait_for_the_start_routine_and_the_narrowed_fit(bench, capsys):
    runs, run = bench()
    assert run() == 0
    begun = min(runs.times[name][0] for name in agree.STEPS)
    assert begun >= runs.times["prepare"][1]
    assert begun >= max(runs.times["fit0"][1], runs.times["fit1"][1])
    assert runs.times["fit_last"][0] < runs.times["phase_step"][1]
    assert runs.most == 3
    printed = capsys.readouterr().out
    assert "phase_step_error_pct = 12.50" in printed
    assert "frequency_step_error_pct = 7.25" in printed
    assert "fine_step" not in printed


def test_a_slow_start_routine_is_waited_for(bench):
    runs, run = bench(prepare_s=0.4, wide_s=0.1, narrow_s=0.1)
    assert run() == 0
    assert min(runs.times[name][0] for name in agree.STEPS) >= runs.times["prepare"][1]
    assert runs.most == 3


def test_a_fit_that_fails_before_narrowing_runs_no_step(bench):
    runs, run = bench(failing="wide")
    with pytest.raises(MeasurementError, match="failed early"):
        run()
    assert not set(agree.STEPS) & set(runs.times)


def test_a_fit_that_fails_late_fails_the_bench(bench, capsys):
    runs, run = bench(failing="narrow")
    with pytest.raises(MeasurementError, match="failed late"):
        run()
    assert "error_pct" not in capsys.readouterr().out
