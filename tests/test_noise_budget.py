import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import noise_budget as nb  # noqa: E402

F_REF = nb.F_REF
LSB = 7e-12


def approx(expected, rel=1e-6, abs=0.0):
    # pytest's default absolute tolerance of 1e-12 would swallow every figure in seconds
    return pytest.approx(expected, rel=rel, abs=abs)


def first_order(gain):
    """L(z) = K z^-1 / (1 - z^-1): a proportional loop with one cycle of delay."""
    return lambda f: gain * nb.delay(f) / (1 - nb.delay(f))


def first_order_quantizer_variance(lsb, gain, band):
    """Analytic output variance of a white quantizer of step lsb through L/(1+L) of first_order,
    integrated over band: (lsb^2/12) 2K/(pi(2-K)) [atan(c tan(w/2))] with c = (2-K)/K."""
    c = (2 - gain) / gain
    low, high = (2 * math.pi * f / F_REF for f in band)
    span = math.atan(c * math.tan(high / 2)) - math.atan(c * math.tan(low / 2))
    return lsb ** 2 / 12 * 2 * gain / (math.pi * (2 - gain)) * span


def in_band_rms(samples, band, rate=F_REF):
    """rms of a sequence in band from its periodogram."""
    samples = np.asarray(samples) - np.mean(samples)
    spectrum = 2 * np.abs(np.fft.rfft(samples)) ** 2 / (samples.size * rate)
    frequency = np.fft.rfftfreq(samples.size, 1 / rate)
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return math.sqrt(np.sum(spectrum[inside]) * rate / samples.size)


# review finding R7: a white quantizer through a first-order loop

@pytest.mark.parametrize("gain", [0.1, 0.4])
def test_r7_quantizer_through_first_order_loop(gain):
    transfer = lambda f: nb.reference_transfer(first_order(gain)(f))  # noqa: E731
    expected = math.sqrt(first_order_quantizer_variance(LSB, gain, nb.BAND))
    assert nb.jitter(nb.quantization(LSB), transfer) == approx(expected, rel=2e-3)
    assert nb.jitter(nb.quantization(2 * LSB), transfer) == approx(2 * expected, rel=2e-3)
    assert nb.jitter(nb.quantization(2 * LSB), transfer) != approx(expected, rel=0.2)


def test_r7_real_quantizer_matches_the_white_model():
    # a reference that wanders by many steps a cycle makes the rounding error white and uniform
    gain, cycles = 0.25, 1 << 17
    rng = np.random.default_rng(7)
    reference = rng.uniform(-20, 20, cycles) * LSB
    quantized, ideal = np.zeros(cycles), np.zeros(cycles)
    for k in range(cycles - 1):
        error = reference[k] - quantized[k]
        quantized[k + 1] = quantized[k] + gain * LSB * np.round(error / LSB)
        ideal[k + 1] = ideal[k] + gain * (reference[k] - ideal[k])
    full = (0.0, F_REF / 2)
    variance = np.var(quantized - ideal)
    assert variance == approx(LSB ** 2 / 12 * gain / (2 - gain), rel=0.03)
    transfer = lambda f: nb.reference_transfer(first_order(gain)(f))  # noqa: E731
    assert in_band_rms(quantized - ideal, nb.BAND) == approx(
        nb.jitter(nb.quantization(LSB), transfer), rel=0.05)
    assert math.sqrt(variance) == approx(math.sqrt(first_order_quantizer_variance(LSB, gain, (1e-3, full[1]))),
                                                rel=0.03)


# the trimmed PI loop with one cycle of latency

def pi_loop(g, kp, ki, cycles, reference, round_fine=False, lsb=LSB, feedback=False, sub_unit=None,
            order=2, seed=11):
    """Divider edge time of the loop of tests/test_transfer.py in seconds; fine[k] from e[k]
    moves the edge between edges k+1 and k+2. With round_fine the DCO gets the rounded code,
    and with feedback as well the rounding error of one cycle is carried to the next. With
    sub_unit the code is rounded to that unit in fine codes after a one-bit dither of a quarter
    unit either way, as the PI filter does, and the error is fed back in the given order."""
    step = g * lsb
    divider = np.zeros(cycles + 1)
    integrator, previous, residue = 0.0, 0.0, 0.0
    last, before = 0.0, 0.0
    dither = np.random.default_rng(seed).choice((-0.25, 0.25), cycles)
    for k in range(cycles):
        error = (reference[k] - divider[k]) / lsb
        integrator += ki * error
        fine = integrator + kp * error
        applied = fine
        if sub_unit is not None:
            wanted = fine - (2 * last - before if order == 2 else last)
            applied = sub_unit * math.floor(wanted / sub_unit + dither[k] + 0.5)
            before, last = last, applied - wanted
        elif round_fine and feedback:
            applied = math.floor(fine + residue + 0.5)
            residue += fine - applied
        elif round_fine:
            applied = np.round(fine)
        divider[k + 1] = divider[k] + step * previous
        previous = applied
    return divider[:cycles]


