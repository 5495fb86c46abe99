import pathlib
import sys
import threading
import time

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402


class StubBench(model_bench.Bench):
    """The three parts with known answers and delays, so that side by side they overlap."""

    def __init__(self, delays, failing=None):
        super().__init__("header.sp", "netlist.spice", "run", 0.7, 25.0, "tt")
        self.delays = delays
        self.failing = failing
        self.running = 0
        self.most = 0
        self.lock = threading.Lock()

    def part(self, name, result):
        with self.lock:
            self.running += 1
            self.most = max(self.most, self.running)
        time.sleep(self.delays[name])
        with self.lock:
            self.running -= 1
        if name == self.failing:
            raise MeasurementError(f"{name} failed")
        self.cpu[name] = 1.0
        return result

    def measure_dco(self):
        return self.part("dco", {"dco_start_cycles": 1.3, "shared": "dco"})

    def measure_divider(self):
        return self.part("divider", {"divider_delay_ps": 167.2, "shared": "divider"})

    def measure_tdc(self):
        return self.part("tdc", {"tdc_early_ps": -1.3, "shared": "tdc"})


DELAYS = {"dco": 0.2, "divider": 0.02, "tdc": 0.05}


def test_side_by_side_gives_the_values_in_turn():
    alone = StubBench(DELAYS).measure()
    beside = StubBench(DELAYS).measure(2)
    assert beside == alone
    # a key that two parts return keeps the later part's value in both
    assert beside["shared"] == "tdc"
    assert beside["dco_start_cycles"] == 1.3 and beside["divider_delay_ps"] == 167.2


def test_in_turn_when_the_first_part_is_the_fastest():
    delays = {"dco": 0.02, "divider": 0.2, "tdc": 0.05}
    assert StubBench(delays).measure(2) == StubBench(delays).measure()


def test_workers_bound_the_parts_running_at_once():
    single, double = StubBench(DELAYS), StubBench(DELAYS)
    single.measure()
    double.measure(2)
    assert single.most == 1
    assert double.most == 2


@pytest.mark.parametrize("workers", [1, 2])
@pytest.mark.parametrize("failing", ["dco", "tdc"])
def test_a_failing_part_fails_the_fit(workers, failing):
    with pytest.raises(MeasurementError, match=f"{failing} failed"):
        StubBench(DELAYS, failing).measure(workers)


@pytest.mark.parametrize("workers", [1, 2])
def test_narrowed_is_set_once_one_part_is_left(workers):
    bench = StubBench(DELAYS)
    narrowed = threading.Event()
    seen = {}

    def watch():
        narrowed.wait()
        seen["running"] = bench.running
        seen["at"] = time.monotonic()

    watcher = threading.Thread(target=watch)
    watcher.start()
    begun = time.monotonic()
    bench.measure(workers, narrowed)
    watcher.join()
    assert seen["running"] <= 1
    if workers == 2:
        # the divider and the TDC end after 0.07 s, the DCO after 0.2 s
        assert 0.06 < seen["at"] - begun < 0.18


def test_narrowed_is_not_set_while_two_parts_run():
    bench = StubBench({"dco": 0.2, "divider": 0.2, "tdc": 0.05})
    narrowed = threading.Event()
    thread = threading.Thread(target=bench.measure, args=(2, narrowed))
    thread.start()
    time.sleep(0.1)
    assert not narrowed.is_set()
    thread.join()
    assert narrowed.is_set()
