#!/usr/bin/env python3
"""Jitter of the locked loop at 5.0 GHz, integrated from 100 kHz to 100 MHz.

Every term is an estimate from simulated sensitivities and device noise: ngspice has no
periodic noise analysis and its devices are silent in a transient. Spectra are one-sided
densities of the output's time error x in s^2/Hz; a phase density is (2 pi f_out)^2 S_x.
"""

import argparse
import math
import pathlib
import sys

import numpy as np

F_REF = 250e6
F_OUT = 5.0e9
BAND = (100e3, 100e6)
POINTS = 4000

TERMS = ("dco", "tdc", "rounding", "reference", "divider", "output")

# inputs of the budget, in SI units; the *_variance figures are s^2 an edge and the
# *_flicker figures the coefficient of 1/f in s^2. sub_unit is the sub-LSB bank's unit in fine
# codes and sub_dither the variance of its dither in units^2; deterministic is the rms time error
# of the model in lock, in s, which is no noise and is added to the total alone
INPUTS = ("f_osc", "dco_white", "dco_flicker", "tdc_lsb", "fine_step", "sub_unit", "sub_dither", "trim_g",
          "kp", "ki", "reference_variance", "reference_flicker", "divider_variance", "divider_flicker",
          "output_variance", "output_flicker", "deterministic")


class BudgetError(ValueError):
    pass


# loop, in reference cycles: z = exp(j 2 pi f / f_ref)

def delay(f):
    return np.exp(-2j * math.pi * np.asarray(f, dtype=float) / F_REF)


def fine_to_phase(f):
    """Divider phase per fine code: a code set at one reference edge drifts the phase between
    the next two, P(z) = z^-2 / (1 - z^-1)."""
    return delay(f) ** 2 / (1 - delay(f))


def loop_gain(f, g, kp, ki):
    """L(z) = P(z) g (Kp + Ki / (1 - z^-1)), the PI filter acting on TDC codes."""
    return fine_to_phase(f) * g * (kp + ki / (1 - delay(f)))


def reference_transfer(gain):
    """Reference, TDC and divider time errors to the output: L / (1 + L)."""
    return gain / (1 + gain)


def oscillator_transfer(gain):
    """Free-running DCO phase to the output: 1 / (1 + L)."""
    return 1 / (1 + gain)


def rounding_transfer(f, gain):
    """The sub-LSB bank's rounding error to the output. In lock the filter carries the remainder
    below one unit by second-order error feedback, so the error reaches the DCO as (1 - z^-1)^2 e."""
    return (1 - delay(f)) ** 2 * fine_to_phase(f) * oscillator_transfer(gain)


def rounding_variance(fine_step, sub_unit, sub_dither):
    """Variance of one cycle's rounding error as edge drift: a quantizer of one unit, fine_step
    sub_unit of drift, and the dither that enters the feedback with it."""
    return (fine_step * sub_unit) ** 2 * (1 / 12 + sub_dither)


# sources

def quantization(lsb):
    """A TDC of step lsb seen as white noise of lsb^2 / 12 an edge at the reference rate."""
    return edge_noise(lsb ** 2 / 12, 0.0, F_REF)


def edge_noise(variance, flicker, rate):
    """Edges at `rate` with independent errors of `variance` and a flicker part flicker / f."""
    return lambda f: 2 * variance / rate + flicker / np.asarray(f, dtype=float)


def oscillator(white, flicker, f_osc):
    """S_phi = (W + F / f) / (2 pi f)^2 of a free-running oscillator, as time error at f_osc."""
    def spectrum(f):
        f = np.asarray(f, dtype=float)
        return (white + flicker / f) / (2 * math.pi * f) ** 2 / (2 * math.pi * f_osc) ** 2
    return spectrum


def isf_white(isf, white):
    """W = <h^2 S_w> over the cycle, with h the ISF in rad/C (Gamma / q_max) and S_w the white
    current density in A^2/Hz at each phase."""
    return float(np.mean(np.asarray(isf) ** 2 * np.asarray(white)))


def isf_flicker(isf, flicker, direction):
    """F = <h sqrt(K)>^2 with K/f the flicker density at each phase: flicker is slow, so only
    the cycle's mean of the ISF weighted by the noise's modulation upconverts. direction is
    the sign of the device current, along which its noise is modulated."""
    weighted = np.asarray(isf) * np.asarray(direction) * np.sqrt(np.asarray(flicker))
    return float(np.mean(weighted)) ** 2


def stage_variance(white, current, delay_s):
    """White current noise integrated over the stage's delay, over the current that moves the
    node: (S_w / 2) t_d / I^2 an edge."""
    return white / 2 * delay_s / current ** 2


