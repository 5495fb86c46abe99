#!/usr/bin/env python3
"""Band and fractional fine code that put the DCO at a target frequency."""

import argparse
import json
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402

BANDS = 32
FINE_CODES = 128
MIDDLE_FINE = 64
TARGET_HZ = 5.0e9

# the closed loop runs at 4 ps, and the ring frequency moves by more than one fine code
# between 4 ps and 1 ps steps, so the presets are found at the loop's own step
MAX_STEP = 4e-12
SEARCH_RISES = (6, 14)
PRECISE_RISES = (16, 48)
START = 160e-12
MAX_RUNS = 40

PERIOD_LINE = re.compile(r"^dco_presets period = ([-+0-9.eE]+)\s*$", re.MULTILINE)


class PresetError(RuntimeError):
    pass


# pure parts

def choose_band(frequencies, target_hz):
    """Band whose fine-64 frequency is nearest the target, a tie going to the slower band."""
    if not frequencies:
        raise PresetError("no band was measured")
    best = None
    for band in sorted(frequencies):
        error = abs(frequencies[band] - target_hz)
        if best is None or error <= best[1]:
            best = (band, error)
    return best[0]


def interpolate_fine(points, target_hz):
    """Fractional fine code from the two neighbouring codes that bracket the target.

    points maps fine code to frequency at one band. Returns (fine, gain_hz_per_code),
    the gain being negative because a higher code is slower. Raises PresetError when
    no pair of neighbouring codes brackets the target.
    """
    codes = sorted(points)
    for low, high in zip(codes, codes[1:]):
        if high != low + 1:
            continue
        f_low, f_high = points[low], points[high]
        if f_high >= f_low:
            raise PresetError(f"fine {high} is not slower than fine {low}")
        if f_low >= target_hz >= f_high:
            gain = f_high - f_low
            return low + (target_hz - f_low) / gain, gain
    raise PresetError("no neighbouring fine codes bracket the target")


