"""The noise budget's simulations at one corner and the jitter figures they give."""

import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

import spice
from measure.errors import MeasurementError
from measure.wrdata import read_wrdata
from model import analysis, fit, params

from . import cells, decks, isf, netlist, stages

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import noise_budget  # noqa: E402

N_RATIO = 20
TARGET_HZ = N_RATIO * noise_budget.F_REF

# the ring nodes of the DCO and the node between its enabled pull-down pair
KICKED = ("ring1", "ring2", "ring3", "stack")
RING = ("ring1", "ring2", "ring3")
PHASES_PER_NODE = 12

# a kick of 1 fC is about 1% of a ring node's swing charge; the ring forgets its amplitude
# error within a quarter period, so two periods a kick are enough. The ring has settled 2 ns
# after its enable edge
KICK_CHARGE = 1e-15
KICK_CYCLES = 2
FIRST_KICK = 2.4e-9
ISF_STEP = 1e-12
HARMONICS = 4
BIAS_PHASES = 24
FINE_SLOPE_SPAN = 4
SUB_CODES = 15
# the PI filter dithers the bank's quantizer by a quarter unit either way, and its fed-back error
# carries the dither, so the error's variance is 1/12 + 1/16 units^2
SUB_DITHER_VARIANCE = 1 / 16

DIVIDER_PERIOD = 200e-12
DIVIDER_P, DIVIDER_S = 5, 0
DIVIDER_OUTPUTS = 2.6
DIVIDER_STEP = 2e-12

REFERENCE_EDGES = (300e-12, 620e-12)
REFERENCE_HIGH = 180e-12
START_HIGH = 190e-12
REFERENCE_STEP = 1e-12

# the longest delay of one stage from its trigger's crossing to its own
STAGE_WINDOW = 150e-12

ESTIMATE = ("noise: every jitter figure is an estimate from simulated sensitivities (charge kicks, "
            "bias points of the cycle) and ngspice .noise densities, never the jitter of a noiseless run")


def voltages(waves):
    """{node: values} from wrdata vectors named v(node)."""
    found = {}
    for name in waves.names:
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            found[match.group(1)] = waves[name]
    return found


