"""Both thresholds of every TDC flop and of early, from staircases at the product's timing.

A flop remembers its own previous bit only, so a cycle at dt tests the flop whose threshold lies
near dt and presets all the others: an ascending chain tests each flop from below, a descending
one from above. Every sample is filed by the previous bit that the run shows, not by the plan.
"""

import collections
import math
import os
import pathlib

import numpy as np

import spice
from measure.errors import MeasurementError
from measure.wrdata import read_wrdata
from model import decks, fit

Timing = collections.namedtuple("Timing", "period ref_high start_fall")
# the product's cycle, for the split that the tdc bench judges
PRODUCT = Timing(4e-9, 2e-9, 900e-12)
# the model's fit needs the thresholds alone, and a flop without memory reads the same at 1.2 ns
# cycles as at 4 ns, in about half the steps at tt. The start pulse still outlasts the
# sampling at ss_wire2 (about 100 ps after the stop edge, from up to 130 ps behind it), and the
# line has recovered from its falling edge 500 ps before the earliest next rising one
FIT = Timing(1.2e-9, 600e-12, 350e-12)
FIRST = 300e-12
SIDES = ("below", "above")
FLOPS = fit.THRESHOLDS + 1
EARLY = fit.THRESHOLDS

# the time step grows to MAX_STEP between edges. ngspice's default chgtol of 10 fC is larger than
# the charge on any node here, so its truncation check passes any step, and steps beyond 10 ps
# then end in "timestep too small" after the first edge; at 0.1 fC, and reltol 3e-4 for the first
# reference edge at ff, the steps are sized by the edges
MAX_STEP = 100e-12
# a run that still stops with "timestep too small" (at ff, 52 ns into a coarse run) is made again once
# at this step, which no run has stopped at
RETRY_STEP = 10e-12
CHARGE_TOLERANCE = 1e-16
RELATIVE_TOLERANCE = 3e-4

# staircase, in the line's own stage delay (tdc_lsb)
COARSE_STEP_LSB = 0.6
RANGE_LOW_LSB = 9.0
RANGE_HIGH_LSB = 9.0
RANGE_MARGIN = 25e-12
RESOLUTION_LSB = 0.05
PASSES = 10
# the port dt of one source offset moves by up to 0.6 ps with the word before it, which in a chain
# is the outcome of the test before; from this pass on every test follows its own preset cycle
ISOLATED_PASS = 3
RUN_CYCLES = 45

# a threshold from above that lies over its threshold from below by more than this is a record
# with its sides crossed, not a flop that leans away from its previous bit
CROSSED_LSB = 0.1


def deck(header, netlist, levels, reference_edges, start_edges, stop, wrdata, max_step=MAX_STEP, timing=PRODUCT):
    """refbuf into the TDC stop, start through the divider's last two inverters, with uic and the
    supply up from the start, since the TDC has no operating point at ff and a ramped supply
    stops the run with "timestep too small" 17 ps in. The retime flops are left out: they are checked in their own run.
    dt is read at the TDC ports, so the sources' impedance does not enter it."""
    therm = " ".join(f"therm{k}" for k in range(fit.THRESHOLDS))
    vectors = ["ref_clk", "start"] + [f"therm{k}" for k in range(fit.THRESHOLDS)] + ["early"]
    start_high = [timing.start_fall + reference - start for reference, start in zip(reference_edges, start_edges)]
    return f"""tdc staircase, {len(reference_edges)} cycles of {timing.period * 1e9:g} ns
{decks.includes(header, netlist, levels)}

Vsup vdd 0 {{vdd}}
Vss vss 0 0

Vref ref_source 0 pwl({decks.pwl_clock(reference_edges, timing.ref_high, "vdd")})
Rref ref_source ref_in 50
xrefbuf ref_in ref_clk vdd vss refbuf

Vstart start_source 0 pwl({decks.pwl_clock(start_edges, start_high, "vdd", edge=decks.CODE_EDGE)})
Rstart start_source start_a 50
xstart_a start_a start_b vdd vss swallow_inv2
xstart_b start_b start vdd vss swallow_inv4
Cstart start vss {{1f*wscale}}

xtdc start ref_clk {therm} early vdd vss tdc
{" ".join(f"Cq{k} therm{k} vss {{0.15f*wscale}}" + chr(10) for k in range(fit.THRESHOLDS))}Cq_early early vss {{0.15f*wscale}}

{decks.control(stop, max_step, wrdata, vectors,
                options=f"method=trap chgtol={CHARGE_TOLERANCE:g} reltol={RELATIVE_TOLERANCE:g}")}"""


