#!/usr/bin/env python3
"""Divide ratio of the whole divider at N = 17 and 18, from the divider bench's own ratio deck at tt."""

import argparse
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

CORNER = "tt"

# one S = 1 and one S = 2 ratio, the two loads of the S count that differ in one bit each
RATIOS = (17, 18)

DECK = ROOT / "benches" / "divider_ratio.sp"
FIRST_LINE = "let n = 16\n"
LOOP_LINE = "while n < 24.5\n"


class CheckError(Exception):
    pass


def narrowed_deck(text, first, last):
    """The ratio deck with its sweep of n cut to first..last."""
    for line in (FIRST_LINE, LOOP_LINE):
        if text.count(line) != 1:
            raise CheckError(f"the ratio deck has {text.count(line)} lines '{line.strip()}', not one")
    return text.replace(FIRST_LINE, f"let n = {first}\n").replace(LOOP_LINE, f"while n < {last + 0.5}\n")


def deck_text(header, netlist):
    text = narrowed_deck(DECK.read_text(), RATIOS[0], RATIOS[-1])
    title, body = text.split("\n", 1)
    includes = [header, netlist, ROOT / "design" / "swallow.spice", ROOT / "design" / "divider.spice"]
    lines = [title, *(f'.include "{path}"' for path in includes)]
    return "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))


def read_ratios(log):
    """Periods of div_clk in input periods for every ratio run, and the deck's own totals."""
    if not re.search(r"^ratio_sweep_done = 1\s*$", log, re.M):
        raise CheckError("the ratio deck did not finish its sweep")
    totals = {}
    for key in ("ratio_errors", "ratios_run", "ratio_aborted_runs"):
        match = re.search(rf"^{key} = (\S+)\s*$", log, re.M)
        if not match:
            raise CheckError(f"no line '{key} = number' in the log")
        try:
            totals[key] = round(float(match.group(1)))
        except ValueError:
            raise CheckError(f"unreadable line '{match.group(0)}'") from None
    periods = {}
    for match in re.finditer(r"^ratio n=(\S+) p=\S+ s=\S+ (periods=(\S+),(\S+)|miscounts)\s*$", log, re.M):
        try:
            n = round(float(match.group(1)))
            periods[n] = None if match.group(3) is None else (float(match.group(3)), float(match.group(4)))
        except ValueError:
            raise CheckError(f"unreadable ratio line '{match.group(0)}'") from None
    return periods, totals


def judge(periods, totals):
    """What is wrong with the ratios, as lines; none when every ratio divides exactly."""
    problems = []
    if totals["ratio_aborted_runs"] != 0:
        problems.append(f"{totals['ratio_aborted_runs']} runs aborted")
    if totals["ratios_run"] != len(RATIOS):
        problems.append(f"{totals['ratios_run']} ratios run, not {len(RATIOS)}")
    for n in RATIOS:
        if n not in periods:
            problems.append(f"N = {n} printed no result")
        elif periods[n] is None:
            problems.append(f"N = {n} miscounts")
        elif any(abs(period - n) > 0.25 for period in periods[n]):
            problems.append(f"N = {n} divides by {periods[n][0]:.2f} and {periods[n][1]:.2f}")
    if totals["ratio_errors"] != 0 and not problems:
        problems.append(f"the deck counts {totals['ratio_errors']} ratio errors")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "divider_ratio_check",
                        help="run folder")
    args = parser.parse_args(argv)

    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("ratio*"):
        stale.unlink()
    header, netlist, _ = spice.corner_environment(CORNER, folder, "divider")
    spice.write_spiceinit(folder)

    wall = time.time()
    deck = folder / "ratio.sp"
    deck.write_text(deck_text(header, netlist))
    with open(folder / "ratio.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log = (folder / "ratio.log").read_text(errors="replace")
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}, see {folder / 'ratio.log'}")
    periods, totals = read_ratios(log)
    problems = judge(periods, totals)

    for n in RATIOS:
        if periods.get(n):
            print(f"divider ratio: N = {n} divides by {periods[n][0]:.3f} and {periods[n][1]:.3f}")
    print(f"divider_ratio_check_wall_s = {time.time() - wall:.1f}")
    for problem in problems:
        print(f"divider ratio: {problem}")
    print(f"divider ratio check: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, CheckError) as error:
        print(f"divider ratio check: {error}", file=sys.stderr)
        sys.exit(1)
