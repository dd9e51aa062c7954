"""Ideal codes, the eight test inputs and the conversion log."""

import math
import re

BITS = 10
FULL = 1 << BITS           # full scale in h
VREF = 1.0
H_VOLTS = VREF / FULL      # one h, half an LSB, differential
LSB_VOLTS = 2 * H_VOLTS


def ideal_code(vin_diff):
    """Ideal output code of a differential input in volts."""
    code = math.floor((vin_diff / H_VOLTS + FULL) / 2)
    return min(max(code, 0), FULL - 1)


def eight_inputs():
    """The eight conversion inputs in volts, with what each one tests."""
    def boundary(code):
        return (2 * code - FULL) * H_VOLTS
    quarter = LSB_VOLTS / 4
    return [
        ("0.25 LSB below 511/512", boundary(512) - quarter),
        ("0.25 LSB above 511/512", boundary(512) + quarter),
        ("0.25 LSB above 255/256", boundary(256) + quarter),
        ("0.25 LSB below 767/768", boundary(768) - quarter),
        ("0.25 LSB above 127/128", boundary(128) + quarter),
        ("centre of code 2", boundary(2) + LSB_VOLTS / 2),
        ("centre of code 640", boundary(640) + LSB_VOLTS / 2),
        ("centre of code 1021", boundary(1021) + LSB_VOLTS / 2),
    ]


STEP = re.compile(r"^livtri step (\d+) decisions ([01x]{3}) vm (-?\d+) time_ns ([\d.]+)\s*$")
RESULT = re.compile(r"^livtri result (\d+) time_ns ([\d.]+)\s*$")
SAMPLING = re.compile(r"^livtri sampling time_ns ([\d.]+)\s*$")


class LogError(ValueError):
    pass


def read_log(text):
    """Conversions from the sequencer's log: a list of dicts with steps, result and time."""
    conversions, steps, sampling = [], [], None
    for line in text.splitlines():
        if not line.startswith("livtri "):
            continue
        if match := STEP.match(line):
            if "x" in match[2]:
                raise LogError(f"unknown decision: {line}")
            steps.append({"step": int(match[1]), "decisions": match[2], "vm": int(match[3]), "time_ns": float(match[4])})
        elif match := RESULT.match(line):
            conversions.append({"steps": steps, "code": int(match[1]), "time_ns": float(match[2])})
            steps = []
        elif match := SAMPLING.match(line):
            sampling = float(match[1]) if sampling is None else sampling
        else:
            raise LogError(f"unparsed log line: {line}")
    return conversions, sampling


def threshold_step(step):
    """Vr(n) in h: 512 h at step 1, halving down to 1 h at the correction step."""
    if not 1 <= step <= BITS:
        raise LogError(f"no step {step} in a {BITS}-bit conversion")
    return 1 << (BITS - step)


def implied_shifts(steps, vin):
    """Largest shift of each comparator's threshold, in h, that the decisions force.

    An outer threshold that reads the input on the wrong side of Vm +- Vr must have moved inward
    by at least the distance between them, so "hi" and "lo" are inward shifts (0 when every
    decision agrees with the ideal threshold) and "mid" is the largest distance either way."""
    if not steps:
        raise LogError("a conversion with no steps")
    x = vin / H_VOLTS
    shift = {"hi": 0.0, "mid": 0.0, "lo": 0.0}
    for step in steps:
        vm, vr = step["vm"], threshold_step(step["step"])
        decisions = step["decisions"]
        if len(decisions) != 3 or set(decisions) - {"0", "1"}:
            raise LogError(f"step {step['step']}: decisions {decisions!r}")
        above_hi, above_mid, above_lo = (bit == "1" for bit in decisions)
        if above_hi:
            shift["hi"] = max(shift["hi"], vm + vr - x)
        if not above_lo:
            shift["lo"] = max(shift["lo"], x - (vm - vr))
        shift["mid"] = max(shift["mid"], (vm - x) if above_mid else (x - vm))
    return shift


def errors(codes, inputs):
    """Code error in LSB of each conversion against the ideal code of its input."""
    if len(codes) != len(inputs):
        raise LogError(f"{len(codes)} codes for {len(inputs)} inputs")
    return [code - ideal_code(vin) for code, vin in zip(codes, inputs)]
