# SNDR measurement tests

import numpy as np
import pytest

from model.sndr import BAND, SAMPLE_RATE, BitstreamError, coherent_tone, read_bitstream, sndr, write_bitstream

SAMPLES = 2**18
AMPLITUDE = 0.5


def tone_with_noise(noise_rms, amplitude=AMPLITUDE, seed=3):
    tone = coherent_tone(SAMPLES)
    time = np.arange(SAMPLES) / SAMPLE_RATE
    rng = np.random.default_rng(seed)
    values = amplitude * np.sin(2 * np.pi * tone * time + 0.4) + noise_rms * rng.standard_normal(SAMPLES)
    return values, tone


def expected_sndr(noise_rms, amplitude=AMPLITUDE):
    # White noise spreads its power evenly up to half the sample rate
    in_band = noise_rms**2 * BAND / (SAMPLE_RATE / 2)
    return 10 * np.log10(amplitude**2 / 2 / in_band)


@pytest.mark.parametrize("noise_rms", [1e-3, 1e-4, 3e-5])
def test_known_sndr(noise_rms):
    values, tone = tone_with_noise(noise_rms)
    measured = sndr(values, tone)
    print(f"noise {noise_rms:g}: {measured:.2f} dB against {expected_sndr(noise_rms):.2f} dB")
    assert measured == pytest.approx(expected_sndr(noise_rms), abs=0.5)


def test_double_noise_power_costs_3_db_both_ways():
    quiet, tone = tone_with_noise(1e-4)
    loud, _ = tone_with_noise(np.sqrt(2) * 1e-4)
    difference = sndr(quiet, tone) - sndr(loud, tone)
    print(f"doubled noise power: {difference:.3f} dB")
    assert difference == pytest.approx(10 * np.log10(2), abs=0.3)
    assert sndr(loud, tone) - sndr(quiet, tone) == pytest.approx(-10 * np.log10(2), abs=0.3)


def test_double_signal_power_gains_3_db():
    small, tone = tone_with_noise(1e-4, amplitude=AMPLITUDE / np.sqrt(2))
    large, _ = tone_with_noise(1e-4)
    assert sndr(large, tone) - sndr(small, tone) == pytest.approx(10 * np.log10(2), abs=0.3)


def test_harmonic_counts_as_distortion():
    values, tone = tone_with_noise(1e-5)
    time = np.arange(SAMPLES) / SAMPLE_RATE
    distorted = values + 1e-3 * np.sin(2 * np.pi * 2 * tone * time)
    expected = 10 * np.log10(AMPLITUDE**2 / 1e-3**2)
    assert sndr(distorted, tone) == pytest.approx(expected, abs=0.5)


def test_bitstream_round_trip(tmp_path):
    bits = (np.arange(1000) % 3 == 0).astype(np.uint8)
    path = tmp_path / "bits.txt"
    write_bitstream(path, bits)
    assert np.array_equal(read_bitstream(path, 1000), bits)


def test_missing_file(tmp_path):
    with pytest.raises(BitstreamError, match="not found"):
        read_bitstream(tmp_path / "absent.txt", 10)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(BitstreamError, match="empty"):
        read_bitstream(path, 10)


def test_truncated_file(tmp_path):
    path = tmp_path / "short.txt"
    write_bitstream(path, np.ones(99, dtype=np.uint8))
    with pytest.raises(BitstreamError, match="truncated"):
        read_bitstream(path, 100)


def test_garbled_line(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0\n1\n1\n0x\n1\n")
    with pytest.raises(BitstreamError, match="line 4"):
        read_bitstream(path, 5)


def test_empty_array():
    with pytest.raises(BitstreamError, match="empty"):
        sndr(np.array([], dtype=np.uint8), 343.0)


def test_truncated_array():
    values, tone = tone_with_noise(1e-4)
    with pytest.raises(BitstreamError, match="truncated"):
        sndr(values[: SAMPLES // 2], tone, samples=SAMPLES)


def test_record_too_short_for_band():
    with pytest.raises(BitstreamError, match="resolve"):
        sndr(np.ones(2048, dtype=np.uint8), 343.0)


def test_tone_outside_band():
    values, _ = tone_with_noise(1e-4)
    with pytest.raises(BitstreamError, match="not inside"):
        sndr(values, 2 * BAND)
