#!/usr/bin/env python3
"""Closed loop at tt with the behavioural blocks swapped for transistors one group at a time."""

import argparse
import concurrent.futures
import json
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

import dco_presets  # noqa: E402
import loop_bench  # noqa: E402
import spice  # noqa: E402
from measure.edges import mean_frequency, rising_edges  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.loop import measure_loop  # noqa: E402
from measure.trace import read_trace  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

VDD = 0.7
F_REF = 250e6
T_REF = 1.0 / F_REF
N_RATIO = 20
TARGET_HZ = N_RATIO * F_REF

# the 8 ps stage of the behavioural TDC
TDC_LSB = 8e-12

PHASE_ERROR = 8 * TDC_LSB
FIRST_EDGE = 1e-9
CYCLES = 40
# the load edge and the skipped edge have records too
LEAD_RECORDS = 2

# the reference feeds only XSPICE blocks, and a 1 ps edge puts its adc_bridge event on the pwl breakpoint
REF_EDGE = 1e-12

BEHAVIOURAL = ROOT / "tests" / "behavioural"
NETLIST = ROOT / "build" / "netlist"
OUT = ROOT / "build" / "swap"

DCO_CELLS = ["dco", "outdrv"]
DIVIDER_CELLS = ["presc45", "swallow_aoi22", "swallow_dff", "swallow_inv1", "swallow_inv2", "swallow_inv4",
                 "swallow_nand2", "swallow_nand3", "swallow_oai22", "swallow_oai23", "swallow_xdec"]
DIVIDER_LEVELS = ["swallow", "divider"]

STEPS = {
    "a": "transistor dco, behavioural divider, tdc and retime",
    "b": "transistor dco and divider, behavioural tdc and retime",
}

WORD = " ".join(loop_bench.WORD)
THERM = " ".join(f"therm{k}" for k in range(16))
CODES = loop_bench.CODES
OUTPUTS = loop_bench.OUTPUTS


class SwapError(RuntimeError):
    pass


