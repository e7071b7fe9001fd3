# Decimator model tests

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import decimator  # noqa: E402

RATIO = decimator.RATIO
FULL_SCALE = decimator.FULL_SCALE

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "decimator.py"
specification = importlib.util.spec_from_file_location("decimator_bench", SCRIPT)
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

REGISTERS = ["integrator1", "integrator2", "integrator3", "delay1", "delay2", "delay3", "comb1", "comb2", "comb3", "data_out"]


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


def wrap_to(values, width):
    half = 1 << (width - 1)
    return ((np.asarray(values, dtype=np.int64) + half) % (1 << width)) - half


def short_register_words(bits, register):
    """Valid words of the RTL with one register or comb declared one bit short."""
    width = {name: decimator.WIDTH for name in REGISTERS}
    width[register] = decimator.WIDTH - 1
    delayed = decimator.delayed
    sample = 2 * np.asarray(bits, dtype=np.int64) - 1
    integrator1 = wrap_to(np.cumsum(sample), width["integrator1"])
    integrator2 = wrap_to(np.cumsum(delayed(integrator1)), width["integrator2"])
    integrator3 = wrap_to(np.cumsum(delayed(integrator2)), width["integrator3"])
    samples = delayed(integrator3)[np.arange(RATIO - 1, len(bits), RATIO)]
    comb1 = wrap_to(decimator.wrap(samples - wrap_to(delayed(samples), width["delay1"])), width["comb1"])
    comb2 = wrap_to(decimator.wrap(comb1 - wrap_to(delayed(comb1), width["delay2"])), width["comb2"])
    comb3 = wrap_to(decimator.wrap(comb2 - wrap_to(delayed(comb2), width["delay3"])), width["comb3"])
    return wrap_to(comb3, width["data_out"])[decimator.FILL_WORDS:]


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


# Streams of the bench
@pytest.fixture(scope="module")
def streams():
    return bench.bitstreams()


def test_runs_give_back_the_bits():
    rng = np.random.default_rng(5)
    bits = rng.integers(0, 2, 3000).astype(np.uint8)
    pairs = bench.runs(bits)
    assert all(length > 0 for _, length in pairs)
    np.testing.assert_array_equal(np.concatenate([np.full(length, bit) for bit, length in pairs]), bits)


def test_streams_are_fixed(streams):
    first = streams
    second = bench.bitstreams()
    assert list(first) == list(second)
    for name in first:
        np.testing.assert_array_equal(first[name], second[name])


def test_runs_reach_both_full_scale_words(streams):
    words = decimator.decimate(streams["runs"])
    assert (words == FULL_SCALE).sum() >= 4
    assert (words == -FULL_SCALE).sum() >= 4


@pytest.mark.parametrize("name, sign", [("dc+0.99", 1), ("dc-0.99", -1)])
def test_near_full_scale_words_pass_the_top_bit(streams, name, sign):
    words = sign * decimator.decimate(streams[name])
    assert (words > 2 ** (decimator.WIDTH - 2)).all()
    assert (words > 0.98 * FULL_SCALE).all() and (words < FULL_SCALE).all()


def test_register_copy_with_full_widths_matches(streams):
    bits = streams["dc+0.99"]
    np.testing.assert_array_equal(short_register_words(bits, "none"), decimator.decimate(bits))


def test_long_stream_passes_the_first_integrators_top_bit(streams):
    integrator1, _, _ = decimator.integrators(streams["ones"])
    assert integrator1.max() > 2 ** (decimator.WIDTH - 2)


@pytest.mark.parametrize("register", REGISTERS)
def test_streams_catch_a_register_one_bit_short(streams, register):
    differing = sum(int((short_register_words(bits, register) != decimator.decimate(bits)).sum()) for bits in streams.values())
    assert differing > 0
