"""The model against the transistors on the loop's response to a phase and a frequency step."""

import math
import os
import pathlib
import subprocess
import threading
import time

import numpy as np

import loop_bench
import spice
from measure.edges import rising_edges
from measure.errors import MeasurementError
from measure.trace import read_trace
from measure.wrdata import read_wrdata

T_REF = loop_bench.T_REF
PRE_CYCLES = 4
COMPARED_CYCLES = 28
PHASE_STEP_LSB = 8.0
FREQUENCY_STEP_LSB = 1.0
START_MATCH_PS = 0.1
TRACE_MATCH_PS = 100.0
PROBE_CYCLES = 4.5
FRACTION = 1 << 16
BUS_HOST_FOLDER = pathlib.Path(__file__).resolve().parents[2] / "rtl"

STEPS = ("phase_step", "frequency_step")


# measurements

def edge_times(reference, divider, period=T_REF):
    """Divider edge time less reference edge time, from the divider edge nearest each reference edge."""
    reference = np.asarray(reference, dtype=float)
    divider = np.asarray(divider, dtype=float)
    if reference.size == 0 or divider.size == 0:
        raise MeasurementError(f"{reference.size} reference and {divider.size} divider edges")
    offsets = []
    for edge in reference:
        nearest = divider[np.argmin(np.abs(divider - edge))]
        if abs(nearest - edge) >= period / 2:
            raise MeasurementError(f"no divider edge within half a period of the reference edge at {edge:.6g}")
        offsets.append(nearest - edge)
    return np.array(offsets)