def reference_source(second_edge, stop):
    """One edge that loads the presets, then a 250 MHz clock from second_edge."""
    half = T_REF / 2
    starts = [FIRST_EDGE]
    if second_edge is not None:
        edge = second_edge
        while edge < stop:
            starts.append(edge)
            edge += T_REF
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + REF_EDGE, VDD), (start + half, VDD), (start + half + REF_EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {value:.4g}" for time, value in points)
    return f"vref ref_clk 0 pwl({text})"


def divider_block(step):
    if step == "a":
        return """* behavioural divider on the dco's div output
adiv [div] [div_d] div_in
xdivider div_d div_clk_d bdivider
aprobe [div_clk_d] [div_clk] probe_out
.model probe_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1e-12 t_fall=1e-12"""
    return """* transistor divider, tdc start through a bridge
xdivider div p0 p1 p2 s0 s1 div_clk vdd 0 divider
astart [div_clk] [div_clk_d] div_in"""


def includes(step):
    cells = DCO_CELLS + (DIVIDER_CELLS if step == "b" else [])
    paths = [NETLIST / f"{cell}.spice" for cell in cells]
    if step == "b":
        paths += [ROOT / "design" / f"{level}.spice" for level in DIVIDER_LEVELS]
    paths.append(BEHAVIOURAL / "behavioural_blocks.inc")
    for path in paths:
        if not path.is_file():
            raise SwapError(f"{path} is missing, run make netlists cosim")
    return "\n".join(f".include {path}" for path in paths)


def deck(step, header, settings, second_edge, stop, waves):
    logic_out = [f"d_{name}" for name in OUTPUTS]
    probes = ["v(ref_clk)", "v(clk_out)", "v(div_clk)", "i(vsupply)", "i(vsupply_dco)"]
    return f"""akita-forward swap step {step}, {STEPS[step]}
.include {header}
{includes(step)}

* supply ramped from zero because the latches have no operating point at cold
vsupply vdd 0 pwl(0 0 50p {{vdd}})
vsupply_dco vdd_dco 0 pwl(0 0 50p {{vdd}})
vreturn_dco vss_dco 0 0
vreset reset 0 {loop_bench.RESET_PWL}
areset [reset] [rst_n] reset_bridge
.model reset_bridge adc_bridge in_low={{0.4*vdd}} in_high={{0.6*vdd}} rise_delay=1e-12 fall_delay=1e-12

* reference
{reference_source(second_edge, stop)}
aref [ref_clk] [ref_d] ref_in
.model ref_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12

* logic
{loop_bench.digital_overrides(settings)}
{loop_bench.cosim_instance("ref_d", "div_clk_d", "rst_n", loop_bench.WORD, logic_out)}
aout [{" ".join(logic_out)}]
+ [{" ".join(OUTPUTS)}] logic_out
.model logic_out dac_bridge out_low=0 out_high={{vdd}} out_undef={{vdd/2}} t_rise=20e-12 t_fall=20e-12

* oscillator and clock lane
xdco {" ".join(CODES)} 0 0 0 0 dco_en clk div vdd_dco vss_dco dco
xoutdrv clk clk_out vdd 0 outdrv
cout clk_out 0 {{1f*wscale}}
clane clk_out 0 {{200f*cscale}}

{divider_block(step)}
.model div_in adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1e-12 fall_delay=1e-12

* phase detector
xtdc div_clk_d ref_d {THERM} early btdc
xretime {THERM} early ref_d {WORD} bretime

.options method=trap
{spice.control_block(stop, probes, waves)}
.end
"""


def prepare(folder):
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    loop_bench.link_cosim(folder)


def run_ngspice(text, folder, name, stop):
    """Time steps and CPU seconds of one run, which counts only when its transient reached stop."""
    (folder / f"{name}.txt").unlink(missing_ok=True)
    try:
        run = loop_bench.run_ngspice(text, folder, name, stop)
    except RuntimeError as error:
        raise SwapError(f"{folder.name}: {error}") from None
    return run["steps"], run["cpu_s"]


def second_reference_edge(waves):
    """Start of the reference edge that puts the first sampled divider edge PHASE_ERROR early."""
    edges = rising_edges(waves.time, waves["v(div_clk)"], VDD / 2)
    reference = rising_edges(waves.time, waves["v(ref_clk)"], VDD / 2)
    if len(reference) != 1:
        raise SwapError(f"{len(reference)} reference edges in the run that holds the reference")
    late = edges[edges > FIRST_EDGE + 2.5 * T_REF]
    if late.size < 1 or edges.size < 3:
        raise SwapError(f"divider gave {edges.size} edges before the loop closed")
    for period in np.diff(edges[-3:]):
        if abs(period - T_REF) > 0.05 * T_REF:
            raise SwapError(f"divider period {period * 1e9:.3f} ns before the loop closed")
    crossing_delay = reference[0] - FIRST_EDGE
    return late[0] + PHASE_ERROR - crossing_delay


def judge(folder, preset_fine, cycles):
    waves = read_wrdata(folder / "loop.txt")
    trace = read_trace(folder / loop_bench.TRACE)
    if len(trace) != cycles + LEAD_RECORDS:
        raise SwapError(f"trace holds {len(trace)} records, {cycles + LEAD_RECORDS} expected")
    figures, verdict = measure_loop(waves, trace, n=N_RATIO, vdd=VDD, preset_fine=preset_fine)

    # divider lead on each judged reference edge, positive when the divider edge is early
    reference = rising_edges(waves.time, waves["v(ref_clk)"], VDD / 2)[-17:]
    divider = rising_edges(waves.time, waves["v(div_clk)"], VDD / 2)
    nearest = divider[np.abs(divider[:, None] - reference[None, :]).argmin(axis=0)]
    leads = reference - nearest
    dco_period = 1.0 / TARGET_HZ
    return {
        "locked": verdict.locked and bool(np.all(np.abs(leads) < dco_period)),
        "worst_code": verdict.worst_code,
        "first_code": int(trace.code[LEAD_RECORDS]),
        "judged_codes": [int(code) for code in trace.last(16).code],
        "output_cycles": verdict.output_cycles,
        "expected_cycles": verdict.expected_cycles,
        "largest_lead_ps": float(np.max(np.abs(leads)) * 1e12),
        "settled_fine": figures["settled_fine"],
        "fine_offset": figures["fine_offset_codes"],
        "power_mw": figures["power_mw"],
    }


def run_step(step, header, presets, settings, cycles):
    folder = OUT / (step if cycles == CYCLES else f"{step}_{cycles}")
    prepare(folder)

    # free run with the reference held after the edge that loads the presets
    look = FIRST_EDGE + 4 * T_REF
    probe_steps, probe_cpu = run_ngspice(deck(step, header, settings, None, look, "probe.txt"), folder, "probe",
                                         look)
    probe = read_wrdata(folder / "probe.txt")
    second_edge = second_reference_edge(probe)
    output = rising_edges(probe.time, probe["v(clk_out)"], VDD / 2)
    free_running = mean_frequency(output, start=FIRST_EDGE + 2 * T_REF)
    stop = second_edge + (cycles + 0.75) * T_REF

    loop_steps, loop_cpu = run_ngspice(deck(step, header, settings, second_edge, stop, "loop.txt"), folder,
                                       "loop", stop)
    result = judge(folder, presets["fine"], cycles)
    result.update(step=step, cycles=cycles, probe_cpu_s=probe_cpu, loop_cpu_s=loop_cpu, steps=loop_steps,
                  free_running_hz=free_running)
    return result


def write_header(folder):
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = folder / "header_tt.sp"
    path.write_text(f".include {kit}/asap7/models/ngspice/7nm_TT.pm\n.temp 25\n"
                    f".param vdd={VDD} cscale=1 rscale=1 wscale=1\n")
    return path


def presets_at_tt(header, folder):
    cells = folder / "cells.spice"
    parts = []
    for cell in ("dco", "outdrv", "presc45"):
        path = NETLIST / f"{cell}.spice"
        if not path.is_file():
            raise SwapError(f"{path} is missing, run make netlists")
        parts.append(path.read_text())
    cells.write_text("\n".join(parts))
    return dco_presets.find_presets(header, cells, TARGET_HZ, folder / "presets")


def report(result, preset_fine):
    codes = " ".join(f"{code:+d}" for code in result["judged_codes"])
    print(f"step {result['step']}: {STEPS[result['step']]}, {result['cycles']} reference cycles")
    print(f"  free-running dco before the loop closes = {result['free_running_hz'] / 1e9:.5f} GHz "
          f"at fine {round(preset_fine)}")
    print(f"  locked = {'yes' if result['locked'] else 'no'}")
    print(f"  first code = {result['first_code']:+d}, judged codes = {codes}")
    print(f"  worst judged code = {result['worst_code']:+d}")
    print(f"  dco cycles in the window = {result['output_cycles']} of {result['expected_cycles']}")
    print(f"  largest divider lead in the window = {result['largest_lead_ps']:.1f} ps")
    print(f"  settled fine = {result['settled_fine']:.3f}, preset {preset_fine:.3f}, "
          f"offset {result['fine_offset']:+.3f}")
    print(f"  supply power = {result['power_mw']:.3f} mW")
    print(f"  cpu = {result['loop_cpu_s']:.1f} s closed loop, {result['probe_cpu_s']:.1f} s probe, "
          f"{result['steps']} steps")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", action="append", choices=sorted(STEPS), help="a, b or both (default)")
    parser.add_argument("--presets", type=pathlib.Path,
                        help="dco_presets.json of an earlier tt run of the preset finder, instead of a new run")
    parser.add_argument("--cycles", type=int, default=CYCLES, help="reference cycles of the closed loop")
    args = parser.parse_args(argv)
    steps = args.step or sorted(STEPS)

    OUT.mkdir(parents=True, exist_ok=True)
    header = write_header(OUT)
    presets = json.loads(args.presets.read_text()) if args.presets else presets_at_tt(header, OUT)
    print(f"presets: band {presets['band']}, fine {presets['fine']:.4f}, "
          f"{presets['gain_mhz_per_code']:.3f} MHz a code")
    g, kp, ki = loop_bench.loop_gains(presets["gain_mhz_per_code"] * 1e6, TDC_LSB)
    settings = loop_bench.logic_settings(presets["band"], presets["fine"], kp, ki)
    print(f"gains: g = {g:.4f}, kp = {kp:.6f}, ki = {ki:.6f}")
    sys.stdout.flush()

    # two ngspice processes at most, one a step
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {step: pool.submit(run_step, step, header, presets, settings, args.cycles) for step in steps}
    failed = False
    for step in steps:
        try:
            result = futures[step].result()
        except (SwapError, MeasurementError, OSError) as error:
            print(f"run_swap: step {step}: {error}", file=sys.stderr)
            failed = True
            continue
        report(result, presets["fine"])
        failed = failed or not result["locked"]
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SwapError, MeasurementError, RuntimeError, OSError) as error:
        print(f"run_swap: {error}", file=sys.stderr)
        sys.exit(1)
