#!/usr/bin/env python3
"""Peak voltage across any two terminals of every FinFET of the named cells, over every run of a deck."""

import argparse
import math
import pathlib
import re
import sys

TERMINALS = ("drain", "gate", "source", "body")
GROUND = {"0", "gnd"}
NUMBERED = re.compile(r"^\s*(\d+) : (.*)$")

# ngspice prints these while it lists the kit's model cards
NOTICE = re.compile(r"^unrecognized parameter \(\w+\) - ignored$")


class StressError(ValueError):
    pass


class Device:
    def __init__(self, name, cell, nodes):
        self.name = name
        self.cell = cell
        self.nodes = dict(zip(TERMINALS, nodes))

    def pairs(self):
        """(first terminal, second terminal, node pair) for the six terminal pairs."""
        result = []
        for i, first in enumerate(TERMINALS):
            for second in TERMINALS[i + 1:]:
                result.append((first, second, node_pair(self.nodes[first], self.nodes[second])))
        return result


def node_pair(first, second):
    """The unordered pair of two nodes, ground last, or None if they are one node."""
    first = "0" if first in GROUND else first
    second = "0" if second in GROUND else second
    if first == second:
        return None
    if first == "0" or (second != "0" and second < first):
        first, second = second, first
    return first, second


def listing_lines(text, source):
    """The numbered deck lines of an ngspice listing, lowercased and without their numbers."""
    lines = []
    title_seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        match = NUMBERED.match(line)
        if match:
            lines.append(match.group(2).strip().lower())
        elif not line.strip() or NOTICE.match(line.strip()):
            continue
        elif not title_seen and not lines:
            title_seen = True
        else:
            raise StressError(f"{source}:{number}: not a listing line: {line.strip()[:60]!r}")
    if not lines:
        raise StressError(f"{source}: no numbered lines")
    if lines[-1] != ".end":
        raise StressError(f"{source}: listing does not end with .end")
    return lines


def cell_instances(logical, cells):
    """Instance paths of the named cells, from the subcircuit definitions of a logical listing."""
    definitions = {}
    top = []
    current = None
    for line in logical:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0] == ".subckt":
            if current is not None:
                raise StressError(f"nested .subckt {words[1]} in {current}")
            current = words[1]
            definitions[current] = []
        elif words[0] == ".ends":
            if current is None:
                raise StressError(".ends outside a subcircuit")
            current = None
        elif words[0].startswith("x"):
            model = [word for word in words[1:] if "=" not in word]
            if not model:
                raise StressError(f"instance without a subcircuit: {line[:60]!r}")
            (definitions[current] if current else top).append((words[0], model[-1]))
        elif words[0] == ".control":
            break
    if current is not None:
        raise StressError(f".subckt {current} has no .ends")

    found = {}

    def walk(instances, prefix, depth):
        if depth > 32:
            raise StressError("subcircuits nest deeper than 32 levels")
        for name, subcircuit in instances:
            if subcircuit not in definitions:
                raise StressError(f"instance {prefix + name} of an undefined subcircuit {subcircuit}")
            path = prefix + name
            if subcircuit in cells:
                found[path] = subcircuit
            walk(definitions[subcircuit], path + ".", depth + 1)

    walk(top, "", 0)
    return found


def devices_of(expanded, instances):
    """FinFETs of the expanded listing whose instance path lies in one of the cell instances."""
    devices = []
    for line in expanded:
        words = line.split()
        if not words or words[0][0] not in "mn" or "." not in words[0]:
            continue
        letter, _, rest = words[0].partition(".")
        if letter not in ("m", "n"):
            continue
        path = rest.rsplit(".", 1)[0]
        cell = None
        parts = path.split(".")
        for depth in range(1, len(parts) + 1):
            prefix = ".".join(parts[:depth])
            if prefix in instances:
                cell = instances[prefix]
                break
        if cell is None:
            continue
        if len(words) < 6 or any("=" in word for word in words[1:6]):
            raise StressError(f"device {words[0]} has no four terminals and a model: {line[:80]!r}")
        devices.append(Device(words[0], cell, words[1:5]))
    return devices


def read_devices(logical_path, expanded_path, cells):
    logical = listing_lines(pathlib.Path(logical_path).read_text(), str(logical_path))
    expanded = listing_lines(pathlib.Path(expanded_path).read_text(), str(expanded_path))
    return devices_of(expanded, cell_instances(logical, set(cells)))


def unique_pairs(devices):
    pairs = []
    seen = set()
    for device in devices:
        for _, _, pair in device.pairs():
            if pair is not None and pair not in seen:
                seen.add(pair)
                pairs.append(pair)
    return pairs


def voltage(pair):
    first, second = pair
    if second == "0":
        return f"v({first})"
    return f"v({first}) - v({second})"


