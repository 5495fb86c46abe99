#!/usr/bin/env python3
"""Logic bench: the product logic in closed loop around the block models, and the reset test."""

import argparse
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

from logic import fits, records, transfer  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model.params import fine_share, format_params, read_params  # noqa: E402

FIT_CORNERS = ["ss", "tt", "ff", "ss_wire2"]
RATIOS = range(16, 25)
PHASES = range(8)

G_VALUES = [0.12, 0.25, 0.5, 0.27, 0.61]
G_OFFSETS = [0.9, 1.0, 1.1]
G_FRACTIONS = [0.0, 0.25, 0.5, 0.75]
G_RATIO = 20

# settled fractions of a fine code for the sub-LSB bank in lock, on the tt fit
BANK_FRACTIONS = [0.02, 0.5, 0.98]
# the filter recentres fine to round(target - 15/13), 7.5 units of the 6.5-unit code below the target
BANK_CENTRE_CODES = 15 / 13

# divider edge offsets from the reference edge in mean TDC LSB, and how closely the bench holds them
HOLD_OFFSETS = range(-3, 4)
HOLD_TOLERANCE_PS = 0.5

# codes of -2 and +1 in turn through the filter's whole window on the ss_wire2 fit, from this many
# 1/65536 of a code above the window's low edge, within a cycle limit
SWING_FIT = "ss_wire2"
SWING_INSIDE = 64
SWING_CYCLES = 3000

# supply and temperature ranges of the specification
VDD_RANGE = (0.665, 0.735)
TEMP_RANGE = (-40.0, 125.0)

# drift ratio of each fit: the largest g at ss, the longest travel in fine codes at ff
DRIFT_RATIO = {"ss": 24, "tt": 20, "ff": 16, "ss_wire2": 24}

# ramp speed as the steady phase error it leaves in the type-2 loop (rate = error x Ki, Ki = 0.0025/g),
# fast between hops and slow within HOP_ZONE_CODES of the next one, so each hop starts settled
DRIFT_FAST_ERROR = 4.0
DRIFT_SLOW_ERROR = 0.25
HOP_ZONE_CODES = 2.0
KI_PER_INVERSE_G = 0.0025

# a fit with its whole range this far below N = 24 or above N = 16
UNREACHABLE_MARGIN = 0.1

# fits whose end band misses the ratio at fine 64 by this many counts of the 128-cycle window, so it
# reads one count short, while the end of its fine range reaches it; and fits whose end band misses it
# by as much even at the end of the fine range. Each scales a real fit, the slow end at ss_wire2 and
# the fast end at ff.
EDGE_MISS_COUNTS = 1.25
EDGE_SOURCES = {"slow": "ss_wire2", "fast": "ff"}

# P, S pairs whose N = 4P + S lies outside 16 to 24, which the register block refuses, and the N
# written ahead of them, at which the loop must still run
BAD_RATIOS = [(6, 1), (3, 3), (7, 0)]
KEPT_RATIO = 18

# error codes of the logic (Logic, Error codes)
ERROR_TOO_SLOW = 2
ERROR_TOO_FAST = 3

BENCH_SOURCES = [ROOT / "benches" / "logic" / "logic_bench.sv"]
RESET_SOURCES = [ROOT / "benches" / "logic" / "reset_test.sv"]
RESET_OUTPUT_BITS = 138

# the HOLD pulse case of the reset test: its counts, and the edges it must watch
HOLD_PULSE_KEYS = ["edges", "escaped", "hold_kept", "released"]
HOLD_PULSE_EDGES = 20


class BenchError(RuntimeError):
    pass


def model_sources():
    package = ROOT / "model" / "model_params_pkg.sv"
    others = sorted(path for path in (ROOT / "model").glob("*.sv") if path != package)
    if not package.exists() or not others:
        raise BenchError("model sources are missing")
    return [package] + others


def rtl_sources():
    sources = sorted(path for path in (ROOT / "rtl").glob("*.sv"))
    if not any(path.name == "akita_logic.sv" for path in sources):
        raise BenchError("rtl/akita_logic.sv is missing")
    return sources


def require_tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is missing")