def next_codes(points, target_hz):
    """The two neighbouring codes to measure next, from the local slope of what is known."""
    codes = sorted(points)
    if len(codes) < 2:
        raise PresetError("the slope needs two fine codes")
    above = [c for c in codes if points[c] >= target_hz]
    below = [c for c in codes if points[c] < target_hz]
    if above and below:
        low, high = max(above), min(below)
    else:
        low, high = codes[0], codes[-1]
    slope = (points[high] - points[low]) / (high - low)
    if slope >= 0:
        raise PresetError("frequency does not fall with the fine code")
    estimate = low + (target_hz - points[low]) / slope
    first = int(estimate // 1)
    first = min(max(first, 0), FINE_CODES - 2)
    if above and below:
        first = min(max(first, low), high - 1)
    return first, first + 1


def parse_period(text):
    """Period in seconds from one run's output, which must hold exactly one such line."""
    found = PERIOD_LINE.findall(text)
    if len(found) != 1:
        raise PresetError(f"expected one period line, found {len(found)}")
    period = float(found[0])
    if not 1e-11 < period < 1e-8:
        raise PresetError(f"period {period} s is out of range")
    return period


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


# simulation

def deck(header, netlist, band, fine, guess_hz, use_prescaler, rises=PRECISE_RISES):
    first, last = rises
    stop = START + (last + 4) / guess_hz
    lines = [f"dco preset run, band {band} fine {fine}",
             f".include {header}",
             f".include {netlist}",
             "Vdco vdco 0 pwl(0 0 40p {vdd})",
             "Vload vload 0 pwl(0 0 40p {vdd})",
             "Vss vss 0 0",
             "Vss_dco vss_dco 0 0"]
    for name, value, width in (("band", band, 5), ("fine", fine, 7), ("fine_sub", 0, 4)):
        for k, bit in enumerate(bits(value, width)):
            level = "{vdd}" if bit else "0"
            lines.append(f"V{name}{k} {name}{k}_src 0 pwl(0 0 40p {level})")
            lines.append(f"R{name}{k} {name}{k}_src {name}{k} 1k")
            lines.append(f"C{name}{k} {name}{k} vss 10f")
    lines += ["Ven en_src 0 pwl(0 0 140p 0 160p {vdd})",
              "Ren en_src en 1k",
              "Cen en vss 10f",
              "xdco band0 band1 band2 band3 band4 fine0 fine1 fine2 fine3 fine4 fine5 fine6"
              " fine_sub0 fine_sub1 fine_sub2 fine_sub3 en clk div vdco vss_dco dco",
              "xoutdrv clk clk_out vload vss outdrv",
              "Cout clk_out vss {1f*wscale}",
              "Clane clk_out vss {200f*cscale}"]
    if use_prescaler:
        lines += ["xpresc div mc presc_out vload vss presc45", "Rmc mc vss 1k"]
    else:
        lines += ["xload div div_b vload vss load_inverter",
                  "Cdiv div_b vss {0.15f*wscale}",
                  ".subckt load_inverter a z vdd vss",
                  "N1 z a vdd vdd pmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15}"
                  " psej={4*54e-9} pdej={4*54e-9}",
                  "N2 z a vss vss nmos_lvt l=20n nfin=4 asej={4*1.19e-15} adej={4*1.19e-15}"
                  " psej={4*54e-9} pdej={4*54e-9}",
                  ".ends"]
    # uic from zero with ramped supplies and codes, because the prescaler's dynamic
    # nodes leave the operating point without a unique solution
    lines += [".options method=trap",
              ".control",
              "set num_threads=1",
              "save clk vdco",
              f"tran 1p {stop:g} 0 {MAX_STEP:g} uic",
              "meas tran supply_top find v(vdco) at=100p",
              "let level = supply_top/2",
              'set half = "$&level"',
              f"meas tran first when v(clk)=$half rise={first}",
              f"meas tran last when v(clk)=$half rise={last}",
              f"let period = (last - first)/{last - first}",
              'echo "dco_presets period = $&period"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


class Runner:
    """Runs one ngspice process at a time in a folder and keeps every measurement."""

    def __init__(self, header, netlist, folder, osdi=None, ngspice="ngspice"):
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.ngspice = ngspice
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise PresetError(f"{path} does not exist")
        netlist_text = self.netlist.read_text()
        for cell in ("dco", "outdrv"):
            if not re.search(rf"^\.subckt\s+{cell}\s", netlist_text, re.MULTILINE | re.IGNORECASE):
                raise PresetError(f"the netlist has no subcircuit {cell}")
        self.use_prescaler = bool(re.search(r"^\.subckt\s+presc45\s", netlist_text,
                                            re.MULTILINE | re.IGNORECASE))
        init = ["set num_threads=1"]
        if osdi:
            init.append(f"osdi {osdi}")
        (self.folder / ".spiceinit").write_text("\n".join(init) + "\n")
        self.measured = []
        self.guess = 0.7 * TARGET_HZ

    def frequency(self, band, fine, precise=True):
        rises = PRECISE_RISES if precise else SEARCH_RISES
        for entry in self.measured:
            if entry["band"] == band and entry["fine"] == fine and entry["precise"] == precise:
                return entry["freq_hz"]
        if len(self.measured) >= MAX_RUNS:
            raise PresetError(f"more than {MAX_RUNS} runs")
        guess = self.guess
        for attempt in range(3):
            name = f"band{band}_fine{fine}" + ("" if precise else "_search")
            path = self.folder / f"{name}.sp"
            path.write_text(deck(self.header, self.netlist, band, fine, guess, self.use_prescaler,
                                 rises))
            try:
                result = subprocess.run([self.ngspice, "-b", path.name], cwd=self.folder,
                                        capture_output=True, text=True)
            except FileNotFoundError as error:
                raise PresetError(f"ngspice is missing: {error}") from error
            (self.folder / f"{name}.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise PresetError(f"{name}: ngspice exit code {result.returncode}")
            try:
                period = parse_period(result.stdout)
                break
            except PresetError:
                # too few rises in the window: the ring is slower than guessed
                if "out of interval" not in result.stdout + result.stderr or attempt == 2:
                    raise
                guess /= 2
        frequency = 1.0 / period
        self.guess = 0.8 * frequency
        self.measured.append({"band": band, "fine": fine, "freq_hz": frequency,
                              "precise": precise})
        return frequency


def find_presets(header, netlist, target_hz=TARGET_HZ, folder=".", osdi=None):
    """Band, fractional fine code and local gain for target_hz, from short DCO runs."""
    if osdi is None:
        osdi = spice.default_osdi()
    runner = Runner(header, netlist, folder, osdi)

    # band at fine 64, bisection on a falling curve
    at_middle = {}
    low, high = 0, BANDS - 1
    while low < high:
        band = (low + high + 1) // 2
        at_middle[band] = runner.frequency(band, MIDDLE_FINE, precise=False)
        if at_middle[band] >= target_hz:
            low = band
        else:
            high = band - 1
    for band in (low, low + 1):
        if band < BANDS:
            at_middle[band] = runner.frequency(band, MIDDLE_FINE, precise=False)
    band = choose_band({b: at_middle[b] for b in (low, low + 1) if b in at_middle}, target_hz)

    # fine codes around the crossing
    points = {MIDDLE_FINE: runner.frequency(band, MIDDLE_FINE)}
    probe = MIDDLE_FINE + (8 if points[MIDDLE_FINE] > target_hz else -8)
    points[probe] = runner.frequency(band, probe)
    for _ in range(8):
        try:
            fine, gain = interpolate_fine(points, target_hz)
            break
        except PresetError:
            for code in next_codes(points, target_hz):
                points[code] = runner.frequency(band, code)
    else:
        raise PresetError(f"no fine codes at band {band} bracket {target_hz / 1e9:.3f} GHz")

    result = {
        "target_hz": target_hz,
        "band": band,
        "fine": fine,
        "gain_mhz_per_code": gain / 1e6,
        "div_load": "presc45" if runner.use_prescaler else "inverter stand-in",
        "measured": runner.measured,
    }
    (pathlib.Path(folder) / "dco_presets.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


# hand runs

def cell_netlist(folder):
    """The leaf netlists that the runs need, from build/netlist."""
    parts = []
    for cell in ("dco", "outdrv", "presc45"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if path.is_file():
            parts.append(path.read_text())
        elif cell != "presc45":
            raise PresetError(f"{path} is missing, run make netlists")
    path = pathlib.Path(folder) / "cells.spice"
    path.write_text("\n".join(parts))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="build the header from the locked limits for this corner")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--target-ghz", type=float, default=TARGET_HZ / 1e9)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/dco_presets"))
    args = parser.parse_args(argv)

    folder = pathlib.Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        header = spice.corner_header(args.corner, folder) if args.corner else args.header
        netlist = args.netlist or (cell_netlist(folder) if args.corner else None)
        if not header or not netlist:
            raise PresetError("give --corner, or --header and --netlist, or the signoff environment")
        result = find_presets(header, netlist, args.target_ghz * 1e9, folder)
    except RuntimeError as error:
        print(f"dco_presets: {error}", file=sys.stderr)
        return 1
    print(f"band = {result['band']}")
    print(f"fine = {result['fine']:.3f}")
    print(f"gain_mhz_per_code = {result['gain_mhz_per_code']:.3f}")
    for entry in result["measured"]:
        print(f"measured band {entry['band']} fine {entry['fine']}: {entry['freq_hz'] / 1e9:.5f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