def test_pi_loop_transfer_matches_the_time_domain_loop():
    g, kp, ki = 0.4717, 0.3496, 0.00529
    tone = 25
    cycles = 40 * tone
    amplitude = 3 * LSB
    reference = amplitude * np.sin(2 * math.pi * np.arange(cycles) / tone)
    divider = pi_loop(g, kp, ki, cycles, reference)[-20 * tone:]
    angle = 2 * math.pi * np.arange(divider.size) / tone
    measured = 2 * np.mean(divider * np.exp(-1j * angle)) / amplitude
    stimulus = 2 * np.mean(reference[-20 * tone:] * np.exp(-1j * angle)) / amplitude
    expected = nb.reference_transfer(nb.loop_gain(F_REF / tone, g, kp, ki))
    assert measured / stimulus == approx(complex(expected), abs=0.01)


def test_plain_rounding_matches_the_time_domain_loop():
    g, kp, ki, cycles = 0.4717, 0.3496, 0.00529, 1 << 17
    rng = np.random.default_rng(3)
    reference = rng.uniform(-2, 2, cycles) * LSB
    error = pi_loop(g, kp, ki, cycles, reference, round_fine=True) - pi_loop(g, kp, ki, cycles, reference)
    transfer = lambda f: nb.fine_to_phase(f) * nb.oscillator_transfer(nb.loop_gain(f, g, kp, ki))  # noqa: E731
    expected = nb.jitter(nb.edge_noise((g * LSB) ** 2 / 12, 0.0, F_REF), transfer)
    assert in_band_rms(error, nb.BAND) == approx(expected, rel=0.03)


def test_first_order_feedback_on_whole_codes_matches_its_transfer():
    g, kp, ki, cycles = 0.4717, 0.3496, 0.00529, 1 << 17
    rng = np.random.default_rng(3)
    reference = rng.uniform(-2, 2, cycles) * LSB
    error = (pi_loop(g, kp, ki, cycles, reference, round_fine=True, feedback=True)
             - pi_loop(g, kp, ki, cycles, reference))
    transfer = lambda f: (1 - nb.delay(f)) * nb.fine_to_phase(f) * nb.oscillator_transfer(  # noqa: E731
        nb.loop_gain(f, g, kp, ki))
    expected = nb.jitter(nb.edge_noise((g * LSB) ** 2 / 12, 0.0, F_REF), transfer)
    assert in_band_rms(error, nb.BAND) == approx(expected, rel=0.05)


def test_rounding_term_matches_the_loop_with_the_sub_lsb_bank():
    g, kp, ki, cycles, unit = 0.4717, 0.3496, 0.00529, 1 << 17, 1 / 6.5
    rng = np.random.default_rng(3)
    reference = rng.uniform(-2, 2, cycles) * LSB
    error = (pi_loop(g, kp, ki, cycles, reference, sub_unit=unit)
             - pi_loop(g, kp, ki, cycles, reference))
    transfer = lambda f: nb.rounding_transfer(f, nb.loop_gain(f, g, kp, ki))  # noqa: E731
    expected = nb.jitter(nb.edge_noise(nb.rounding_variance(g * LSB, unit, 1 / 16), 0.0, F_REF), transfer)
    assert in_band_rms(error, nb.BAND) == approx(expected, rel=0.05)
    # the dither's share is seen: without it in the variance the term reads 0.76 of it
    assert nb.jitter(nb.edge_noise(nb.rounding_variance(g * LSB, unit, 0.0), 0.0, F_REF), transfer) < 0.8 * expected
    # first-order feedback on the same unit would follow the other transfer
    first = (pi_loop(g, kp, ki, cycles, reference, sub_unit=unit, order=1)
             - pi_loop(g, kp, ki, cycles, reference))
    assert in_band_rms(first, nb.BAND) != approx(in_band_rms(error, nb.BAND), rel=0.1)


def test_sub_lsb_bank_shrinks_the_rounding_term():
    whole = nb.budget(inputs(sub_unit=1.0, sub_dither=0.0))["rounding"]
    bank = nb.budget(inputs(sub_dither=0.0))["rounding"]
    dithered = nb.budget(inputs(sub_dither=0.25))["rounding"]
    assert bank == approx(whole / 6.5, rel=1e-9)
    # a dither of half a unit either way has three times the variance of the rounding
    assert dithered == approx(2 * bank, rel=1e-9)