def compile_image(top, sources, image):
    command = ["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-o", str(image), "-s", top]
    command += [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.exists():
        raise BenchError(f"iverilog failed for {top}:\n{result.stdout}{result.stderr}")


# cases

def lock_cases(label, fit):
    cases = []
    for ratio in RATIOS:
        for phase in PHASES:
            name = f"lock_{label}_n{ratio}_p{phase}"
            cases.append(records.Case(name, "lock", f"lock {name} {ratio} {phase}", fit=fit, ratio=ratio))
    return cases


def loop_cases(label, fit):
    """Cases that share one parameter file with the lock sweep: offsets, slips, loss, resets and drift."""
    ratio = 20
    centre = fits.code_centre_ps(fit, 0)
    cases = []
    lsb = fits.tdc_lsb_ps(fit)
    for offset in HOLD_OFFSETS:
        name = f"hold_{label}_{offset:+d}lsb".replace("+", "p").replace("-", "m")
        target = offset * lsb
        # the fewest ones come from every flop's threshold from below, the most from above
        low = fits.codes_at(fit, target - HOLD_TOLERANCE_PS, "below")
        high = fits.codes_at(fit, target + HOLD_TOLERANCE_PS, "above")
        line = f"hold {name} {ratio} {target:.4f} {centre:.4f} {low} {high}"
        cases.append(records.Case(name, "hold", line))
    for direction, word in ((1, "gained"), (-1, "lost")):
        name = f"slip_{label}_{word}"
        cases.append(records.Case(name, "slip", f"slip {name} {ratio} {direction} {centre:.4f}"))
    name = f"loss_{label}"
    cases.append(records.Case(name, "loss", f"loss {name} {ratio}"))
    for in_lock, word in ((0, "search"), (1, "lock")):
        name = f"reset_{label}_{word}"
        cases.append(records.Case(name, "relock", f"relock {name} {ratio} {in_lock}", fit=fit, ratio=ratio))
    cases.append(drift_case(label, fit))
    return cases


def weighted_period_ps(fit, band, fine, above):
    """Period of the model's law at fine, counted in its own bit weights, and above codes more."""
    total = sum(fit["dco_fine_weights"])
    share = (fine_share(fit, fine) * total + above) / total
    low = fit["dco_period_fine0_ps"][band]
    high = fit["dco_period_fine127_ps"][band]
    return low + (high - low) * (share + fit["dco_fine_curvature"] * share * (1.0 - share))


def bank_cases(label, fit):
    """Lock from presets at a reference that settles the filter at a fraction of a code above a whole one.
    In lock fine sits at round(code - 15/13) and the bank, at its nominal weights, carries the rest, so the
    reference is set from the model's own weight of that fine code."""
    band, pivot = fits.lock_band(fit, G_RATIO)
    cases = []
    for fraction in BANK_FRACTIONS:
        code = round(pivot) + fraction
        fine = math.floor(code - BANK_CENTRE_CODES + 0.5)
        period = G_RATIO * weighted_period_ps(fit, band, fine, code - fine)
        name = f"bank_{label}_f{round(100 * fraction):02d}"
        line = f"bank {name} {G_RATIO} {band} {round(code * 65536)} {period:.6f}"
        cases.append(records.Case(name, "bank", line))
    return cases


def swing_cases(label):
    name = f"swing_{label}"
    return [records.Case(name, "swing", f"swing {name} {G_RATIO} {SWING_INSIDE} {SWING_CYCLES}")]


def drift_legs(fit, ratio):
    """Legs from the fit's own point to the supply and temperature extreme nearer it, then to the other."""
    corners = [(vdd, temp) for vdd in VDD_RANGE for temp in TEMP_RANGE]
    slowest = max(corners, key=lambda point: fits.relative_period(fit, *point))
    fastest = min(corners, key=lambda point: fits.relative_period(fit, *point))
    here = fits.relative_period(fit, fit["vdd"], fit["temp"])
    near, far = (slowest, fastest)
    if abs(fits.relative_period(fit, *fastest) - here) < abs(fits.relative_period(fit, *slowest) - here):
        near, far = fastest, slowest

    band, _ = fits.lock_band(fit, ratio)
    g = fits.g_codes(fit, band, ratio)
    rate = DRIFT_FAST_ERROR * KI_PER_INVERSE_G / g
    codes_per_relative = fits.target_period_ps(ratio) / fits.fine_slope_ps(fit, band)
    legs = []
    previous = here
    for point in (near, far):
        relative = fits.relative_period(fit, *point)
        travel = abs(relative - previous) * codes_per_relative
        if travel < 1.0:
            continue
        cycles = max(1, math.ceil(travel / rate))
        # a slower DCO needs less load, so fine falls towards the lower hop
        toward = -1 if relative > previous else 1
        # a leg where an ideal loop hops must show at least one hop
        hops, band = fits.hops_on_the_way(fit, ratio, band, previous, relative)
        legs.append((point[0], point[1], cycles, toward, min(hops, 1)))
        previous = relative
    return legs


def drift_case(label, fit):
    ratio = DRIFT_RATIO[label]
    legs = drift_legs(fit, ratio)
    name = f"drift_{label}_n{ratio}"
    text = " ".join(f"{vdd:.4f} {temp:.2f} {cycles} {toward} {hops}" for vdd, temp, cycles, toward, hops in legs)
    line = f"drift {name} {ratio} {len(legs)} {DRIFT_SLOW_ERROR / DRIFT_FAST_ERROR:.6f} {HOP_ZONE_CODES:g} {text}"
    return records.Case(name, "drift", line)


def trim_runs(fit):
    """One parameter file for each forced g, with the target's fraction preset at several points of a code."""
    band, pivot = fits.lock_band(fit, G_RATIO)
    runs = []
    for g_value in G_VALUES:
        for offset in G_OFFSETS:
            wanted = g_value * offset
            variant = fits.with_g(fit, G_RATIO, band, pivot, wanted)
            label = f"g{wanted:.4f}".replace(".", "p")
            cases = []
            for fraction in G_FRACTIONS:
                code = round(pivot) + fraction
                period = G_RATIO * fits.period_ps(variant, band, code)
                preset = round(code * 65536)
                name = f"trim_{label}_f{round(100 * fraction):02d}"
                line = f"trim {name} {G_RATIO} {band} {preset} {period:.6f}"
                cases.append(records.Case(name, "trim", line, g_true=fits.g_codes(variant, band, G_RATIO)))
            runs.append((label, variant, cases))
    return runs


def error_runs(fit):
    """A DCO whose whole range is below N = 24 and one whose whole range is above N = 16."""
    low, high = fits.frequency_range(fit)
    slow = fits.with_scaled_periods(fit, high / (24 * fits.F_REF * (1 - UNREACHABLE_MARGIN)), "unreachable_slow")
    fast = fits.with_scaled_periods(fit, low / (16 * fits.F_REF * (1 + UNREACHABLE_MARGIN)), "unreachable_fast")
    slow_cases = [records.Case("error_too_slow_n24", "error", f"error error_too_slow_n24 6 0 {ERROR_TOO_SLOW}")]
    fast_cases = [records.Case("error_too_fast_n16", "error", f"error error_too_fast_n16 4 0 {ERROR_TOO_FAST}")]
    return [("unreachable_slow", slow, slow_cases), ("unreachable_fast", fast, fast_cases)]


def edge_runs(fit_set):
    """Variants of real fits at the ends of the band range, N = 24 on band 0 and N = 16 on band 31."""
    runs = []
    for end, band, ratio, code_end, sign in (("slow", 0, 24, 0, -1), ("fast", 31, 16, 127, 1)):
        source = EDGE_SOURCES[end]
        fit = fit_set[source]
        count = fits.WINDOW + sign * EDGE_MISS_COUNTS
        reach = fits.with_count(fit, band, 64, ratio, count, f"{source}_{end}_edge")
        label = f"edge_{end}"
        cases = []
        for phase in PHASES:
            name = f"lock_{label}_n{ratio}_p{phase}"
            cases.append(records.Case(name, "lock", f"lock {name} {ratio} {phase}", fit=reach, ratio=ratio))
        runs.append((label, reach, cases, f"fit {source} with every period scaled so that band {band} at fine 64 "
                     f"gives {count:g} edges in 128 cycles at N = {ratio}"))

        short = fits.with_count(fit, band, code_end, ratio, count, f"{source}_{end}_short")
        label = f"edge_{end}_short"
        expected = ERROR_TOO_SLOW if end == "slow" else ERROR_TOO_FAST
        name = f"error_{label}_n{ratio}"
        line = f"error {name} {ratio // 4} {ratio % 4} {expected}"
        runs.append((label, short, [records.Case(name, "error", line)],
                     f"fit {source} with every period scaled so that band {band} at fine {code_end} gives {count:g} "
                     f"edges in 128 cycles at N = {ratio}"))
    return runs


def refused_cases():
    """Ratio writes out of range, each after a good one."""
    cases = []
    for p_value, s_value in BAD_RATIOS:
        name = f"refused_ratio_p{p_value}_s{s_value}"
        cases.append(records.Case(name, "refused", f"refused {name} {KEPT_RATIO} {p_value} {s_value}"))
    return cases


# runs

def run_vvp(arguments, folder):
    """vvp with its output in folder/run.log; returns the output and the CPU seconds of the process.

    Every case ends within its own cycle limits, so the run has no time limit of its own.
    """
    log = folder / "run.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["vvp", "-n", *arguments], stdout=output, stderr=subprocess.STDOUT, cwd=folder)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0:
        raise BenchError(f"vvp ended with code {process.returncode} in {folder}:\n{text[-3000:]}")
    return text, usage.ru_utime + usage.ru_stime


def run_simulation(image, work, label, fit, cases, comment):
    folder = work / label
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "model_params.txt"
    params.write_text(format_params(fit, [comment]))
    case_file = folder / "cases.txt"
    case_file.write_text("".join(case.line + "\n" for case in cases))
    text, cpu = run_vvp([str(image), f"+model_params={params}", f"+cases={case_file}"], folder)
    try:
        parsed = records.parse_run(text, cases)
    except records.RecordError as error:
        raise BenchError(f"run {label}: {error}") from None
    return label, parsed, cpu


def run_reset_test(image, work):
    """Unknown output bits, the HOLD pulse result and the CPU seconds of the reset test."""
    folder = work / "reset_test"
    folder.mkdir(parents=True, exist_ok=True)
    text, cpu = run_vvp([str(image)], folder)
    return parse_reset_test(text), parse_hold_pulse(text), cpu


def parse_reset_test(text):
    """The unknown output count of the reset test's summary line, which must appear exactly once."""
    found = []
    for line in text.splitlines():
        if line.startswith("reset_test output_bits "):
            words = line.split()
            if (len(words) != 7 or words[3] != "checks" or words[5] != "unknown_outputs"
                    or not all(word.isdigit() for word in (words[2], words[4], words[6]))):
                raise BenchError(f"garbled reset test line: {line!r}")
            bits, checks, unknown = int(words[2]), int(words[4]), int(words[6])
            if bits != RESET_OUTPUT_BITS or checks < 1 or unknown > bits:
                raise BenchError(f"reset test line out of range: {line!r}")
            found.append(unknown)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} summary lines")
    return found[0]


