"""ngspice runs of the command benches, and the header and netlist of a corner outside signoff."""

import os
import pathlib
import re
import subprocess
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
LEVELS = ["tdc", "retime", "swallow", "divider", "analog_top"]


def spice_levels():
    paths = []
    for name in LEVELS:
        path = ROOT / "design" / f"{name}.spice"
        if path.exists():
            paths.append(path)
    return paths


def default_osdi():
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    return f"{kit}/asap7/models/osdi/bsimcmg.osdi"


def write_spiceinit(folder):
    (pathlib.Path(folder) / ".spiceinit").write_text(f"set num_threads=1\nosdi {default_osdi()}\n")


# decks and runs

def control_block(stop, probes, wrdata, max_step=4e-12):
    return f""".control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 1p {stop:.6e} 0 {max_step:.3e} uic
let steps = length(time)
let last = time[steps - 1]
echo "loop_steps = $&steps"
echo "loop_end = $&last"
wrdata {wrdata} {" ".join(probes)}
rusage totiter
.endc"""


def run_ngspice(deck_text, folder, name, stop):
    """Runs one deck in folder; the CPU time is that of this ngspice process alone."""
    folder = pathlib.Path(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck_text)
    wall = time.time()
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", deck_path.name], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    text = log_path.read_text(errors="replace")
    if process.returncode != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise RuntimeError(f"ngspice run {name} failed (exit {process.returncode}):\n{tail}")
    steps = finished_steps(text, stop, name)
    return {"cpu_s": cpu, "wall_s": time.time() - wall, "steps": steps, "log": log_path}


def finished_steps(log_text, stop, name="run"):
    """Time steps of a run whose transient reached stop; the kit can abort with exit code 0."""
    if re.search(r"^\s*(Error|error):", log_text, re.M):
        raise RuntimeError(f"ngspice run {name} reported an error")
    steps = re.search(r"^loop_steps = (\S+)\s*$", log_text, re.M)
    end = re.search(r"^loop_end = (\S+)\s*$", log_text, re.M)
    if not steps or not end:
        raise RuntimeError(f"ngspice run {name} did not finish its transient")
    # ngspice echoes the end time to six significant digits, which past 1 us is 10 ps, so allow
    # one unit of the sixth digit below the stop time
    if float(end.group(1)) < stop - max(2e-12, 1e-5 * stop):
        raise RuntimeError(f"ngspice run {name} stopped at {float(end.group(1)) * 1e9:.3f} ns "
                           f"of {stop * 1e9:.3f} ns")
    return int(float(steps.group(1)))


# corners outside signoff

def corner_entry(corner):
    """The [[corner]] table of one corner of the locked limits."""
    limits = tomllib.loads((ROOT / "signoff" / "akita.limits.toml").read_text())
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return entry
    raise RuntimeError(f"corner {corner} is not in the limits")


def corner_header(corner, folder):
    """Header of models, temperature and parameters for one corner of the locked limits."""
    entry = corner_entry(corner)
    kit = os.environ.get("PDK_ROOT", "/opt/pdk")
    params = " ".join(f"{k}={v}" for k, v in entry.get("params", {}).items())
    text = (f".include {kit}/asap7/models/ngspice/7nm_{entry['process'].upper()}.pm\n"
            f".temp {entry['temp']}\n"
            f".param vdd={entry['vdd']} {params}\n")
    path = pathlib.Path(folder) / f"header_{corner}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def corner_environment(corner, folder, bench):
    """Header, netlist and supply of one corner for a bench of signoff/parts, from the locked
    limits and the cells of that bench in build/netlist."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner_header(corner, folder)
    vdd = corner_entry(corner)["vdd"]
    table = tomllib.loads((ROOT / "signoff" / "parts" / f"{bench}.toml").read_text())["bench"][0]
    parts = []
    for cell in table["cell"]:
        path = ROOT / "build" / "netlist" / f"{cell}.spice"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make netlists")
        parts.append(path.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return header, netlist, float(vdd)
