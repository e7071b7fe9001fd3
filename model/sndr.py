# Spectrum and SNDR of a bitstream

from pathlib import Path

import numpy as np
from scipy.signal import get_window

SAMPLE_RATE = 500e3
BAND = 1e3
OSR = 250
WINDOW = "blackmanharris"

# Bins of a Blackman-Harris main lobe on each side of a tone, and at DC
TONE_BINS = 5
DC_BINS = 5


class BitstreamError(ValueError):
    pass


def read_bitstream(path, samples):
    """Bits of a text file, one 0 or 1 a line, exactly samples of them."""
    path = Path(path)
    if not path.is_file():
        raise BitstreamError(f"{path}: file not found")
    lines = path.read_text(encoding="ascii", errors="replace").splitlines()
    if not lines:
        raise BitstreamError(f"{path}: file is empty")
    bits = np.zeros(len(lines), dtype=np.uint8)
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if text not in ("0", "1"):
            raise BitstreamError(f"{path}: line {number} is '{line[:40]}', not a bit")
        bits[number - 1] = int(text)
    if bits.size < samples:
        raise BitstreamError(f"{path}: truncated, {bits.size} bits of the {samples} asked for")
    return bits[:samples]


def write_bitstream(path, bits):
    Path(path).write_text("".join(f"{int(bit)}\n" for bit in bits), encoding="ascii")


def levels(bits):
    """Bits as the feedback levels -1 and +1; other arrays pass as they are."""
    values = np.asarray(bits)
    if values.ndim != 1 or values.size == 0:
        raise BitstreamError("the bitstream is empty or not one-dimensional")
    if not np.all(np.isfinite(values)):
        raise BitstreamError("the bitstream holds a value that is not finite")
    if values.dtype == np.uint8 or values.dtype == bool:
        return 2.0 * values.astype(float) - 1.0
    return values.astype(float)


def spectrum(bits, sample_rate=SAMPLE_RATE):
    """One-sided power spectrum of the windowed stream, with its frequencies."""
    values = levels(bits)
    window = get_window(WINDOW, values.size, fftbins=True)
    transform = np.fft.rfft(values * window)
    power = np.abs(transform) ** 2 / np.sum(window**2)
    power[1:] *= 2
    return np.fft.rfftfreq(values.size, 1 / sample_rate), power / values.size


def sndr(bits, tone, sample_rate=SAMPLE_RATE, band=BAND, samples=None):
    """SNDR in dB of a tone at frequency tone, against everything else in the band but DC."""
    values = levels(bits)
    if samples is not None and values.size < samples:
        raise BitstreamError(f"truncated bitstream, {values.size} samples of the {samples} asked for")
    frequency, power = spectrum(values, sample_rate)
    resolution = sample_rate / values.size
    band_bins = int(np.floor(band / resolution))
    tone_bin = int(round(tone / resolution))
    if band_bins < DC_BINS + 2 * TONE_BINS + 8:
        raise BitstreamError(f"{values.size} samples resolve the {band:g} Hz band in only {band_bins} bins")
    if not DC_BINS + TONE_BINS <= tone_bin <= band_bins - TONE_BINS:
        raise BitstreamError(f"tone at {tone:g} Hz is not inside the {band:g} Hz band clear of DC")

    # Split the band into signal, DC and the counted rest
    in_band = np.arange(band_bins + 1)
    signal = np.abs(in_band - tone_bin) <= TONE_BINS
    counted = ~signal & (in_band >= DC_BINS)
    signal_power = np.sum(power[in_band[signal]])

    # Scale the counted bins to the whole band, since the signal and DC bins also hold noise
    noise_power = np.sum(power[in_band[counted]]) * in_band.size / np.count_nonzero(counted)
    if not noise_power > 0:
        raise BitstreamError("no noise in the band, the stream is not a modulator's output")
    return 10 * np.log10(signal_power / noise_power)


def coherent_tone(samples, target=BAND / 3, sample_rate=SAMPLE_RATE):
    """Frequency of an odd bin near target, so the record holds whole cycles."""
    resolution = sample_rate / samples
    bin_number = int(round(target / resolution))
    if bin_number % 2 == 0:
        bin_number += 1
    return bin_number * resolution
