#!/usr/bin/env python3
"""Duty cycle of the clock lane at 5.0 GHz over seeded threshold mismatch, untrimmed.

Run by signoff as the command bench "duty", or by hand with --corner and --out, which
build the header and netlist from the locked limits and build/netlist.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib
import zlib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import dco_presets  # noqa: E402
import spice  # noqa: E402
from spice import control_block, run_ngspice, write_spiceinit  # noqa: E402
from measure.edges import falling_edges, rising_edges  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

TARGET_HZ = 5.0e9
FREQUENCY_TOLERANCE = 0.02
SIGMA_VT_ONE_FIN = 0.030

# seeds 1 to 24 first, then blocks of 8 up to 64 until each bound's standard error is under
# a third of its margin to the limit
FIRST_SEEDS = 24
SEED_BLOCK = 8
MOST_SEEDS = 64
SEEDS = tuple(range(1, MOST_SEEDS + 1))
MARGIN_PER_ERROR = 3.0
LOW_FIGURE = "duty.duty_low_pct"
HIGH_FIGURE = "duty.duty_high_pct"

# the far plates of the coarse bank start from zero and settle through their bias
# resistors (time constant about 1.3 ns at ss), which moves the duty by up to 2% at
# first, so the window starts late. 2 ps steps beat with the period at ff and moved single
# periods by up to 0.14%, enough to fail the settling check, and 1 ps steps kept them
# within 0.006% of each other and the mean within 0.003% of a 0.25 ps run
MAX_STEP = 1e-12
SETTLE = 4.5e-9
WINDOW_PERIODS = 5
STOP = SETTLE + (WINDOW_PERIODS + 1.5) / TARGET_HZ
SETTLED_WITHIN_PCT = 0.1
EVEN_PERIODS = 0.05

# one-device check: delvtrand of 30 mV must move the drain current by at least this much
CHECK_DELVTRAND = 0.030
CHECK_FINS = 4
CHECK_MIN_CHANGE_PCT = 10.0

CELLS = ("dco", "outdrv", "presc45")
WRDATA = "duty.txt"


class DutyError(RuntimeError):
    pass


# mismatch

def delvtrand(seed, cell, device, nfin):
    """Threshold offset in volts of one device, drawn from its seed, cell and name."""
    if nfin < 1:
        raise DutyError(f"{cell}.{device}: nfin {nfin} is not a fin count")
    key = zlib.crc32(f"{cell}.{device}".lower().encode())
    normal = np.random.default_rng([seed, key]).standard_normal()
    return SIGMA_VT_ONE_FIN / math.sqrt(nfin) * normal


def mismatch_netlist(text, seed):
    """Copy of a netlist with a delvtrand on every FinFET, and the draws by (cell, device)."""
    return offset_netlist(text, lambda cell, device, nfin: delvtrand(seed, cell, device, nfin))


def one_sigma_netlist(text, target):
    """Copy of a netlist with a one-sigma delvtrand on the device target = (cell, device) alone."""
    text, draws = offset_netlist(text, lambda cell, device, nfin: SIGMA_VT_ONE_FIN / math.sqrt(nfin)
                                 if (cell, device) == target else None)
    if list(draws) != [target]:
        raise DutyError(f"device {target[0]}.{target[1]} is not in the netlist")
    return text


def offset_netlist(text, offset):
    """Copy of a netlist with delvtrand = offset(cell, device, nfin) on each FinFET where it is
    not None, and those offsets by (cell, device)."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    lines = []
    devices = set()
    draws = {}
    cell = None
    for line in joined.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            cell = words[1].lower()
        elif head == ".ends":
            cell = None
        elif head.startswith("x") and cell is not None:
            # every instance of a subcircuit would share one set of draws
            raise DutyError(f"cell {cell} instantiates {words[0]}: only flat cells can be drawn")
        elif head.startswith("n"):
            if cell is None:
                raise DutyError(f"device {words[0]} is outside a subcircuit")
            if re.search(r"\bdelvtrand\s*=", line, re.IGNORECASE):
                raise DutyError(f"{cell}.{words[0]} already has a delvtrand")
            fins = re.findall(r"\bnfin\s*=\s*(\S+)", line, re.IGNORECASE)
            if len(fins) != 1 or not re.fullmatch(r"[0-9]+", fins[0]):
                raise DutyError(f"{cell}.{words[0]}: no plain nfin in {line.strip()!r}")
            name = (cell, head)
            if name in devices:
                raise DutyError(f"device {words[0]} appears twice in cell {cell}")
            devices.add(name)
            nfin = int(fins[0])
            value = offset(cell, head, nfin)
            if value is not None:
                draws[name] = (nfin, value)
                line = f"{line} delvtrand={value:.6e}"
        lines.append(line)
    if not devices:
        raise DutyError("the netlist holds no FinFET")
    return "\n".join(lines) + "\n", draws


