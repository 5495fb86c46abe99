#!/usr/bin/env python3
"""Phase noise at the output by source, from the budget file of one model bench run."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise_budget as nb  # noqa: E402

LABELS = {"dco": "DCO (ISF and .noise)", "tdc": "TDC quantization", "rounding": "fine-code rounding",
          "reference": "reference buffer", "divider": "divider and div buffer", "output": "clk buffer and outdrv"}


def spectra(inputs, frequency):
    """{term: output time-error density} and the free-running DCO's."""
    found = {}
    for name, (spectrum, transfer) in nb.terms(inputs).items():
        density = spectrum(frequency)
        if transfer is not None:
            density = np.abs(transfer(frequency)) ** 2 * density
        found[name] = density
    free = nb.oscillator(inputs["dco_white"], inputs["dco_flicker"], inputs["f_osc"])(frequency)
    return found, free


def plot(inputs, run, path):
    frequency = np.geomspace(10e3, nb.F_REF / 2, 600)
    found, free = spectra(inputs, frequency)
    result = nb.budget(inputs)
    figure, axes = plt.subplots(figsize=(7, 4.4))
    for name in nb.TERMS:
        axes.semilogx(frequency, nb.phase_noise_dbc(found[name]),
                      label=f"{LABELS[name]}, {result[name] * 1e12:.2f} ps")
    axes.semilogx(frequency, nb.phase_noise_dbc(sum(found.values())), color="black",
                  label=f"total, {result['total'] * 1e12:.2f} ps rms")
    axes.semilogx(frequency, nb.phase_noise_dbc(free), color="grey", linestyle="--", label="DCO free-running")
    axes.axvspan(*nb.BAND, color="0.93", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(-190, -60)
    axes.set_xlabel("offset from 5.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Phase noise at the output by source (estimate)", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, loc="lower center", ncol=2)
    figure.text(0.01, 0.01, f"{run}; jitter integrated over the shaded band", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("budget", type=pathlib.Path, help="noise_budget.txt of a model bench run")
    parser.add_argument("--run", required=True, help="the run that made the budget file, printed on the plot")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "plots" / "phase_noise_tt.png")
    args = parser.parse_args(argv)
    plot(nb.read_inputs(args.budget), args.run, args.out)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (nb.BudgetError, OSError) as error:
        print(f"plot_phase_noise: {error}", file=sys.stderr)
        sys.exit(1)
