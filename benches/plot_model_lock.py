#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure.errors import MeasurementError  # noqa: E402
from model import analysis  # noqa: E402

# sequencer states (doc/logic.md) grouped into the phases that are shaded
PHASES = [
    ("band search", (1, 2, 3), "tab:blue"),
    ("pull-in", (4,), "tab:orange"),
    ("trim and H", (5, 6, 7), "tab:purple"),
    ("track", (8,), "tab:olive"),
    ("lock", (9,), "tab:green"),
]


def spans(time, state, codes):
    """(start, stop) of every run of consecutive records whose state is in codes."""
    inside = np.isin(state, codes)
    result = []
    start = None
    for k, flag in enumerate(inside):
        if flag and start is None:
            start = time[k]
        if not flag and start is not None:
            result.append((start, time[k]))
            start = None
    if start is not None:
        result.append((start, time[-1]))
    return result


def plot_lock(release_ns, records, output, title, after_lock_us=0.5):
    lock = analysis.lock_time_us(release_ns, records)
    # the plot ends shortly after lock, before the bench modulates the reference
    end_ns = release_ns + 1000 * (lock + after_lock_us)
    records = [record for record in records if release_ns <= record["time_ns"] <= end_ns]
    time = np.array([(record["time_ns"] - release_ns) / 1000 for record in records])
    state = np.array([record["state"] for record in records])

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.4, 4.8), dpi=90)
    axes[0].step(time, [record["band"] for record in records], where="post", color="black", linewidth=0.9)
    axes[0].set_ylabel("band")
    axes[1].step(time, [record["fine"] for record in records], where="post", color="black", linewidth=0.9)
    axes[1].set_ylabel("fine")
    axes[1].set_ylim(-4, 131)
    axes[2].step(time, [record["code"] for record in records], where="post", color="black", linewidth=0.6)
    axes[2].set_ylabel("e (TDC codes)")
    axes[2].set_ylim(-8.5, 8.5)

    for name, codes, colour in PHASES:
        for number, (start, stop) in enumerate(spans(time, state, codes)):
            for axis in axes:
                axis.axvspan(start, stop, color=colour, alpha=0.15, linewidth=0,
                             label=name if axis is axes[0] and number == 0 else None)
    for axis in axes:
        axis.axvline(lock, color="tab:green", linewidth=1.0)
        axis.grid(True, linewidth=0.3)
    axes[0].legend(loc="upper right", fontsize="x-small", ncol=5, framealpha=0.9)
    axes[2].set_xlabel(f"time from reset release (us), locked at {lock:.2f} us")
    axes[0].set_title(title, fontsize="medium")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Plot the model's lock from reset.")
    parser.add_argument("trace", help="trace written by the model testbench")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--title", required=True, help="names the run that wrote the trace")
    parser.add_argument("--after-lock-us", type=float, default=0.5)
    args = parser.parse_args(argv)
    try:
        release, records = analysis.read_trace(args.trace)
        plot_lock(release, records, args.output, args.title, args.after_lock_us)
    except (OSError, MeasurementError) as error:
        print(f"plot_model_lock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