# measurement

def period_duties(time, value, threshold, start, periods):
    """Duty in % of each of the first whole periods after start, and their mean frequency."""
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)
    rises = rises[rises >= start]
    if rises.size < periods + 1:
        raise MeasurementError(f"{rises.size} rising edges after {start * 1e9:.3f} ns, "
                               f"{periods + 1} are needed")
    lengths = np.diff(rises[:periods + 1])
    if np.any(np.abs(lengths / np.median(lengths) - 1) > EVEN_PERIODS):
        raise MeasurementError(f"periods from {lengths.min() * 1e12:.1f} to {lengths.max() * 1e12:.1f} ps "
                               "in the window")
    duties = []
    for first, last in zip(rises[:periods], rises[1:periods + 1]):
        inside = falls[(falls > first) & (falls < last)]
        if inside.size != 1:
            raise MeasurementError(f"{inside.size} falling edges in the period from {first * 1e9:.4f} ns")
        duties.append(100 * (inside[0] - first) / (last - first))
    return np.array(duties), (periods / (rises[periods] - rises[0]))


def window_duty(time, value, threshold, start=SETTLE, periods=WINDOW_PERIODS):
    """Mean duty in % and frequency in Hz over the window; fails if the duty still moves."""
    duties, frequency = period_duties(time, value, threshold, start, periods)
    drift = duties[-1] - duties[0]
    if abs(drift) > SETTLED_WITHIN_PCT:
        raise MeasurementError(f"duty moved by {drift:+.3f}% over the window: not settled")
    return float(duties.mean()), float(frequency)


def duty_statistics(duties):
    """Mean, sample sigma and the three-sigma bounds of a set of duties in %."""
    values = np.asarray(duties, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError(f"{values.size} duty samples, at least 2 are needed")
    if not np.all(np.isfinite(values)) or np.any((values <= 0) | (values >= 100)):
        raise MeasurementError("a duty sample is not between 0 and 100%")
    mean = float(values.mean())
    sigma = float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "samples": int(values.size)}


def bound_standard_error(sigma, samples):
    """Standard error of mean - 3s (and of mean + 3s) of normal samples, with s for sigma.

    The sample mean and sample sigma of normal samples are independent, with variances
    sigma^2/n and about sigma^2/(2(n - 1)), so Var(mean - 3s) = sigma^2/n + 9 sigma^2/(2(n - 1)).
    """
    if not isinstance(samples, int) or samples < 2:
        raise MeasurementError(f"{samples} samples: a standard error needs at least 2")
    if not math.isfinite(sigma) or sigma < 0:
        raise MeasurementError(f"sigma {sigma} is not a standard deviation")
    return sigma * math.sqrt(1 / samples + 9 / (2 * (samples - 1)))


def bound_check(result, low_limit, high_limit):
    """Standard errors and margins of both bounds, and whether each error is under its margin
    divided by MARGIN_PER_ERROR."""
    error = bound_standard_error(result["sigma"], result["samples"])
    check = {"low_error": error, "high_error": error,
             "low_margin": result["low"] - low_limit, "high_margin": high_limit - result["high"]}
    check["error"] = max(check["low_error"], check["high_error"])
    check["holds"] = (check["low_error"] < check["low_margin"] / MARGIN_PER_ERROR
                      and check["high_error"] < check["high_margin"] / MARGIN_PER_ERROR)
    return check


def next_seed_count(count, holds):
    """Seeds to run next, or None when the rule holds or the most seeds have run."""
    if count not in range(FIRST_SEEDS, MOST_SEEDS + 1, SEED_BLOCK) and count != MOST_SEEDS:
        raise DutyError(f"{count} seeds is not a step of the seed schedule")
    if holds or count >= MOST_SEEDS:
        return None
    return min(count + SEED_BLOCK, MOST_SEEDS)


