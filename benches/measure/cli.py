import argparse
import sys

from .errors import MeasurementError
from .loop import (
    F_REF,
    FINE_OFFSET_LIMIT,
    JUDGED_CYCLES,
    OUT_VECTOR,
    REF_VECTOR,
    SUPPLY_VECTORS,
    measure_loop,
    preset_missed,
)
from .trace import read_trace
from .wrdata import read_wrdata

EXIT_INPUT = 1
EXIT_PRESET = 3


def format_figure(name, value):
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def build_parser():
    parser = argparse.ArgumentParser(
        prog="measure",
        description="Figures of a closed-loop run from its wrdata table and logic trace.",
    )
    parser.add_argument("--wrdata", required=True, help="wrdata table (wr_singlescale, wr_vecnames)")
    parser.add_argument("--trace", required=True, help="logic trace, one record a reference cycle")
    parser.add_argument("--n", type=int, required=True, help="division ratio N")
    parser.add_argument("--vdd", type=float, required=True, help="supply of the run in V")
    parser.add_argument("--preset-fine", type=float, required=True, help="fractional fine code preset")
    parser.add_argument("--f-ref", type=float, default=F_REF, help="reference frequency in Hz")
    parser.add_argument("--cycles", type=int, default=JUDGED_CYCLES, help="judged reference cycles")
    parser.add_argument("--ref-vector", default=REF_VECTOR)
    parser.add_argument("--out-vector", default=OUT_VECTOR)
    parser.add_argument("--supply-vector", action="append", dest="supply_vectors",
                        help="supply current, once for each supply (default: both of the deck)")
    return parser


def main(argv=None):
    args = build_parser().parse_args(argv)
    try:
        waves = read_wrdata(args.wrdata)
        trace = read_trace(args.trace)
        figures, verdict = measure_loop(
            waves,
            trace,
            n=args.n,
            vdd=args.vdd,
            preset_fine=args.preset_fine,
            f_ref=args.f_ref,
            cycles=args.cycles,
            ref_vector=args.ref_vector,
            out_vector=args.out_vector,
            supply_vectors=args.supply_vectors or SUPPLY_VECTORS,
        )
    except (OSError, MeasurementError) as error:
        print(f"measure: {error}", file=sys.stderr)
        return EXIT_INPUT

    for name, value in figures.items():
        print(format_figure(name, value))

    if not verdict.locked:
        print(
            f"measure: not locked, worst TDC code {verdict.worst_code:+d}, "
            f"{verdict.output_cycles} output cycles against {verdict.expected_cycles}",
            file=sys.stderr,
        )

    if preset_missed(figures):
        print(
            f"measure: bench failure, settled fine + fine_sub/6.5 {figures['settled_fine']:.2f} is "
            f"{figures['fine_offset_codes']:+.2f} codes from the preset "
            f"{figures['preset_fine']:.2f} (limit {FINE_OFFSET_LIMIT:g}), so the run is no test of lock",
            file=sys.stderr,
        )
        return EXIT_PRESET
    return 0
