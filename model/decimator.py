# Sinc3 decimator by 250

import numpy as np

RATIO = 250
WIDTH = 25
FILL_WORDS = 3
FULL_SCALE = RATIO**3

# The last bit in a word is sampled three clocks before its strobe, because the second and
# third integrators each add a register and the combs read the third before it updates.
LATENCY = 3

MODULUS = 1 << WIDTH
HALF = 1 << (WIDTH - 1)


def wrap(values):
    """Two's complement value of the low WIDTH bits."""
    values = np.asarray(values, dtype=np.int64)
    return ((values + HALF) % MODULUS) - HALF


def delayed(values):
    """A register's output: its input one clock earlier, zero after reset."""
    return np.concatenate(([0], values[:-1])).astype(np.int64)


def integrators(bits):
    """The three integrator registers after each clock, bit 1 counting +1 and bit 0 counting -1."""
    sample = 2 * np.asarray(bits, dtype=np.int64) - 1
    integrator1 = wrap(np.cumsum(sample))
    integrator2 = wrap(np.cumsum(delayed(integrator1)))
    integrator3 = wrap(np.cumsum(delayed(integrator2)))
    return integrator1, integrator2, integrator3


def combs(samples):
    """Three first differences at the output rate, from zeroed delays."""
    comb1 = wrap(samples - delayed(samples))
    comb2 = wrap(comb1 - delayed(comb1))
    return wrap(comb2 - delayed(comb2))


def decimate(bits):
    """Valid words for a bitstream that starts on the first clock after reset.

    The count strobes on clocks 249, 499 and so on, and the combs take the third integrator as it
    stood before that clock. The first FILL_WORDS words carry no valid strobe.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.isin(bits, (0, 1)).all():
        raise ValueError("bits must be a flat sequence of 0 and 1")
    strobes = np.arange(RATIO - 1, len(bits), RATIO)
    if len(strobes) == 0:
        return np.zeros(0, dtype=np.int64)
    _, _, integrator3 = integrators(bits)
    words = combs(delayed(integrator3)[strobes])
    return words[FILL_WORDS:]


def kernel():
    """Impulse response of the sinc3 filter at the modulator rate, 3 * RATIO - 2 taps."""
    box = np.ones(RATIO, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)