def write_scripts(pairs, prefix, folder):
    """Scripts for ngspice: prefix_save.ctl, prefix_peak.ctl and prefix_write.ctl."""
    folder = pathlib.Path(folder)
    count = len(pairs)
    nodes = sorted({node for pair in pairs for node in pair if node != "0"})
    vector = f"{prefix}_peak"

    save = ["*ng_script", *(f"save {node}" for node in nodes)]

    # the running maxima live in the const plot, which every reset and destroy leaves alone
    setup = ["*ng_script", "setplot const", f"let {vector} = vector({count})*0",
             f"let {prefix}_runs = 0", f"let {prefix}_missed = 0"]

    # a pair that ngspice can't evaluate keeps -1, which marks the run as missed
    peak = ["*ng_script", f"let {prefix}_run = vector({count})*0 - 1"]
    for index, pair in enumerate(pairs):
        peak.append(f"let {prefix}_run[{index}] = vecmax(abs({voltage(pair)}))")
    peak += [f"if vecmin({prefix}_run) < 0",
             f"  let const.{prefix}_missed = const.{prefix}_missed + 1",
             "end",
             f"let const.{vector} = (const.{vector} + {prefix}_run + abs(const.{vector} - {prefix}_run))/2",
             f"let const.{prefix}_runs = const.{prefix}_runs + 1"]

    record = f"{prefix}_peaks.txt"
    write = ["*ng_script", "setplot const",
             f'echo "runs $&{prefix}_runs missed $&{prefix}_missed" > {record}']
    for index, (first, second) in enumerate(pairs):
        write.append(f"let {prefix}_value = {vector}[{index}]")
        write.append(f'echo "{first} {second} $&{prefix}_value" >> {record}')
    write.append(f'echo "end {count}" >> {record}')

    for name, lines in (("save", save), ("setup", setup), ("peak", peak), ("write", write)):
        (folder / f"{prefix}_{name}.ctl").write_text("\n".join(lines) + "\n")


def read_record(text, source):
    """Peaks by node pair from a record that a deck wrote, and the number of runs in it."""
    lines = [line.split() for line in text.splitlines()]
    if not lines or len(lines[0]) != 4 or lines[0][0] != "runs" or lines[0][2] != "missed":
        raise StressError(f"{source}: no 'runs N missed M' header")
    try:
        runs, missed = int(float(lines[0][1])), int(float(lines[0][3]))
    except ValueError:
        raise StressError(f"{source}:1: run counts are not numbers") from None
    if runs < 1:
        raise StressError(f"{source}: no run was recorded")
    if missed:
        raise StressError(f"{source}: {missed} of {runs} runs left a pair unmeasured")
    if len(lines[-1]) != 2 or lines[-1][0] != "end":
        raise StressError(f"{source}: record has no end line, so it may be cut short")
    peaks = {}
    for number, fields in enumerate(lines[1:-1], start=2):
        if len(fields) != 3:
            raise StressError(f"{source}:{number}: expected 'node node peak'")
        try:
            value = float(fields[2])
        except ValueError:
            raise StressError(f"{source}:{number}: peak {fields[2]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise StressError(f"{source}:{number}: peak {value} is not a voltage magnitude")
        pair = node_pair(fields[0], fields[1])
        if pair is None or pair in peaks:
            raise StressError(f"{source}:{number}: pair {fields[0]} {fields[1]} repeated or degenerate")
        peaks[pair] = value
    if lines[-1][1] != str(len(peaks)):
        raise StressError(f"{source}: end line counts {lines[-1][1]} pairs, the record holds {len(peaks)}")
    return peaks, runs


def worst(devices, peaks, source="record"):
    """(peak, device, first terminal, second terminal) over every device, the first found on a tie."""
    if not devices:
        raise StressError("no device to measure")
    best = None
    for device in devices:
        for first, second, pair in device.pairs():
            if pair is None:
                value = 0.0
            elif pair in peaks:
                value = peaks[pair]
            else:
                raise StressError(f"{source}: no peak for {device.name} {first} to {second} ({pair[0]}, {pair[1]})")
            if best is None or value > best[0]:
                best = (value, device, first, second)
    return best


def plan(args):
    devices = read_devices(args.logical, args.expanded, args.cells)
    missing = sorted(set(args.cells) - {device.cell for device in devices})
    if args.every_cell and missing:
        raise StressError(f"no devices of {', '.join(missing)} in the listing")
    if not devices:
        raise StressError(f"no devices of {', '.join(args.cells)} in the listing")
    pairs = unique_pairs(devices)
    write_scripts(pairs, args.prefix, args.folder)
    print(f"{args.prefix}: {len(devices)} devices, {len(pairs)} node pairs")


def report(args):
    folder = pathlib.Path(args.folder)
    overall = None
    cells = set()
    for prefix in args.prefix:
        devices = read_devices(folder / f"{prefix}_listing.txt", folder / f"{prefix}_expanded.txt", args.cells)
        record = folder / f"{prefix}_peaks.txt"
        peaks, runs = read_record(record.read_text(), str(record))
        found = worst(devices, peaks, str(record))
        cells |= {device.cell for device in devices}
        print(f"{args.figure} {prefix}: {len(devices)} devices over {runs} runs, "
              f"peak {found[0]:.4f} V on {found[1].name} ({found[1].cell}) {found[2]} to {found[3]}")
        if overall is None or found[0] > overall[0]:
            overall = found
    missing = sorted(set(args.cells) - cells)
    if missing:
        raise StressError(f"no devices of {', '.join(missing)} in any listing")
    value, device, first, second = overall
    print(f"{args.figure} set by {device.name} ({device.cell}) {first} to {second}, "
          f"{device.nodes[first]} and {device.nodes[second]}")
    print(f"{args.figure} = {value:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)

    planner = commands.add_parser("plan", help="write the ngspice scripts of one deck")
    planner.add_argument("--logical", required=True)
    planner.add_argument("--expanded", required=True)
    planner.add_argument("--prefix", required=True)
    planner.add_argument("--folder", default=".")
    planner.add_argument("--every-cell", action="store_true", help="fail unless every named cell is present")
    planner.add_argument("cells", nargs="+")

    reporter = commands.add_parser("report", help="print the peak over the records of one or more decks")
    reporter.add_argument("--folder", required=True)
    reporter.add_argument("--prefix", action="append", required=True)
    reporter.add_argument("--figure", default="stress_v")
    reporter.add_argument("cells", nargs="+")

    args = parser.parse_args(argv)
    try:
        (plan if args.command == "plan" else report)(args)
    except (OSError, StressError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
