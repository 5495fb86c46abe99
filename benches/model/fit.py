"""Block figures from the waveforms of the model bench's runs, and the fit they give."""

import math

import numpy as np

from measure.edges import crossings, falling_edges, rising_edges
from measure.errors import MeasurementError

BANDS = 32
FINE_MAX = 127
FINE_BITS = 7
THRESHOLDS = 16
FULL_SWING = (0.1, 0.9)


def steady_period(edges, start, min_span, min_periods):
    """Mean period over whole periods from the first edge at or after start.

    The window is the shortest that holds both min_span seconds and min_periods periods.
    """
    edges = np.asarray(edges, dtype=float)
    edges = edges[edges >= start]
    if edges.size < min_periods + 1:
        raise MeasurementError(f"{edges.size} edges after {start * 1e9:.3f} ns, "
                               f"{min_periods + 1} needed")
    last = min_periods
    while last < edges.size - 1 and edges[last] - edges[0] < min_span:
        last += 1
    if edges[last] - edges[0] < min_span:
        raise MeasurementError(f"edges span {(edges[-1] - edges[0]) * 1e9:.3f} ns, "
                               f"{min_span * 1e9:.3f} ns needed")
    periods = np.diff(edges[:last + 1])
    if periods.min() < 0.8 * periods.mean() or periods.max() > 1.25 * periods.mean():
        raise MeasurementError(f"periods from {periods.min() * 1e12:.2f} to "
                               f"{periods.max() * 1e12:.2f} ps in one window")
    return (edges[last] - edges[0]) / last


def fitted_period(rising, falling, start, span, min_periods):
    """Period from the rising and the falling edges in [start, start + span].

    Each set of edges gets a least-squares line of time against edge number, and the period is
    the mean of the two slopes. Every edge counts, so the result is steadier than the span
    between the first and last edge.
    """
    slopes = []
    for name, edges in (("rising", rising), ("falling", falling)):
        edges = np.asarray(edges, dtype=float)
        edges = edges[(edges >= start) & (edges <= start + span)]
        if edges.size < min_periods + 1:
            raise MeasurementError(f"{edges.size} {name} edges from {start * 1e9:.3f} ns in "
                                   f"{span * 1e9:.3f} ns, {min_periods + 1} needed")
        periods = np.diff(edges)
        if periods.min() < 0.8 * periods.mean() or periods.max() > 1.25 * periods.mean():
            raise MeasurementError(f"{name} periods from {periods.min() * 1e12:.2f} to "
                                   f"{periods.max() * 1e12:.2f} ps in one window")
        slopes.append(np.polyfit(np.arange(edges.size), edges, 1)[0])
    return 0.5 * (slopes[0] + slopes[1])


