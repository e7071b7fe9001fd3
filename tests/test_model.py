# Error model tests

import numpy as np
import pytest

from model import noise
from model.loop import A1, A2, B2, Integrator, LoopParameters, dc_density, flicker_sequence, simulate
from model.parameters import mismatch_header, noise_fit
from model.sndr import coherent_tone, sndr

SAMPLES = 65536
OSR = 250


def sine(amplitude, samples=SAMPLES, settle=1024):
    tone = coherent_tone(samples)
    inputs = amplitude * np.sin(2 * np.pi * tone * np.arange(samples + settle) / 500e3)
    return inputs, tone, settle


def textbook_sqnr(amplitude):
    # One-bit quantizer with levels of +1 and -1, so a step of 2 and a noise power of 1/3
    quantization = (2.0**2 / 12) * np.pi**4 / (5 * OSR**5)
    return 10 * np.log10(amplitude**2 / 2 / quantization)


def test_coefficients_give_double_zero():
    assert B2 == pytest.approx(2 * A1 * A2)


def test_ideal_loop_against_textbook():
    # The linear model takes the one-bit quantizer's gain as 1 and its error as white. A second-
    # order one-bit loop falls a few dB short of it, since its quantizer gain wanders with the
    # input and its error is not white, so the ideal loop must sit 0 to 6 dB below the formula.
    inputs, tone, settle = sine(0.5)
    measured = sndr(simulate(inputs)[settle:], tone)
    expected = textbook_sqnr(0.5)
    print(f"ideal loop {measured:.2f} dB, textbook {expected:.2f} dB")
    assert expected - 6 < measured < expected


def test_ideal_loop_densities():
    for level in (-0.5, 0.0, 0.5):
        density = simulate(np.full(20000, level))[1000:].mean()
        assert density == pytest.approx((1 + level) / 2, abs=1e-3)


def test_default_parameters_match_ideal_path():
    inputs, _, _ = sine(0.5, samples=4096)
    assert np.array_equal(simulate(inputs), simulate(inputs, LoopParameters()))


def test_ktc_against_formula():
    # 1 pF at 27 C holds 64.4 uV rms
    assert np.sqrt(noise.ktc(1e-12, 27.0)) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.sampling(2.5e-12, 125.0) == pytest.approx(4 * 1.380649e-23 * 398.15 / 2.5e-12)


def test_sampling_budget_line():
    # Cs1 = 2.25 pF at 125 C gives 3.9e-11 V2 in the band
    assert noise.in_band(noise.sampling(2.25e-12, 125.0)) == pytest.approx(3.9e-11, rel=0.02)


def test_refresh_term():
    # Cr = 1.8 pF and C_LS = 3.6 pF at 125 C give 3.0e-11 V2 in the band
    variance = noise.refresh(1.8e-12, 3.6e-12, 125.0)
    assert variance == pytest.approx(2.5 * 1.380649e-23 * 398.15 / 1.8e-12)
    assert noise.in_band(variance) == pytest.approx(3.05e-11, rel=0.02)


def test_input_noise_sets_sndr():
    inputs, tone, settle = sine(0.5)
    variance = 1e-7
    params = LoopParameters(input_noise_rms=np.sqrt(variance))
    measured = sndr(simulate(inputs, params, seed=5)[settle:], tone)
    expected = 10 * np.log10(0.125 / (variance / OSR))
    print(f"white input noise: {measured:.2f} dB against {expected:.2f} dB")
    assert measured == pytest.approx(expected, abs=1.0)


def test_flicker_sequence_density():
    # Average four seeds, since one periodogram scatters by about 5 percent over these bins
    count = 2**18
    frequency = np.fft.rfftfreq(count, 1 / 500e3)
    band = (frequency > 100) & (frequency < 1000)
    estimates = []
    for seed in range(4):
        sequence = flicker_sequence(count, 1e-3, np.random.default_rng(seed))
        spectrum = np.abs(np.fft.rfft(sequence)) ** 2 * 2 / (500e3 * count)
        estimates.append(np.mean(spectrum[band] * frequency[band]))
    assert np.mean(estimates) == pytest.approx(1e-3, rel=0.05)


def test_finite_gain_leaks():
    integrator = Integrator(A1, A1, gain=100.0, gain_swing=100.0)
    pole, loss = integrator.pole_and_loss(0.0)
    assert 1 - pole == pytest.approx(A1 / 100, rel=0.05)
    assert loss == pytest.approx(1 / (1 + 1.2 / 100))


def test_gain_falls_with_level():
    integrator = Integrator(A1, A1, gain=1000.0, gain_swing=300.0, swing=0.9)
    assert integrator.open_loop_gain(0.0) == pytest.approx(1000.0)
    assert integrator.open_loop_gain(0.9) == pytest.approx(300.0)
    assert integrator.open_loop_gain(0.45) > integrator.open_loop_gain(0.9)


def test_slew_limits_step():
    integrator = Integrator(A1, A1, tau=10e-9, slew=0.1e6, phase_time=1e-6)
    assert integrator.settle(0.0, 1.0) == pytest.approx(0.1)
    fast = Integrator(A1, A1, tau=10e-9, slew=1e9, phase_time=1e-6)
    assert fast.settle(0.0, 1.0) == pytest.approx(1.0)


def test_low_gain_costs_sndr():
    inputs, tone, settle = sine(0.5)
    ideal = sndr(simulate(inputs)[settle:], tone)
    weak = LoopParameters(first=Integrator(A1, A1, gain=10.0, gain_swing=10.0))
    assert sndr(simulate(inputs, weak)[settle:], tone) < ideal - 3


def test_noise_fit():
    frequency = np.logspace(0, 6, 121)
    white, flicker = noise_fit(frequency, 4e-16 + 2e-11 / frequency)
    assert white == pytest.approx(4e-16, rel=1e-3)
    assert flicker == pytest.approx(2e-11, rel=1e-3)


def test_mismatch_header():
    header = "\n".join([
        "* slow_hot",
        ".lib /kit/cornerMOSlv.lib mos_ss",
        ".lib /kit/cornerCAP.lib cap_wcs",
        ".lib /kit/cornerDIO.lib dio_ss",
        ".option seed=1 method=gear",
    ])
    text, changed = mismatch_header(header, 77)
    assert "mos_ss_mismatch" in text and "cap_wcs_mismatch" in text and "dio_ss\n" in text
    assert "seed=77" in text and changed == 2
    with pytest.raises(RuntimeError):
        mismatch_header(".lib /kit/cornerDIO.lib dio_ss\n.option seed=1", 77)


def test_dc_density_from_reset():
    for level in (-0.5, 0.0, 0.5):
        assert dc_density(None, level) == pytest.approx((1 + level) / 2, abs=0.02)


def test_dc_density_ignores_noise():
    noisy = LoopParameters(input_noise_rms=0.1, flicker_coefficient=1e-3)
    assert dc_density(noisy, 0.3) == dc_density(LoopParameters(), 0.3)


def test_dc_density_follows_gain():
    # A leaky first integrator leaves a DC error, which moves the density
    leaky = LoopParameters(first=Integrator(A1, A1, gain=5.0, gain_swing=5.0))
    assert dc_density(leaky, 0.5, cycles=2000, counted=1600) != pytest.approx(0.75, abs=1e-3)
