#!/usr/bin/env python3
"""Closed loop on transistors at one corner, from this corner's own presets and gains.

Run by signoff as the command bench "loop", or by hand with the environment that
signoff sets (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD), or with
--corner, which builds the header and netlist from the locked limits and build/netlist.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco_presets  # noqa: E402
import spice  # noqa: E402
import tdc_lsb  # noqa: E402
from measure.edges import mean_frequency, rising_edges  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from spice import control_block, spice_levels, write_spiceinit  # noqa: E402

F_REF = 250e6
T_REF = 1.0 / F_REF
N_RATIO = 20
P_COUNT, S_COUNT = 5, 0
TARGET_HZ = N_RATIO * F_REF

# the trim's targets for g·Kp and g·Ki
GAIN_KP = 0.165
GAIN_KI = 0.0025

# start with the divider edge early by 8 TDC steps of this corner
PHASE_STEPS = 8
FIRST_EDGE = 1e-9
LOCK_CYCLES = 40
EDGE = 50e-12
MAX_STEP = 4e-12

# matrix solver of the loop decks. ngspice refuses .noise under KLU, so this option must
# never reach a noise deck
SOLVER = "klu"

# reset pulse after time zero, since d_cosim can miss an edge at time zero
RESET_PWL = "pwl(0 {vdd} 20p {vdd} 40p 0 0.5n 0 0.52n {vdd})"

COSIM_IMAGE = ROOT / "build" / "cosim" / "akita_logic_cosim.vvp"

TRACE = "akita_logic.trace"
STATUS = "akita_logic.status"

# override inputs of akita_logic in the shim's port order, with their widths
OVERRIDES = [("ratio_p", 3), ("ratio_s", 2), ("band_override", 1), ("band_value", 5),
             ("integrator_override", 1), ("integrator_value", 23), ("gain_override", 1),
             ("kp_value", 12), ("ki_value", 12), ("lock_lost_clear", 1)]
WORD = [f"q{k}" for k in range(17)]
CODES = [f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)]
SUB_CODES = [f"fine_sub{k}" for k in range(4)]
OUTPUTS = CODES + SUB_CODES + ["dco_en", "p0", "p1", "p2", "s0", "s1"]

# sequencer states of akita_logic
STATE_TRIM = 5
STATE_GAIN = 6
STATE_TRACK = 8
STATE_LOCK = 9
STATE_ERROR = 15

STATUS_FIELDS = ["time_ns", "state", "locked", "lock_lost", "error_code", "band", "kp", "ki",
                 "trim_g", "band_step"]
STATUS_WIDTHS = {"state": 4, "locked": 1, "lock_lost": 1, "error_code": 3, "band": 5, "kp": 12,
                 "ki": 12, "trim_g": 12, "band_step": 8}


def reference_source(vdd, second_edge, stop):
    """PWL reference: one edge that starts the logic, then a 250 MHz clock from second_edge."""
    edges = [FIRST_EDGE]
    if second_edge is not None:
        edge = second_edge
        while edge < stop:
            edges.append(edge)
            edge += T_REF
    return reference_pwl(edges, vdd)


def reference_pwl(edges, vdd):
    """PWL reference whose rising edges start at the given times, high for half a reference period."""
    half = T_REF / 2
    if any(b - a <= half + EDGE for a, b in zip(edges, edges[1:])):
        raise RuntimeError("reference edges closer than half a period")
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + half, vdd), (edge + half + EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
    return f"vref ref_src 0 pwl({text})"


# gains and overrides

def loop_gains(slope_hz_per_code, lsb):
    """g in TDC codes per reference cycle per fine code, and the Kp and Ki the trim would set."""
    if slope_hz_per_code >= 0:
        raise RuntimeError(f"DCO slope {slope_hz_per_code:.3g} Hz per code: a higher code must be slower")
    if lsb <= 0:
        raise RuntimeError(f"TDC step {lsb:.3g} s is not positive")
    g = -slope_hz_per_code / TARGET_HZ * T_REF / lsb
    return g, GAIN_KP / g, GAIN_KI / g


def logic_settings(band, integrator, kp, ki, gain_override=True):
    """Codes of every override input for a start from presets."""
    settings = {
        "ratio_p": P_COUNT,
        "ratio_s": S_COUNT,
        "band_override": 1,
        "band_value": band,
        "integrator_override": 1,
        "integrator_value": round(integrator * 65536),
        "gain_override": int(gain_override),
        "kp_value": round(kp * 1024),
        "ki_value": round(ki * 65536),
        "lock_lost_clear": 0,
    }
    override_bits(settings)
    return settings


def override_bits(settings):
    """(node, bit) of every override input in port order, bit 0 of a bus first."""
    names = [name for name, _ in OVERRIDES]
    if sorted(settings) != sorted(names):
        missing = sorted(set(names) - set(settings))
        unknown = sorted(set(settings) - set(names))
        raise RuntimeError(f"override settings: missing {missing}, unknown {unknown}")
    bits = []
    for name, width in OVERRIDES:
        value = settings[name]
        if not isinstance(value, int) or isinstance(value, bool) or not 0 <= value < (1 << width):
            raise RuntimeError(f"override {name} = {value!r} does not fit {width} bits")
        if width == 1:
            bits.append((name, value))
        else:
            bits += [(f"{name}{k}", (value >> k) & 1) for k in range(width)]
    return bits


def override_nodes():
    return [node for node, _ in override_bits({name: 0 for name, _ in OVERRIDES})]


def override_sources(settings):
    """One source a bit, at vdd or 0, for the bridged logic's analog inputs."""
    return "\n".join(f"v{node} {node} 0 {'{vdd}' if bit else '0'}" for node, bit in override_bits(settings))