def start_cycles(time, value, enable_crossing, vdd, period):
    """Periods from the enable crossing to the first full-swing rising edge after it.

    A full-swing edge rises from below 10% of the supply to above 90% of it.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if period <= 0:
        raise MeasurementError(f"period {period} is not positive")
    after = time >= enable_crossing
    low_level, high_level = FULL_SWING[0] * vdd, FULL_SWING[1] * vdd
    t, v = time[after], value[after]
    below = np.flatnonzero(v < low_level)
    if below.size == 0:
        raise MeasurementError("the output never falls below 10% of the supply after the enable")
    index = below[0]
    above = np.flatnonzero(v[index:] > high_level)
    if above.size == 0:
        raise MeasurementError("the output never swings to 90% of the supply after the enable")
    rises = rising_edges(t[index:index + above[0] + 1], v[index:index + above[0] + 1], vdd / 2)
    if rises.size == 0:
        raise MeasurementError("no mid-supply crossing on the first full-swing edge")
    return (rises[-1] - enable_crossing) / period


def first_crossing(time, value, level, after=0.0, direction="rising"):
    found = crossings(time, value, level, direction)
    found = found[found >= after]
    if found.size == 0:
        raise MeasurementError(f"no {direction} crossing of {level:.3g} V after {after * 1e9:.3f} ns")
    return found[0]


def paired_delays(causes, effects, limit):
    """Delay from each cause to the first effect after it, within limit; every cause needs one."""
    causes = np.asarray(causes, dtype=float)
    effects = np.asarray(effects, dtype=float)
    if causes.size == 0:
        raise MeasurementError("no edges to measure a delay from")
    delays = []
    for cause in causes:
        later = effects[effects > cause]
        if later.size == 0 or later[0] - cause > limit:
            raise MeasurementError(f"no output edge within {limit * 1e12:.1f} ps of the input edge "
                                   f"at {cause * 1e9:.4f} ns")
        delays.append(later[0] - cause)
    return np.array(delays)


def buffer_delay(time, source, load, vdd, start, stop, limit):
    """Mean of the rising and falling delays of a non-inverting stage over [start, stop)."""
    result = []
    for direction in ("rising", "falling"):
        causes = crossings(time, source, vdd / 2, direction)
        causes = causes[(causes >= start) & (causes < stop)]
        effects = crossings(time, load, vdd / 2, direction)
        result.append(paired_delays(causes, effects, limit).mean())
    return 0.5 * (result[0] + result[1]), result[0], result[1]


def relative_slope(values, periods):
    """Least-squares slope of period against value, over the period at the middle value."""
    values = np.asarray(values, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if values.size < 2 or values.size != periods.size:
        raise MeasurementError("a slope needs two or more points of value and period")
    if np.ptp(values) <= 0:
        raise MeasurementError("the points of a slope must differ in value")
    if np.any(periods <= 0):
        raise MeasurementError("a period is not positive")
    slope = np.polyfit(values, periods, 1)[0]
    middle = np.interp(np.median(values), np.sort(values), periods[np.argsort(values)])
    return slope / middle


def band_periods(table):
    """Periods at fine 0 and 127 for every band, from a mapping (band, fine) -> period."""
    fine0, fine127 = [], []
    for band in range(BANDS):
        for fine, column in ((0, fine0), (FINE_MAX, fine127)):
            if (band, fine) not in table:
                raise MeasurementError(f"no period at band {band} fine {fine}")
            column.append(table[(band, fine)])
    fine0, fine127 = np.array(fine0), np.array(fine127)
    if np.any(fine127 <= fine0):
        band = int(np.flatnonzero(fine127 <= fine0)[0])
        raise MeasurementError(f"band {band}: fine 127 is not slower than fine 0")
    if np.any(np.diff(fine0) <= 0) or np.any(np.diff(fine127) <= 0):
        raise MeasurementError("a higher band is not slower")
    return fine0, fine127


def _load_share(reading, curvature):
    """Load share x whose bent period share x + q x (1 - x) is reading."""
    if abs(curvature) < 1e-12:
        return reading
    root = (1 + curvature) ** 2 - 4 * curvature * reading
    return ((1 + curvature) - np.sqrt(root)) / (2 * curvature)


def fine_shape(periods, curvature_limit=0.1):
    """Fine law of one band from its periods at fine 0, at each single bit and at fine 127.

    Each bit switches in its own load, and the period is T0 + (T127 - T0) (x + q x (1 - x)) in the
    share x of the whole bank's load that is on. A single bit k reads q and its share a_k together,
    so q is the bend at which the shares add up to the whole bank. Returns (weights, q), the
    weights being the shares in codes (127 for the whole bank).
    """
    codes = [0, FINE_MAX] + [1 << bit for bit in range(FINE_BITS)]
    missing = [code for code in codes if code not in periods]
    if missing:
        raise MeasurementError(f"no period at fine {', '.join(map(str, missing))}")
    span = periods[FINE_MAX] - periods[0]
    if span <= 0:
        raise MeasurementError("fine 127 is not slower than fine 0")
    readings = np.array([(periods[1 << bit] - periods[0]) / span for bit in range(FINE_BITS)])
    if np.any(readings <= 0):
        bit = int(np.flatnonzero(readings <= 0)[0])
        raise MeasurementError(f"fine bit {bit} does not slow the ring")
    if np.any(readings >= 1):
        bit = int(np.flatnonzero(readings >= 1)[0])
        raise MeasurementError(f"fine bit {bit} alone slows the ring as much as the whole bank")

    def excess(curvature):
        return float(np.sum(_load_share(readings, curvature))) - 1.0

    low, high = -curvature_limit, curvature_limit
    if excess(low) < 0 or excess(high) > 0:
        raise MeasurementError(f"the single bits add up to {np.sum(readings):.4f} of the whole bank, "
                               f"beyond a bend of {curvature_limit}")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if excess(middle) > 0:
            low = middle
        else:
            high = middle
    curvature = 0.5 * (low + high)
    shares = _load_share(readings, curvature)
    for bit in range(1, FINE_BITS):
        if shares[bit] <= np.sum(shares[:bit]):
            raise MeasurementError(f"fine bit {bit} weighs {shares[bit] * FINE_MAX:.3f} codes, no more than "
                                   f"the bits below it: the bank is not monotonic")
    return shares * FINE_MAX, curvature


def code_share(weights, code):
    """Share of the whole fine bank's load that a fine code switches in, from the fitted weights."""
    if isinstance(code, bool) or int(code) != code or not 0 <= code <= FINE_MAX:
        raise MeasurementError(f"fine code {code} is not a whole code from 0 to {FINE_MAX}")
    weights = np.asarray(weights, dtype=float)
    if weights.size != FINE_BITS:
        raise MeasurementError(f"{weights.size} fine weights, {FINE_BITS} expected")
    return float(sum(weight for bit, weight in enumerate(weights) if int(code) >> bit & 1) / np.sum(weights))


