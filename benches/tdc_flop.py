#!/usr/bin/env python3
"""Thresholds of one TDC flop after a word below and after a word above, by bisection.

Usage: python3 benches/tdc_flop.py --corner tt [--isolate-slave] [--folder build/tdc_flop_tt]
       [--netlists build/netlist]
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import spice  # noqa: E402

CELLS = ["refbuf", "tdc_stage", "tdc_inv", "tdc_clkbuf", "tdc_flop", "retime_flop"]
SAMPLERS = ["rise", "fall", "early"]
PERIOD = 1.5e-9
HIGH = 0.75e-9
EDGE = 50e-12
FIRST_EDGE = 1e-9
PULSE_AFTER = 300e-12
FAR_AHEAD = 200e-12
BRACKET = (-120e-12, 120e-12)
STEPS = 12


def isolate_slave(netlist):
    """Drives the slave pass gate of every flop from an ideal copy of its input node, so the
    slave puts no load on the master (a diagnosis, never a design)."""
    out = []
    inside = False
    sources = []
    for line in netlist.splitlines():
        if line.startswith(".subckt tdc_flop "):
            inside = True
        elif inside and line.startswith(".ends"):
            if len(sources) != 2 or sources[0] != sources[1]:
                raise RuntimeError("tdc_flop has no slave gate of two devices from one node to s")
            out.append(f"Ecopy {sources[0]}_copy vss {sources[0]} vss 1")
            inside = False
        elif inside:
            match = re.match(r"^(N\d+ s ckb?) (\w+) ", line)
            if match and not match.group(2).startswith("g"):
                sources.append(match.group(2))
                line = f"{match.group(1)} {match.group(2)}_copy " + line[match.end():]
        out.append(line)
    if not sources:
        raise RuntimeError("netlist has no tdc_flop")
    return "\n".join(out) + "\n"


def read_cells(isolate, netlists=None):
    netlists = pathlib.Path(netlists or spice.ROOT / "build" / "netlist")
    parts = []
    for cell in CELLS:
        path = netlists / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    text = "\n".join(parts)
    return isolate_slave(text) if isolate else text


def stop_edges():
    return [FIRST_EDGE + k * PERIOD for k in range(4)]


def start_pwl(offsets):
    """Inverted start source: no pulse in cycle 0, the tested offset in cycles 1 and 3 and a
    start far ahead in cycle 2, each edge offset ahead of the reference source's edge."""
    ahead = [None, offsets[0], FAR_AHEAD, offsets[1]]
    points = [(0.0, "vdd")]
    for edge, offset in zip(stop_edges(), ahead):
        if offset is None:
            continue
        rise = edge - offset
        fall = edge + PULSE_AFTER
        points += [(rise - EDGE / 2, "vdd"), (rise + EDGE / 2, "0"),
                   (fall - EDGE / 2, "0"), (fall + EDGE / 2, "vdd")]
    return " ".join(f"{time:.6e} {{{level}}}" if level == "vdd" else f"{time:.6e} 0"
                    for time, level in points)


def reference_pwl():
    points = [(0.0, "0")]
    for edge in stop_edges():
        points += [(edge - EDGE / 2, "0"), (edge + EDGE / 2, "vdd"),
                   (edge + HIGH - EDGE / 2, "vdd"), (edge + HIGH + EDGE / 2, "0")]
    return " ".join(f"{time:.6e} {{{level}}}" if level == "vdd" else f"{time:.6e} 0"
                    for time, level in points)


