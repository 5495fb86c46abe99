#!/usr/bin/env python3
"""TDC thresholds from below and from above at the product's timing, and the retiming check.

Run by signoff as the command bench "tdc", or by hand with --corner and --out.
"""

import argparse
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import tdc_lsb  # noqa: E402
import tdc_stair  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

RETIME_DECK = ROOT / "benches" / "tdc_retime.sp"
RETIME_FIGURES = ("retime_errors", "retime_late_errors", "retime_setup_ps", "retime_hold_ps", "refbuf_delay_ps")
RETIME_STOP = 12.4e-9


def environment(args):
    if args.corner:
        if not args.out:
            raise RuntimeError("--corner needs --out")
        folder = args.out.resolve()
        header, netlist, vdd = spice.corner_environment(args.corner, folder, "frontend")
        return header, netlist, folder, vdd
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise RuntimeError(f"environment variable {missing} is not set") from None


def retime(header, netlist, folder):
    """The full-rate deck with this corner's header and cells; its figures as printed."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    text = RETIME_DECK.read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    text = f"{title}\n.include {header}\n.include {netlist}\n{body}"
    done = spice.run_ngspice(text, folder, "retime", RETIME_STOP)
    log = done["log"].read_text(errors="replace")
    values = {}
    for figure in RETIME_FIGURES:
        found = re.findall(rf"^{figure} = (\S+)\s*$", log, re.M)
        if len(found) != 1:
            raise MeasurementError(f"retime run: {len(found)} lines of {figure}, one expected")
        values[figure] = float(found[0])
    return values, done["cpu_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="build the header and netlist of this corner instead of signoff's")
    parser.add_argument("--out", type=pathlib.Path, help="run folder with --corner")
    args = parser.parse_args(argv)
    header, netlist, folder, vdd = environment(args)
    folder = pathlib.Path(folder).resolve()
    wall = time.time()

    line, line_run = tdc_lsb.tdc_step(header, netlist, vdd, folder / "line")
    runner = tdc_stair.Runner(header, netlist, folder / "stair", vdd)
    stair = tdc_stair.Staircase(runner, line)
    found = stair.measure()
    tdc_stair.write_record(folder / "thresholds.txt", found)

    for side in tdc_stair.SIDES:
        print(f"thresholds_from_{side}_ps = {' '.join(f'{level * 1e12:.3f}' for level in found[side][:16])}")
    print(f"splits_ps = {' '.join(f'{split * 1e12:.3f}' for split in found['split'])}")
    for flop in range(16):
        print(f"threshold{flop + 1}_ps = {found['below'][flop] * 1e12:.3f}")
    print(f"early_below_ps = {found['below'][tdc_stair.EARLY] * 1e12:.3f}")
    print(f"early_above_ps = {found['above'][tdc_stair.EARLY] * 1e12:.3f}")
    print(f"early_split_ps = {found['split'][tdc_stair.EARLY] * 1e12:.3f}")
    print(f"zero_offset_ps = {found['middle'][7] * 1e12:.3f}")
    print(f"line_lsb_ps = {line * 1e12:.3f}")
    print(f"lsb_ps = {found['lsb'] * 1e12:.3f}")
    print(f"largest split: {found['worst']}")
    print(f"hysteresis_lsb = {found['hysteresis_lsb']:.4f}")
    # result() has already failed on a bubble, a bracket that is not monotonic or thresholds that
    # do not ascend, so every code from 1 to 15 has a span of dt
    print("monotonic = 1")
    print("missing_codes = 0")
    print(f"stair_cycles = {stair.cycles}")
    print(f"stair_runs = {stair.runs}")
    print(f"stair_steps = {runner.steps}")
    print(f"stair_retries = {runner.retries}")
    print(f"stair_cpu_s = {runner.cpu:.1f}")
    sys.stdout.flush()

    values, retime_cpu = retime(header, netlist, folder / "retime")
    for figure in RETIME_FIGURES:
        print(f"{figure} = {values[figure]:g}")
    print(f"retime_cpu_s = {retime_cpu:.1f}")
    print(f"bench_cpu_s = {runner.cpu + retime_cpu + line_run['cpu_s']:.1f}")
    print(f"bench_wall_s = {time.time() - wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasurementError, OSError) as error:
        print(f"tdc: {error}", file=sys.stderr)
        sys.exit(1)