def nearest_code(periods, weights, curvature, target_period):
    """Fine code of one band whose period in the fitted law is nearest target_period."""
    missing = [code for code in (0, FINE_MAX) if code not in periods]
    if missing:
        raise MeasurementError(f"no period at fine {', '.join(map(str, missing))}")
    span = periods[FINE_MAX] - periods[0]
    shares = np.array([code_share(weights, code) for code in range(FINE_MAX + 1)])
    law = periods[0] + span * (shares + curvature * shares * (1 - shares))
    return int(np.argmin(np.abs(law - target_period)))


def sub_weights(periods, sub_periods, curvature, base_share=0.0, bits=4):
    """Weights in fine codes of the sub-LSB bank's bits at one fine code, the base.

    sub_periods holds the base code's period with the bank off (key 0) and with each sub bit alone.
    A bit's reading y = (T(bit) - T(0)) / (T(127) - T(0)) from the fine law's runs moves the bent
    share x + q x (1 - x) of the base, whose load share base_share comes from the fitted weights,
    and the weight is the load share that this move takes, in codes.
    """
    missing = [code for code in (0, FINE_MAX) if code not in periods]
    missing += [f"fine_sub {code}" for code in [0] + [1 << bit for bit in range(bits)] if code not in sub_periods]
    if missing:
        raise MeasurementError(f"no period at {', '.join(map(str, missing))}")
    if not 0.0 <= base_share < 1.0:
        raise MeasurementError(f"base share {base_share} is outside 0 to 1")
    span = periods[FINE_MAX] - periods[0]
    if span <= 0:
        raise MeasurementError("fine 127 is not slower than fine 0")
    readings = np.array([(sub_periods[1 << bit] - sub_periods[0]) / span for bit in range(bits)])
    if np.any(readings <= 0):
        bit = int(np.flatnonzero(readings <= 0)[0])
        raise MeasurementError(f"sub-LSB bit {bit} does not slow the ring")
    if np.any(readings >= 1):
        bit = int(np.flatnonzero(readings >= 1)[0])
        raise MeasurementError(f"sub-LSB bit {bit} alone slows the ring as much as the whole fine bank")
    bent = base_share + curvature * base_share * (1 - base_share)
    if np.any(bent + readings >= 1):
        bit = int(np.flatnonzero(bent + readings >= 1)[0])
        raise MeasurementError(f"sub-LSB bit {bit} takes the base code beyond fine {FINE_MAX}")
    return (_load_share(bent + readings, curvature) - base_share) * FINE_MAX


