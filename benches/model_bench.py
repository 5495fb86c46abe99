#!/usr/bin/env python3
"""Block runs at one corner, the fit of the real-number models, and the model top from reset.

Run by signoff as the command bench "model", or by hand with the environment that signoff
sets, or with --corner, which builds the header and netlist from the locked limits and
build/netlist.
"""

import argparse
import concurrent.futures
import math
import os
import pathlib
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import spice  # noqa: E402
import tdc_lsb  # noqa: E402
import tdc_stair  # noqa: E402
from measure.edges import falling_edges, rising_edges  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import agree, analysis, decks, fit, params, spurs  # noqa: E402
from noise import bench as noise_bench  # noqa: E402

TARGET_HZ = 5.0e9
N_RATIO = 20

# dco runs: the period is read from 2 ns after the enable, when the ring has settled
ENABLE_CROSSING_GUESS = 170e-12
DCO_SETTLE = 2.0e-9
DCO_WINDOW = 1.0e-9
DCO_PERIODS = 3
DCO_MAX_STEP = 4e-12
SUPPLY_STEPS = (-0.03, 0.0, 0.03)
TEMP_STEP = 20.0
TEMP_RANGE = (-40.0, 125.0)

# fine law: the band nearest the target at fine 0, at each single bit and at 127, in longer
# windows, since the lowest bit moves the period by less than 0.2 ps
FINE_SHAPE_CODES = (0, 1, 2, 4, 8, 16, 32, 64, 127)
FINE_SHAPE_WINDOW = 4.0e-9
FINE_SLOPE_SPAN = 4
SUB_BITS = 4

# supply pushing: vdd_dco alone, then vss_dco alone, moved either way at the band and code nearest
# the target, the codes and loads on vdd and vss; the limit on the ripple is for a tone at the
# reference rate
PUSHING_OFFSETS = (-0.01, 0.01)
# rail moved, its keyword in dco_point, and the names of its printed pushing and ripple
PUSHING_RAILS = (("vdd_dco", "dco_offset", "dco_pushing", "ripple_for_40dbc"),
                 ("vss_dco", "ground_offset", "dco_ground_pushing", "ground_ripple_for_40dbc"))
RIPPLE_HZ = 250e6
RIPPLE_SPUR_DBC = -40.0

# divider runs at 5.0 and 5.9 GHz, N = 16; the edge that ends a count is told apart by the two
DIVIDER_PERIODS = (200e-12, 170e-12)
DIVIDER_P, DIVIDER_S = 4, 0
DIVIDER_OUTPUTS = 3.8
DIVIDER_MAX_STEP = 4e-12

# tdc: both thresholds of every flop from the staircases of tdc_stair, at 4 ns cycles. The retime
# flops are checked in one short run of 640 ps cycles, long enough for the line to recover from
# the falling start edge before the next rising one and for every word to settle well before the
# retime capture
TDC_PERIOD = 640e-12
TDC_REF_HIGH = 320e-12
TDC_START_FALL = 220e-12
TDC_FIRST = 300e-12
TDC_SIDES = tdc_stair.SIDES
TDC_WARMUP = -126e-12
TDC_MAX_STEP = 2e-12
RETIME_CODES = (2, 10, 4, 13, 6, 15, 1, 11, 8, 14, 3, 9)
TDC_LINE_TOLERANCE = 0.05
RETIME_LATENCY = {"falling": 1, "rising": 2}
REFBUF_LIMIT = 160e-12
RETIME_LIMIT = 80e-12
# a TDC word that reached the retime flops less than this before their edge is left out of the
# latency: at ss_wire2 in the CI run of d82678e the flops missed the words settled 4 to 8 ps before
# the falling edge and one still moving at it, and took every word settled 14 ps or more before it
RETIME_SETUP = 25e-12

