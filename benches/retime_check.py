#!/usr/bin/env python3
"""Retime capture edge and latency from one short TDC run at tt, through the model bench's own deck
and fit."""

import argparse
import os
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model_bench  # noqa: E402
import spice  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

CORNER = "tt"
EDGE = "falling"

# source offsets in ps, each near the middle of a code of the tt fit (the ports see about 10 ps
# more), so that no word is left out as unsettled; the code jumps every cycle, so that one latency
# alone matches
OFFSETS_PS = (-47, 8, -33, 35, -20, 48, -70, 21, -6, 65, -27, 28)
WARMUP_PS = -126


def judge(edge, latency, expected_edge=EDGE, expected_latency=None):
    """What is wrong with a capture edge and latency against the architecture's, as lines."""
    if expected_latency is None:
        expected_latency = model_bench.RETIME_LATENCY[expected_edge]
    if edge not in model_bench.RETIME_LATENCY:
        raise MeasurementError(f"retime: no capture edge {edge!r}")
    if not isinstance(latency, int) or latency < 0:
        raise MeasurementError(f"retime: latency {latency!r} is not a count of cycles")
    problems = []
    if edge != expected_edge:
        problems.append(f"retime: capture on the {edge} edge of ref_clk, the {expected_edge} edge expected")
    if latency != expected_latency:
        problems.append(f"retime: {latency} cycles of latency, {expected_latency} expected")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "retime_check",
                        help="run folder")
    args = parser.parse_args(argv)

    folder = args.out.resolve()
    header, netlist, vdd = spice.corner_environment(CORNER, folder, "model")
    temp = float(spice.corner_entry(CORNER)["temp"])
    bench = model_bench.Bench(header, netlist, folder, vdd, temp, CORNER)

    wall = time.time()
    run = bench.tdc_run("retime", [offset * 1e-12 for offset in OFFSETS_PS], WARMUP_PS * 1e-12)
    _, edge, delay, settled, latency = bench.check_retime(run)
    words = [sample[1] for sample in run["samples"]]
    print(f"retime: TDC codes {' '.join(map(str, words))}")
    print(f"retime: {len(settled) - sum(settled)} of {len(settled)} TDC words not settled "
          f"{model_bench.RETIME_SETUP * 1e12:.0f} ps before the falling ref_clk edge, left out of the latency")
    print(f"retime_edge = {edge}")
    print(f"retime_delay_ps = {delay * 1e12:.2f}")
    print(f"retime_latency_cycles = {latency}")
    print(f"retime_cpu_s = {bench.cpu['tdc']:.1f}")
    print(f"retime_wall_s = {time.time() - wall:.1f}")

    problems = judge(edge, latency)
    for problem in problems:
        print(problem)
    print("retime check: " + ("FAIL" if problems else "PASS"))
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasurementError, OSError) as error:
        print(f"retime check: {error}", file=sys.stderr)
        sys.exit(1)