def pushing(offsets, periods):
    """Frequency change of the DCO with one of its own rails (vdd_dco or vss_dco) in Hz/V, from
    runs at two or more offsets of that rail; positive when the ring speeds up as the rail rises."""
    offsets = np.asarray(offsets, dtype=float)
    periods = np.asarray(periods, dtype=float)
    if offsets.size < 2 or offsets.size != periods.size or np.ptp(offsets) <= 0:
        raise MeasurementError("supply pushing needs periods at two or more different offsets of the rail")
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise MeasurementError("supply pushing needs positive periods")
    return float(np.polyfit(offsets, 1.0 / periods, 1)[0])


def ripple_for_spur(pushing_hz_per_v, ripple_hz, spur_dbc):
    """Peak supply ripple at ripple_hz whose narrowband FM gives sidebands of spur_dbc:
    spur = 20 log10(K A / (2 f_ripple))."""
    if not (math.isfinite(pushing_hz_per_v) and pushing_hz_per_v != 0):
        raise MeasurementError(f"pushing of {pushing_hz_per_v} Hz/V gives no ripple limit")
    if ripple_hz <= 0:
        raise MeasurementError("the ripple frequency must be positive")
    return 2 * ripple_hz * 10 ** (spur_dbc / 20) / abs(pushing_hz_per_v)


def nearest_band(fine0, fine127, target_hz, fine=64):
    """Band whose period at the given fine code, linear between the ends, is nearest the target."""
    periods = fine0 + (fine127 - fine0) * fine / FINE_MAX
    errors = np.abs(1.0 / periods - target_hz)
    return int(np.argmin(errors))


# tdc

def cycle_clock(ref_clk, edge, period):
    """The one rising ref_clk crossing within half a period after the reference source edge."""
    clock = ref_clk[(ref_clk >= edge) & (ref_clk < edge + period / 2)]
    if clock.size != 1:
        raise MeasurementError(f"{clock.size} ref_clk edges in the cycle at {edge * 1e9:.3f} ns")
    return clock[0]


def word_at(time, vectors, half, moment):
    """The therm bits (therm0 first) and the early bit at one moment."""
    therm = [int(np.interp(moment, time, vectors[f"therm{k}"]) > half) for k in range(THRESHOLDS)]
    return therm, int(np.interp(moment, time, vectors["early"]) > half)


def cycle_samples(time, vectors, vdd, reference_edges, period):
    """dt at the TDC ports, ones in therm and the early bit of every cycle.

    reference_edges are the source crossings; each cycle's word is read just before the
    next reference source edge, when the next capture has not begun.
    """
    half = vdd / 2
    ref_clk = rising_edges(time, vectors["ref_clk"], half)
    start = rising_edges(time, vectors["start"], half)
    samples = []
    for edge in reference_edges:
        clock = cycle_clock(ref_clk, edge, period)
        nearby = start[np.abs(start - clock) < period / 2]
        if nearby.size != 1:
            raise MeasurementError(f"{nearby.size} start edges near ref_clk at {clock * 1e9:.3f} ns")
        read = edge + period
        if read > time[-1]:
            raise MeasurementError(f"the run ends before the word of the cycle at {edge * 1e9:.3f} ns")
        word, early = word_at(time, vectors, half, read)
        ones = sum(word)
        if word != [1] * ones + [0] * (THRESHOLDS - ones):
            raise MeasurementError(f"therm reads {''.join(map(str, word))} (therm0 first) in the cycle at "
                                   f"{edge * 1e9:.3f} ns, not a thermometer code")
        samples.append((clock - nearby[0], ones, early))
    return samples