# transfer tones as reference cycles a modulation period (f_ref / fm). The reference also
# carries a uniform dither of +-1 TDC LSB from a fixed seed, because without it the TDC and
# fine-code quantization fall into patterns locked to the tone and move |H| by 1 to 2 dB
TONES = (250, 200, 167, 125, 83, 63, 50, 36, 31, 28, 25, 23, 21, 19, 17, 15, 13, 12, 11, 10, 8)
AMPLITUDE_LSB = 3.0
DITHER_LSB = 1.0
SEED = 1
SETTLE_CYCLES = 300
MEASURE_CYCLES = 4000
LOCK_WINDOW_US = 10.0

# the agree bench's block fit runs beside the loop's start routine and then beside the two step
# runs, which wait until one fit part is left, so the bench has at most three ngspice runs at a time
FIT_WORKERS = 2



class Bench:
    def __init__(self, header, netlist, folder, vdd, temp, corner):
        self.header = pathlib.Path(header).resolve()
        self.netlist = pathlib.Path(netlist).resolve()
        self.folder = pathlib.Path(folder).resolve()
        self.vdd = vdd
        self.temp = temp
        self.corner = corner
        self.cpu = {}

    def run(self, part, name, deck_text, stop):
        folder = self.folder / part
        folder.mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(folder)
        result = spice.run_ngspice(deck_text, folder, name, stop)
        self.cpu[part] = self.cpu.get(part, 0.0) + result["cpu_s"]
        return folder

    # dco

    def dco_point(self, band, fine, guess, supply_scale=1.0, temp=None, name=None, window=DCO_WINDOW, sub=0,
                  dco_offset=0.0, ground_offset=0.0):
        """Waveforms of one DCO run; the window holds at least DCO_PERIODS periods of guess."""
        name = name or f"band{band}_fine{fine}"
        # the window starts at the first edge after the settling time and ends on a whole period
        span = max(window, DCO_PERIODS * guess * 1.1)
        stop = ENABLE_CROSSING_GUESS + DCO_SETTLE + span + 2.2 * guess + 50e-12
        step = min(DCO_MAX_STEP, guess / 50)
        text = decks.dco_deck(self.header, self.netlist, band, fine, stop, step, f"{name}.txt",
                              supply_scale, temp, sub, dco_offset, ground_offset)
        folder = self.run("dco", name, text, stop)
        return read_wrdata(folder / f"{name}.txt")

    def dco_period(self, waves, supply):
        enable = fit.first_crossing(waves.time, waves["v(en)"], supply / 2)
        edges = rising_edges(waves.time, waves["v(clk)"], supply / 2)
        return fit.steady_period(edges, enable + DCO_SETTLE, DCO_WINDOW, DCO_PERIODS), enable

    def long_period(self, band, fine, guess, name, sub=0, dco_offset=0.0, ground_offset=0.0):
        """Period from a line fit to every clk edge of a 4 ns window."""
        waves = self.dco_point(band, fine, guess, name=name, window=FINE_SHAPE_WINDOW, sub=sub,
                               dco_offset=dco_offset, ground_offset=ground_offset)
        enable = fit.first_crossing(waves.time, waves["v(en)"], self.vdd / 2)
        rising = rising_edges(waves.time, waves["v(clk)"], self.vdd / 2)
        falling = falling_edges(waves.time, waves["v(clk)"], self.vdd / 2)
        return fit.fitted_period(rising, falling, enable + DCO_SETTLE, FINE_SHAPE_WINDOW, DCO_PERIODS)

    def measure_fine_law(self, band, guess):
        """Shares of the fine bits, the bend of the period and the weights of the sub-LSB bits,
        from the band nearest the target."""
        periods = {fine: self.long_period(band, fine, guess, f"band{band}_fine{fine}_long")
                   for fine in FINE_SHAPE_CODES}
        weights, curvature = fit.fine_shape(periods)
        print(f"dco_fine_weights = {' '.join(f'{weight:.4f}' for weight in weights)}")
        print(f"dco_fine_curvature = {curvature:.5f}")

        # each sub-LSB bit alone at the code nearest the target, where the loop holds the bank in lock.
        # At ff the bits weigh up to 38% more there than at fine 0
        code = fit.nearest_code(periods, weights, curvature, 1.0 / TARGET_HZ)
        base = periods[code] if code in periods else self.long_period(band, code, guess,
                                                                      f"band{band}_fine{code}_long")
        sub_periods = {0: base}
        for bit in range(SUB_BITS):
            sub_periods[1 << bit] = self.long_period(band, code, guess, f"band{band}_fine{code}_sub{1 << bit}_long",
                                                     sub=1 << bit)
        sub_weights = fit.sub_weights(periods, sub_periods, curvature, fit.code_share(weights, code), SUB_BITS)
        print(f"dco_sub_code = band {band} fine {code}")
        print(f"dco_sub_weights = {' '.join(f'{weight:.4f}' for weight in sub_weights)}")
        print(f"dco_sub_unit_codes = {sum(sub_weights) / ((1 << SUB_BITS) - 1):.4f}")
        return {"dco_fine_weights": weights, "dco_fine_curvature": curvature, "dco_sub_weights": sub_weights}

    def measure_pushing(self, band, code, guess):
        """Pushing of vdd_dco alone and of vss_dco alone at the band and code nearest the target,
        and for each the ripple at the reference rate whose tone reaches RIPPLE_SPUR_DBC."""
        print(f"dco_pushing_code = band {band} fine {code}, vdd_dco {self.vdd:.4f} V and vss_dco 0 V, each "
              f"{' and '.join(f'{offset * 1e3:+.0f} mV' for offset in PUSHING_OFFSETS)} alone")
        for rail, keyword, pushing_name, ripple_name in PUSHING_RAILS:
            periods = [self.long_period(band, code, guess, f"band{band}_fine{code}_{rail}{offset * 1e3:+.0f}mV",
                                        **{keyword: offset})
                       for offset in PUSHING_OFFSETS]
            slope = fit.pushing(PUSHING_OFFSETS, periods)
            ripple = fit.ripple_for_spur(slope, RIPPLE_HZ, RIPPLE_SPUR_DBC)
            print(f"{pushing_name}_mhz_per_mv = {slope / 1e9:.4f}")
            print(f"{pushing_name}_sign = {'positive, the DCO speeds up' if slope > 0 else 'negative, the DCO slows'} "
                  f"as {rail} rises")
            print(f"{ripple_name}_mv = {ripple * 1e3:.4f}")

    def measure_dco(self):
        table = {}
        guess = {0: 100e-12, fit.FINE_MAX: 110e-12}
        for band in range(fit.BANDS):
            for fine in (0, fit.FINE_MAX):
                waves = self.dco_point(band, fine, guess[fine])
                table[(band, fine)], _ = self.dco_period(waves, self.vdd)
                guess[fine] = table[(band, fine)]
        fine0, fine127 = fit.band_periods(table)
        band = fit.nearest_band(fine0, fine127, TARGET_HZ)
        middle = fine0[band] + (fine127[band] - fine0[band]) * 64 / fit.FINE_MAX
        result = {"dco_period_fine0_ps": fine0 * 1e12, "dco_period_fine127_ps": fine127 * 1e12,
                  "fit_fmin_hz": 1.0 / fine127[-1], "fit_fmax_hz": 1.0 / fine0[0]}
        result.update(self.measure_fine_law(band, middle))

        # supply slope, start-up and output driver at the band nearest the target, fine 64
        supplies, periods = [], []
        for step in SUPPLY_STEPS:
            supply = self.vdd * (1 + step)
            name = f"band{band}_fine64_supply{step:+.2f}"
            waves = self.dco_point(band, 64, middle, 1 + step, name=name)
            period, enable = self.dco_period(waves, supply)
            supplies.append(supply)
            periods.append(period)
            if step == 0.0:
                nominal = period
                result["dco_start_cycles"] = fit.start_cycles(waves.time, waves["v(div)"], enable,
                                                              supply, period)
                start = enable + DCO_SETTLE
                delay, rise, fall = fit.buffer_delay(waves.time, waves["v(clk)"], waves["v(clk_out)"],
                                                     supply, start, start + DCO_WINDOW, 0.8 * period)
                result["outdrv_delay_ps"] = delay * 1e12
                print(f"outdrv_rise_delay_ps = {rise * 1e12:.2f}")
                print(f"outdrv_fall_delay_ps = {fall * 1e12:.2f}")
        result["dco_supply_slope"] = fit.relative_slope(supplies, periods)

        # temperature slope, the other point 20 degC away inside the range
        other = self.temp + TEMP_STEP if self.temp + TEMP_STEP <= TEMP_RANGE[1] else self.temp - TEMP_STEP
        waves = self.dco_point(band, 64, middle, temp=other, name=f"band{band}_fine64_temp{other:g}")
        hot, _ = self.dco_period(waves, self.vdd)
        result["dco_temp_slope"] = fit.relative_slope([self.temp, other], [nominal, hot])

        print(f"dco_band_5ghz = {band}")
        print(f"dco_f64_ghz = {1e-9 / nominal:.4f}")
        print(f"dco_lsb_mhz = {(1 / fine0[band] - 1 / fine127[band]) / fit.FINE_MAX / 1e6:.3f}")
        code = self.report_fine_slope(result, band)
        self.measure_pushing(band, code, 1.0 / TARGET_HZ)
        return result

    def report_fine_slope(self, result, band):
        """The fitted law's slope over a few codes either side of the target, against its mean slope."""
        periods = [params.dco_period_ps(result, band, fine) for fine in range(fit.FINE_MAX + 1)]
        target = 1e12 / TARGET_HZ
        code = int(np.argmin(np.abs(np.array(periods) - target)))
        low = max(code - FINE_SLOPE_SPAN, 0)
        high = min(code + FINE_SLOPE_SPAN, fit.FINE_MAX)
        mean = (periods[-1] - periods[0]) / fit.FINE_MAX
        print(f"dco_fine_5ghz = {code}")
        print(f"dco_fine_slope_ps = {(periods[high] - periods[low]) / (high - low):.4f}")
        print(f"dco_fine_mean_slope_ps = {mean:.4f}")
        return code

    # divider

    def measure_divider(self):
        ratio = 4 * DIVIDER_P + DIVIDER_S
        levels = spice.spice_levels()
        runs = []
        for period in DIVIDER_PERIODS:
            name = f"divider_{period * 1e12:.0f}ps"
            stop = (DIVIDER_OUTPUTS + 0.5) * ratio * period
            text = decks.divider_deck(self.header, self.netlist, levels, period, DIVIDER_P, DIVIDER_S,
                                      stop, DIVIDER_MAX_STEP, f"{name}.txt")
            folder = self.run("divider", name, text, stop)
            waves = read_wrdata(folder / f"{name}.txt")
            rising = rising_edges(waves.time, waves["v(in)"], self.vdd / 2)
            falling = falling_edges(waves.time, waves["v(in)"], self.vdd / 2)
            outputs = rising_edges(waves.time, waves["v(div_clk)"], self.vdd / 2)
            # the counters have loaded once by the second output period
            outputs = outputs[outputs > 1.5 * ratio * period]
            runs.append((period, rising, falling, outputs))
        delay, kind, gate = fit.divider_delay(runs, ratio)
        print(f"divider: a count ends on a {kind} input edge")
        print(f"divider_gate_delay_ps = {gate * 1e12:.2f}")
        return {"divider_delay_ps": delay * 1e12}

    # tdc

    def tdc_run(self, name, offsets, warmup):
        """One run: in cycle n the start source edge leads the reference source edge by offsets[n],
        after a first cycle at the offset warmup."""
        levels = spice.spice_levels()
        offsets = [warmup] + list(offsets)
        reference = [TDC_FIRST + n * TDC_PERIOD for n in range(len(offsets))]
        start = [ref - offset for ref, offset in zip(reference, offsets)]
        start_high = [max(offset + TDC_START_FALL, 40e-12) for offset in offsets]
        stop = reference[-1] + TDC_PERIOD + 20e-12
        text = decks.tdc_deck(self.header, self.netlist, levels, reference, start, TDC_REF_HIGH,
                              start_high, stop, TDC_MAX_STEP, f"{name}.txt")
        folder = self.run("tdc", name, text, stop)
        waves = read_wrdata(folder / f"{name}.txt")
        vectors = {name[2:-1]: waves[name] for name in waves.names}
        samples = fit.with_history(fit.cycle_samples(waves.time, vectors, self.vdd, reference, TDC_PERIOD))
        with open(folder / "samples.txt", "a") as log:
            for offset, sample in zip(offsets[1:], samples):
                log.write(f"{name} {offset * 1e12:.3f} {sample[0] * 1e12:.3f} {' '.join(map(str, sample[1:]))}\n")
        return {"waves": waves, "vectors": vectors, "reference": reference[1:], "samples": samples,
                "offsets": offsets[1:]}

    def check_retime(self, run):
        """Refbuf delays, capture edge, retime delay and latency from one coarse run."""
        waves, vectors, reference = run["waves"], run["vectors"], run["reference"]
        samples = [sample[:3] for sample in run["samples"]]
        refbuf = fit.paired_delays(rising_edges(waves.time, vectors["ref_in"], self.vdd / 2),
                                   rising_edges(waves.time, vectors["ref_clk"], self.vdd / 2),
                                   REFBUF_LIMIT)
        edge, retime = fit.retime_capture(waves.time, vectors, self.vdd, reference[0], RETIME_LIMIT)
        settled = fit.words_settled(waves.time, vectors, self.vdd, reference, TDC_PERIOD, samples,
                                    RETIME_SETUP)
        latency = fit.retime_latency(waves.time, vectors, self.vdd, reference, TDC_PERIOD, samples,
                                     settled=settled)
        return refbuf, edge, retime, settled, latency

    def measure_tdc(self):
        # the line's own stage delay, from a run of the TDC alone, sizes the staircases
        line, run = tdc_lsb.tdc_step(self.header, self.netlist, self.vdd, self.folder / "tdc_line")
        self.cpu["tdc"] = self.cpu.get("tdc", 0.0) + run["cpu_s"]
        runner = tdc_stair.Runner(self.header, self.netlist, self.folder / "tdc_stair", self.vdd,
                                  tdc_stair.FIT)
        stair = tdc_stair.Staircase(runner, line)
        try:
            found = stair.measure()
        finally:
            self.cpu["tdc"] += runner.cpu
        tdc_stair.write_record(self.folder / "tdc_thresholds.txt", found)
        levels, early = found["middle"][:fit.THRESHOLDS], found["middle"][tdc_stair.EARLY]
        print(f"tdc_stair_cycles = {stair.cycles}")
        print(f"tdc_stair_retries = {runner.retries}")
        for side in TDC_SIDES:
            print(f"tdc_thresholds_from_{side}_ps = {' '.join(f'{level * 1e12:.2f}' for level in found[side][:16])}")
        splits = found["split"][:fit.THRESHOLDS]
        print(f"tdc_hysteresis_mean_ps = {splits.mean() * 1e12:.3f}")
        print(f"tdc_hysteresis_range_ps = {splits.min() * 1e12:.3f} {splits.max() * 1e12:.3f}")
        print(f"tdc_early_hysteresis_ps = {found['split'][tdc_stair.EARLY] * 1e12:.3f}")
        print(f"tdc_hysteresis_lsb = {found['hysteresis_lsb']:.4f}")
        print(f"tdc_lsb_ps = {(levels[-1] - levels[0]) / 15 * 1e12:.3f}")
        print(f"tdc_line_lsb_ps = {line * 1e12:.3f}")
        step, ratio = fit.line_check(levels, line, TDC_LINE_TOLERANCE)
        print(f"tdc_inner_lsb_ps = {step * 1e12:.3f}")
        print(f"tdc_inner_over_line = {ratio:.4f}")

        # retime flops in their own short run at the middle of codes that jump every cycle, so that
        # every word settles and one latency alone matches
        centres = 0.5 * (levels[:-1] + levels[1:])
        targets = [centres[code - 1] for code in RETIME_CODES]
        offsets = tdc_stair.sources_for(targets, stair.samples, stair.offsets)
        checked = self.tdc_run("retime", offsets, TDC_WARMUP)
        refbuf, edge, retime, settled, latency = self.check_retime(checked)
        print(f"retime: the flops capture on the {edge} edge of ref_clk")
        print(f"retime: {len(settled) - sum(settled)} of {len(settled)} TDC words not settled "
              f"{RETIME_SETUP * 1e12:.0f} ps before the falling ref_clk edge, left out of the latency")
        print(f"retime_latency_cycles = {latency}")
        # the logic reads q at the rising edge, so a falling-edge capture is read one cycle on
        if latency != RETIME_LATENCY[edge]:
            raise MeasurementError(f"retime: {latency} cycles of latency from a capture on the {edge} edge, "
                                   f"{RETIME_LATENCY[edge]} expected")
        return {"tdc_thresholds_ps": levels * 1e12, "tdc_early_ps": early * 1e12,
                "tdc_splits_ps": found["split"][:fit.THRESHOLDS] * 1e12,
                "tdc_early_split_ps": found["split"][tdc_stair.EARLY] * 1e12,
                "refbuf_delay_ps": refbuf.mean() * 1e12, "retime_edge": edge,
                "retime_delay_ps": retime * 1e12}

    def timed(self, part, method):
        wall = time.time()
        result = method()
        print(f"{part}_cpu_s = {self.cpu.get(part, 0.0):.1f}")
        print(f"{part}_wall_s = {time.time() - wall:.1f}")
        sys.stdout.flush()
        return result

    def measure(self, workers=1, narrowed=None):
        """The three parts in turn, or side by side on workers threads, each with its own run folder.
        narrowed, an Event, is set once at most one part is left to run."""
        values = {"corner": self.corner, "vdd": self.vdd, "temp": self.temp}
        parts = (("dco", self.measure_dco), ("divider", self.measure_divider), ("tdc", self.measure_tdc))
        if workers == 1:
            if narrowed is not None:
                narrowed.set()
            for part, method in parts:
                values.update(self.timed(part, method))
            return values
        with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
            futures = [pool.submit(self.timed, part, method) for part, method in parts]
            if narrowed is not None:
                def finished(_):
                    if sum(not future.done() for future in futures) <= 1:
                        narrowed.set()
                for future in futures:
                    future.add_done_callback(finished)
            for future in futures:
                values.update(future.result())
        return values


