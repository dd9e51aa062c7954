import numpy as np
import pytest

from livtri import linearity
from livtri.codes import FULL, H_VOLTS, LSB_VOLTS


def ramp_codes(moved=None, shift=0.0, per_code=32):
    """Ideal transitions, one of them moved by shift LSB, and the codes of a ramp across them."""
    transitions = (2 * np.arange(1, FULL) - FULL) * H_VOLTS
    if moved is not None:
        transitions[moved - 1] += shift * LSB_VOLTS
    vin = (np.arange(-FULL * per_code // 2, FULL * per_code // 2) + 0.5) * LSB_VOLTS / per_code
    return vin, np.searchsorted(transitions, vin)


def test_ideal_ramp():
    found = linearity.measure(*ramp_codes())
    assert np.abs(found.dnl).max() < 0.04 and np.abs(found.inl).max() < 0.04
    assert found.transitions[511] == pytest.approx(0.0, abs=LSB_VOLTS / 32)
    assert found.missing == []


def test_one_transition_moved_up():
    # transition 512 half an LSB late: code 511 is wide, code 512 narrow, INL +0.5 there
    found = linearity.measure(*ramp_codes(moved=512, shift=0.5))
    assert found.dnl[511 - 1] == pytest.approx(0.5, abs=0.04)
    assert found.dnl[512 - 1] == pytest.approx(-0.5, abs=0.04)
    assert found.inl[512 - 1] == pytest.approx(0.5, abs=0.04)
    found = linearity.measure(*ramp_codes(moved=300, shift=-0.25))
    assert found.dnl[299 - 1] == pytest.approx(-0.25, abs=0.04)
    assert found.dnl[300 - 1] == pytest.approx(0.25, abs=0.04)
    assert found.inl[300 - 1] == pytest.approx(-0.25, abs=0.04)


def test_missing_code():
    found = linearity.measure(*ramp_codes(moved=700, shift=1.2))
    assert found.missing == [700]
    assert found.dnl[700 - 1] == pytest.approx(-1.0, abs=0.04)


def test_garbled_ramp_fails():
    vin, codes = ramp_codes()
    with pytest.raises(linearity.RampError):
        linearity.measure(vin[:-1], codes)
    with pytest.raises(linearity.RampError):
        linearity.measure(vin[::-1], codes)
    with pytest.raises(linearity.RampError):
        linearity.measure(vin[1000:-1000], codes[1000:-1000])
    bad = vin.copy()
    bad[10] = np.nan
    with pytest.raises(linearity.RampError):
        linearity.measure(bad, codes)
    with pytest.raises(linearity.RampError):
        linearity.measure(vin, codes.astype(float))