def parse_hold_pulse(text):
    """The HOLD pulse line of the reset test, which must appear exactly once, as a dict of its counts."""
    found = []
    for line in text.splitlines():
        if line.startswith("reset_test hold_pulse "):
            words = line.split()
            keys = words[2::2]
            numbers = words[3::2]
            if (len(words) != 10 or keys != HOLD_PULSE_KEYS
                    or not all(word.isdigit() for word in numbers)):
                raise BenchError(f"garbled HOLD pulse line: {line!r}")
            found.append(dict(zip(keys, map(int, numbers))))
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} HOLD pulse lines")
    return found[0]


def hold_pulse_passed(hold):
    """The loop stayed in reset at every watched edge, HOLD read back set, and clearing it let the loop go."""
    return (hold["edges"] >= HOLD_PULSE_EDGES and hold["escaped"] == 0 and hold["hold_kept"] == 1
            and hold["released"] == 1)


# cases that fail on the present design, kept in the run and printed as misses, each with its
# entry in the pending list
LISTED_MISSES = {}


def summary(outcomes, unknown_outputs, hold, listed=LISTED_MISSES):
    """Failures and cases; the reset test gives two cases, one failing on any unknown output bit and one
    on any edge at which the HOLD pulse case saw the loop out of reset. A failing case named in listed
    counts as a listed miss, not as a failure."""
    failures = (sum(not outcome.passed and outcome.name not in listed for outcome in outcomes)
                + (1 if unknown_outputs != 0 else 0) + (0 if hold_pulse_passed(hold) else 1))
    return failures, len(outcomes) + 2


