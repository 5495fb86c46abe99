#!/usr/bin/env python3
"""Plot the DCO tuning table of one dco bench run: every band with the fine bank empty and full."""

import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
DEFAULT_TABLE = ROOT / "build/signoff/akita.sim.dco/spec/dco/tt/dco_tuning.txt"
DEFAULT_OUT = ROOT / "doc/plots/dco_tuning.png"
BANDS = 32


def read_table(path):
    """Frequencies in GHz by band for fine 0 and fine 127. Every band must have both."""
    lines = pathlib.Path(path).read_text().splitlines()
    if not lines or lines[0].split() != ["band", "fine", "freq_ghz"]:
        raise ValueError(f"{path}: no 'band fine freq_ghz' header")
    empty, full = {}, {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected three fields")
        band, fine, frequency = int(fields[0]), int(fields[1]), float(fields[2])
        if not 0 < frequency < 100:
            raise ValueError(f"{path}:{number}: frequency {frequency} GHz")
        if fine == 0:
            empty[band] = frequency
        elif fine == 127:
            full[band] = frequency
        else:
            raise ValueError(f"{path}:{number}: fine {fine} is neither 0 nor 127")
    missing = [b for b in range(BANDS) if b not in empty or b not in full]
    if missing:
        raise ValueError(f"{path}: bands {missing} lack a fine 0 or fine 127 row")
    return empty, full


def title(corner, run):
    return f"DCO tuning at {corner}, schematic\n{run}"


def plot(empty, full, out, corner, run):
    bands = list(range(BANDS))
    figure, axes = plt.subplots(figsize=(5.0, 3.4), dpi=110)
    for band in bands:
        axes.plot([band, band], [full[band], empty[band]], color="tab:blue", linewidth=3,
                  solid_capstyle="butt")
    axes.plot(bands, [empty[b] for b in bands], "v", color="tab:red", markersize=3, label="fine 0")
    axes.plot(bands, [full[b] for b in bands], "^", color="tab:green", markersize=3,
              label="fine 127")
    axes.axhspan(4.0, 6.0, color="0.85", zorder=0, label="4.0 to 6.0 GHz")
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title(corner, run), fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default=str(DEFAULT_TABLE))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", required=True, help="the run that made the table, printed in the title")
    args = parser.parse_args(argv)
    try:
        empty, full = read_table(args.table)
    except (OSError, ValueError) as error:
        print(f"plot_dco_tuning: {error}", file=sys.stderr)
        return 1
    plot(empty, full, args.out, args.corner, args.run)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