class Runner:
    """ngspice runs of the staircase decks in one folder, with their CPU time."""

    def __init__(self, header, netlist, folder, vdd, timing=PRODUCT):
        self.timing = timing
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.vdd = vdd
        self.cpu = 0.0
        self.steps = 0
        self.retries = 0

    def __call__(self, name, offsets):
        """(dt, ones, early) of every cycle; in cycle n the start source edge leads the
        reference source edge by offsets[n]."""
        self.folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(self.folder)
        period = self.timing.period
        reference = [FIRST + n * period for n in range(len(offsets))]
        start = [edge - offset for edge, offset in zip(reference, offsets)]
        stop = reference[-1] + period + 20e-12
        before = os.times()
        try:
            for max_step in (MAX_STEP, RETRY_STEP):
                text = deck(self.header, self.netlist, spice.spice_levels(), reference, start, stop,
                            f"{name}.txt", max_step, self.timing)
                try:
                    done = spice.run_ngspice(text, self.folder, name, stop)
                    break
                except RuntimeError:
                    log = self.folder / f"{name}.log"
                    stopped = log.is_file() and "Timestep too small" in log.read_text(errors="replace")
                    if max_step == RETRY_STEP or not stopped:
                        raise
                    self.retries += 1
        finally:
            after = os.times()
            self.cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
        self.steps += done["steps"]
        waves = read_wrdata(self.folder / f"{name}.txt")
        vectors = {key[2:-1]: waves[key] for key in waves.names}
        return fit.cycle_samples(waves.time, vectors, self.vdd, reference, period)


def run(runner, name, offsets):
    """(dt, ones, early, ones before, early before) of every cycle of one staircase after the first."""
    return fit.with_history(runner(name, offsets))


def flop_bit(sample, flop, before=False):
    ones, early = (sample[3], sample[4]) if before else (sample[1], sample[2])
    return early if flop == EARLY else int(ones >= flop + 1)


def side_tests(samples, flop, side):
    """(dt, bit) of the cycles whose previous bit of this flop puts them on side."""
    previous = int(side == "above")
    return [(sample[0], flop_bit(sample, flop)) for sample in samples
            if flop_bit(sample, flop, before=True) == previous]


def brackets(samples):
    """{(flop, side): (lo, hi)}, the highest dt that read 0 and the lowest that read 1."""
    found = {}
    for flop in range(FLOPS):
        for side in SIDES:
            tests = side_tests(samples, flop, side)
            zeros = [dt for dt, bit in tests if not bit]
            ones = [dt for dt, bit in tests if bit]
            if not zeros or not ones:
                raise MeasurementError(f"{name(flop)} from {side}: the staircases do not reach both sides "
                                       f"({len(zeros)} cycles read 0, {len(ones)} read 1)")
            found[(flop, side)] = (max(zeros), min(ones))
    return found


def name(flop):
    return "early" if flop == EARLY else f"threshold {flop + 1}"


def predict(state, dt, bounds):
    """Bits that every flop holds after a cycle at dt, as far as the brackets tell; None where
    they do not."""
    after = []
    for flop, bit in enumerate(state):
        below, above = bounds[(flop, "below")], bounds[(flop, "above")]
        if dt < above[0] or (bit == 0 and dt < below[0]):
            after.append(0)
        elif dt > below[1] or (bit == 1 and dt > above[1]):
            after.append(1)
        else:
            after.append(None)
    return after