def listed_misses(outcomes, listed=LISTED_MISSES):
    """Lines for the listed cases: each miss with its reason, and any listed case that now passes."""
    lines = []
    for outcome in outcomes:
        if outcome.name in listed:
            state = "passed, to be taken off the list" if outcome.passed else f"missed: {listed[outcome.name]}"
            lines.append(f"listed_miss {outcome.name} {state}")
    return lines


def case_line(outcome):
    values = outcome.values
    keys = {
        "lock": ["lock_us", "band", "nearest", "fine", "peak_e"],
        "relock": ["lock_us", "band", "nearest", "fine"],
        "trim": ["g_true", "g_read", "g_error_pct", "kp", "ki", "bandwidth_mhz", "peaking_db"],
        "bank": ["lock_us", "fine_low", "fine_changes", "sub_low", "sub_high", "error_peak", "fraction",
                 "mean_error", "peak_e"],
        "hold": ["target_ps", "dt_low_ps", "dt_high_ps", "code_low", "code_high", "lock_lost"],
        "slip": ["direction", "declared_after", "saturated"],
        "loss": ["lost_after", "relock_us", "sticky", "cleared"],
        "error": ["p", "s", "state", "error_code", "expected", "error_us", "locked_cycles"],
        "refused": ["p", "s", "pslverr", "n_read", "n_used", "lock_us"],
        "drift": ["hops", "worst_hop_e", "unlocked", "short_legs", "cycles"],
        "swing": ["kp", "ki", "cycles", "minus_two", "plus_one", "moves", "window_moves", "offset_low", "offset_high"],
    }[outcome.kind]
    parts = [f"case {outcome.name} {outcome.kind} {'pass' if outcome.passed else 'FAIL'}"]
    for key in keys:
        if key in values:
            value = values[key]
            parts.append(f"{key} {value:g}" if isinstance(value, float) and not value.is_integer()
                         else f"{key} {int(value) if float(value).is_integer() else value}")
    if outcome.notes:
        parts.append("(" + "; ".join(outcome.notes) + ")")
    return " ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fits", type=pathlib.Path, default=ROOT / "tests" / "cases",
                        help="folder of model_fit_ss.txt, _tt.txt, _ff.txt and _ss_wire2.txt")
    parser.add_argument("--work", type=pathlib.Path, default=None, help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)

    started = time.time()
    try:
        require_tools()
        work = arguments.work or pathlib.Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
        # vvp runs in a folder of its own, so every path it is given is absolute
        work = work.resolve()
        work.mkdir(parents=True, exist_ok=True)
        fit_set = {}
        for label in FIT_CORNERS:
            path = arguments.fits / f"model_fit_{label}.txt"
            if not path.exists():
                raise BenchError(f"{path} is missing")
            fit_set[label] = fits.holding_table_ends(read_params(path))

        bench_image = work / "logic_bench.vvp"
        reset_image = work / "reset_test.vvp"
        compile_image("logic_bench", model_sources() + rtl_sources() + BENCH_SOURCES, bench_image)
        compile_image("reset_test", rtl_sources() + RESET_SOURCES, reset_image)

        jobs = []
        for label, fit in fit_set.items():
            source = f"fit {label} from {arguments.fits / f'model_fit_{label}.txt'}"
            extra = bank_cases(label, fit) if label == "tt" else []
            extra += swing_cases(label) if label == SWING_FIT else []
            jobs.append((label, fit, lock_cases(label, fit) + loop_cases(label, fit) + extra, source))
        for label, variant, cases in trim_runs(fit_set["tt"]):
            jobs.append((label, variant, cases, "fit tt with its fine slope scaled for a forced g"))
        for label, variant, cases in error_runs(fit_set["tt"]):
            jobs.append((label, variant, cases, "fit tt with every period scaled out of reach"))
        jobs.extend(edge_runs(fit_set))
        jobs.append(("refused_ratio", fit_set["tt"], refused_cases(), "fit tt for the refused ratio writes"))

        # longest runs first, so the pool ends together
        jobs.sort(key=lambda job: -len(job[2]))
        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            futures = [pool.submit(run_simulation, bench_image, work, *job) for job in jobs]
            unknown_outputs, hold, reset_cpu = run_reset_test(reset_image, work)
            finished = [future.result() for future in futures]
    except (BenchError, MeasurementError, records.RecordError, OSError, subprocess.SubprocessError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    parsed = {label: result for label, result, _ in finished}
    outcomes = []
    lock_times = []
    hop_peaks = []
    for label, fit, cases, _ in sorted(jobs, key=lambda job: job[0]):
        results, hops = parsed[label]
        for case in cases:
            kind, passed, values = results[case.name]
            try:
                outcome = records.judge(case, passed, values, transfer.closed_loop)
            except records.RecordError as error:
                print(f"logic: {error}", file=sys.stderr)
                return 1
            outcomes.append(outcome)
            if case.kind in ("lock", "relock") and values["lock_us"] >= 0:
                lock_times.append(values["lock_us"])
            for hop in hops.get(case.name, []):
                hop_peaks.append(hop["peak_e"])
                print(f"hop {case.name} leg {int(hop['leg'])} band {int(hop['from'])} to {int(hop['to'])} "
                      f"at {hop['at_us']:.3f} us peak e {int(hop['peak_e'])} H {int(hop['step'])}")

    for label in FIT_CORNERS:
        constants, steps = zip(*(fits.step_constant(fit_set[label], ratio) for ratio in RATIOS))
        print(f"fit {label} step_constant {min(constants):.0f} to {max(constants):.0f} "
              f"band_step {min(steps):.1f} to {max(steps):.1f}")
    for outcome in outcomes:
        print(case_line(outcome))
    for label, _, cpu in sorted(finished):
        print(f"run {label} cpu {cpu:.1f} s")

    print(f"case reset_hold_pulse hold {'pass' if hold_pulse_passed(hold) else 'FAIL'} "
          + " ".join(f"{key} {value}" for key, value in hold.items()))

    failures, cases = summary(outcomes, unknown_outputs, hold)
    misses = listed_misses(outcomes)
    for line in misses:
        print(line)
    print(f"listed_misses = {sum('missed' in line for line in misses)}")
    trims = [outcome.values for outcome in outcomes
             if outcome.kind == "trim" and math.isfinite(outcome.values["bandwidth_mhz"])]
    if lock_times:
        print(f"lock_time_worst_us = {records.worst(lock_times):.3f}")
    banks = [outcome.values for outcome in outcomes if outcome.kind == "bank" and "mean_error" in outcome.values]
    if banks:
        print(f"bank_mean_error_worst_codes = {records.worst([b['mean_error'] for b in banks]):.5f}")
        print(f"bank_error_peak_units = {max(b['error_peak'] for b in banks):.4f}")
        print(f"bank_sub_low = {min(int(b['sub_low']) for b in banks)}")
        print(f"bank_sub_high = {max(int(b['sub_high']) for b in banks)}")
    for swing in (outcome.values for outcome in outcomes if outcome.kind == "swing"):
        print(f"swing_kp = {int(swing['kp'])}")
        print(f"swing_ki = {int(swing['ki'])}")
        print(f"swing_window_moves = {int(swing['window_moves'])}")
        print(f"swing_offset_low_units = {swing['offset_low']:.3f}")
        print(f"swing_offset_high_units = {swing['offset_high']:.3f}")
    if trims:
        print(f"trim_g_error_worst_pct = {records.worst([t['g_error_pct'] for t in trims]):.2f}")
        print(f"trim_bandwidth_min_mhz = {min(t['bandwidth_mhz'] for t in trims):.3f}")
        print(f"trim_bandwidth_max_mhz = {max(t['bandwidth_mhz'] for t in trims):.3f}")
        print(f"trim_peaking_max_db = {max(t['peaking_db'] for t in trims):.3f}")
    if hop_peaks:
        print(f"hop_e_worst = {int(records.worst(hop_peaks))}")
    print(f"bench_wall_s = {time.time() - started:.1f}")
    print(f"bench_cpu_s = {reset_cpu + sum(cpu for _, _, cpu in finished):.1f}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"unknown_outputs = {unknown_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
