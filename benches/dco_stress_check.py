#!/usr/bin/env python3
"""Device stress of the DCO at ff, band 0, fine 0, from one short run with dco driving outdrv."""

import argparse
import pathlib
import re
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
from measure import stress  # noqa: E402

CORNER = "ff"
CELLS = ("dco", "outdrv")
STOP = 3e-9

# the far plates start at vss under uic and settle through their bias in under 1 ns at ff, so
# 3 ns holds about 15 periods of the settled swing at band 0
DECK = """dco stress check at {corner}, band 0, fine 0
.include {header}
.include {netlist}

Vdco vdd_dco 0 pwl(0 0 40p {{vdd}})
Vload vload 0 pwl(0 0 40p {{vdd}})
Vss vss 0 0
Vss_dco vss_dco 0 0
Ven en 0 pwl(0 0 140p 0 160p {{vdd}})
{codes}
xdco {ports} dco
xoutdrv clk clk_out vload vss outdrv
Cout clk_out vss {{1f*wscale}}
Clane clk_out vss {{200f*cscale}}
xpresc div mc presc_out vload vss presc45
Rmc mc vss 1k

.options method=trap
.control
set num_threads=1
save clk vdd_dco
listing > stress_listing.txt
listing e > stress_expanded.txt
shell {python} {script} plan --logical stress_listing.txt --expanded stress_expanded.txt --prefix stress --every-cell {cells}
source stress_save.ctl
source stress_setup.ctl
tran 1p {stop} 0 2p uic
source stress_peak.ctl
let steps = length(time)
let last = time[steps - 1]
echo "loop_steps = $&steps"
echo "loop_end = $&last"
source stress_write.ctl
.endc
.end
"""


def dco_ports(netlist_text):
    """Ports of the dco subcircuit in order, and the code inputs among them held at 0."""
    joined = re.sub(r"\n\+", " ", netlist_text)
    match = re.search(r"(?im)^\.subckt\s+dco\s+(.*)$", joined)
    if not match:
        raise RuntimeError("no .subckt dco in the netlist")
    ports = match.group(1).split()
    codes, nets = [], []
    for port in ports:
        if re.fullmatch(r"(band|fine|fine_sub)\d+", port):
            codes.append(port)
            nets.append(port)
        elif port == "vdd":
            nets.append("vdd_dco")
        elif port in ("en", "clk", "div", "vss", "vss_dco"):
            nets.append(port)
        else:
            raise RuntimeError(f"dco port {port} has no net in the stress check")
    return codes, nets


def stress_limit():
    limits = tomllib.loads((ROOT / "signoff" / "akita.limits.toml").read_text())
    for row in limits["spec"]:
        if row["name"] == "dco_stress":
            return float(row["max"])
    raise RuntimeError("no dco_stress row in the limits")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "build" / "dco_stress_check", help="run folder")
    args = parser.parse_args(argv)

    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("stress_*"):
        stale.unlink()
    header = spice.corner_header(CORNER, folder)
    parts = []
    for cell in (*CELLS, "presc45"):
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    codes, nets = dco_ports(parts[0])
    spice.write_spiceinit(folder)

    deck = DECK.format(corner=CORNER, header=header, netlist=netlist, stop=f"{STOP:.3e}",
                       codes="\n".join(f"V{code} {code} 0 0" for code in codes), ports=" ".join(nets),
                       python=sys.executable, script=ROOT / "benches" / "measure" / "stress.py",
                       cells=" ".join(CELLS))
    wall = time.time()
    run = spice.run_ngspice(deck, folder, "dco_stress", STOP)

    devices = stress.read_devices(folder / "stress_listing.txt", folder / "stress_expanded.txt", CELLS)
    missing = sorted(set(CELLS) - {device.cell for device in devices})
    if missing:
        raise RuntimeError(f"no devices of {', '.join(missing)} in the listing")
    peaks, _ = stress.read_record((folder / "stress_peaks.txt").read_text(), "stress_peaks.txt")
    value, device, first, second = stress.worst(devices, peaks)
    limit = stress_limit()

    print(f"dco stress: {len(devices)} devices, {run['steps']} time steps at {CORNER}, band 0, fine 0")
    print(f"dco stress: peak {value:.4f} V on {device.name} ({device.cell}) {first} to {second}, "
          f"{device.nodes[first]} and {device.nodes[second]}")
    print(f"dco_stress_v = {value:.4f}")
    print(f"dco_stress_cpu_s = {run['cpu_s']:.1f}")
    print(f"dco_stress_wall_s = {time.time() - wall:.1f}")
    if value > limit:
        print(f"dco stress: {value:.4f} V across a device, above the limit of {limit} V")
        print("dco stress check: FAIL")
        return 1
    print("dco stress check: PASS")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError, stress.StressError) as error:
        print(f"dco stress check: {error}", file=sys.stderr)
        sys.exit(1)