def line(name):
    """Start driver, input stage and four line stages with their flops, and an arbiter on the
    start pin as in the TDC."""
    text = f"""Rstart_{name} start_source_{name} start_in_{name} 50
Nstart_p_{name} start_{name} start_in_{name} vdd vdd pmos_lvt l=20n nfin=4
Nstart_n_{name} start_{name} start_in_{name} 0 0 nmos_lvt l=20n nfin=4
Cstart_{name} start_{name} 0 {{1f*wscale}}
Xin_{name} start_{name} line_{name} vdd 0 tdc_stage
Xline0_{name} line_{name} tap0_{name} vdd 0 tdc_stage
Xline1_{name} tap0_{name} tap1_{name} vdd 0 tdc_stage
Xline2_{name} tap1_{name} tap2_{name} vdd 0 tdc_stage
Xline3_{name} tap2_{name} tap3_{name} vdd 0 tdc_stage
Xend_{name} tap3_{name} end_{name} vdd 0 tdc_stage
Xarbiter_clkb_{name} ref_clk arbiter_ckb_{name} vdd 0 tdc_inv
Xarbiter_clk_{name} arbiter_ckb_{name} arbiter_ck_{name} vdd 0 tdc_inv
Xarbiter_{name} start_{name} arbiter_ck_{name} arbiter_ckb_{name} early_{name} vdd 0 tdc_flop
"""
    for tap in range(4):
        if tap % 2:
            text += (f"Xflop{tap}_{name} tap{tap}_{name} ck ckb sample{tap}_{name} vdd 0 tdc_flop\n"
                     f"Xout{tap}_{name} sample{tap}_{name} therm{tap}_{name} vdd 0 tdc_inv\n")
        else:
            text += f"Xflop{tap}_{name} tap{tap}_{name} ck ckb therm{tap}_{name} vdd 0 tdc_flop\n"
    for net in [f"therm{tap}_{name}" for tap in range(4)] + [f"early_{name}"]:
        text += f"C{net} {net} 0 {{0.15f*wscale}}\n"
    # the retiming flop loads only the sampler under test
    for net in {"rise": ["therm2_rise"], "fall": ["therm3_fall"], "early": ["early_early"]}[name]:
        text += f"Xretime_{net} {net} rck rckb word_{net} vdd 0 retime_flop\n"
    return text


# the sampler under test in each line: a rising tap, a falling tap and the arbiter
PROBES = {"rise": ("v(therm2_rise)", True), "fall": ("v(sample3_fall)", False),
          "early": ("v(early_early)", True)}


def deck(header, cells, offsets):
    stop = stop_edges()[-1] + PERIOD - 0.2e-9
    text = f"""TDC flop thresholds after a lower and a higher word
.include {header}
{cells}
Vdd vdd 0 pwl(0 0 50p {{vdd}})
Vref ref_source 0 pwl({reference_pwl()})
Rref ref_source ref_in 50
Xrefbuf ref_in ref_clk vdd 0 refbuf
Cref ref_clk 0 {{0.15f*wscale}}

* stop path of the TDC: replica, clock buffer and 16 flops on ck and ckb
Xreplica0 ref_clk replica0 vdd 0 tdc_inv
Xreplica1 replica0 replica1 vdd 0 tdc_inv
Xreplica2 replica1 replica2 vdd 0 tdc_inv
Xreplica3 replica2 replica3 vdd 0 tdc_inv
Xreplica4 replica3 replica4 vdd 0 tdc_inv
Xreplica5 replica4 replica5 vdd 0 tdc_inv
Xreplica6 replica5 replica6 vdd 0 tdc_inv
Xreplica7 replica6 replica7 vdd 0 tdc_stage
Xclock replica7 ckb ck vdd 0 tdc_clkbuf
Xretime_clock ref_clk rckb rck vdd 0 tdc_clkbuf
"""
    for index in range(8):
        text += f"Xdummy{index} 0 ck ckb dummy_q{index} vdd 0 tdc_flop\n"
    for name in SAMPLERS:
        text += f"Vstart_{name} start_source_{name} 0 pwl({start_pwl(offsets[name])})\n"
        text += line(name)
    reads = []
    for cycle in range(4):
        reads.append(stop_edges()[cycle] + PERIOD - 0.25e-9)
    text += f"""
.control
set num_threads=1
tran 1p {stop:.6e} 0 2p uic
let steps = length(time)
let last = time[steps - 1]
echo "loop_steps = $&steps"
echo "loop_end = $&last"
meas tran supply find v(vdd) at=1n
"""
    for name in SAMPLERS:
        probe = PROBES[name][0]
        for cycle, when in enumerate(reads):
            text += (f"meas tran level find {probe} at={when:.6e}\n"
                     f"let fraction = level/supply\n"
                     f"echo \"read {name} {cycle} = $&fraction\"\n")
    text += f"""let half = supply/2
let stage_from = {stop_edges()[2] - FAR_AHEAD - 100e-12:.6e}
meas tran t_tap1 when v(tap1_rise)=$&half fall=1 from=$&stage_from
meas tran t_tap3 when v(tap3_rise)=$&half fall=1 from=$&stage_from
let stage = (t_tap3 - t_tap1)/2*1e12
echo "stage_ps = $&stage"
.endc
.end
"""
    return text, stop