def test_trimmed_gains_give_the_planned_bandwidth():
    frequency = np.geomspace(1e6, 60e6, 3000)
    response = np.abs(nb.reference_transfer(nb.loop_gain(frequency, 1.0, 0.165, 0.0025)))
    bandwidth = frequency[np.argmax(20 * np.log10(response) < -3)]
    assert bandwidth / 1e6 == approx(10.0, abs=0.3)
    assert 20 * np.log10(response.max()) == approx(0.62, abs=0.1)


def test_loop_passes_the_reference_and_rejects_the_oscillator_at_low_offsets():
    gain = nb.loop_gain(1e4, 0.47, 0.35, 0.0053)
    assert abs(nb.reference_transfer(gain)) == approx(1.0, abs=1e-3)
    assert abs(nb.oscillator_transfer(gain)) < 1e-3
    far = nb.loop_gain(120e6, 0.47, 0.35, 0.0053)
    assert abs(nb.oscillator_transfer(far)) > 0.7


# oscillator and stage noise

def test_cyclostationary_white_noise_gives_the_isf_weighted_diffusion():
    # phi' = h(t) i(t): the phase variance grows as <h^2> S t / 2 for one-sided S
    rng = np.random.default_rng(11)
    period, steps, periods, runs = 200e-12, 32, 40, 4000
    dt = period / steps
    phase = np.arange(steps) / steps
    isf = 1e13 * (np.sin(2 * math.pi * phase) + 0.3)
    density = 1e-22
    current = rng.normal(0, math.sqrt(density / 2 / dt), (runs, steps * periods))
    walk = np.sum(np.tile(isf, periods) * current * dt, axis=1)
    white = nb.isf_white(isf, np.full(steps, density))
    assert white == approx(np.mean(isf ** 2) * density)
    assert np.var(walk) / (periods * period) == approx(white / 2, rel=0.07)
    assert white != approx(np.mean(isf) ** 2 * density, rel=0.5)


def test_flicker_upconverts_only_through_the_weighted_mean():
    phase = np.arange(48) / 48
    wave = np.sin(2 * math.pi * phase)
    assert nb.isf_flicker(wave, np.full(48, 4.0), np.ones(48)) == approx(0.0, abs=1e-20)
    assert nb.isf_flicker(np.full(48, 3.0), np.full(48, 4.0), np.ones(48)) == approx(36.0)
    # noise that is strong only while the ISF is positive upconverts
    modulated = np.where(wave > 0, 4.0, 0.0)
    assert nb.isf_flicker(wave, modulated, np.ones(48)) == approx((2 * np.mean(np.clip(wave, 0, None))) ** 2)
    assert nb.isf_flicker(wave, modulated, -np.ones(48)) == nb.isf_flicker(wave, modulated, np.ones(48))


def test_oscillator_spectrum_and_its_flicker_corner():
    white, flicker, f_osc = 3e4, 6e10, 5e9
    spectrum = nb.oscillator(white, flicker, f_osc)
    for f in (1e5, 2e6, 5e7):
        phase = spectrum(f) * (2 * math.pi * f_osc) ** 2
        assert phase * (2 * math.pi * f) ** 2 == approx(white + flicker / f)
    corner = flicker / white
    assert spectrum(corner) * corner ** 2 == approx(2 * white / (2 * math.pi) ** 2 / (2 * math.pi * f_osc) ** 2)


def test_stage_variance_is_the_charge_noise_over_the_delay():
    rng = np.random.default_rng(5)
    density, current, delay_s, steps = 4e-24, 50e-6, 10e-12, 50
    dt = delay_s / steps
    charge = np.sum(rng.normal(0, math.sqrt(density / 2 / dt), (20000, steps)), axis=1) * dt
    assert np.var(charge / current) == approx(nb.stage_variance(density, current, delay_s), rel=0.05)
    assert nb.stage_flicker(1e-16, current, delay_s) == approx((delay_s / current) ** 2 * 1e-16)


# integration

def test_integration_of_known_spectra():
    assert nb.integrate(lambda f: np.full_like(f, 2.0)) == approx(2.0 * (100e6 - 100e3), rel=1e-6)
    assert nb.integrate(lambda f: 5.0 / f ** 2) == approx(5.0 * (1 / 100e3 - 1 / 100e6), rel=1e-5)
    assert nb.integrate(lambda f: 1.0 / f, band=(1e3, 1e6)) == approx(math.log(1e3), rel=1e-6)
    assert nb.integrate(lambda f: 5.0 / f ** 2, band=(1e6, 1e7)) != approx(
        nb.integrate(lambda f: 5.0 / f ** 2, band=(1e5, 1e7)), rel=0.1)


