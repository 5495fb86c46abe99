"""TDC step of one corner from the delay of its line, in one short transient."""

import pathlib

import numpy as np

import spice
from measure.edges import rising_edges
from measure.errors import MeasurementError
from measure.wrdata import read_wrdata

ROOT = pathlib.Path(__file__).resolve().parents[1]

# even taps carry the start edge rising, so tap 0 to tap 14 spans 14 stages with no
# difference between the rising and falling delays of a stage
TAPS = list(range(0, 15, 2))
STAGES = TAPS[-1] - TAPS[0]
START = 300e-12
STOP = 800e-12
EDGE = 20e-12
LSB_RANGE = (2e-12, 30e-12)


def vectors():
    return [f"v(xtdc.tap{tap})" for tap in TAPS]


def deck(header, netlist, levels, control):
    """Deck of the TDC alone whose divider input rises once at START, the reference held low.

    control is the .control block, which must save vectors().
    """
    includes = "\n".join(f".include {path}" for path in [header, netlist, *levels])
    return f"""tdc step from the delay of its line
{includes}

vsupply vdd 0 pwl(0 0 50p {{vdd}})
vstart start_src 0 pwl(0 0 {START:.4e} 0 {START + EDGE:.4e} {{vdd}})
rstart start_src start 50
cstart start 0 {{1f*wscale}}
vstop stop 0 0
xtdc start stop therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10
+ therm11 therm12 therm13 therm14 therm15 early vdd 0 tdc

.options method=trap
{control}
.end
"""


def lsb_from_waves(waves, vdd):
    """Mean stage delay in seconds: tap 14 against tap 0 for the edge launched at START."""
    times = []
    for vector in vectors():
        edges = rising_edges(waves.time, waves[vector], vdd / 2)
        edges = edges[edges > START]
        if edges.size != 1:
            raise MeasurementError(f"{vector} rises {edges.size} times after the start edge, once expected")
        times.append(edges[0])
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("the start edge does not reach the taps in order")
    lsb = (times[-1] - times[0]) / STAGES
    if not LSB_RANGE[0] <= lsb <= LSB_RANGE[1]:
        raise MeasurementError(f"TDC step {lsb * 1e12:.2f} ps is outside "
                               f"{LSB_RANGE[0] * 1e12:g} to {LSB_RANGE[1] * 1e12:g} ps")
    return lsb


def tdc_step(header, netlist, vdd, folder):
    """This corner's TDC step in seconds, from one short run of the TDC alone."""
    folder.mkdir(parents=True, exist_ok=True)
    spice.write_spiceinit(folder)
    header, netlist = pathlib.Path(header).resolve(), pathlib.Path(netlist).resolve()
    levels = [ROOT / "design" / "tdc.spice"]
    control = spice.control_block(STOP, vectors(), "tdc.txt", max_step=1e-12)
    run = spice.run_ngspice(deck(header, netlist, levels, control), folder, "tdc", STOP)
    waves = read_wrdata(folder / "tdc.txt")
    return lsb_from_waves(waves, vdd), run