def duty_limits(path):
    """Least and greatest duty in % of the rows judging duty_low_pct and duty_high_pct."""
    try:
        limits = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DutyError(f"the limits in {path} can't be read: {error}") from None
    found = {}
    for row in limits.get("spec", []):
        for figure, key in ((LOW_FIGURE, "min"), (HIGH_FIGURE, "max")):
            if row.get("figure") == figure:
                if figure in found:
                    raise DutyError(f"{path} has two rows on {figure}")
                value = row.get(key)
                if isinstance(value, bool) or not isinstance(value, (int, float)) \
                        or not math.isfinite(value):
                    raise DutyError(f"the row on {figure} in {path} has no numeric {key}")
                found[figure] = float(value)
    for figure in (LOW_FIGURE, HIGH_FIGURE):
        if figure not in found:
            raise DutyError(f"{path} has no row on {figure}")
    if not found[LOW_FIGURE] < found[HIGH_FIGURE]:
        raise DutyError(f"the duty limits in {path} leave no room between them")
    return found[LOW_FIGURE], found[HIGH_FIGURE]


def run_seeds(measure, low_limit, high_limit, first=FIRST_SEEDS, fixed=False):
    """Duties of seeds 1, 2, ... from measure(seed), extended by the seed schedule unless
    fixed; returns the statistics, the bound check and the duties."""
    duties = []
    count = first
    while True:
        for seed in SEEDS[len(duties):count]:
            duties.append(measure(seed))
        result = duty_statistics(duties)
        check = bound_check(result, low_limit, high_limit)
        print(f"{count} seeds: low {result['low']:.3f} % (margin {check['low_margin']:.3f}), "
              f"high {result['high']:.3f} % (margin {check['high_margin']:.3f}), "
              f"standard error {check['error']:.3f}: "
              f"{'under' if check['holds'] else 'not under'} a third of each margin")
        sys.stdout.flush()
        count = None if fixed else next_seed_count(count, check["holds"])
        if count is None:
            return result, check, duties


# decks

def device_deck(header):
    """Four 4-fin devices at half the supply on the gate, with and without a delvtrand."""
    shift = f"delvtrand={CHECK_DELVTRAND}"
    size = f"l=20n nfin={CHECK_FINS}"
    return f"""delvtrand check on one device of each type
.include {header}
vgate gate 0 {{vdd/2}}
vbody body 0 {{vdd}}
vn0 dn0 0 {{vdd}}
vn1 dn1 0 {{vdd}}
vp0 dp0 0 0
vp1 dp1 0 0
N1 dn0 gate 0 0 nmos_lvt {size}
N2 dn1 gate 0 0 nmos_lvt {size} {shift}
N3 dp0 gate body body pmos_lvt {size}
N4 dp1 gate body body pmos_lvt {size} {shift}
.control
set num_threads=1
op
let nmos_change = 100*(i(vn1)/i(vn0) - 1)
let pmos_change = 100*(i(vp1)/i(vp0) - 1)
echo "check_nmos_id_change = $&nmos_change"
echo "check_pmos_id_change = $&pmos_change"
.endc
.end
"""


