"""The model parameter file: one "key value [value ...]" line each, '#' starting a comment."""

import math

from measure.errors import MeasurementError

# key, number of values, format
KEYS = [
    ("corner", 1, None),
    ("vdd", 1, "{:.4f}"),
    ("temp", 1, "{:g}"),
    ("dco_period_fine0_ps", 32, "{:.3f}"),
    ("dco_period_fine127_ps", 32, "{:.3f}"),
    ("dco_fine_weights", 7, "{:.4f}"),
    ("dco_fine_curvature", 1, "{:.5f}"),
    ("dco_sub_weights", 4, "{:.4f}"),
    ("dco_supply_slope", 1, "{:.5f}"),
    ("dco_temp_slope", 1, "{:.4e}"),
    ("dco_start_cycles", 1, "{:.3f}"),
    ("divider_delay_ps", 1, "{:.2f}"),
    ("refbuf_delay_ps", 1, "{:.2f}"),
    ("tdc_thresholds_ps", 16, "{:.2f}"),
    ("tdc_early_ps", 1, "{:.2f}"),
    ("tdc_splits_ps", 16, "{:.2f}"),
    ("tdc_early_split_ps", 1, "{:.2f}"),
    ("retime_edge", 1, None),
    ("retime_delay_ps", 1, "{:.2f}"),
    ("outdrv_delay_ps", 1, "{:.2f}"),
    ("fit_fmin_hz", 1, "{:.6e}"),
    ("fit_fmax_hz", 1, "{:.6e}"),
]
COUNTS = {key: count for key, count, _ in KEYS}

# keys that hold a word, with the words allowed (None: any)
WORDS = {"corner": None, "retime_edge": ("falling", "rising")}

FINE_BITS = 7
FINE_MAX = 127
SUB_BITS = 4
SUB_MAX = 15


def format_params(values, comments=()):
    lines = [f"# {comment}" for comment in comments]
    for key, count, form in KEYS:
        if key not in values:
            raise MeasurementError(f"model parameter {key} is missing")
        value = values[key]
        items = [value] if count == 1 else list(value)
        if len(items) != count:
            raise MeasurementError(f"model parameter {key} has {len(items)} values, {count} expected")
        if form is None:
            text = [str(item) for item in items]
            if any(not item or any(c.isspace() or c == "#" for c in item) for item in text):
                raise MeasurementError(f"model parameter {key} is not one word")
            if WORDS[key] is not None and text[0] not in WORDS[key]:
                raise MeasurementError(f"model parameter {key} is {text[0]}, not one of {', '.join(WORDS[key])}")
        else:
            if not all(math.isfinite(float(item)) for item in items):
                raise MeasurementError(f"model parameter {key} is not finite")
            text = [form.format(float(item)) for item in items]
        lines.append(" ".join([key, *text]))
    unknown = sorted(set(values) - set(COUNTS))
    if unknown:
        raise MeasurementError(f"unknown model parameters: {', '.join(unknown)}")
    return "\n".join(lines) + "\n"


def parse_params(lines, source="model parameters"):
    """Every key exactly once with its count of values; numbers as floats, the keys of WORDS as words."""
    found = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{source}:{number}"
        key, items = fields[0], fields[1:]
        if key not in COUNTS:
            raise MeasurementError(f"{where}: unknown key {key}")
        if key in found:
            raise MeasurementError(f"{where}: {key} repeated")
        if len(items) != COUNTS[key]:
            raise MeasurementError(f"{where}: {key} has {len(items)} values, {COUNTS[key]} expected")
        if key in WORDS:
            if WORDS[key] is not None and items[0] not in WORDS[key]:
                raise MeasurementError(f"{where}: {key} is {items[0]}, not one of {', '.join(WORDS[key])}")
            found[key] = items[0]
            continue
        try:
            numbers = [float(item) for item in items]
        except ValueError:
            raise MeasurementError(f"{where}: {key} holds a value that is not a number") from None
        if not all(math.isfinite(item) for item in numbers):
            raise MeasurementError(f"{where}: {key} holds a value that is not finite")
        found[key] = numbers[0] if COUNTS[key] == 1 else numbers
    missing = [key for key, _, _ in KEYS if key not in found]
    if missing:
        raise MeasurementError(f"{source}: {', '.join(missing)} missing")
    return found


def read_params(path):
    with open(path) as handle:
        return parse_params(handle, source=str(path))


def tdc_lsb_ps(params):
    levels = params["tdc_thresholds_ps"]
    return (levels[-1] - levels[0]) / (len(levels) - 1)


def fine_share(params, fine, fine_sub=0):
    """Share of the whole fine bank's load that code fine switches in, with the sub-LSB bank's bits
    counted in fine codes."""
    if isinstance(fine, bool) or int(fine) != fine or not 0 <= fine <= FINE_MAX:
        raise MeasurementError(f"fine code {fine} is not a whole code from 0 to {FINE_MAX}")
    if isinstance(fine_sub, bool) or int(fine_sub) != fine_sub or not 0 <= fine_sub <= SUB_MAX:
        raise MeasurementError(f"sub-LSB code {fine_sub} is not a whole code from 0 to {SUB_MAX}")
    weights = params["dco_fine_weights"]
    code = sum(weight for bit, weight in enumerate(weights) if int(fine) >> bit & 1)
    code += sum(weight for bit, weight in enumerate(params["dco_sub_weights"]) if int(fine_sub) >> bit & 1)
    return code / sum(weights)


def dco_period_ps(params, band, fine, fine_sub=0):
    """Period at the fit's own supply and temperature, the same law as the DCO model's."""
    low = params["dco_period_fine0_ps"][band]
    high = params["dco_period_fine127_ps"][band]
    share = fine_share(params, fine, fine_sub)
    return low + (high - low) * (share + params["dco_fine_curvature"] * share * (1.0 - share))