# model top in Icarus

def model_sources():
    package = ROOT / "model" / "model_params_pkg.sv"
    models = sorted(path for path in (ROOT / "model").glob("*.sv") if path != package)
    logic = sorted(path for path in (ROOT / "rtl").glob("*.sv"))
    sources = [package, *models, *logic, ROOT / "benches" / "model" / "model_tb.sv"]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing or not (ROOT / "model" / "akita_model_top.sv").is_file():
        raise RuntimeError(f"model sources missing: {', '.join(missing) or 'model/akita_model_top.sv'}")
    return sources


def spur_sources():
    return [path for path in model_sources() if path.name != "model_tb.sv"] + [ROOT / "benches" / "model" / "spur_tb.sv"]


def run_model(folder, params_path, values, amplitude_lsb=AMPLITUDE_LSB, dither_lsb=DITHER_LSB,
              tones=TONES, settle=SETTLE_CYCLES, measure=MEASURE_CYCLES):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "model_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), "-s", "model_tb", "-o", str(image),
                               *map(str, model_sources())], capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise RuntimeError(f"iverilog failed:\n{compiled.stderr[-2000:]}")

    lsb = params.tdc_lsb_ps(values)
    amplitude = amplitude_lsb * lsb
    tones = ",".join(f"{tone}:{round(amplitude * 1000)}" for tone in tones)
    trace, transfer = folder / "trace.txt", folder / "transfer.txt"
    command = ["vvp", "-n", str(image), f"+model_params={params_path}", f"+trace={trace}",
               f"+transfer={transfer}", f"+tones={tones}", f"+dither_ps={dither_lsb * lsb:.4f}",
               f"+seed={SEED}", f"+vdd={values['vdd']}", f"+temp={values['temp']}",
               f"+lock_window_us={LOCK_WINDOW_US}", f"+settle={settle}", f"+measure={measure}"]
    before = os.times()
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    after = os.times()
    log = result.stdout + result.stderr
    (folder / "model_tb.log").write_text(log)
    cpu = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    return result.returncode, log, trace, transfer, amplitude, cpu


