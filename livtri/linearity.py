"""Transition levels, DNL and INL of a converter from the codes of a slow uniform ramp."""

from dataclasses import dataclass

import numpy as np

from livtri.codes import FULL, LSB_VOLTS


class RampError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    transitions: np.ndarray     # input of each transition k-1 to k, k = 1..1023, in volts
    dnl: np.ndarray             # codes 1..1022, in LSB
    inl: np.ndarray             # transitions 1..1023 against the end-point line, in LSB
    missing: list


def measure(vin, codes):
    """Linearity from a ramp's inputs (volts, evenly spaced and rising) and its codes.

    A transition is placed where the count of codes below k runs out, so the ramp must start below
    the first transition and end above the last."""
    vin = np.asarray(vin, dtype=float)
    codes = np.asarray(codes)
    if vin.ndim != 1 or vin.shape != codes.shape or len(vin) < 2 * FULL:
        raise RampError(f"a ramp of at least {2 * FULL} inputs and as many codes is needed")
    if not np.all(np.isfinite(vin)) or not np.issubdtype(codes.dtype, np.integer):
        raise RampError("the ramp holds a value that is not finite or a code that is not an integer")
    step = np.diff(vin)
    if np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise RampError("the ramp inputs must rise in even steps")
    if codes.min() < 0 or codes.max() >= FULL:
        raise RampError("a code lies outside 0 to 1023")
    if codes[0] != 0 or codes[-1] != FULL - 1:
        raise RampError("the ramp must start at code 0 and end at code 1023")

    histogram = np.bincount(codes, minlength=FULL)
    below = np.cumsum(histogram)[:-1]
    transitions = vin[0] - step.mean() / 2 + below * step.mean()
    widths = np.diff(transitions) / LSB_VOLTS
    line = np.linspace(transitions[0], transitions[-1], len(transitions))
    inl = (transitions - line) / (transitions[-1] - transitions[0]) * (FULL - 2)
    return Linearity(transitions, widths - 1, inl, [int(code) for code in np.nonzero(histogram == 0)[0]])