def agreement_error_pct(transistor, model, baseline):
    """Root-mean-square difference of model and transistors over the transistors' rms response."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.shape != model.shape or transistor.size < 2:
        raise MeasurementError(f"{transistor.size} transistor and {model.size} model cycles to compare")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model)) and math.isfinite(baseline)):
        raise MeasurementError("an edge time to compare is not a number")
    response = math.sqrt(np.mean((transistor - baseline) ** 2))
    if response == 0.0:
        raise MeasurementError("the transistors gave no response to compare with")
    return 100.0 * math.sqrt(np.mean((model - transistor) ** 2)) / response


def stepped_edges(second_edge, count, step_index, phase_step=0.0, period_step=0.0):
    """Rising edges of the reference source from second_edge; from edge step_index on they move by
    phase_step, and each period from that edge on is longer by period_step."""
    edges = []
    for index in range(count):
        shift = 0.0
        if index >= step_index:
            shift = phase_step + (index - step_index + 1) * period_step
        edges.append(second_edge + index * T_REF + shift)
    return edges


STATE_FIELDS = ("integrator", "integrator_quarter", "fine", "fine_sub", "residue", "held_before", "bank_offset",
                "bank_mode", "last_sub", "error_1", "error_2", "lfsr")


def filter_state(trace, index):
    """The filter's state after one reference edge of the logic's trace: every register of the filter (the
    integrator in UQ7.16 with its two bits below, fine, the residue of a held fraction and whether the last
    cycle was held, the bank's registered offset, mode, kept code, errors and LFSR) and the bank's code."""
    if not 0 <= index < len(trace):
        raise MeasurementError(f"no logic record for reference edge {index} of {len(trace)}")
    integrator = trace.integrator[index]
    if not math.isfinite(integrator):
        raise MeasurementError(f"the logic's integrator at reference edge {index} is unknown")
    state = {name: int(getattr(trace, name)[index]) for name in STATE_FIELDS if name != "integrator"}
    state["integrator"] = int(round(integrator * FRACTION))
    return {name: state[name] for name in STATE_FIELDS}


def start_cycle(step_index):
    """The model starts at the reference edge before the step, from the whole state of the filter there.
    Edge 1 is the run's own start, the first that the model can start from."""
    if step_index < 2:
        raise MeasurementError(f"the step at reference edge {step_index} leaves no edge to start from")
    return step_index - 1


RECORD_FIELDS = ("time_ps", "state", "code", "fine", "fine_sub", "integrator", "residue", "error_1", "error_2",
                 "lfsr", "integrator_quarter", "held_before", "bank_offset", "bank_mode", "last_sub")


def parse_record(lines, source="record"):
    """Reference edges (time in ps, state, code, fine, fine_sub, integrator and the rest of the filter's
    state, as RECORD_FIELDS) and divider edges of the model run."""
    reference, divider = [], []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        where = f"{source}:{number}"
        try:
            if fields[0] == "ref" and len(fields) == 1 + len(RECORD_FIELDS):
                record = (float(fields[1]), *(int(field) for field in fields[2:]))
                if reference and record[0] <= reference[-1][0]:
                    raise MeasurementError(f"{where}: reference edge at {record[0]} ps out of order")
                reference.append(record)
            elif fields[0] == "div" and len(fields) == 2:
                value = float(fields[1])
                if divider and value <= divider[-1]:
                    raise MeasurementError(f"{where}: divider edge at {value} ps out of order")
                divider.append(value)
            else:
                raise MeasurementError(f"{where}: can't read {line.strip()!r}")
        except ValueError:
            raise MeasurementError(f"{where}: not a number in {line.strip()!r}") from None
    if not reference or not divider:
        raise MeasurementError(f"{source}: {len(reference)} reference and {len(divider)} divider edges")
    return reference, divider


def record_state(record):
    """The filter's state in one reference record of the model, keyed as filter_state's."""
    values = dict(zip(RECORD_FIELDS, record))
    return {name: values[name] for name in STATE_FIELDS}


# model runs

def compile_model(sources, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "agree_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(BUS_HOST_FOLDER), "-s", "agree_tb", "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    return image


def run_model(image, folder, name, params_path, values, preset, edges_ps, stop_ps):
    """One run of the model top from presets, its reference edges in ps; returns its record."""
    edges_path = folder / f"{name}_edges.txt"
    record_path = folder / f"{name}_record.txt"
    edges_path.write_text("".join(f"{edge:.4f}\n" for edge in edges_ps))
    command = ["vvp", "-n", str(image), f"+model_params={params_path}", f"+edges={edges_path}",
               f"+record={record_path}", f"+high_ps={T_REF * 1e12 / 2:.4f}", f"+stop_ps={stop_ps:.4f}",
               f"+vdd={values['vdd']}", f"+temp={values['temp']}", f"+ratio_p={preset['ratio_p']}",
               f"+ratio_s={preset['ratio_s']}", f"+band={preset['band']}",
               f"+integrator={preset['integrator']}", f"+kp={preset['kp']}", f"+ki={preset['ki']}",
               *(f"+{name}={preset[name]}" for name in STATE_FIELDS if name not in ("integrator", "fine_sub"))]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL", "Error"))]
    if result.returncode != 0 or errors or "agree_tb: model_errors 0" not in log:
        tail = "\n".join(log.splitlines()[-10:])
        raise RuntimeError(f"model run {name} failed (exit {result.returncode}):\n{tail}")
    return parse_record(record_path.read_text().splitlines(), str(record_path))


def model_response(image, folder, name, params_path, values, preset, start_offset, intervals):
    """Edge times of the model started at a reference edge with the divider start_offset after it,
    the later reference edges following the given intervals (s)."""
    first_ps = 1000.0
    probe_stop = first_ps + PROBE_CYCLES * T_REF * 1e12
    reference, divider = run_model(image, folder, f"{name}_probe", params_path, values, preset,
                                   [first_ps], probe_stop)
    late = [edge for edge in divider if edge > reference[0][0] + 2.5 * T_REF * 1e12]
    if not late:
        raise MeasurementError(f"model run {name}: no divider edge {2.5 * T_REF * 1e9:.0f} ns after the load")
    second_ps = late[0] - start_offset * 1e12 - values["refbuf_delay_ps"]
    edges = [first_ps, second_ps]
    for interval in intervals:
        edges.append(edges[-1] + interval * 1e12)
    reference, divider = run_model(image, folder, name, params_path, values, preset, edges,
                                   edges[-1] + T_REF * 1e12)
    if len(reference) != len(edges):
        raise MeasurementError(f"model run {name}: {len(reference)} reference edges of {len(edges)}")
    # the load edge comes before the ring starts
    offsets = np.concatenate([[np.nan], edge_times([record[0] for record in reference[1:]], divider,
                                                   T_REF * 1e12) * 1e-12])
    if abs(offsets[1] - start_offset) > START_MATCH_PS * 1e-12:
        raise MeasurementError(f"model run {name} starts {offsets[1] * 1e12:.2f} ps from its reference "
                               f"edge, not {start_offset * 1e12:.2f} ps")
    return offsets, reference


# transistor runs

def transistor_run(header, netlist, vdd, folder, settings, edges, stop):
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    loop_bench.link_cosim(folder)
    reference = loop_bench.reference_pwl([loop_bench.FIRST_EDGE, *edges], vdd)
    text = loop_bench.deck(header, netlist, vdd, settings, None, stop, "loop.txt", reference=reference)
    return loop_bench.run_ngspice(text, folder, "loop", stop)


def transistor_response(folder, vdd):
    """Edge times and the logic's records of every reference edge of one transistor run."""
    waves = read_wrdata(folder / "loop.txt")
    reference = rising_edges(waves.time, waves["v(ref_clk)"], vdd / 2)
    divider = rising_edges(waves.time, waves["v(div_clk)"], vdd / 2)
    trace = read_trace(folder / loop_bench.TRACE)
    count = min(len(reference), len(trace))
    if count < len(reference) - 1:
        raise MeasurementError(f"{len(trace)} logic records for {len(reference)} reference edges")
    lag = np.abs(trace.time_ns[:count] * 1e-9 - reference[:count])
    if lag.max() > TRACE_MATCH_PS * 1e-12:
        raise MeasurementError(f"a logic record lies {lag.max() * 1e12:.0f} ps from its reference edge")
    offsets = np.concatenate([[np.nan], edge_times(reference[1:count], divider)])
    return offsets, trace.first(count)


# the bench

def compare(name, transistor, model_run, step_index):
    """Figures of one step; transistor holds the offsets and the logic's trace by reference edge."""
    offsets, trace = transistor
    end = step_index + COMPARED_CYCLES
    if len(offsets) < end:
        raise MeasurementError(f"{name}: {len(offsets)} reference edges, {end} needed")
    first = start_cycle(step_index)
    state = filter_state(trace, first)
    model_offsets, records = model_run(first, offsets[first], state, end - first)
    started = record_state(records[1])
    if started != state:
        differing = ", ".join(f"{key} {started[key]} against {state[key]}" for key in state
                              if started[key] != state[key])
        raise MeasurementError(f"{name}: the model starts from another filter state than the transistors "
                               f"({differing})")
    baseline = float(np.mean(offsets[first:step_index]))
    measured = offsets[step_index:end]
    modelled = model_offsets[1 + step_index - first:1 + end - first]
    error = agreement_error_pct(measured, modelled, baseline)
    return {"error_pct": error, "start_cycle": first - step_index, "start_offset": offsets[first],
            "response_ps": 1e12 * math.sqrt(np.mean((measured - baseline) ** 2)),
            "table": list(zip(range(-(step_index - first), COMPARED_CYCLES),
                              offsets[first:end] * 1e12, model_offsets[1:1 + end - first] * 1e12))}


def run_bench(header, netlist, folder, vdd, temp, corner, fit, sources, start_phase_lsb=0.0):
    """fit(narrowed) returns the fitted values and the path of their file, and sets the Event narrowed
    once it is down to one ngspice run at a time. It runs beside the start routine, and the step runs
    start when both the routine is done and the fit has narrowed."""
    wall = time.time()
    before = os.times()
    folder = pathlib.Path(folder)
    fitted = {}
    narrowed = threading.Event()

    def fit_thread():
        try:
            fitted["values"], fitted["path"] = fit(narrowed)
        except Exception as error:  # raised on the main thread
            fitted["error"] = error
        finally:
            narrowed.set()

    worker = threading.Thread(target=fit_thread)
    worker.start()
    start_folder = folder / "start"
    start_folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(start_folder)
    loop_bench.link_cosim(start_folder)
    start = loop_bench.prepare(header, netlist, vdd, start_folder, start_phase_lsb)
    narrowed.wait()
    if "error" in fitted:
        worker.join()
        raise fitted["error"]

    # steps: 8 LSB of phase and one LSB of period
    lsb = start["lsb"]
    steps = {"phase_step": (PHASE_STEP_LSB * lsb, 0.0),
             "frequency_step": (0.0, FREQUENCY_STEP_LSB * lsb)}
    print(f"phase_step_ps = {PHASE_STEP_LSB * lsb * 1e12:.3f}")
    print(f"frequency_step_ps = {FREQUENCY_STEP_LSB * lsb * 1e12:.3f}")

    # the step falls on reference edge PRE_CYCLES + 1 of the run, counting the load edge as 0
    count = PRE_CYCLES + COMPARED_CYCLES + 1
    runs, problems = {}, {}

    def run_step(name):
        phase_step, period_step = steps[name]
        edges = stepped_edges(start["second_edge"], count, PRE_CYCLES, phase_step, period_step)
        try:
            runs[name] = transistor_run(header, netlist, vdd, folder / name, start["settings"], edges,
                                        edges[-1] + 0.75 * T_REF)
            runs[name]["edges"] = edges
        except Exception as error:
            problems[name] = error

    threads = [threading.Thread(target=run_step, args=(name,)) for name in STEPS]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    worker.join()
    if "error" in fitted:
        raise fitted["error"]
    for name in STEPS:
        if name in problems:
            raise problems[name]
    values, params_path = fitted["values"], fitted["path"]
    levels = values["tdc_thresholds_ps"]
    print(f"tdc_step_fitted_ps = {(levels[-1] - levels[0]) / (len(levels) - 1):.3f}")
    print(f"tdc_step_line_ps = {start['lsb'] * 1e12:.3f}")

    # the model from each run's own state
    settings = start["settings"]
    preset = {"ratio_p": settings["ratio_p"], "ratio_s": settings["ratio_s"], "band": settings["band_value"],
              "kp": settings["kp_value"], "ki": settings["ki_value"]}
    model_folder = folder / "model"
    image = compile_model(sources, model_folder)
    results = {}
    for name in STEPS:
        source_edges = [loop_bench.FIRST_EDGE, *runs[name]["edges"]]

        def model_run(first, offset, state, cycles, name=name, source_edges=source_edges):
            intervals = [b - a for a, b in zip(source_edges[first:first + cycles],
                                               source_edges[first + 1:first + cycles])]
            return model_response(image, model_folder, name, params_path, values, dict(preset, **state), offset,
                                  intervals)

        transistor = transistor_response(folder / name, vdd)
        results[name] = compare(name, transistor, model_run, PRE_CYCLES + 1)

    for name in STEPS:
        result = results[name]
        with open(folder / f"{name}.txt", "w") as table:
            table.write("# cycle transistor_ps model_ps (divider less reference edge time)\n")
            for cycle, measured, modelled in result["table"]:
                table.write(f"{cycle} {measured:.3f} {modelled:.3f}\n")
        print(f"{name}_start_cycle = {result['start_cycle']}")
        print(f"{name}_start_offset_ps = {result['start_offset'] * 1e12:.2f}")
        print(f"{name}_response_ps = {result['response_ps']:.3f}")
        print(f"{name}_error_pct = {result['error_pct']:.2f}")
    print(f"agree_runs_cpu_s = {sum(runs[name]['cpu_s'] for name in STEPS):.1f}")
    after = os.times()
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    print(f"bench_cpu_s = {cpu:.1f}")
    print(f"bench_wall_s = {time.time() - wall:.1f}")
    return 0
