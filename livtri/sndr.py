"""SNDR, its noise and distortion terms, and ENOB of a coherent tone record."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

RECORD = 4096
HARMONICS = 9            # the 2nd to the 9th
LEAKAGE_DBC = -40.0      # the most a bin beside the tone may hold


class RecordError(ValueError):
    pass


@dataclass(frozen=True)
class Spectrum:
    cycles: int
    signal: float
    noise: float
    distortion: float

    @property
    def sndr_db(self):
        return 10 * math.log10(self.signal / (self.noise + self.distortion))

    @property
    def snr_db(self):
        return 10 * math.log10(self.signal / self.noise)

    @property
    def thd_db(self):
        return 10 * math.log10(self.distortion / self.signal)

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def coherent_cycles(frequency, rate, length=RECORD):
    """Odd whole number of tone cycles nearest to frequency, so the record holds every code phase."""
    cycles = round(frequency / rate * length)
    if cycles % 2 == 0:
        cycles += 1 if frequency / rate * length >= cycles else -1
    if not 0 < cycles < length // 2:
        raise RecordError(f"{frequency} Hz at {rate} S/s has no coherent tone in {length} samples")
    return cycles


def folded(bin_index, length):
    bin_index %= length
    return min(bin_index, length - bin_index)


def measure(record, cycles=None, length=RECORD):
    """Signal, noise and distortion powers of a coherent tone record.

    The tone must sit exactly on one bin (cycles, when given) with no rectangular-window leakage
    beside it, because the measurement uses no window."""
    try:
        samples = np.asarray(record, dtype=float)
    except (TypeError, ValueError) as error:
        raise RecordError(f"a record of numbers is needed: {error}") from error
    if samples.ndim != 1 or len(samples) != length:
        raise RecordError(f"a record of {length} samples is needed, not shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise RecordError("the record holds a value that is not finite")

    # mean-square power of each bin, so a sine of amplitude A reads A^2 / 2
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2 / length ** 2
    power[1:-1] *= 2
    peak = int(np.argmax(power[1:]) + 1)
    if cycles is not None and peak != cycles:
        raise RecordError(f"the tone is at bin {peak}, not at {cycles}")
    if power[peak] <= 0:
        raise RecordError("the record holds no tone")
    for neighbour in (peak - 2, peak - 1, peak + 1, peak + 2):
        if 0 < neighbour < len(power) and 10 * math.log10(power[neighbour] / power[peak] + 1e-30) > LEAKAGE_DBC:
            raise RecordError(f"the tone at bin {peak} leaks into bin {neighbour}, so it is not coherent")

    harmonic_bins = {folded(order * peak, length) for order in range(2, HARMONICS + 1)} - {0, peak}
    signal = power[peak]
    distortion = sum(power[index] for index in harmonic_bins)
    noise = power[1:].sum() - signal - distortion
    return Spectrum(peak, signal, noise, distortion)


def read_record(path, length=RECORD):
    """Codes of a record, one number a line."""
    path = Path(path)
    try:
        lines = path.read_text().split()
    except OSError as error:
        raise RecordError(f"cannot read the record {path}: {error.strerror}") from error
    try:
        values = [float(line) for line in lines]
    except ValueError as error:
        raise RecordError(f"{path}: {error}") from error
    if len(values) != length:
        raise RecordError(f"{path}: {len(values)} samples, not {length}")
    return np.array(values)