def digital_overrides(settings, prefix="d_"):
    """The override bits as digital nodes prefix + name, for a d_cosim instance without bridges."""
    bits = override_bits(settings)
    levels = " ".join("override_high" if bit else "override_low" for _, bit in bits)
    nodes = " ".join(f"{prefix}{node}" for node, _ in bits)
    return f"""voverride_high override_high 0 {{vdd}}
voverride_low override_low 0 0
aoverride [{levels}]
+ [{nodes}] override_bridge
.model override_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12"""


def cosim_instance(ref_clk, div_clk, rst_n, word, outputs, prefix="d_"):
    """d_cosim instance of the logic on digital nodes, its overrides from digital_overrides."""
    inputs = [ref_clk, div_clk, rst_n, *word] + [f"{prefix}{node}" for node in override_nodes()]
    return f"""alogic [{" ".join(inputs)}]
+ [{" ".join(outputs)}] akita_logic
.model akita_logic d_cosim simulation="ivlng" sim_args=["akita_logic_cosim.vvp"] delay=10e-12"""


def link_cosim(folder):
    if not COSIM_IMAGE.is_file():
        raise RuntimeError(f"{COSIM_IMAGE} is missing: run make cosim")
    link = pathlib.Path(folder) / COSIM_IMAGE.name
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(COSIM_IMAGE)


# decks and runs

def deck(header, netlist, vdd, settings, second_edge, stop, wrdata, reference=None):
    """Whole loop on transistors; reference, when given, is the source line in place of the clock
    that starts at second_edge."""
    includes = "\n".join(f".include {path}" for path in spice_levels())
    probes = ["v(ref_clk)", "v(clk_out)", "v(div_clk)", "i(vsupply)", "i(vsupply_dco)"]
    logic_nodes = " ".join(["ref_clk", "div_clk", "rst_n", *WORD, *override_nodes(), *OUTPUTS])
    return f"""akita-forward closed loop on transistors
.include {header}
.include {netlist}
{includes}
.include {ROOT}/benches/cosim/akita_logic_bridged.inc

* supplies ramped from zero: latches have no operating point at -40 C
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vsupply_dco vdd_dco 0 pwl(0 0 50p {{vdd}})
vreturn_dco vss_dco 0 0

vreset reset 0 {RESET_PWL}
areset [reset] [rst_n_d] reset_bridge
.model reset_bridge adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1e-12 fall_delay=1e-12
aresetout [rst_n_d] [rst_n] reset_out
.model reset_out dac_bridge out_low=0 out_high={{vdd}} t_rise=20e-12 t_fall=20e-12

* overrides
{override_sources(settings)}

* reference through a 50 ohm source with 50 ps edges
{reference or reference_source(vdd, second_edge, stop)}
rref ref_src ref_in 50

xlogic {logic_nodes}
+ akita_logic_bridged

xtop ref_in {" ".join(CODES)} {" ".join(SUB_CODES)}
+ dco_en p0 p1 p2 s0 s1 {" ".join(WORD)}
+ ref_clk div_clk clk_out vdd vdd_dco 0 vss_dco analog_top

.options method=trap {SOLVER}
{control_block(stop, probes, wrdata, max_step=MAX_STEP)}
.end
"""


def run_ngspice(deck_text, folder, name, stop):
    """One run of a deck with the logic in d_cosim. The logic's trace and status files of an
    earlier run are removed first, so that a run that dies early leaves none behind."""
    for stale in (TRACE, STATUS):
        (pathlib.Path(folder) / stale).unlink(missing_ok=True)
    return spice.run_ngspice(deck_text, folder, name, stop)


