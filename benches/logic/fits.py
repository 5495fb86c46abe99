"""The DCO and TDC law of a model parameter file, and the variants of a fit that the logic bench needs."""

from measure.errors import MeasurementError
from model.params import dco_period_ps, format_params, parse_params, tdc_lsb_ps

F_REF = 250e6
T_REF_PS = 1e12 / F_REF
BANDS = 32
STAGES = 16
WINDOW = 128

def rounded(fit, comments=()):
    """The fit as it reads back from its file, so every figure is taken from what the model sees."""
    return parse_params(format_params(fit, comments).splitlines())


def period_ps(fit, band, fine):
    """DCO period at the fit's own supply and temperature; linear in fine between the two tables."""
    low = fit["dco_period_fine0_ps"][band]
    high = fit["dco_period_fine127_ps"][band]
    return low + (high - low) * fine / 127.0


def fine_slope_ps(fit, band):
    return (fit["dco_period_fine127_ps"][band] - fit["dco_period_fine0_ps"][band]) / 127.0


def code_centre_ps(fit, code):
    """dt at the middle of the thermometer bin that reads code (ones = 8 + code), for |code| <= 7."""
    thresholds = fit["tdc_thresholds_ps"]
    ones = 8 + code
    if not 1 <= ones <= STAGES - 1:
        raise MeasurementError(f"code {code} has no bin between two thresholds")
    return 0.5 * (thresholds[ones - 1] + thresholds[ones])


def g_codes(fit, band, ratio):
    """TDC codes per reference cycle per fine code: the fine slope over the period, times T_ref, over the LSB."""
    return fine_slope_ps(fit, band) * ratio / tdc_lsb_ps(fit)


def target_period_ps(ratio, reference_ps=T_REF_PS):
    return reference_ps / ratio


def fine_for_period(fit, band, target_ps):
    """Fractional fine code that gives target_ps in band, unclipped."""
    return (target_ps - fit["dco_period_fine0_ps"][band]) / fine_slope_ps(fit, band)


def band_distances(fit, ratio):
    """Relative frequency error |f(band, 64) - f_target| / f_target of every band."""
    target = target_period_ps(ratio)
    return [abs(target / period_ps(fit, band, 64) - 1.0) for band in range(BANDS)]


def nearest_band(fit, ratio):
    distances = band_distances(fit, ratio)
    return min(range(BANDS), key=lambda band: distances[band])


def lock_band(fit, ratio):
    """Band whose fine range holds the target nearest fine 64."""
    target = target_period_ps(ratio)
    best = None
    for band in range(BANDS):
        code = fine_for_period(fit, band, target)
        if 0.0 <= code <= 127.0 and (best is None or abs(code - 64) < abs(best[1] - 64)):
            best = (band, code)
    if best is None:
        raise MeasurementError(f"no band reaches N = {ratio}")
    return best


def frequency_range(fit):
    """Slowest and fastest frequency of the tables, Hz."""
    slowest = max(fit["dco_period_fine127_ps"])
    fastest = min(fit["dco_period_fine0_ps"])
    return 1e12 / slowest, 1e12 / fastest


def holding_table_ends(fit, margin=2e-5):
    """The fit with its range widened, where needed, to hold the table ends as the model reads them.

    The search now runs band 0 at fine 0 and band 31 at fine 127, and the rounding of the periods and of
    the range in the file can put those measured points a few parts per million outside the range.
    """
    table = rounded(fit)
    low, high = frequency_range(table)
    new = dict(fit)
    new["fit_fmin_hz"] = min(fit["fit_fmin_hz"], low * (1.0 - margin))
    new["fit_fmax_hz"] = max(fit["fit_fmax_hz"], high * (1.0 + margin))
    return rounded(new)


def _with_tables(fit, fine0, fine127, corner):
    """A copy with new tables; the fitted range keeps its margins around the tables."""
    old_low, old_high = frequency_range(fit)
    new = dict(fit)
    new["corner"] = corner
    new["dco_period_fine0_ps"] = list(fine0)
    new["dco_period_fine127_ps"] = list(fine127)
    low, high = frequency_range(new)
    new["fit_fmin_hz"] = fit["fit_fmin_hz"] * low / old_low
    new["fit_fmax_hz"] = fit["fit_fmax_hz"] * high / old_high
    return holding_table_ends(rounded(new))