@pytest.mark.parametrize("spectrum", [lambda f: -np.ones_like(f), lambda f: np.full_like(f, np.nan),
                                      lambda f: np.ones(3)])
def test_integration_refuses_a_bad_density(spectrum):
    with pytest.raises(nb.BudgetError):
        nb.integrate(spectrum)


def test_integration_refuses_a_bad_band():
    with pytest.raises(nb.BudgetError):
        nb.integrate(lambda f: f, band=(1e6, 1e5))


# the budget

def inputs(**changes):
    values = {"f_osc": 5.0e9, "dco_white": 3.5e4, "dco_flicker": 5.3e10, "tdc_lsb": 6.95e-12,
              "fine_step": 3.28e-12, "sub_unit": 1 / 6.5, "sub_dither": 1 / 16, "trim_g": 0.4717,
              "kp": 0.3496, "ki": 0.00529, "deterministic": 0.4e-12,
              "reference_variance": 1.9e-26, "reference_flicker": 2e-30, "divider_variance": 7e-26,
              "divider_flicker": 8e-30, "output_variance": 1.4e-26, "output_flicker": 1.3e-30}
    values.update(changes)
    return values


def test_budget_is_the_root_sum_square_of_its_terms():
    result = nb.budget(inputs())
    assert set(result) == set(nb.TERMS) | {"noise", "deterministic", "total"}
    assert result["noise"] == approx(math.sqrt(sum(result[name] ** 2 for name in nb.TERMS)))
    assert result["total"] == approx(math.sqrt(result["noise"] ** 2 + 0.4e-12 ** 2))
    assert all(result[name] > 0 for name in nb.TERMS)


@pytest.mark.parametrize("deterministic", [0.0, 0.3e-12, 2e-12])
def test_deterministic_error_adds_alone(deterministic):
    noise = nb.budget(inputs(deterministic=0.0))["total"]
    result = nb.budget(inputs(deterministic=deterministic))
    assert result["deterministic"] == deterministic
    assert result["total"] == approx(math.hypot(noise, deterministic))


@pytest.mark.parametrize("name, term", [("tdc_lsb", "tdc"), ("fine_step", "rounding"), ("sub_unit", "rounding")])
def test_a_doubled_step_doubles_its_term(name, term):
    base = nb.budget(inputs())[term]
    assert nb.budget(inputs(**{name: 2 * inputs()[name]}))[term] == approx(2 * base, rel=1e-9)


def test_output_stages_bypass_the_loop_and_divider_stages_do_not():
    # white edge noise of the divider is low-passed by the loop; the same noise at the output
    # edges is not filtered
    quiet = inputs(divider_variance=0.0, divider_flicker=0.0, output_variance=0.0, output_flicker=0.0)
    divider = nb.budget(dict(quiet, divider_variance=1e-24))["divider"]
    output = nb.budget(dict(quiet, output_variance=1e-24, f_osc=F_REF))["output"]
    assert divider < 0.5 * output


def test_budget_file_round_trip_and_refusals(tmp_path):
    text = nb.format_inputs(inputs(), ["test"])
    assert nb.parse_inputs(text.splitlines()) == approx(inputs())
    path = tmp_path / "budget.txt"
    path.write_text(text)
    assert nb.read_inputs(path)["tdc_lsb"] == approx(6.95e-12)
    lines = text.splitlines()
    for bad in ([line for line in lines if not line.startswith("tdc_lsb")],
                [line.replace("kp 3", "kp x3") for line in lines],
                lines + ["kp 1.0"],
                lines + ["unknown 1.0"],
                [line.replace("ki 5", "ki -5") for line in lines],
                [line for line in lines if not line.startswith("deterministic")],
                [line.replace("sub_unit 1", "sub_unit -1") for line in lines],
                []):
        with pytest.raises(nb.BudgetError):
            nb.parse_inputs(bad)


def test_main_prints_every_term(tmp_path, capsys):
    path = tmp_path / "budget.txt"
    path.write_text(nb.format_inputs(inputs()))
    assert nb.main([str(path)]) == 0
    printed = capsys.readouterr().out
    for name in (*nb.TERMS, "noise", "deterministic"):
        assert f"jitter_{name}_ps = " in printed
    assert "jitter_ps = " in printed