def report_model(returncode, log, trace, transfer):
    """Prints the figures of the model run and returns what went wrong in it."""
    problems = []
    if returncode != 0:
        problems.append(f"vvp exit code {returncode}")
    fired = [line for line in log.splitlines() if line.startswith(("ERROR", "FATAL", "Error"))]
    status = analysis.parse_status(log)
    if status["model_errors"] or fired:
        problems.append(f"{status['model_errors']} model errors and {len(fired)} error lines in the log")
    if status["lock_lost"]:
        problems.append("lock_lost is set at the end of the run")
    print(f"band = {status['band']}")
    print(f"band_step = {status['band_step']}")
    print(f"trim_g = {status['trim_g']:.4f}")
    print(f"kp = {status['kp']:.4f}")
    print(f"ki = {status['ki']:.5f}")

    release, records = analysis.read_trace(trace)
    lock_time, locked = analysis.lock_time_bound_us(release, records)
    print(f"lock_time_us = {lock_time:.3f}")
    sys.stdout.flush()
    if not locked:
        # the lock time row reads the bound, which fails it; the rows that need a locked loop
        # get no figure, and signoff counts them as failed
        print(f"model: no lock in the {lock_time:.3f} us run after the release; lock_time_us is a "
              f"bound that the lock time exceeds; no transfer, bandwidth, peaking or jitter is measured")
        return problems, False
    points = analysis.responses(analysis.read_transfer(transfer))
    for frequency, response in points:
        print(f"transfer at {frequency / 1e6:.3f} MHz: {20 * math.log10(abs(response)):.3f} dB, "
              f"{math.degrees(math.atan2(response.imag, response.real)):.2f} deg")
    first, last, peaking = analysis.bandwidth_peaking(points)
    print(f"bandwidth_last_mhz = {last / 1e6:.3f}")
    print(f"bandwidth_mhz = {first / 1e6:.3f}")
    print(f"peaking_db = {peaking:.3f}")
    return problems, True