def with_g(fit, ratio, band, pivot, g_wanted):
    """The fine slope of every band scaled about fine code pivot, so that g at band and ratio is g_wanted.

    Each band keeps its period at the pivot code, so the target stays at the same fractional code of band.
    """
    scale = g_wanted / g_codes(fit, band, ratio)
    fine0 = []
    fine127 = []
    for index in range(BANDS):
        middle = period_ps(fit, index, pivot)
        slope = fine_slope_ps(fit, index) * scale
        fine0.append(middle - pivot * slope)
        fine127.append(middle + (127.0 - pivot) * slope)
    if min(fine0) <= 0.0:
        raise MeasurementError(f"g = {g_wanted} leaves a period at or below zero")
    return _with_tables(fit, fine0, fine127, f"{fit['corner']}_g{g_wanted:.4f}".replace(".", "p"))


def with_scaled_periods(fit, factor, label):
    """Every period multiplied by factor: above 1 the whole DCO is slower."""
    fine0 = [period * factor for period in fit["dco_period_fine0_ps"]]
    fine127 = [period * factor for period in fit["dco_period_fine127_ps"]]
    return _with_tables(fit, fine0, fine127, label)


def window_count(fit, band, fine, ratio):
    """Divider edges in the search's 128-cycle window at a code, from the model's own fine law."""
    return WINDOW * T_REF_PS / (ratio * dco_period_ps(fit, band, fine))


def with_count(fit, band, fine, ratio, count, label):
    """The fit with every period scaled so that band and fine give count edges in a 128-cycle window."""
    return with_scaled_periods(fit, window_count(fit, band, fine, ratio) / count, label)


def counts_per_code(fit, band, ratio):
    """Mean change of the 128-cycle count for one fine code over the band's fine range."""
    return (window_count(fit, band, 0, ratio) - window_count(fit, band, 127, ratio)) / 127.0


def step_constant(fit, ratio):
    """N times the fine codes per count at the band nearest the ratio at fine 64, the constant with which
    the logic estimates the band step from its counts, and that band step in fine codes."""
    target = target_period_ps(ratio)
    band = min(range(BANDS - 1), key=lambda index: abs(dco_period_ps(fit, index, 64) - target))
    per_code = counts_per_code(fit, band, ratio)
    spread = window_count(fit, band, 64, ratio) - window_count(fit, band + 1, 64, ratio)
    return ratio / per_code, spread / per_code


def relative_period(fit, vdd, temp):
    """Period factor of the model at vdd and temp against the fit's own point."""
    return 1.0 + fit["dco_supply_slope"] * (vdd - fit["vdd"]) + fit["dco_temp_slope"] * (temp - fit["temp"])


def hops_on_the_way(fit, ratio, band, relative_from, relative_to, margin=16, steps=2000):
    """Band hops that an ideal loop makes while the period factor moves between two values.

    The loop keeps the target period, so fine follows it; a hop steps the band by one when fine
    comes within margin codes of either end.
    """
    target = target_period_ps(ratio)
    hops = 0
    for step in range(steps + 1):
        relative = relative_from + (relative_to - relative_from) * step / steps
        while True:
            code = (target / relative - fit["dco_period_fine0_ps"][band] * 1.0) / fine_slope_ps(fit, band)
            if code > 127 - margin and band < BANDS - 1:
                band += 1
            elif code < margin and band > 0:
                band -= 1
            else:
                break
            hops += 1
    return hops, band


def tdc_thresholds(fit, side=None):
    """Thresholds of the 16 flops and of early, from below (previous bit 0), from above (1) or their
    midpoints (None)."""
    if side not in (None, "below", "above"):
        raise MeasurementError(f"no side {side!r} of a TDC threshold")
    sign = {None: 0.0, "below": 0.5, "above": -0.5}[side]
    flops = [middle + sign * split for middle, split in zip(fit["tdc_thresholds_ps"], fit["tdc_splits_ps"])]
    return flops, fit["tdc_early_ps"] + sign * fit["tdc_early_split_ps"]


def codes_at(fit, dt_ps, side=None):
    """TDC code at dt: ones less 8, a full or empty line signed by the early flop. With side, every
    flop switches at its threshold from that side."""
    flops, early = tdc_thresholds(fit, side)
    ones = sum(1 for threshold in flops if threshold < dt_ps)
    if ones in (0, STAGES):
        return 8 if dt_ps > early else -8
    return ones - 8
