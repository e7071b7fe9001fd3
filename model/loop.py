# Modulator difference equations

from dataclasses import dataclass, field

import numpy as np

# Boser-Wooley coefficients, b2 = 2*a1*a2
A1 = 0.2
B1 = 0.2
A2 = 0.25
B2 = 0.1


@dataclass
class Integrator:
    """One switched-capacitor integrator, in units of full scale at its output."""

    a: float
    b: float
    gain: float = np.inf
    gain_swing: float = np.inf
    swing: float = 1.0
    parasitic_ratio: float = 0.0
    tau: float = 0.0
    slew: float = np.inf
    phase_time: float = 1e-6

    def open_loop_gain(self, level):
        # Gain falls with the output level, quadratically from its small-signal value to the
        # value at the swing, and keeps falling past the swing.
        if np.isinf(self.gain):
            return np.inf
        inverse = 1 / self.gain + (1 / self.gain_swing - 1 / self.gain) * (level / self.swing) ** 2
        return 1 / inverse

    def pole_and_loss(self, level):
        # Charge conservation at the summing node with the OTA's error -x/A
        gain = self.open_loop_gain(level)
        if np.isinf(gain):
            return 1.0, 1.0
        held = 1 + (1 + self.parasitic_ratio) / gain
        loaded = 1 + (1 + self.parasitic_ratio + self.a) / gain
        return held / loaded, 1 / loaded

    def settle(self, start, target):
        # Slew, then a linear exponential tail, over the integrating phase
        step = target - start
        if self.tau <= 0:
            return target
        size = abs(step)
        direction = np.sign(step)
        if size <= self.slew * self.tau:
            return target - step * np.exp(-self.phase_time / self.tau)
        slewing = size / self.slew - self.tau
        if slewing < self.phase_time:
            return target - direction * self.slew * self.tau * np.exp(-(self.phase_time - slewing) / self.tau)
        return start + direction * self.slew * self.phase_time

    def update(self, state, inputs, reference):
        pole, loss = self.pole_and_loss(abs(state))
        target = pole * state + loss * (inputs - reference)
        return self.settle(state, target)


@dataclass
class LoopParameters:
    """Every error of the loop; the defaults are the ideal loop."""

    first: Integrator = field(default_factory=lambda: Integrator(A1, B1))
    second: Integrator = field(default_factory=lambda: Integrator(A2, B2))
    comparator_offset: float = 0.0
    input_noise_rms: float = 0.0
    flicker_coefficient: float = 0.0
    second_noise_rms: float = 0.0
    common_mode: float = 0.0
    side_mismatch: float = 0.0


def flicker_sequence(count, coefficient, rng, sample_rate=500e3):
    """Seeded sequence whose one-sided PSD is coefficient/f, in units squared per hertz times hertz."""
    if coefficient <= 0:
        return np.zeros(count)

    # Shape white noise in frequency, with nothing at DC
    white = rng.standard_normal(count)
    spectrum = np.fft.rfft(white)
    frequency = np.fft.rfftfreq(count, 1 / sample_rate)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(coefficient / frequency[1:] * sample_rate / 2)
    return np.fft.irfft(spectrum * shape, count)


def simulate(x, params=None, seed=0):
    """Bits (0 or 1) of the loop for inputs x in fractions of full scale, one a clock cycle."""
    inputs = np.asarray(x, dtype=float)
    if inputs.ndim != 1:
        raise ValueError("inputs must be a one-dimensional array")
    bits = np.zeros(inputs.size, dtype=np.uint8)
    if params is None:
        return _ideal(inputs, bits)

    # Draw every noise sequence from one seeded generator
    rng = np.random.default_rng(seed)
    count = inputs.size
    input_noise = params.input_noise_rms * rng.standard_normal(count)
    input_noise += flicker_sequence(count, params.flicker_coefficient, rng)
    second_noise = params.second_noise_rms * rng.standard_normal(count)

    # Convert the input common mode through the side mismatch
    driven = inputs + input_noise + params.side_mismatch * params.common_mode

    first = params.first
    second = params.second
    x1 = 0.0
    x2 = 0.0
    for n in range(count):
        # Decide at the start of phase 1 on x2 from the last phase 2
        decision = 1 if x2 + params.comparator_offset > 0 else 0
        bits[n] = decision
        v = 2.0 * decision - 1.0

        # Integrate both stages in phase 2, the second on x1 sampled in phase 1
        sampled = x1
        x1 = first.update(x1, first.a * driven[n], first.b * v)
        x2 = second.update(x2, second.a * (sampled + second_noise[n]), second.b * v)
    return bits


def _ideal(inputs, bits):
    x1 = 0.0
    x2 = 0.0
    for n in range(inputs.size):
        decision = 1 if x2 > 0 else 0
        bits[n] = decision
        v = 2.0 * decision - 1.0
        sampled = x1
        x1 += A1 * inputs[n] - B1 * v
        x2 += A2 * sampled - B2 * v
    return bits