def report_spurs(folder, values, log):
    """The model top from presets at every settled fraction; prints the figures and returns the
    problems met and the rms time error of the worst fraction in s."""
    image = spurs.compile_bench(folder, spur_sources(), ROOT / "rtl")
    kp, ki = spurs.gain_codes(log)
    results, problems = spurs.measure(image, folder, values, kp, ki)
    for fraction, result in results.items():
        print(f"spur at fraction {fraction:.2f}: {result['level_dbc']:.2f} dBc at {result['offset_hz'] / 1e6:.3f} MHz, "
              f"settled fraction {result['settled']:.4f}, time error {result['rms_s'] * 1e12:.3f} ps rms, "
              f"drift {result['drift_s'] * 1e12:+.3f} ps, period scale {result['scale']:.6f}")
    spur_fraction, rms_fraction = spurs.worst(results)
    print(f"spur_any_fraction = {spur_fraction:.2f}")
    print(f"spur_any_offset_mhz = {results[spur_fraction]['offset_hz'] / 1e6:.3f}")
    print(f"spur_any_dbc = {results[spur_fraction]['level_dbc']:.2f}")
    print(f"deterministic_fraction = {rms_fraction:.2f}")
    print(f"deterministic_rms_ps = {results[rms_fraction]['rms_s'] * 1e12:.4f}")
    print(f"spur_cpu_s = {sum(result['cpu_s'] for result in results.values()):.1f}")
    sys.stdout.flush()
    return problems, results[rms_fraction]["rms_s"]