def line_check(levels, line_lsb, tolerance):
    """Mean step of the thresholds from the second to the last over the line's own stage delay, which
    must lie within tolerance of 1.

    The line's step comes from a run of the TDC alone, so a sweep that reads the codes narrow or
    wide shows here. The first bin is left out: it reads 1.4 to 1.7 line steps at every corner.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size != THRESHOLDS or not np.all(np.isfinite(levels)):
        raise MeasurementError(f"{levels.size} thresholds to check against the line, {THRESHOLDS} needed")
    if not (math.isfinite(line_lsb) and line_lsb > 0):
        raise MeasurementError(f"line step {line_lsb} is not a positive number")
    step = (levels[-1] - levels[1]) / (THRESHOLDS - 2)
    ratio = step / line_lsb
    if abs(ratio - 1) > tolerance:
        raise MeasurementError(f"the thresholds' mean step from the second on is {ratio:.3f} of the line's "
                               f"step, beyond {1 - tolerance:.3f} to {1 + tolerance:.3f}")
    return step, ratio


def with_history(samples):
    """(dt, ones, early, ones before, early before) of every cycle after the first, from a run's
    (dt, ones, early) samples in cycle order."""
    return [(*sample[:3], before[1], before[2]) for before, sample in zip(samples, samples[1:])]


def retime_capture(time, vectors, vdd, start, limit):
    """The ref_clk edge that the retime flops capture on, and the mean delay from it to q.

    Every q edge after start is paired with the last ref_clk crossing before it, of either
    direction. All pairs must be of one direction and no longer than limit.
    """
    half = vdd / 2
    clock = [(edge, "rising") for edge in rising_edges(time, vectors["ref_clk"], half)]
    clock += [(edge, "falling") for edge in falling_edges(time, vectors["ref_clk"], half)]
    clock.sort()
    times = np.array([edge for edge, _ in clock])
    pairs = []
    for k in range(17):
        q = vectors[f"q{k}"]
        edges = np.sort(np.concatenate([rising_edges(time, q, half), falling_edges(time, q, half)]))
        for edge in edges[edges > start]:
            index = np.searchsorted(times, edge) - 1
            if index < 0:
                raise MeasurementError(f"q{k} moved at {edge * 1e9:.4f} ns, before any ref_clk edge")
            pairs.append((clock[index][1], edge - times[index]))
    if not pairs:
        raise MeasurementError("no retime output changed")
    kinds = sorted({kind for kind, _ in pairs})
    if len(kinds) != 1:
        raise MeasurementError("retime outputs move after both edges of ref_clk")
    delays = np.array([delay for _, delay in pairs])
    if delays.max() > limit:
        raise MeasurementError(f"a retime output moved {delays.max() * 1e12:.1f} ps after its clock edge, "
                               f"beyond {limit * 1e12:.1f} ps: an output moved without its clock")
    return kinds[0], delays.mean()


def words_settled(time, vectors, vdd, reference_edges, period, samples, setup):
    """For each cycle, whether the TDC word holds its final value from setup before the falling ref_clk edge.

    The retime flops capture on a ref_clk edge; the earliest one that can take a cycle's word is
    the falling edge after the cycle's rising one, and a word must be there a setup time before
    it. A TDC flop that resolves a start edge within a few ps of its threshold is slow, and in the
    short cycles of the TDC bench (ref_clk high for about 180 ps) its word can still be moving then,
    so what is captured in that cycle says nothing about latency. The product's reference is
    high for 2 ns.
    """
    half = vdd / 2
    if len(samples) != len(reference_edges):
        raise MeasurementError(f"{len(samples)} TDC words for {len(reference_edges)} cycles")
    rising = rising_edges(time, vectors["ref_clk"], half)
    falling = falling_edges(time, vectors["ref_clk"], half)
    settled = []
    for edge, (_, ones, early) in zip(reference_edges, samples):
        clock = cycle_clock(rising, edge, period)
        fall = falling[(falling > clock) & (falling < edge + period)]
        if fall.size != 1:
            raise MeasurementError(f"{fall.size} falling ref_clk edges in the cycle at {edge * 1e9:.3f} ns")
        final = ([1] * ones + [0] * (THRESHOLDS - ones), early)
        settled.append(all(word_at(time, vectors, half, moment) == final for moment in (fall[0] - setup, fall[0])))
    return settled


def retime_latency(time, vectors, vdd, reference_edges, period, samples, longest=3, settled=None):
    """Reference cycles from the TDC word of a cycle to the rising ref_clk edge whose q first holds it.

    samples holds (dt, ones, early) of each cycle, as cycle_samples gives them. The logic reads q
    at each rising ref_clk crossing, so the value read there is the one that q holds at it.
    settled, from words_settled, leaves out the cycles whose word was still moving at the
    capture; at least half of the cycles must be left to compare.
    """
    half = vdd / 2
    if len(samples) != len(reference_edges):
        raise MeasurementError(f"{len(samples)} TDC words for {len(reference_edges)} cycles")
    if settled is None:
        settled = [True] * len(samples)
    if len(settled) != len(samples):
        raise MeasurementError(f"{len(settled)} settled flags for {len(samples)} TDC words")
    if 2 * sum(settled) < len(samples):
        raise MeasurementError(f"only {sum(settled)} of {len(samples)} TDC words settled before the capture")
    ref_clk = rising_edges(time, vectors["ref_clk"], half)
    read = []
    for edge in reference_edges:
        clock = cycle_clock(ref_clk, edge, period)
        read.append(tuple(int(np.interp(clock, time, vectors[f"q{k}"]) > half) for k in range(17)))
    words = [tuple([1] * ones + [0] * (16 - ones) + [early]) for _, ones, early in samples]
    if len({word for word, kept in zip(words, settled) if kept}) < 2:
        raise MeasurementError("every settled TDC word is the same, so no latency can be read")
    found = [cycles for cycles in range(longest + 1)
             if len(words) > cycles + 1 and all(read[n + cycles] == words[n]
                                                for n in range(len(words) - cycles) if settled[n])]
    if len(found) != 1:
        raise MeasurementError(f"the words read from q match the TDC words at "
                               f"{', '.join(map(str, found)) or 'no'} cycles of latency")
    return found[0]


# divider

def _last_before(edges, times):
    result = []
    for time in times:
        before = edges[edges < time]
        if before.size == 0:
            raise MeasurementError("a div_clk edge comes before any input edge")
        result.append(time - before[-1])
    return float(np.mean(result))


def divider_delay(runs, ratio, tolerance=3e-12):
    """Delay from the rising input edge that ends a count to div_clk, at the first run's period.

    runs holds (period, rising_inputs, falling_inputs, div_edges) at two or more input periods.
    The count may end on either input edge. The gate delay from the causal edge is the one
    that all runs agree on, the time from the last edge of that kind before div_clk plus a
    whole number of periods. Returns (delay from the rising edge, causal edge, gate delay).
    """
    if len(runs) < 2:
        raise MeasurementError("the divider delay needs runs at two input periods")
    for period, rising, falling, outputs in runs:
        outputs = np.asarray(outputs, dtype=float)
        if outputs.size < 2:
            raise MeasurementError(f"{outputs.size} div_clk edges at a {period * 1e12:.1f} ps input")
        spans = np.diff(outputs) / period
        if np.any(np.abs(spans - ratio) > 0.25):
            raise MeasurementError(f"div_clk periods of {', '.join(f'{s:.2f}' for s in spans)} input "
                                   f"periods, {ratio} expected")

    best = None
    for kind, column in (("rising", 1), ("falling", 2)):
        residuals = [(run[0], _last_before(np.asarray(run[column], dtype=float), run[3]))
                     for run in runs]
        candidates = [[residual + j * period for j in range(4)] for period, residual in residuals]
        for delay in candidates[0]:
            spread = max(min(abs(delay - other) for other in run) for run in candidates[1:])
            if best is None or spread < best[0]:
                best = (spread, kind, delay)
    spread, kind, gate = best
    if spread > tolerance:
        raise MeasurementError(f"the divider delays at the input periods disagree by "
                               f"{spread * 1e12:.1f} ps at best")
    if kind == "rising":
        return gate, kind, gate
    period, rising, _, outputs = runs[0]
    delay = _last_before(np.asarray(rising, dtype=float), outputs)
    while delay < gate:
        delay += period
    return delay, kind, gate