def count_devices(paths, top="analog_top"):
    """FinFETs under one instance of top, from the subcircuit text of the given files."""
    bodies = {}
    current = None
    for path in paths:
        joined = re.sub(r"\n\s*\+", " ", pathlib.Path(path).read_text())
        for raw in joined.splitlines():
            line = raw.strip().lower()
            if line.startswith(".subckt"):
                current = line.split()[1]
                bodies[current] = []
            elif line.startswith(".ends"):
                current = None
            elif current and line and line[0] in "nx":
                bodies[current].append(line)

    def count(name, depth=0):
        if name not in bodies or depth > 20:
            raise RuntimeError(f"subcircuit {name} is not defined")
        total = 0
        for line in bodies[name]:
            if line[0] == "n":
                total += 1
            else:
                words = [w for w in line.split() if "=" not in w]
                total += count(words[-1], depth + 1)
        return total

    return count(top)


# measurements of the bench's own runs

def loop_frequency(wrdata_path, vdd, start):
    """Mean output frequency from start to the end of the run, over whole periods."""
    waves = read_wrdata(wrdata_path)
    edges = rising_edges(waves.time, waves["v(clk_out)"], vdd / 2)
    return mean_frequency(edges, start=start)


def corrected_fine(code, frequency, slope_hz_per_code, target=TARGET_HZ):
    """Fractional code for target, from one in-loop frequency and the DCO's local slope."""
    if slope_hz_per_code >= 0:
        raise RuntimeError(f"DCO slope {slope_hz_per_code:.3g} Hz per code: a higher code must be slower")
    return code + (target - frequency) / slope_hz_per_code


def start_edges(wrdata_path, vdd):
    """Rising edges of div_clk, and the delay from the reference source to ref_clk."""
    waves = read_wrdata(wrdata_path)
    reference = rising_edges(waves.time, waves["v(ref_clk)"], vdd / 2)
    if len(reference) != 1:
        raise RuntimeError(f"{len(reference)} ref_clk edges in the run that holds the reference")
    source_crossing = FIRST_EDGE + EDGE / 2
    return rising_edges(waves.time, waves["v(div_clk)"], vdd / 2), reference[0] - source_crossing


def parse_status(lines, source="status"):
    """Records of the logic's status file, one a reference edge, as dicts of integers."""
    records = []
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        if len(fields) != len(STATUS_FIELDS):
            raise MeasurementError(f"{where}: {len(fields)} fields, expected {' '.join(STATUS_FIELDS)}")
        try:
            record = {"time_ns": float(fields[0])}
            for name, text in zip(STATUS_FIELDS[1:], fields[1:]):
                record[name] = int(text)
        except ValueError:
            raise MeasurementError(f"{where}: not a number in {line.strip()!r}") from None
        for name, width in STATUS_WIDTHS.items():
            if not 0 <= record[name] < (1 << width):
                raise MeasurementError(f"{where}: {name} {record[name]} does not fit {width} bits")
        if records and record["time_ns"] <= records[-1]["time_ns"]:
            raise MeasurementError(f"{where}: time {record['time_ns']} ns does not follow "
                                   f"{records[-1]['time_ns']} ns")
        records.append(record)
    if not records:
        raise MeasurementError(f"{source}: no records")
    return records


def read_status(path):
    path = pathlib.Path(path)
    with path.open() as handle:
        return parse_status(handle, source=str(path))