def run_noise_deck(text, folder, name):
    """Runs the deck of noise cells; returns its log and CPU time."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M):
        raise RuntimeError(f"ngspice run {name} failed, see {folder / name}.log")
    return log, (after.children_user - before.children_user) + (after.children_system - before.children_system)


def operating_point(values):
    """Band and fine code nearest 5.0 GHz in the fitted DCO law, and the drift of the output
    edge in s a reference cycle for one fine code there, from the law's slope over
    FINE_SLOPE_SPAN codes either side."""
    fine0 = np.array(values["dco_period_fine0_ps"]) * 1e-12
    fine127 = np.array(values["dco_period_fine127_ps"]) * 1e-12
    band = fit.nearest_band(fine0, fine127, TARGET_HZ)
    periods = np.array([params.dco_period_ps(values, band, fine) for fine in range(fit.FINE_MAX + 1)]) * 1e-12
    fine = int(np.argmin(np.abs(periods - 1 / TARGET_HZ)))
    low, high = max(fine - FINE_SLOPE_SPAN, 0), min(fine + FINE_SLOPE_SPAN, fit.FINE_MAX)
    slope = (periods[high] - periods[low]) / (high - low)
    if slope <= 0:
        raise MeasurementError(f"band {band}: the fitted period does not grow with the fine code")
    return band, fine, N_RATIO * slope


class NoiseBench:
    def __init__(self, header, netlist_path, folder, vdd):
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist_path).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.vdd = vdd
        self.cpu = 0.0
        texts = [self.netlist.read_text()] + [path.read_text() for path in spice.spice_levels()]
        self.library = netlist.subcircuits("\n".join(texts))
        self.cells = []

    def transient(self, name, text, stop):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        result = spice.run_ngspice(text, folder, name, stop)
        self.cpu += result["cpu_s"]
        waves = read_wrdata(folder / f"{name}.txt")
        return waves.time, voltages(waves)

    def add_cell(self, cell):
        self.cells.append(cell)
        return len(self.cells) - 1

    # dco

    def dco(self, band, fine):
        ports = ([f"band{k}" for k in range(5)] + [f"fine{k}" for k in range(7)] + [f"fine_sub{k}" for k in range(4)]
                 + ["en", "clk", "div", "vdco", "vss_dco"])
        devices, passives = netlist.flatten(self.library, "dco", "xdco", ports)
        driver, driver_passives = netlist.flatten(self.library, "outdrv", "xoutdrv", ["clk", "clk_out", "vload", "vss"])
        inner = netlist.nodes_under(devices, passives, "xdco")
        kicked = [f"xdco.{node}" for node in KICKED]
        missing = [node for node in kicked if node not in inner]
        if missing:
            raise MeasurementError(f"the DCO has no node {', '.join(missing)}")

        # one transient with every kick
        period = 1 / TARGET_HZ
        kicks = isf.schedule(KICKED, PHASES_PER_NODE, FIRST_KICK, period, KICK_CYCLES)
        folder = self.folder / "dco"
        folder.mkdir(parents=True, exist_ok=True)
        cell_path = folder / "dco_kicked.spice"
        cell_path.write_text(isf.kicked_cell(self.netlist.read_text(), "dco", kicks, KICK_CHARGE, "vss_dco"))
        stop = kicks[-1][0] + (KICK_CYCLES + 0.5) * period
        saved = inner + netlist.nodes_under(driver, driver_passives, "xoutdrv") + ["clk", "div", "clk_out"]
        text = decks.kicked_dco_deck(self.header, self.netlist, cell_path, band, fine, stop, ISF_STEP,
                                     "dco.txt", saved)
        times, vectors = self.transient("dco", text, stop)
        rails = {"vdco": self.vdd, "vss_dco": 0.0, "vload": self.vdd, "vss": 0.0, "0": 0.0}
        waves = stages.Waves(times, vectors, rails, self.vdd / 2)

        # sensitivity of every kicked node, phase 0 at a rising edge of ring1
        families = isf.edge_families(times, vectors, [f"xdco.{node}" for node in RING], self.vdd / 2)
        settled = families[0][(families[0] > FIRST_KICK - 6 * period) & (families[0] < FIRST_KICK)]
        if settled.size < 4:
            raise MeasurementError("the DCO has fewer than 4 cycles before the first kick")
        measured_period = float(np.mean(np.diff(settled)))
        samples = isf.responses(families, [(when, f"xdco.{node}", sign) for when, node, sign in kicks],
                                KICK_CHARGE, measured_period)
        with open(folder / "isf.txt", "w") as log:
            for name, phase, value in samples:
                log.write(f"{name} {phase:.4f} {value:.6e}\n")
        phases = np.arange(BIAS_PHASES) / BIAS_PHASES
        sensitivity = {}
        for node in kicked:
            points = [(phase, value) for name, phase, value in samples if name == node]
            coefficients = isf.fourier_fit([p for p, _ in points], [v for _, v in points], HARMONICS)
            sensitivity[node] = isf.evaluate(coefficients, phases)

        # bias points: the last whole cycle before the first kick
        bias_times = settled[-2] + phases * (settled[-1] - settled[-2])
        sources = self.device_sources(devices, sensitivity, waves, bias_times)
        plates, left_out = self.plate_sources(devices, passives, sensitivity, waves, bias_times)

        # buffer chains that leave the ring: clk to the lane, div to the divider
        before = FIRST_KICK - period
        chain = devices + driver
        output_stages = stages.trace(chain, waves, "clk_out", waves.last_edge("clk_out", "rising", before),
                                     set(kicked), STAGE_WINDOW)
        div_stages = {direction: stages.trace(chain, waves, "div", waves.last_edge("div", direction, before),
                                              set(kicked), STAGE_WINDOW)
                      for direction in ("rising", "falling")}
        return {"f_osc": 1 / measured_period, "sources": sources + plates, "samples": samples,
                "output_stages": output_stages, "div_stages": div_stages, "plates_left_out": left_out}

    def device_sources(self, devices, sensitivity, waves, bias_times):
        """(name, ISF of the device's drain-to-source current, cell of each bias point) of every
        transistor whose channel ends on a kicked node."""
        sources = []
        for device in devices:
            if not set(device.channel) & set(sensitivity):
                continue
            for terminal in device.channel:
                if terminal not in sensitivity and terminal not in waves.rails:
                    raise MeasurementError(f"{device.name}: {terminal} has no measured sensitivity")
            zero = np.zeros(len(bias_times))
            isf_eff = sensitivity.get(device.source, zero) - sensitivity.get(device.drain, zero)
            numbers = []
            for when in bias_times:
                held = {node: waves.voltage(node, when)
                        for node in (device.drain, device.gate, device.source, device.body)}
                numbers.append(self.add_cell(cells.Cell(f"{device.name} at {when * 1e12:.1f} ps",
                                                        [device], held, device.drain)))
            sources.append((device.name, isf_eff, numbers))
        return sources

    def plate_sources(self, devices, passives, sensitivity, waves, bias_times):
        """Bias resistors of the far plates of bank capacitors whose switch is off.

        Such a plate follows its ring node, so the resistor's noise reaches the ring as if
        injected there. A plate whose switch is on is held by the channel, and its noise reaches
        the ring only through the capacitor as jwC times a small noise voltage; those plates are
        left out and counted.
        """
        sources, left_out = [], 0
        when = bias_times[0]
        for capacitor in passives:
            if not capacitor.name.split(".")[-1].startswith("c"):
                continue
            ends = {capacitor.first, capacitor.second}
            ring = ends & set(sensitivity)
            plate = ends - set(sensitivity) - set(waves.rails)
            if len(ring) != 1 or len(plate) != 1:
                continue
            ring, plate = ring.pop(), plate.pop()
            if any(self.conducts(device, waves, when) for device in devices if plate in device.channel):
                left_out += 1
                continue
            for resistor in passives:
                if resistor.name.split(".")[-1].startswith("r") and plate in (resistor.first, resistor.second):
                    held = {node: waves.voltage(node, when) for node in (resistor.first, resistor.second)}
                    number = self.add_cell(cells.Cell(resistor.name, [resistor], held, plate))
                    sources.append((resistor.name, sensitivity[ring], [number] * len(bias_times)))
        return sources, left_out

    def conducts(self, device, waves, when):
        """Whether a transistor is on: its gate more than half the supply past its source."""
        ends = [waves.voltage(device.source, when), waves.voltage(device.drain, when)]
        gate = waves.voltage(device.gate, when)
        if device.polarity == "p":
            return max(ends) - gate > self.vdd / 2
        return gate - min(ends) > self.vdd / 2

    # divider and reference buffer

    def divider(self):
        ports = ["in", "p0", "p1", "p2", "s0", "s1", "div_clk", "vdd", "vss"]
        devices, passives = netlist.flatten(self.library, "divider", "xdut", ports)
        ratio = 4 * DIVIDER_P + DIVIDER_S
        stop = DIVIDER_OUTPUTS * ratio * DIVIDER_PERIOD
        vectors = netlist.nodes_under(devices, passives, "xdut") + ["in", "div_clk"]
        text = decks.divider_deck(self.header, self.netlist, spice.spice_levels(), DIVIDER_PERIOD,
                                  DIVIDER_P, DIVIDER_S, stop, DIVIDER_STEP, "divider.txt", vectors)
        times, vectors = self.transient("divider", text, stop)
        waves = stages.Waves(times, vectors, {"vdd": self.vdd, "vss": 0.0, "0": 0.0}, self.vdd / 2)
        edge = waves.last_edge("div_clk", "rising", stop)
        if edge < 1.5 * ratio * DIVIDER_PERIOD:
            raise MeasurementError("div_clk has no rising edge after the counters have loaded")
        return stages.trace(devices, waves, "div_clk", edge, {"in"}, STAGE_WINDOW)

    def refbuf(self):
        devices, passives = netlist.flatten(self.library, "refbuf", "xrefbuf", ["ref_in", "ref_clk", "vdd", "vss"])
        stop = REFERENCE_EDGES[-1] + REFERENCE_HIGH + 100e-12
        vectors = netlist.nodes_under(devices, passives, "xrefbuf") + ["ref_in", "ref_clk"]
        text = decks.refbuf_deck(self.header, self.netlist, spice.spice_levels(), list(REFERENCE_EDGES),
                                 REFERENCE_HIGH, START_HIGH, stop, REFERENCE_STEP, "refbuf.txt", vectors)
        times, vectors = self.transient("refbuf", text, stop)
        waves = stages.Waves(times, vectors, {"vdd": self.vdd, "vss": 0.0, "0": 0.0}, self.vdd / 2)
        edge = waves.last_edge("ref_clk", "rising", stop)
        if edge < REFERENCE_EDGES[-1]:
            raise MeasurementError("ref_clk has no rising edge after the second reference edge")
        return stages.trace(devices, waves, "ref_clk", edge, {"ref_in"}, STAGE_WINDOW)

    # noise of every cell

    def densities(self):
        if re.search(r"\bklu\b", self.header.read_text(), re.I):
            raise RuntimeError(f"{self.header} selects KLU, which breaks .noise")
        spice.write_spiceinit(self.folder)
        text, cpu = run_noise_deck(cells.deck(self.header, self.cells), self.folder, "cells")
        self.cpu += cpu
        return [(current, *cells.split(values)) for current, values in cells.parse(text, len(self.cells))]


def stage_sums(chain, results):
    """Variance an edge and flicker coefficient of a chain of stages, each with its own cell."""
    variance, flicker = 0.0, 0.0
    for stage, number in chain:
        current, stage_flicker, white = results[number]
        sign = 1 if stage.direction == "rising" else -1
        if sign * current <= 0:
            raise MeasurementError(f"{stage.node}: the current at its {stage.direction} crossing "
                                   f"({current:.3g} A) does not move it that way")
        variance += noise_budget.stage_variance(white, abs(current), stage.delay)
        flicker += noise_budget.stage_flicker(stage_flicker, abs(current), stage.delay)
    return variance, flicker


def dco_sums(sources, results):
    """W and F of the DCO's phase noise, summed over its sources, and each source's share."""
    white, flicker, parts = 0.0, 0.0, []
    for name, isf_eff, numbers in sources:
        currents = np.array([results[number][0] for number in numbers])
        flickers = np.array([results[number][1] for number in numbers])
        whites = np.array([results[number][2] for number in numbers])
        part_white = noise_budget.isf_white(isf_eff, whites)
        # the drain-to-source current is -i(Vsense) of the sensed drain
        part_flicker = noise_budget.isf_flicker(isf_eff, flickers, -np.sign(currents))
        white += part_white
        flicker += part_flicker
        parts.append((name, part_white, part_flicker))
    return white, flicker, parts


def sub_unit(values):
    """Mean unit of the sub-LSB bank in fine codes, from its fitted span over its 15 steps."""
    weights = values.get("dco_sub_weights")
    if weights is None or len(weights) != 4:
        raise MeasurementError("the fit holds no four dco_sub_weights")
    if not all(weight > 0 for weight in weights):
        raise MeasurementError(f"dco_sub_weights {weights} hold a bit that does not load the ring")
    return sum(weights) / SUB_CODES


def report(header, netlist_path, folder, vdd, values, log, deterministic):
    """Runs the noise budget at this corner after the model run and prints its figures, with the
    model's deterministic time error in lock (s rms) added alone; a run or a measurement that
    fails raises."""
    wall = time.time()
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    print(ESTIMATE)
    status = analysis.parse_status(log)
    band, fine, fine_step = operating_point(values)
    bench = NoiseBench(header, netlist_path, folder, vdd)

    dco = bench.dco(band, fine)
    divider = bench.divider()
    reference = bench.refbuf()
    # the divider's input edge is the DCO's div edge of the same direction
    div_path = dco["div_stages"][divider[-1].trigger_direction]

    chains = {}
    for name, chain in (("output", dco["output_stages"]), ("divider", div_path + divider),
                        ("reference", reference)):
        chains[name] = [(stage, bench.add_cell(stages.noise_cell(stage)))
                        for stage in chain]
    results = bench.densities()

    dco_white, dco_flicker, parts = dco_sums(dco["sources"], results)
    inputs = {"f_osc": dco["f_osc"], "dco_white": dco_white, "dco_flicker": dco_flicker,
              "tdc_lsb": params.tdc_lsb_ps(values) * 1e-12, "fine_step": fine_step,
              "sub_unit": sub_unit(values), "sub_dither": SUB_DITHER_VARIANCE,
              "trim_g": status["trim_g"], "kp": status["kp"], "ki": status["ki"],
              "deterministic": deterministic}
    for name, chain in chains.items():
        inputs[f"{name}_variance"], inputs[f"{name}_flicker"] = stage_sums(chain, results)
    comment = [f"noise budget inputs at corner {values.get('corner', '?')}, band {band} fine {fine}, "
               f"written by benches/model_bench.py in {folder}",
               "an estimate from simulated sensitivities and device noise"]
    (folder / "noise_budget.txt").write_text(noise_budget.format_inputs(inputs, comment))
    with open(folder / "sources.txt", "w") as log_file:
        for name, white, flicker in parts:
            log_file.write(f"{name} {white:.4e} {flicker:.4e}\n")
        for name, chain in chains.items():
            for stage, number in chain:
                log_file.write(f"{name} {stage.node} {stage.direction} delay {stage.delay * 1e12:.2f} ps "
                               f"trigger {stage.trigger} current {results[number][0]:.4e} "
                               f"flicker {results[number][1]:.4e} white {results[number][2]:.4e}\n")

    result = noise_budget.budget(inputs)
    oscillator = noise_budget.oscillator(dco_white, dco_flicker, dco["f_osc"])
    print(f"noise_band = {band}")
    print(f"noise_fine = {fine}")
    print(f"noise_kicks = {len(dco['samples'])}")
    print(f"dco_isf_period_ps = {1e12 / dco['f_osc']:.3f}")
    print(f"dco_flicker_corner_mhz = {dco_flicker / dco_white / 1e6:.3f}")
    print(f"dco_free_1mhz_dbc = {float(noise_budget.phase_noise_dbc(oscillator(1e6), dco['f_osc'])):.2f}")
    print(f"dco_plates_left_out = {dco['plates_left_out']}")
    for name in (*noise_budget.TERMS, "noise", "deterministic"):
        print(f"jitter_{name}_ps = {result[name] * 1e12:.4f}")
    print(f"jitter_ps = {result['total'] * 1e12:.4f}")
    print(f"noise_cpu_s = {bench.cpu:.1f}")
    print(f"noise_wall_s = {time.time() - wall:.1f}")
    sys.stdout.flush()