def passed(name, fraction):
    """1 when the sampler saw the start edge, from the fraction of the supply on its probe."""
    if not -0.1 <= fraction <= 1.1 or 0.2 < fraction < 0.8:
        raise RuntimeError(f"sampler {name} reads {fraction:.3f} of the supply, not a level")
    high = fraction > 0.5
    return high if PROBES[name][1] else not high


def parse_reads(text):
    reads = {}
    for name, cycle, value in re.findall(r"^read (\w+) (\d) = (\S+)\s*$", text, re.M):
        reads[(name, int(cycle))] = float(value)
    missing = [(name, cycle) for name in SAMPLERS for cycle in range(4) if (name, cycle) not in reads]
    if missing:
        raise RuntimeError(f"run gave no reading for {missing}")
    stage = re.search(r"^stage_ps = (\S+)\s*$", text, re.M)
    if not stage:
        raise RuntimeError("run gave no stage delay")
    return reads, float(stage.group(1))


def run_once(folder, header, cells, offsets, index):
    text, stop = deck(header, cells, offsets)
    result = spice.run_ngspice(text, folder, f"run{index}", stop)
    reads, stage = parse_reads(result["log"].read_text(errors="replace"))
    outcome = {}
    for name in SAMPLERS:
        states = [passed(name, reads[(name, cycle)]) for cycle in range(4)]
        if states[0] or not states[2]:
            raise RuntimeError(f"sampler {name} did not start from the intended words: {states}")
        outcome[name] = (states[1], states[3])
    return outcome, stage, result["cpu_s"]


def bisect(corner, folder, isolate, netlists=None):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    header = spice.corner_header(corner, folder)
    cells = read_cells(isolate, netlists)
    # per sampler: [low, high] bracket after a lower word, then after a higher word
    brackets = {name: [list(BRACKET), list(BRACKET)] for name in SAMPLERS}
    cpu = 0.0
    for index, end in enumerate(BRACKET):
        outcome, stage, seconds = run_once(folder, header, cells,
                                           {name: (end, end) for name in SAMPLERS}, index)
        cpu += seconds
        for name in SAMPLERS:
            if outcome[name] != (bool(index), bool(index)):
                raise RuntimeError(f"sampler {name}: the bracket does not hold its threshold")
    for index in range(2, STEPS + 2):
        tried = {name: tuple(sum(pair) / 2 for pair in brackets[name]) for name in SAMPLERS}
        outcome, stage, seconds = run_once(folder, header, cells, tried, index)
        cpu += seconds
        for name in SAMPLERS:
            for side in range(2):
                if outcome[name][side]:
                    brackets[name][side][1] = tried[name][side]
                else:
                    brackets[name][side][0] = tried[name][side]
    results = {}
    for name in SAMPLERS:
        below = sum(brackets[name][0]) / 2 * 1e12
        above = sum(brackets[name][1]) / 2 * 1e12
        results[name] = {"below_ps": below, "above_ps": above, "split_ps": below - above}
    return results, stage, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder")
    parser.add_argument("--isolate-slave", action="store_true")
    parser.add_argument("--product-timing", action="store_true",
                        help="4 ns cycles with the reference high for 2 ns")
    parser.add_argument("--netlists", help="folder of the cell netlists, build/netlist by default")
    args = parser.parse_args(argv)
    if args.product_timing:
        global PERIOD, HIGH, PULSE_AFTER
        PERIOD, HIGH, PULSE_AFTER = 4e-9, 2e-9, 700e-12
    folder = args.folder or spice.ROOT / "build" / f"tdc_flop_{args.corner}"
    results, stage, cpu = bisect(args.corner, folder, args.isolate_slave, args.netlists)
    resolution = (BRACKET[1] - BRACKET[0]) / 2 ** STEPS * 1e12
    print(f"corner = {args.corner}")
    print(f"isolated_slave = {int(args.isolate_slave)}")
    print(f"period_ns = {PERIOD * 1e9:.2f}")
    print(f"stage_ps = {stage:.3f}")
    print(f"resolution_ps = {resolution:.3f}")
    for name in SAMPLERS:
        for key, value in results[name].items():
            print(f"{name}_{key} = {value:.3f}")
    worst = max(abs(results[name]["split_ps"]) for name in ["rise", "fall"])
    print(f"split_lsb = {worst / stage:.4f}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
