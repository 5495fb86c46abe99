#!/usr/bin/env python3
"""Largest spur and time error of a closed-loop transistor run over its last reference cycles.

Reads the folder of one run of benches/loop_bench.py (loop.sp, loop.log, loop.txt and the logic's
trace and status) and measures the divider edge less its reference edge once a reference cycle,
as the model's spur testbench records it. Not part of CI.
"""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
import spice  # noqa: E402
from measure import spur  # noqa: E402
from measure.edges import rising_edges  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.trace import CODE_RANGE, FINE_RANGE, parse_trace  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
CYCLES = 256
CODE_LIMIT = 2
REF_VECTOR = "v(ref_clk)"
DIV_VECTOR = "v(div_clk)"

# a record is the trace's entry of one reference edge when its time lies this close to the edge
RECORD_MATCH_S = 0.5e-9

JITTER_BAND = spur.JITTER_BAND

OLD_FIELDS = ("time_ns", "e", "early", "fine", "integrator")


def read_run_trace(lines, source="trace"):
    """(time_ns, code, integrator) arrays from a trace of five fields (written before the sub-LSB
    bank's columns) or of the present fifteen."""
    lines = list(lines)
    counts = {len(line.split("#", 1)[0].split()) for line in lines} - {0}
    if counts != {len(OLD_FIELDS)}:
        trace = parse_trace(lines, source)
        return trace.time_ns, trace.code, trace.integrator

    times, codes, integrators = [], [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        try:
            time_ns, integrator = float(fields[0]), float(fields[4])
            code, early, fine = int(fields[1]), int(fields[2]), int(fields[3])
        except ValueError:
            raise MeasurementError(f"{where}: unreadable record {line.strip()!r}") from None
        if not (math.isfinite(time_ns) and math.isfinite(integrator)):
            raise MeasurementError(f"{where}: a value is not finite")
        if not (CODE_RANGE[0] <= code <= CODE_RANGE[1] and early in (0, 1)
                and FINE_RANGE[0] <= fine <= FINE_RANGE[1]):
            raise MeasurementError(f"{where}: e, early or fine outside its range")
        if times and time_ns <= times[-1]:
            raise MeasurementError(f"{where}: time {time_ns} ns does not follow {times[-1]} ns")
        times.append(time_ns)
        codes.append(code)
        integrators.append(integrator)
    return np.array(times), np.array(codes, dtype=int), np.array(integrators)


def edge_errors(ref_edges, div_edges):
    """Divider edge less reference edge at every reference edge, the divider edge nearest it."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    div_edges = np.asarray(div_edges, dtype=float)
    if ref_edges.size == 0 or div_edges.size == 0:
        raise MeasurementError("no reference or no divider edges")
    index = np.clip(np.searchsorted(div_edges, ref_edges), 1, max(div_edges.size - 1, 1))
    before, after = div_edges[index - 1], div_edges[np.minimum(index, div_edges.size - 1)]
    nearest = np.where(np.abs(before - ref_edges) <= np.abs(after - ref_edges), before, after)
    return nearest - ref_edges


def settled_record(ref_edges, div_edges, trace_times_s, codes, integrators, cycles=CYCLES):
    """Time errors of the last cycles reference edges whose TDC code the trace holds, their codes and
    the integrator at those edges.

    The code that measures the pair of reference edge k is retimed on its falling edge and consumed
    at edge k + 1, so edge k is judged by the trace's record at edge k + 1.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    trace_times_s = np.asarray(trace_times_s, dtype=float)
    if trace_times_s.size == 0:
        raise MeasurementError("the trace holds no records")
    nearest = np.clip(np.searchsorted(trace_times_s, ref_edges), 1, trace_times_s.size - 1)
    left, right = trace_times_s[nearest - 1], trace_times_s[nearest]
    record = np.where(np.abs(left - ref_edges) <= np.abs(right - ref_edges), nearest - 1, nearest)
    held = np.abs(trace_times_s[record] - ref_edges) <= RECORD_MATCH_S

    # edges k whose next edge has a record, the last cycles of them
    judged = np.flatnonzero(held[1:])
    if judged.size < cycles:
        raise MeasurementError(f"{judged.size} reference cycles with a trace record, {cycles} needed")
    judged = judged[-cycles:]
    if np.any(np.diff(judged) != 1):
        raise MeasurementError("the trace misses a record inside the judged reference cycles")
    measuring = record[judged + 1]

    # the trace must come from the same run
    if abs(trace_times_s[-1] - ref_edges[-1]) > RECORD_MATCH_S:
        raise MeasurementError(f"trace ends at {trace_times_s[-1] * 1e9:.3f} ns, the last reference edge is "
                               f"at {ref_edges[-1] * 1e9:.3f} ns")

    errors = edge_errors(ref_edges, div_edges)[judged]
    limit = spur.PAIR_LIMIT_PS * 1e-12
    if np.any(np.abs(errors) > limit):
        worst = float(errors[np.argmax(np.abs(errors))])
        raise MeasurementError(f"divider edge {worst * 1e12:.1f} ps from its reference edge, a slip")
    return errors, np.asarray(codes)[measuring], np.asarray(integrators)[measuring]


def spur_band(cycles):
    """From the first bin above zero (F_REF / cycles) to half the reference rate."""
    return 0.5 * F_REF / cycles, F_REF / 2


def record_figures(errors, cycles=CYCLES):
    """Largest spur and rms time error of the first cycles samples of a time error record, with their
    fitted line taken out."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasurementError(f"the time error record holds {errors.size} cycles, {cycles} needed")
    if not np.all(np.isfinite(errors[:cycles])):
        raise MeasurementError("the time error record holds a value that is not finite")

    # 256 cycles put the band's first bin inside the flat-top's main lobe, where 1 ps of drift reads
    # -52 dBc, so the drift is taken out here and not bounded as in the model's long record
    index = np.arange(cycles)
    errors = errors[:cycles] - np.polyval(np.polyfit(index, errors[:cycles], 1), index)
    offset, level = spur.largest_spur(errors, f_ref=F_REF, cycles=cycles, band=spur_band(cycles))
    return {
        "cycles": cycles,
        "spur_dbc": level,
        "spur_offset_mhz": offset / 1e6,
        "rms_ps": spur.band_rms(errors, f_ref=F_REF, cycles=cycles, band=JITTER_BAND) * 1e12,
    }


def figures(errors, codes, integrators, cycles=CYCLES):
    """Figures of one settled record; fails unless every judged code is within the lock limit."""
    codes = np.asarray(codes, dtype=int)
    outside = np.flatnonzero(np.abs(codes) > CODE_LIMIT)
    if outside.size:
        raise MeasurementError(f"not locked: {outside.size} of {codes.size} judged cycles have a TDC code "
                               f"beyond ±{CODE_LIMIT} (first {codes[outside[0]]:+d} at judged cycle "
                               f"{outside[0]})")
    target = float(np.mean(integrators))
    return {
        **record_figures(errors, cycles),
        "code_min": int(codes.min()),
        "code_max": int(codes.max()),
        "mean_target": target,
        "settled_fraction": target - math.floor(target),
    }


def stop_time(deck_text):
    found = re.search(r"^\s*tran\s+\S+\s+(\S+)", deck_text, re.M)
    if not found:
        raise MeasurementError("no tran line in the loop deck")
    return float(found.group(1))


def run_vdd(folder):
    headers = sorted(pathlib.Path(folder).glob("header_*.sp"))
    if len(headers) != 1:
        raise MeasurementError(f"{folder}: {len(headers)} header files, one expected")
    found = re.search(r"\bvdd\s*=\s*([0-9.eE+-]+)", headers[0].read_text())
    if not found:
        raise MeasurementError(f"{headers[0]}: no vdd parameter")
    return float(found.group(1))


def measure_run(folder, cycles=CYCLES, vdd=None):
    folder = pathlib.Path(folder)
    try:
        spice.finished_steps((folder / "loop.log").read_text(errors="replace"),
                             stop_time((folder / "loop.sp").read_text()), "loop")
    except RuntimeError as error:
        raise MeasurementError(str(error)) from None
    vdd = run_vdd(folder) if vdd is None else vdd

    waves = read_wrdata(folder / "loop.txt")
    ref_edges = rising_edges(waves.time, waves[REF_VECTOR], vdd / 2)
    div_edges = rising_edges(waves.time, waves[DIV_VECTOR], vdd / 2)
    with (folder / loop_bench.TRACE).open() as handle:
        times_ns, codes, integrators = read_run_trace(handle, str(folder / loop_bench.TRACE))

    errors, judged_codes, judged_integrators = settled_record(ref_edges, div_edges, times_ns * 1e-9, codes,
                                                              integrators, cycles)
    result = figures(errors, judged_codes, judged_integrators, cycles)
    status = loop_bench.read_status(folder / loop_bench.STATUS)[-1]
    result["kp_code"], result["ki_code"] = status["kp"], status["ki"]
    result["reference_cycles"] = int(ref_edges.size)
    return result


def model_run(fit_path, kp, ki, fraction, folder, cycles=CYCLES, long_cycles=spur.CYCLES, steps=3):
    """The model's spur testbench at the run's gains, with the settled fraction of a fine code brought
    to fraction.

    The testbench sets a fraction of the load step, which differs from the settled fraction wherever
    the step of the fine code in use is not one code, so the load fraction is corrected by the
    difference up to steps times. Returns the figures of the short record and of the first cycles
    settled cycles of the long record through record_figures, the testbench's own figures of both
    records and the load fraction.
    """
    import model_bench
    from model import params, spurs

    folder = pathlib.Path(folder)
    values = params.read_params(fit_path)
    sources = [path for path in model_bench.model_sources() if path.name != "model_tb.sv"]
    image = spurs.compile_bench(folder, sources + [ROOT / "benches" / "model" / "spur_tb.sv"], ROOT / "rtl")

    def run(load, count):
        place = folder / f"load_{load:.4f}_cycles_{count}"
        results, problems = spurs.measure(image, place, values, kp, ki, fractions=[load], cycles=count)
        if problems:
            raise MeasurementError("; ".join(problems))
        return results[load], place / f"fraction_{load:.2f}" / "phase.txt"

    load = fraction
    short, phase = run(load, cycles)
    for _ in range(steps):
        if abs(short["settled"] - fraction) <= 0.005:
            break
        load = min(max(load + fraction - short["settled"], 0.001), 0.999)
        short, phase = run(load, cycles)
    short.update(record_figures(spur.read_phase_record(phase), cycles))
    long, phase = run(load, long_cycles)
    first = record_figures(spur.read_phase_record(phase), cycles)
    return {"load_fraction": load, "short": short, "long": long, "first": first}


def model_rows(label, model, kp, ki, cycles=CYCLES):
    rows = []
    for name, figures_of in (("first", model["first"]), ("short", model["short"]), ("long", model["long"])):
        if name == "first":
            level, offset, rms = figures_of["spur_dbc"], figures_of["spur_offset_mhz"], figures_of["rms_ps"]
            what = f"first {cycles} of the long record"
        elif name == "short":
            level, offset, rms = figures_of["spur_dbc"], figures_of["spur_offset_mhz"], figures_of["rms_ps"]
            what = f"testbench, {cycles} cycles"
        else:
            level, offset, rms = figures_of["level_dbc"], figures_of["offset_hz"] / 1e6, figures_of["rms_s"] * 1e12
            what = f"testbench, {spur.CYCLES} cycles, mean alone taken out"
        settled = model["long" if name == "first" else name]["settled"]
        rows.append(f"| {label} | {what} | {kp}, {ki} | {model['load_fraction']:.4f}, {settled:.4f} | "
                    f"{level:.1f} | {offset:.2f} | {rms:.3f} |")
    return rows


def table_row(label, result):
    return (f"| {label} | {result['reference_cycles']} | {result['kp_code']}, {result['ki_code']} | "
            f"{result['mean_target']:.4f} ({result['settled_fraction']:.3f}) | "
            f"{result['code_min']:+d} to {result['code_max']:+d} | {result['spur_dbc']:.1f} | "
            f"{result['spur_offset_mhz']:.2f} | {result['rms_ps']:.3f} |")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of one loop bench run")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="judged reference cycles")
    parser.add_argument("--vdd", type=float, help="supply in V (default: the run's header)")
    parser.add_argument("--label", default="transistors", help="first cell of the printed table rows")
    parser.add_argument("--model-fit", help="model parameter file: also run the model's spur testbench at the "
                                            "run's settled fraction and gains")
    parser.add_argument("--model-out", help="folder of the model runs (needed with --model-fit)")
    args = parser.parse_args(argv)
    try:
        result = measure_run(args.folder, args.cycles, args.vdd)
    except (OSError, MeasurementError) as error:
        print(f"loop_spur: {error}", file=sys.stderr)
        return 1

    for name in ("reference_cycles", "cycles", "kp_code", "ki_code", "code_min", "code_max"):
        print(f"{name} = {result[name]}")
    print(f"mean_target_fine = {result['mean_target']:.6f}")
    print(f"settled_fraction = {result['settled_fraction']:.6f}")
    print(f"spur_band_mhz = {F_REF / args.cycles / 1e6:.4f} to {F_REF / 2e6:g}")
    print(f"spur_dbc = {result['spur_dbc']:.2f}")
    print(f"spur_offset_mhz = {result['spur_offset_mhz']:.3f}")
    print(f"rms_ps = {result['rms_ps']:.4f}")
    print(f"row: {table_row(args.label, result)}")
    if not args.model_fit:
        return 0

    if not args.model_out:
        parser.error("--model-fit needs --model-out")
    try:
        model = model_run(args.model_fit, result["kp_code"], result["ki_code"], result["settled_fraction"],
                          args.model_out, args.cycles)
    except (OSError, RuntimeError, MeasurementError) as error:
        print(f"loop_spur: model: {error}", file=sys.stderr)
        return 1
    print(f"model_load_fraction = {model['load_fraction']:.4f}")
    print(f"model_band = {model['long']['band']}")
    print(f"model_fine_code = {model['long']['code']}")
    for row in model_rows(args.label, model, result["kp_code"], result["ki_code"], args.cycles):
        print(f"model row: {row}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
