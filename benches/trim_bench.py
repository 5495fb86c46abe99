#!/usr/bin/env python3
"""The logic's own trim on transistors at one corner, from the loop bench's presets.

The loop bench's closed loop with gain_override low, so that the product logic trims its
gains. The trimmed g is compared with the fitted models' g when --model-params is given,
and otherwise with the bench's own g from the preset finder and the TDC run.
"""

import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import loop_bench  # noqa: E402
from loop_bench import STATE_ERROR, STATE_GAIN, STATE_TRIM, TARGET_HZ, T_REF  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from model.params import dco_period_ps, read_params, tdc_lsb_ps  # noqa: E402

# the trim on behavioural blocks reports g about 210 cycles after the presets load, and
# begins its first ramp pair only once |e| <= 1, so its runs start at zero phase
TRIM_CYCLES = 260
TRIM_PHASE_STEPS = 0
TRIM_G_TOLERANCE = 0.10


def trim_result(records):
    """Figures of the trim from the status records of a run that started with gain_override low."""
    failed = [record for record in records if record["state"] == STATE_ERROR]
    if failed:
        raise RuntimeError(f"the logic entered its error state at {failed[0]['time_ns']:.1f} ns "
                           f"with error code {failed[0]['error_code']}")
    trimming = [record for record in records if record["state"] in (STATE_TRIM, STATE_GAIN)]
    reported = [record for record in records if record["trim_g"] != 0]
    if not trimming:
        raise RuntimeError("the logic never entered the trim")
    if not reported:
        raise RuntimeError(f"no g reported in {len(records)} reference edges, last state {records[-1]['state']}")
    last = records[-1]
    return {
        "trim_g": last["trim_g"] / 2048,
        "trim_kp": last["kp"] / 1024,
        "trim_ki": last["ki"] / 65536,
        "trim_band_step": last["band_step"],
        "trim_cycles": len(trimming),
        "trim_reported_ns": reported[0]["time_ns"],
        "trim_final_state": last["state"],
    }


def model_g(params, band, span=8):
    """g of the fitted models at one band, from their fine law's slope over span codes either side
    of the code nearest the target."""
    periods = [dco_period_ps(params, band, fine) for fine in range(128)]
    code = min(range(128), key=lambda fine: abs(periods[fine] - 1e12 / TARGET_HZ))
    low, high = max(code - span, 0), min(code + span, 127)
    slope_ps = (periods[high] - periods[low]) / (high - low)
    lsb_ps = tdc_lsb_ps(params)
    if slope_ps <= 0 or lsb_ps <= 0:
        raise RuntimeError(f"model period slope {slope_ps:.3g} ps a code or TDC step {lsb_ps:.3g} ps "
                           "is not positive")
    return slope_ps * 1e-12 * TARGET_HZ * T_REF / (lsb_ps * 1e-12)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=TRIM_CYCLES,
                        help=f"reference cycles of the closed loop (default {TRIM_CYCLES})")
    parser.add_argument("--model-params", type=pathlib.Path,
                        help="fitted model parameters whose g the trim is compared with")
    parser.add_argument("--corner", help="build the header and netlist of this corner instead of signoff's")
    parser.add_argument("--out", type=pathlib.Path, help="run folder with --corner")
    args = parser.parse_args(argv)
    if args.corner and not args.out:
        parser.error("--corner needs --out")

    header, netlist, folder, vdd = loop_bench.environment(args.corner, args.out)
    params = read_params(args.model_params) if args.model_params else None
    start, _ = loop_bench.closed_loop(header, netlist, vdd, folder, args.cycles, TRIM_PHASE_STEPS, trim=True)

    result = trim_result(loop_bench.read_status(folder / loop_bench.STATUS))
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    reference, source = start["g"], "bench"
    if params is not None:
        reference, source = model_g(params, start["band"]), "model"
        print(f"model_g = {reference:.4f}")
    error = result["trim_g"] / reference - 1
    print(f"trim_g_error_pct = {100 * error:.2f}")
    if abs(error) > TRIM_G_TOLERANCE:
        print(f"trim: trimmed g {result['trim_g']:.4f} is {100 * error:+.1f}% from the {source}'s "
              f"{reference:.4f}, beyond {100 * TRIM_G_TOLERANCE:.0f}%", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, MeasurementError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