def schedule(targets, bounds, low, high, isolated=False):
    """Source dt of each cycle for one run: targets {(flop, side): dt}, the tests from below
    ascending and then those from above descending. A cycle at low (or high) goes first, and
    again wherever the cycles before leave a tested flop's bit in doubt, or before every test when
    isolated. Returns the cycles and the (flop, side) that each tests, None for a preset."""
    cycles, keys = [low], [None]
    state = [0] * FLOPS
    for side, preset, descending in (("below", low, False), ("above", high, True)):
        wanted = int(side == "above")
        tests = sorted(((dt, flop) for (flop, kind), dt in targets.items() if kind == side),
                       reverse=descending)
        for dt, flop in tests:
            if (isolated and cycles[-1] != preset) or state[flop] != wanted:
                cycles.append(preset)
                keys.append(None)
                state = [wanted] * FLOPS
            cycles.append(dt)
            keys.append((flop, side))
            state = predict(state, dt, bounds)
    return cycles, keys


def sources_for(targets, samples, offsets):
    """Source offsets that put the start edge at each port dt, interpolated from the runs so
    far, since the driver's delay moves by a few tenths of a ps over the range."""
    order = np.argsort([sample[0] for sample in samples])
    reached = np.array([samples[k][0] for k in order])
    used = np.array([offsets[k] for k in order])
    return [float(np.interp(dt, reached, used)) for dt in targets]


class Staircase:
    """Coarse staircases each way and the runs that halve every bracket. runner(name, offsets)
    gives the (dt, ones, early) of each cycle of one staircase."""

    def __init__(self, runner, line_lsb):
        if not (math.isfinite(line_lsb) and line_lsb > 0):
            raise MeasurementError(f"line step {line_lsb} is not a positive number")
        self.runner = runner
        self.lsb = line_lsb
        self.resolution = RESOLUTION_LSB * line_lsb
        self.low = -(RANGE_LOW_LSB * line_lsb + RANGE_MARGIN)
        self.high = RANGE_HIGH_LSB * line_lsb + RANGE_MARGIN
        self.samples = []
        self.offsets = []
        self.cycles = 0
        self.runs = 0

    def staircase(self, label, offsets):
        """Samples of every cycle after the first, in order."""
        found = []
        for number, chunk in enumerate(chunks(offsets, RUN_CYCLES, self.low, self.high)):
            # the first cycle of the first run has no history; a later run's first cycle is its own preset
            found += ([] if number else [None]) + run(self.runner, f"{label}_{number}", chunk)
            self.offsets += chunk[1:]
            self.cycles += len(chunk)
            self.runs += 1
        self.samples += [sample for sample in found if sample is not None]
        return found

    def measure(self):
        step = COARSE_STEP_LSB * self.lsb
        count = int(math.ceil((self.high - self.low) / step))
        rising = [self.low + n * step for n in range(count + 1)]
        self.staircase("coarse", rising + rising[::-1])
        # the port dt of a source offset moves by a few tenths of a ps with the words before it, so
        # each test's miss in one run corrects its source in the next
        correction = {}
        for number in range(1, PASSES + 1):
            bounds = brackets(self.samples)
            wide = {key: 0.5 * (lo + hi) for key, (lo, hi) in bounds.items() if hi - lo > self.resolution}
            if not wide:
                break
            keys = list(wide)
            sources = sources_for([wide[key] for key in keys], self.samples, self.offsets)
            sources = [source - correction.get(key, 0.0) for key, source in zip(keys, sources)]
            planned, tested = schedule(dict(zip(keys, sources)),
                                       source_bounds(bounds, self.samples, self.offsets), self.low, self.high,
                                       isolated=number >= ISOLATED_PASS)
            found = self.staircase(f"fine{number}", planned)
            for key, sample in zip(tested, found):
                if key is not None and sample is not None:
                    correction[key] = correction.get(key, 0.0) + sample[0] - wide[key]
        return result(self.samples, self.resolution)


def chunks(offsets, size, low, high):
    """Runs of at most size cycles. A run after the first begins with a cycle at low before an
    ascending stretch and at high before a descending one, which sets every bit as the cycle
    before would have."""
    pieces = [list(offsets[:size])]
    first = len(pieces[0])
    while first < len(offsets):
        warm = low if offsets[first] >= offsets[first - 1] else high
        pieces.append([warm] + list(offsets[first:first + size - 1]))
        first += size - 1
    return pieces