def stage_flicker(flicker, current, delay_s):
    """A slow current error dI moves the edge by t_d dI / I."""
    return (delay_s / current) ** 2 * flicker


# integration

def integrate(spectrum, band=BAND, points=POINTS):
    """Integral of a density over the band, trapezoids on a logarithmic grid."""
    low, high = band
    if not 0 < low < high:
        raise BudgetError(f"band {band} is not a positive interval")
    grid = np.geomspace(low, high, points)
    values = np.asarray(spectrum(grid), dtype=float)
    if values.shape != grid.shape or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise BudgetError("a density is negative, not finite or of the wrong shape")
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def jitter(spectrum, transfer=None, band=BAND):
    """rms time error in s of a source with density spectrum through transfer."""
    if transfer is None:
        return math.sqrt(integrate(spectrum, band))
    return math.sqrt(integrate(lambda f: np.abs(transfer(f)) ** 2 * spectrum(f), band))


def phase_noise_dbc(time_density, f_out=F_OUT):
    """L(f) in dBc/Hz from a time-error density."""
    return 10 * np.log10((2 * math.pi * f_out) ** 2 * np.asarray(time_density) / 2)


# the budget

def check(inputs):
    missing = [name for name in INPUTS if name not in inputs]
    if missing:
        raise BudgetError(f"budget inputs missing: {', '.join(missing)}")
    for name in INPUTS:
        value = inputs[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise BudgetError(f"budget input {name} = {value!r} is not a finite number >= 0")
    for name in ("f_osc", "tdc_lsb", "fine_step", "sub_unit", "trim_g", "kp", "ki"):
        if inputs[name] <= 0:
            raise BudgetError(f"budget input {name} must be positive")


def terms(inputs):
    """{term: (source density, transfer to the output)} of the locked loop."""
    check(inputs)
    g, kp, ki = inputs["trim_g"], inputs["kp"], inputs["ki"]

    def closed(kind):
        def transfer(f):
            gain = loop_gain(f, g, kp, ki)
            if kind == "reference":
                return reference_transfer(gain)
            if kind == "oscillator":
                return oscillator_transfer(gain)
            return rounding_transfer(f, gain)
        return transfer

    return {
        "dco": (oscillator(inputs["dco_white"], inputs["dco_flicker"], inputs["f_osc"]), closed("oscillator")),
        "tdc": (quantization(inputs["tdc_lsb"]), closed("reference")),
        "rounding": (edge_noise(rounding_variance(inputs["fine_step"], inputs["sub_unit"], inputs["sub_dither"]),
                                0.0, F_REF), closed("fine")),
        "reference": (edge_noise(inputs["reference_variance"], inputs["reference_flicker"], F_REF),
                      closed("reference")),
        "divider": (edge_noise(inputs["divider_variance"], inputs["divider_flicker"], F_REF),
                    closed("reference")),
        "output": (edge_noise(inputs["output_variance"], inputs["output_flicker"], inputs["f_osc"]), None),
    }


def budget(inputs, band=BAND):
    """rms jitter in s of every noise term, their root-sum-square as "noise", the model's
    deterministic time error, and the root-sum-square of both as "total"."""
    result = {name: jitter(spectrum, transfer, band) for name, (spectrum, transfer) in terms(inputs).items()}
    result["noise"] = math.sqrt(sum(value ** 2 for value in result.values()))
    result["deterministic"] = inputs["deterministic"]
    result["total"] = math.hypot(result["noise"], result["deterministic"])
    return result


# budget file

def format_inputs(inputs, comments=()):
    check(inputs)
    lines = [f"# {comment}" for comment in comments]
    lines += [f"{name} {inputs[name]:.6e}" for name in INPUTS]
    return "\n".join(lines) + "\n"


def parse_inputs(lines, source="budget"):
    found = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2 or fields[0] not in INPUTS:
            raise BudgetError(f"{source}:{number}: unreadable line {line.strip()!r}")
        if fields[0] in found:
            raise BudgetError(f"{source}:{number}: {fields[0]} repeated")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError:
            raise BudgetError(f"{source}:{number}: {fields[1]!r} is not a number") from None
    check(found)
    return found


def read_inputs(path):
    with open(path) as handle:
        return parse_inputs(handle, source=str(path))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("inputs", type=pathlib.Path, help="budget file written by the model bench")
    args = parser.parse_args(argv)
    result = budget(read_inputs(args.inputs))
    for name in (*TERMS, "noise", "deterministic"):
        print(f"jitter_{name}_ps = {result[name] * 1e12:.4f}")
    print(f"jitter_ps = {result['total'] * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BudgetError, OSError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        sys.exit(1)
