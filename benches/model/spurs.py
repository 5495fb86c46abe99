"""The model top in lock at settled fractions of a fine code, and the spurs of its output's phase."""

import copy
import math
import os
import pathlib
import subprocess

import numpy as np

from measure import spur
from measure.errors import MeasurementError
from model import analysis, fit, params

TARGET_PS = 200.0
FRACTIONS = (0.02, 0.05, 0.1, 0.25, 0.5, 0.75, 0.95, 0.98)
SETTLE_CYCLES = 512
LOCK_WINDOW_US = 8.0


def weighted_load(values, fine):
    """Load of a whole fine code in fine codes, the sum of its bits' fitted weights."""
    weights = values["dco_fine_weights"]
    return sum(weight for bit, weight in enumerate(weights) if int(fine) >> bit & 1)


def load_period_ps(values, band, load):
    """The fine law at a load between whole codes, at the fit's own supply and temperature."""
    share = load / sum(values["dco_fine_weights"])
    low = values["dco_period_fine0_ps"][band]
    high = values["dco_period_fine127_ps"][band]
    return low + (high - low) * (share + values["dco_fine_curvature"] * share * (1.0 - share))


def operating_point(values):
    """Band nearest 5.0 GHz at fine 64 and the whole code nearest 5.0 GHz in it."""
    fine0 = np.array(values["dco_period_fine0_ps"]) * 1e-12
    fine127 = np.array(values["dco_period_fine127_ps"]) * 1e-12
    band = fit.nearest_band(fine0, fine127, 1e12 / TARGET_PS)
    periods = [params.dco_period_ps(values, band, fine) for fine in range(params.FINE_MAX + 1)]
    code = int(np.argmin(np.abs(np.array(periods) - TARGET_PS)))
    return band, min(code, params.FINE_MAX - 1)


def frequency_scale(values, band, code, fraction):
    """Factor on every period that puts the load the loop needs at 5.0 GHz at code + fraction,
    the fraction taken of the load step from code to code + 1."""
    if not 0.0 < fraction < 1.0:
        raise MeasurementError(f"settled fraction {fraction} is not between 0 and 1")
    low, high = weighted_load(values, code), weighted_load(values, code + 1)
    if not high > low:
        raise MeasurementError(f"fine code {code + 1} does not load the ring more than code {code}")
    return TARGET_PS / load_period_ps(values, band, low + fraction * (high - low))


def offset_values(values, scale, fraction):
    """The fit with every period scaled, so the model DCO alone runs faster or slower."""
    if not (math.isfinite(scale) and 0.9 < scale < 1.1):
        raise MeasurementError(f"frequency scale {scale} for fraction {fraction} is not within 10%")
    shifted = copy.deepcopy(values)
    for key in ("dco_period_fine0_ps", "dco_period_fine127_ps"):
        shifted[key] = [period * scale for period in values[key]]
    for key in ("fit_fmin_hz", "fit_fmax_hz"):
        shifted[key] = values[key] / scale
    return shifted


def gain_codes(log):
    """Kp and Ki of the trimmed loop as the register block takes them (UQ2.10, UQ0.16)."""
    status = analysis.parse_status(log)
    return round(status["kp"] * 1024), round(status["ki"] * 65536)


def check_log(returncode, log):
    problems = []
    if returncode != 0:
        problems.append(f"vvp exit code {returncode}")
    fired = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL", "Error"))]
    status = analysis.parse_status(log)
    if status["model_errors"] or fired:
        problems.append(f"{status['model_errors']} model errors and {len(fired)} error lines in the log")
    if status["lock_lost"] or not status["locked"]:
        problems.append(f"locked {status['locked']} and lock_lost {status['lock_lost']} at the end of the run")
    return problems


def settled_fraction(trace, code, cycles):
    """Mean integrator over the recorded cycles less the preset's whole code, and whether every
    one of them was locked."""
    _, records = analysis.read_trace(trace)
    if len(records) < cycles:
        raise MeasurementError(f"{trace}: {len(records)} cycle records, at least {cycles} expected")
    last = records[-cycles:]
    locked = all(record["locked"] == 1 and record["lock_lost"] == 0 for record in last)
    return float(np.mean([record["integrator"] for record in last])) - code, locked


def compile_bench(folder, sources, include):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "spur_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-s", "spur_tb", "-o", str(image),
                               *map(str, sources)], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr[-2000:]}")
    return image


def run_fraction(image, folder, values, band, kp, ki, cycles):
    """One vvp run from presets; returns exit code, log, trace and phase paths, and CPU seconds."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "model_params.txt"
    params_path.write_text(params.format_params(values, [f"fit of corner {values['corner']} with the DCO's "
                                                         f"periods offset for a settled fraction"]))
    trace, phase = folder / "trace.txt", folder / "phase.txt"
    command = ["vvp", "-n", str(image), f"+model_params={params_path}", f"+trace={trace}", f"+phase={phase}",
               f"+vdd={values['vdd']}", f"+temp={values['temp']}", f"+band={band}",
               f"+kp={kp}", f"+ki={ki}", f"+settle={SETTLE_CYCLES}",
               f"+cycles={cycles}", f"+lock_window_us={LOCK_WINDOW_US}"]
    before = os.times()
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / "spur_tb.log").write_text(log)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return result.returncode, log, trace, phase, cpu


def measure(image, folder, values, kp, ki, fractions=FRACTIONS, cycles=spur.CYCLES):
    """Figures of every fraction: {fraction: dict}, and the problems met."""
    band, code = operating_point(values)
    results, problems = {}, []
    for fraction in fractions:
        scale = frequency_scale(values, band, code, fraction)
        run = pathlib.Path(folder) / f"fraction_{fraction:.2f}"
        returncode, log, trace, phase, cpu = run_fraction(image, run, offset_values(values, scale, fraction),
                                                          band, kp, ki, cycles)
        found = check_log(returncode, log)
        settled, locked = settled_fraction(trace, code, cycles)
        if not locked:
            found.append("not locked in every recorded cycle")
        errors = spur.read_phase_record(phase)
        offset, level = spur.largest_spur(errors, cycles=cycles)
        results[fraction] = {"band": band, "code": code, "scale": scale, "settled": settled,
                             "offset_hz": offset, "level_dbc": level,
                             "rms_s": spur.band_rms(errors, cycles=cycles),
                             "drift_s": spur.fitted_drift(errors[-cycles:]), "cpu_s": cpu}
        problems += [f"fraction {fraction}: {problem}" for problem in found]
    return results, problems


def worst(results):
    """The fraction of the largest spur and the fraction of the largest rms time error."""
    if not results:
        raise MeasurementError("no settled fraction was run")
    spur_fraction = max(results, key=lambda fraction: results[fraction]["level_dbc"])
    rms_fraction = max(results, key=lambda fraction: results[fraction]["rms_s"])
    return spur_fraction, rms_fraction