def source_bounds(bounds, samples, offsets):
    """The brackets moved from port dt to source offsets, for the schedule."""
    moved = {}
    for key, (lo, hi) in bounds.items():
        moved[key] = tuple(sources_for([lo, hi], samples, offsets))
    return moved


def result(samples, resolution, overlap=0.5e-12):
    """Thresholds of each side, their midpoints and splits, in seconds.

    Every bracket must be no wider than resolution, and may overlap by at most overlap, as a flop
    at its threshold can resolve either way; a wider overlap is a code that is not monotonic.
    """
    bounds = brackets(samples)
    sides = {}
    for side in SIDES:
        levels = []
        for flop in range(FLOPS):
            lo, hi = bounds[(flop, side)]
            if hi - lo > resolution:
                raise MeasurementError(f"{name(flop)} from {side}: bracket {lo * 1e12:.3f} to {hi * 1e12:.3f} ps "
                                       f"is wider than {resolution * 1e12:.3f} ps")
            if lo - hi > overlap:
                raise MeasurementError(f"{name(flop)} from {side}: the code is not monotonic between "
                                       f"{hi * 1e12:.3f} and {lo * 1e12:.3f} ps")
            levels.append(0.5 * (lo + hi))
        sides[side] = np.array(levels)
        if np.any(np.diff(sides[side][:fit.THRESHOLDS]) <= 0):
            raise MeasurementError(f"the thresholds from {side} do not ascend")
    return figures(sides["below"], sides["above"])


def figures(below, above):
    """Midpoints, splits and the largest split over the mean step, from the thresholds of each side
    (16 flops, then early, in seconds)."""
    below, above = np.asarray(below, dtype=float), np.asarray(above, dtype=float)
    if below.shape != (FLOPS,) or above.shape != (FLOPS,):
        raise MeasurementError(f"{below.size} thresholds from below and {above.size} from above, "
                               f"{FLOPS} of each needed")
    if not (np.all(np.isfinite(below)) and np.all(np.isfinite(above))):
        raise MeasurementError("a threshold is not a number")
    middle = 0.5 * (below + above)
    lsb = (middle[fit.THRESHOLDS - 1] - middle[0]) / (fit.THRESHOLDS - 1)
    if not lsb > 0:
        raise MeasurementError("the thresholds span no time")
    split = below - above
    crossed = np.flatnonzero(split < -CROSSED_LSB * lsb)
    if crossed.size:
        flop = int(crossed[0])
        raise MeasurementError(f"{name(flop)} from above lies {-split[flop] * 1e12:.3f} ps over its value from "
                               f"below: the sides are crossed")
    worst = int(np.argmax(split))
    return {"below": below, "above": above, "middle": middle, "split": split, "lsb": lsb,
            "hysteresis_lsb": split[worst] / lsb, "worst": name(worst)}


def read_record(path):
    """Thresholds of each side from a record of lines "side flop ps" (flop 1 to 16, or early)."""
    values = {}
    for number, line in enumerate(open(path).read().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in SIDES:
            raise MeasurementError(f"{path}:{number}: not a line of side, flop and ps: {line!r}")
        flop = EARLY if fields[1] == "early" else int(fields[1]) - 1 if fields[1].isdigit() else -1
        if not 0 <= flop < FLOPS:
            raise MeasurementError(f"{path}:{number}: no flop {fields[1]!r}")
        try:
            value = float(fields[2]) * 1e-12
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {fields[2]!r} is not a number") from None
        if (fields[0], flop) in values:
            raise MeasurementError(f"{path}:{number}: {name(flop)} from {fields[0]} given twice")
        values[(fields[0], flop)] = value
    missing = [f"{name(flop)} from {side}" for side in SIDES for flop in range(FLOPS) if (side, flop) not in values]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    return figures([values[("below", flop)] for flop in range(FLOPS)],
                   [values[("above", flop)] for flop in range(FLOPS)])


def write_record(path, found):
    lines = [f"{side} {'early' if flop == EARLY else flop + 1} {found[side][flop] * 1e12:.4f}"
             for side in SIDES for flop in range(FLOPS)]
    pathlib.Path(path).write_text("\n".join(lines) + "\n")
