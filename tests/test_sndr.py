import math

import numpy as np
import pytest

from livtri import sndr

N = sndr.RECORD
CYCLES = sndr.coherent_cycles(0.9e6, 2e6)


def tone(amplitude=1.0, noise=0.0, harmonic=0.0, order=3, cycles=CYCLES, seed=5):
    t = np.arange(N)
    rng = np.random.default_rng(seed)
    white = noise * rng.standard_normal(N)
    record = (amplitude * np.sin(2 * np.pi * cycles * t / N + 0.3)
              + harmonic * np.sin(2 * np.pi * order * cycles * t / N + 1.1) + white + 512.0)
    return record, white


def test_coherent_cycles_near_0p9_mhz():
    assert CYCLES == 1843
    assert sndr.coherent_cycles(0.5e6, 2e6) == 1025
    with pytest.raises(sndr.RecordError):
        sndr.coherent_cycles(1.2e6, 2e6)


def test_known_noise_and_harmonic():
    record, white = tone(amplitude=400.0, noise=0.8, harmonic=0.5)
    found = sndr.measure(record, CYCLES)
    expected = 10 * math.log10(400.0 ** 2 / 2 / (white.var() + 0.5 ** 2 / 2))
    assert found.sndr_db == pytest.approx(expected, abs=0.1)
    assert found.signal == pytest.approx(400.0 ** 2 / 2, rel=1e-3)
    assert found.distortion == pytest.approx(0.5 ** 2 / 2, rel=0.1)
    assert found.noise == pytest.approx(white.var(), rel=0.02)
    assert found.enob == pytest.approx((expected - 1.76) / 6.02, abs=0.02)


def test_noise_and_distortion_kept_apart():
    # twice the noise costs 6 dB of SNR and leaves THD alone
    one, _ = tone(amplitude=400.0, noise=0.3, harmonic=1.0)
    two, _ = tone(amplitude=400.0, noise=0.6, harmonic=1.0)
    first, second = sndr.measure(one), sndr.measure(two)
    assert first.snr_db - second.snr_db == pytest.approx(6.02, abs=0.05)
    assert first.thd_db == pytest.approx(second.thd_db, abs=0.1)
    assert first.thd_db == pytest.approx(20 * math.log10(1.0 / 400.0), abs=0.1)


def test_folded_harmonic_counts_as_distortion():
    # the 2nd harmonic of bin 1843 folds to bin 410
    record, _ = tone(amplitude=400.0, noise=0.01, harmonic=2.0, order=2)
    found = sndr.measure(record)
    assert found.distortion == pytest.approx(2.0, rel=0.01)
    assert found.thd_db == pytest.approx(20 * math.log10(2.0 / 400.0), abs=0.05)


def test_tone_that_is_not_coherent_fails():
    t = np.arange(N)
    with pytest.raises(sndr.RecordError, match="not coherent"):
        sndr.measure(400 * np.sin(2 * np.pi * (CYCLES + 0.3) * t / N))
    record, _ = tone(cycles=CYCLES + 2)
    with pytest.raises(sndr.RecordError, match="not at"):
        sndr.measure(record, CYCLES)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(sndr.RecordError):
        sndr.read_record(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("512\n5l2\n" * (N // 2))
    with pytest.raises(sndr.RecordError):
        sndr.read_record(garbled)
    short = tmp_path / "short.txt"
    short.write_text("512\n" * (N - 1))
    with pytest.raises(sndr.RecordError):
        sndr.read_record(short)
    record, _ = tone()
    record[17] = np.nan
    with pytest.raises(sndr.RecordError):
        sndr.measure(record)
    with pytest.raises(sndr.RecordError):
        sndr.measure(record[:-1])
    with pytest.raises(sndr.RecordError):
        sndr.measure(["512"] * (N - 1) + ["x"])
    with pytest.raises(sndr.RecordError):
        sndr.measure(np.full(N, 512.0))


def test_record_from_file(tmp_path):
    record, _ = tone(amplitude=400.0, noise=0.3)
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(f"{value:.9f}" for value in record))
    assert sndr.measure(sndr.read_record(path)).sndr_db == pytest.approx(sndr.measure(record).sndr_db, abs=1e-6)