def read_device_check(text):
    """Drain current change in % of the nmos and the pmos; fails unless both are large."""
    changes = {}
    for kind in ("nmos", "pmos"):
        found = re.findall(rf"^check_{kind}_id_change = (\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise DutyError(f"the device check printed {len(found)} {kind} results")
        try:
            changes[kind] = float(found[0])
        except ValueError:
            raise DutyError(f"the device check printed {found[0]!r} for the {kind}") from None
        if not math.isfinite(changes[kind]) or abs(changes[kind]) < CHECK_MIN_CHANGE_PCT:
            raise DutyError(f"delvtrand of {CHECK_DELVTRAND * 1e3:.0f} mV moves the {kind} drain "
                            f"current by {changes[kind]:.2f}%: the kit does not apply it")
    return changes


def device_check(header, folder):
    """Drain current changes of the device check, and its CPU time."""
    deck_path = pathlib.Path(folder) / "device_check.sp"
    log_path = pathlib.Path(folder) / "device_check.log"
    deck_path.write_text(device_deck(header))
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    text = log_path.read_text(errors="replace")
    if os.waitstatus_to_exitcode(status) != 0 or re.search(r"^\s*(Error|error):", text, re.MULTILINE):
        raise DutyError(f"the device check failed, see {log_path}")
    return read_device_check(text), usage.ru_utime + usage.ru_stime


def duty_deck(header, netlist, band, fine, name):
    lines = [f"duty cycle run {name}, band {band} fine {fine}",
             f".include {header}",
             f".include {netlist}",
             "Vdco vdco 0 pwl(0 0 40p {vdd})",
             "Vload vload 0 pwl(0 0 40p {vdd})",
             "Vss vss 0 0",
             "Vss_dco vss_dco 0 0"]
    for name, value, width in (("band", band, 5), ("fine", fine, 7), ("fine_sub", 0, 4)):
        for k, bit in enumerate(dco_presets.bits(value, width)):
            level = "{vdd}" if bit else "0"
            lines.append(f"V{name}{k} {name}{k}_src 0 pwl(0 0 40p {level})")
            lines.append(f"R{name}{k} {name}{k}_src {name}{k} 1k")
            lines.append(f"C{name}{k} {name}{k} vss 10f")
    lines += ["Ven en_src 0 pwl(0 0 140p 0 160p {vdd})",
              "Ren en_src en 1k",
              "Cen en vss 10f",
              "xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
              " fine_sub0 fine_sub1 fine_sub2 fine_sub3 en clk div vdco vss_dco dco",
              "",
              "* clock lane",
              "xoutdrv clk clk_out vload vss outdrv",
              "Cout clk_out vss {1f*wscale}",
              "Clane clk_out vss {200f*cscale}",
              "",
              "* prescaler on div, dividing by 4",
              "xpresc div mc presc_out vload vss presc45",
              "Rmc mc vss 1k",
              ".options method=trap",
              control_block(STOP, ["v(clk_out)"], WRDATA, max_step=MAX_STEP),
              ".end"]
    return "\n".join(lines) + "\n"


def run_duty(netlist_text, header, folder, band, fine, vdd, name):
    """Duty in % and frequency in Hz of one run, and its CPU time."""
    path = pathlib.Path(folder) / f"cells_{name}.spice"
    path.write_text(netlist_text)
    run = run_ngspice(duty_deck(header, path.resolve(), band, fine, name), folder, name, STOP)
    waves = read_wrdata(pathlib.Path(folder) / WRDATA)
    (pathlib.Path(folder) / WRDATA).rename(pathlib.Path(folder) / f"{name}.txt")
    duty, frequency = window_duty(waves.time, waves["v(clk_out)"], vdd / 2)
    if abs(frequency / TARGET_HZ - 1) > FREQUENCY_TOLERANCE:
        raise DutyError(f"run {name} is at {frequency / 1e9:.4f} GHz, not near {TARGET_HZ / 1e9:.1f} GHz")
    return duty, frequency, run["cpu_s"]


def sensitivity(netlist_text, header, folder, band, fine, vdd):
    """Duty shift of a one-sigma delvtrand on each device alone; returns the CPU time."""
    nominal_text, _ = offset_netlist(netlist_text, lambda cell, device, nfin: None)
    nominal, _, cpu = run_duty(nominal_text, header, folder, band, fine, vdd, "nominal")
    print(f"duty_nominal_pct = {nominal:.3f}")
    _, devices = offset_netlist(netlist_text, lambda cell, device, nfin: 0.0)
    shifts = []
    for cell, device in devices:
        text = one_sigma_netlist(netlist_text, (cell, device))
        duty, _, run_cpu = run_duty(text, header, folder, band, fine, vdd, f"{cell}_{device}")
        cpu += run_cpu
        shifts.append((duty - nominal, cell, device, devices[(cell, device)][0]))
    for shift, cell, device, nfin in sorted(shifts, key=lambda entry: -abs(entry[0])):
        print(f"one sigma on {cell}.{device} ({nfin} fins): {shift:+.3f} %")
    print(f"sensitivity_rss_pct = {math.sqrt(sum(entry[0] ** 2 for entry in shifts)):.3f}")
    return cpu


def check_cells(text):
    for cell in CELLS:
        if not re.search(rf"^\.subckt\s+{cell}\s", text, re.MULTILINE | re.IGNORECASE):
            raise DutyError(f"the netlist has no subcircuit {cell}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="build the header and netlist of this corner instead of signoff's")
    parser.add_argument("--out", type=pathlib.Path, help="run folder with --corner")
    parser.add_argument("--sensitivity", action="store_true",
                        help="in place of the seeds, shift one device at a time by one sigma")
    parser.add_argument("--seeds", type=int,
                        help=f"run exactly the first seeds of the fixed list, from 2 to {MOST_SEEDS}, "
                        f"in place of the schedule ({FIRST_SEEDS}, then blocks of {SEED_BLOCK} "
                        f"up to {MOST_SEEDS})")
    args = parser.parse_args(argv)
    if args.seeds is not None and not 2 <= args.seeds <= MOST_SEEDS:
        parser.error(f"--seeds must be from 2 to {MOST_SEEDS}")
    low_limit, high_limit = duty_limits(ROOT / "signoff" / "akita.limits.toml")

    if args.corner:
        if not args.out:
            parser.error("--corner needs --out")
        folder = args.out.resolve()
        header, netlist, vdd = spice.corner_environment(args.corner, folder, "duty")
    else:
        try:
            header = os.environ["SIGNOFF_HEADER"]
            netlist = os.environ["SIGNOFF_NETLIST"]
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            print(f"duty: environment variable {missing} is not set", file=sys.stderr)
            return 1
    header = pathlib.Path(header).resolve()
    netlist_text = pathlib.Path(netlist).read_text()
    check_cells(netlist_text)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    wall = time.time()
    cpu = 0.0

    # delvtrand must move a device at this corner
    changes, check_cpu = device_check(header, folder)
    cpu += check_cpu
    print(f"delvtrand_nmos_id_change_pct = {changes['nmos']:.2f}")
    print(f"delvtrand_pmos_id_change_pct = {changes['pmos']:.2f}")

    # codes for 5.0 GHz without mismatch
    before = os.times()
    presets = dco_presets.find_presets(header, netlist, TARGET_HZ, folder / "presets")
    after = os.times()
    cpu += (after.children_user - before.children_user) + (after.children_system - before.children_system)
    band = presets["band"]
    fine = int(round(presets["fine"]))
    print(f"preset_band = {band}")
    print(f"preset_fine_dco = {presets['fine']:.3f}")
    print(f"preset_fine = {fine}")

    if args.sensitivity:
        cpu += sensitivity(netlist_text, header, folder, band, fine, vdd)
        print(f"bench_cpu_s = {cpu:.1f}")
        return 0

    # one run a seed
    frequencies = []

    def measure(seed):
        nonlocal cpu
        drawn, draws = mismatch_netlist(netlist_text, seed)
        duty, frequency, run_cpu = run_duty(drawn, header, folder, band, fine, vdd, f"seed{seed}")
        cpu += run_cpu
        frequencies.append(frequency)
        spread = max(abs(value) for _, value in draws.values())
        print(f"seed {seed}: duty {duty:.3f} %, {frequency / 1e9:.4f} GHz, {len(draws)} devices, "
              f"largest offset {spread * 1e3:.1f} mV, {run_cpu:.1f} s")
        sys.stdout.flush()
        return duty

    if args.seeds is None:
        result, check, _ = run_seeds(measure, low_limit, high_limit)
    else:
        result, check, _ = run_seeds(measure, low_limit, high_limit, first=args.seeds, fixed=True)

    print(f"duty_samples = {result['samples']}")
    print(f"duty_mean_pct = {result['mean']:.3f}")
    print(f"duty_sigma_pct = {result['sigma']:.3f}")
    print(f"duty_low_pct = {result['low']:.3f}")
    print(f"duty_high_pct = {result['high']:.3f}")
    print(f"duty_frequency_ghz = {np.mean(frequencies) / 1e9:.4f}")
    print(f"seeds = {result['samples']}")
    print(f"bound_se_pct = {check['error']:.3f}")
    if not check["holds"]:
        print(f"the bounds' standard error of {check['error']:.3f} points is not under a third of "
              f"their margins ({check['low_margin']:.3f} low, {check['high_margin']:.3f} high) "
              f"after {result['samples']} seeds")
    print(f"bench_cpu_s = {cpu:.1f}")
    print(f"bench_wall_s = {time.time() - wall:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (DutyError, MeasurementError, RuntimeError, OSError) as error:
        print(f"duty: {error}", file=sys.stderr)
        sys.exit(1)
