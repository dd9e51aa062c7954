"""Wake-up time from the wake-up bench's log."""

from . import codes as adc
from .spice import PERIOD

TOLERANCE_LSB = 2


class WakeError(ValueError):
    pass


def wake_us(conversions, first_sampling_ns, vin, tolerance=TOLERANCE_LSB):
    """Release to the start of sampling of the first conversion within tolerance of the ideal code."""
    if first_sampling_ns <= 0:
        raise WakeError(f"first sampling at {first_sampling_ns} ns, not after the release")
    if not conversions:
        raise WakeError("no conversion in the log")
    ideal = adc.ideal_code(vin)
    for index, conversion in enumerate(conversions):
        if abs(conversion["code"] - ideal) <= tolerance:
            return (first_sampling_ns * 1e-9 + index * (adc.BITS + 2) * PERIOD) * 1e6
    raise WakeError(f"no conversion within {tolerance} LSB of code {ideal}: {[c['code'] for c in conversions]}")
