# Decimator model tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import decimator  # noqa: E402

RATIO = decimator.RATIO
FULL_SCALE = decimator.FULL_SCALE


def register_decimator(bits):
    """Clock-by-clock copy of the RTL's registers, in unbounded integers."""
    integrator1 = integrator2 = integrator3 = 0
    delay1 = delay2 = delay3 = 0
    count = fill = 0
    words = []
    for bit in bits:
        strobe = count == RATIO - 1
        if strobe:
            comb1 = integrator3 - delay1
            comb2 = comb1 - delay2
            comb3 = comb2 - delay3
            delay1, delay2, delay3 = integrator3, comb1, comb2
            if fill == decimator.FILL_WORDS:
                words.append(comb3)
            else:
                fill += 1
        integrator1, integrator2, integrator3 = (
            integrator1 + (1 if bit else -1),
            integrator2 + integrator1,
            integrator3 + integrator2,
        )
        count = 0 if strobe else count + 1
    return words


def convolved_words(bits):
    """Words from a direct convolution with the sinc3 kernel, the first FILL_WORDS left out."""
    sample = 2 * np.asarray(bits, dtype=np.int64) - 1
    filtered = np.convolve(sample, decimator.kernel())
    last_bits = np.arange(RATIO - 1 - decimator.LATENCY, len(bits), RATIO)
    return filtered[last_bits][decimator.FILL_WORDS:]


# Known answers
@pytest.mark.parametrize("level, word", [(1, FULL_SCALE), (0, -FULL_SCALE)])
def test_constant_stream_gives_full_scale(level, word):
    words = decimator.decimate(np.full(20 * RATIO, level))
    assert len(words) == 20 - decimator.FILL_WORDS
    assert (words == word).all()


@pytest.mark.parametrize(
    "pattern, mean",
    [([1, 0], 0.0), ([1, 1, 1, 1, 0], 0.6), ([1, 0, 0, 1, 0], -0.2), ([1] + [0] * 9, -0.8)],
)
def test_dc_density_gives_its_value(pattern, mean):
    bits = np.tile(pattern, 40 * RATIO // len(pattern))
    words = decimator.decimate(bits)
    assert (words == round(mean * FULL_SCALE)).all()


def test_full_scale_fits_the_word():
    assert FULL_SCALE < 2 ** (decimator.WIDTH - 1)
    assert decimator.WIDTH == int(np.ceil(3 * np.log2(RATIO))) + 1


# Against the kernel and the registers
def test_matches_direct_convolution():
    rng = np.random.default_rng(7)
    bits = (rng.random(60 * RATIO) < 0.3).astype(int)
    np.testing.assert_array_equal(decimator.decimate(bits), convolved_words(bits))


def test_matches_register_copy():
    rng = np.random.default_rng(11)
    bits = rng.integers(0, 2, 12 * RATIO + 137)
    np.testing.assert_array_equal(decimator.decimate(bits), register_decimator(bits))


def test_kernel_has_its_length_and_gain():
    taps = decimator.kernel()
    assert len(taps) == 3 * RATIO - 2
    assert taps.sum() == FULL_SCALE


def test_first_word_follows_the_fill():
    assert len(decimator.decimate(np.ones(4 * RATIO - 1, dtype=int))) == 0
    assert len(decimator.decimate(np.ones(4 * RATIO, dtype=int))) == 1


# Wrap-around
def test_wrapped_states_still_give_the_right_word():
    rng = np.random.default_rng(3)
    bits = (rng.random(400 * RATIO) < 0.9).astype(int)
    _, _, integrator3 = decimator.integrators(bits)
    unbounded = np.cumsum(np.cumsum(np.cumsum(2 * bits - 1)))
    assert np.abs(unbounded).max() > 2 ** (decimator.WIDTH - 1)
    assert np.abs(integrator3).max() <= 2 ** (decimator.WIDTH - 1)
    np.testing.assert_array_equal(decimator.decimate(bits), convolved_words(bits))


def test_wrap_keeps_the_low_bits():
    values = np.array([2**24, -(2**24) - 1, 2**25 + 5, -3])
    np.testing.assert_array_equal(decimator.wrap(values), [-(2**24), 2**24 - 1, 5, -3])


def test_rejects_other_symbols():
    with pytest.raises(ValueError):
        decimator.decimate(np.array([0, 1, 2]))