def environment(args):
    if args.corner:
        if not args.out:
            raise RuntimeError("--corner needs --out")
        # the loop decks name the header as given, and ngspice runs in their own folders
        folder = args.out.resolve()
        header, netlist, vdd = spice.corner_environment(args.corner, folder, "model")
        temp = float(spice.corner_entry(args.corner)["temp"])
        return header, netlist, folder, vdd, temp, args.corner
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                pathlib.Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]),
                float(os.environ["SIGNOFF_TEMP"]), os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise RuntimeError(f"environment variable {missing} is not set") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="build the header and netlist of this corner instead of signoff's")
    parser.add_argument("--out", type=pathlib.Path, help="run folder with --corner")
    parser.add_argument("--fit-only", action="store_true", help="stop after writing the fit")
    parser.add_argument("--params", type=pathlib.Path,
                        help="run the model top with this parameter file instead of measuring")
    parser.add_argument("--amplitude-lsb", type=float, default=AMPLITUDE_LSB)
    parser.add_argument("--dither-lsb", type=float, default=DITHER_LSB)
    parser.add_argument("--agree", action="store_true",
                        help="the bench agree: go on to the whole transistor deck and compare its step "
                        "responses with the model's")
    parser.add_argument("--start-phase-lsb", type=float, default=0.0,
                        help="with --agree, the phase of the transistor run's start in TDC steps")
    args = parser.parse_args(argv)

    header, netlist, folder, vdd, temp, corner = environment(args)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params_path = folder / "model_params.txt"

    if args.agree:
        def fit_blocks(narrowed):
            bench = Bench(header, netlist, folder, vdd, temp, corner)
            values = bench.measure(FIT_WORKERS, narrowed)
            comment = [f"fitted by benches/model_bench.py --agree at corner {corner} in {folder}"]
            params_path.write_text(params.format_params(values, comment))
            print(f"block_cpu_s = {sum(bench.cpu.values()):.1f}")
            return values, params_path

        sources = [path for path in model_sources() if path.name != "model_tb.sv"]
        sources.append(ROOT / "benches" / "model" / "agree_tb.sv")
        return agree.run_bench(header, netlist, folder, vdd, temp, corner, fit_blocks, sources,
                               args.start_phase_lsb)

    if args.params:
        values = params.read_params(args.params)
        params_path = args.params.resolve()
    else:
        # the TDC part runs beside the DCO and divider parts, as in the agree bench, since the agree
        # bench of the same corner started only after this bench ended in the whole runs
        bench = Bench(header, netlist, folder, vdd, temp, corner)
        values = bench.measure(FIT_WORKERS)
        comment = [f"fitted by benches/model_bench.py at corner {corner} in {folder}"]
        params_path.write_text(params.format_params(values, comment))
        print(f"block_cpu_s = {sum(bench.cpu.values()):.1f}")
        for key in ("dco_supply_slope", "dco_temp_slope", "dco_start_cycles", "divider_delay_ps",
                    "refbuf_delay_ps", "tdc_early_ps", "retime_delay_ps", "outdrv_delay_ps"):
            print(f"{key} = {values[key]:.5g}")
    if args.fit_only:
        return 0

    wall = time.time()
    returncode, log, trace, transfer, amplitude, cpu = run_model(folder / "icarus", params_path, values,
                                                                args.amplitude_lsb, args.dither_lsb)
    print(f"model_cpu_s = {cpu:.1f}")
    print(f"model_wall_s = {time.time() - wall:.1f}")
    print(f"amplitude_ps = {amplitude:.3f}")
    problems, locked = report_model(returncode, log, trace, transfer)
    if locked:
        found, deterministic = report_spurs(folder / "spurs", values, log)
        problems += found
        noise_bench.report(header, netlist, folder / "noise", vdd, values, log, deterministic)
    for problem in problems:
        print(f"model: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