def prepare(header, netlist, vdd, folder, phase_steps, trim=False):
    """Presets, gains and the second reference edge for a start phase_steps TDC steps from lock."""
    cpu = 0.0

    # presets of this corner, first from the DCO with its loads alone
    before = os.times()
    presets = dco_presets.find_presets(header, netlist, TARGET_HZ, folder / "presets")
    after = os.times()
    cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    band = presets["band"]
    slope = presets["gain_mhz_per_code"] * 1e6
    print(f"preset_band = {band}")
    print(f"preset_fine_dco = {presets['fine']:.4f}")
    print(f"dco_gain_mhz_per_code = {presets['gain_mhz_per_code']:.4f}")

    # gains the trim would set at this corner
    lsb, tdc_run = tdc_lsb.tdc_step(header, netlist, vdd, folder / "tdc")
    cpu += tdc_run["cpu_s"]
    g, kp, ki = loop_gains(slope, lsb)
    print(f"tdc_lsb_ps = {lsb * 1e12:.3f}")
    print(f"tdc_cpu_s = {tdc_run['cpu_s']:.1f}")
    print(f"loop_g = {g:.4f}")
    print(f"kp = {kp:.5f}")
    print(f"ki = {ki:.6f}")

    # then in the whole deck with the loop open: the breakpoints of the logic's bridges
    # restart the integration order, which moves the ring by about two codes at a 4 ps step
    code = int(round(presets["fine"]))
    open_stop = FIRST_EDGE + 4.25 * T_REF
    opened = run_ngspice(deck(header, netlist, vdd, logic_settings(band, code, 0.0, 0.0),
                              FIRST_EDGE + T_REF, open_stop, "open.txt"), folder, "open", open_stop)
    cpu += opened["cpu_s"]
    frequency = loop_frequency(folder / "open.txt", vdd, FIRST_EDGE + 2 * T_REF)
    fine = corrected_fine(code, frequency, slope)
    print(f"open_frequency_ghz = {frequency / 1e9:.6f}")
    if trim:
        settings = logic_settings(band, fine, 0.0, 0.0, gain_override=False)
    else:
        settings = logic_settings(band, fine, kp, ki)
        print(f"kp_code = {settings['kp_value']}")
        print(f"ki_code = {settings['ki_value']}")
    phase = phase_steps * lsb

    # divider edges with the reference held after its first edge
    look = FIRST_EDGE + 4 * T_REF
    first = run_ngspice(deck(header, netlist, vdd, settings, None, look, "edges.txt"), folder, "edges", look)
    cpu += first["cpu_s"]
    edges, reference_delay = start_edges(folder / "edges.txt", vdd)
    late = [t for t in edges if t > FIRST_EDGE + 2.5 * T_REF]
    if len(late) < 1 or len(edges) < 3:
        raise RuntimeError(f"divider gave {len(edges)} edges in {look * 1e9:.1f} ns")
    periods = [b - a for a, b in zip(edges[-3:], edges[-2:])]
    for period in periods:
        if abs(period - T_REF) > 0.05 * T_REF:
            raise RuntimeError(f"divider period {period * 1e9:.3f} ns before the loop closed")
    second_edge = late[0] + phase - reference_delay - EDGE / 2
    print(f"reference_delay_ps = {reference_delay * 1e12:.1f}")
    print(f"start_phase_ps = {phase * 1e12:.2f}")
    return {"band": band, "slope_hz_per_code": slope, "lsb": lsb, "g": g, "kp": kp, "ki": ki, "fine": fine,
            "settings": settings, "second_edge": second_edge, "reference_delay": reference_delay,
            "phase": phase, "cpu_s": cpu}


def environment(corner=None, out=None):
    """Header, netlist, run folder and supply, from signoff's environment or, with corner, from
    the locked limits and build/netlist."""
    if corner:
        folder = out.resolve()
        header, netlist, vdd = spice.corner_environment(corner, folder, "loop")
        return header, netlist, folder, vdd
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise RuntimeError(f"environment variable {missing} is not set") from None


def closed_loop(header, netlist, vdd, folder, cycles, phase_steps, trim=False):
    """Presets, gains and the closed loop of cycles reference cycles; returns the start of
    prepare and the run."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    link_cosim(folder)
    wall = time.time()
    cpu = 0.0

    start = prepare(header, netlist, vdd, folder, phase_steps, trim=trim)
    cpu += start["cpu_s"]
    second_edge = start["second_edge"]
    stop = second_edge + (cycles + 0.75) * T_REF

    # closed loop
    run = run_ngspice(deck(header, netlist, vdd, start["settings"], second_edge, stop, "loop.txt"),
                      folder, "loop", stop)
    cpu += run["cpu_s"]
    devices = count_devices([netlist] + spice_levels())
    print(f"devices = {devices}")
    print(f"steps = {run['steps']}")
    print(f"cpu_s = {run['cpu_s']:.1f}")
    print(f"us_per_device_step = {1e6 * run['cpu_s'] / (devices * run['steps']):.3f}")
    print(f"bench_cpu_s = {cpu:.1f}")
    print(f"bench_wall_s = {time.time() - wall:.1f}")
    sys.stdout.flush()
    return start, run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=LOCK_CYCLES,
                        help=f"reference cycles of the closed loop (default {LOCK_CYCLES})")
    parser.add_argument("--corner", help="build the header and netlist of this corner instead of signoff's")
    parser.add_argument("--out", type=pathlib.Path, help="run folder with --corner")
    args = parser.parse_args(argv)
    if args.corner and not args.out:
        parser.error("--corner needs --out")

    header, netlist, folder, vdd = environment(args.corner, args.out)
    start, _ = closed_loop(header, netlist, vdd, folder, args.cycles, PHASE_STEPS)

    measure = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "measure"), "--wrdata", str(folder / "loop.txt"),
         "--trace", str(folder / TRACE), "--n", str(N_RATIO), "--vdd", str(vdd),
         "--preset-fine", f"{start['fine']:.6f}"],
        capture_output=True, text=True)
    sys.stdout.write(measure.stdout)
    sys.stderr.write(measure.stderr)
    if measure.returncode == 3:
        print("loop: settled fine code is more than one code from the preset, a bench failure",
              file=sys.stderr)
        return 1
    return measure.returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasurementError, OSError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
