"""Trim search of the three comparators by bisection, and threshold measurement.

A comparator's threshold is the differential input (volts, at its own inputs) at which its
decision flips. A run takes, for every comparator, a list of (trim code, input) pairs, one per
clock cycle, and returns the decisions (True: input above threshold) in the same shape.
"""

CODES = 32
NEUTRAL = 16
COMPARATORS = ("hi", "mid", "lo")


class TrimError(RuntimeError):
    pass


def bisect_codes(run, rising):
    """Boundary code b of each comparator: threshold(b - 1) < 0 <= threshold(b) where thresholds rise
    with the code (rising = True), or threshold(b - 1) >= 0 > threshold(b) where they fall.
    b is 0 or CODES where zero lies outside the range."""
    low = {name: 0 for name in COMPARATORS}
    high = {name: CODES for name in COMPARATORS}
    while any(low[name] < high[name] for name in COMPARATORS):
        middle = {name: (low[name] + high[name]) // 2 for name in COMPARATORS}
        decided = run({name: [(min(middle[name], CODES - 1), 0.0)] for name in COMPARATORS})
        for name in COMPARATORS:
            if low[name] >= high[name]:
                continue
            above = _one(decided, name)
            # below the boundary the input 0 lies above a rising threshold
            if above == rising:
                low[name] = middle[name] + 1
            else:
                high[name] = middle[name]
    return low


def thresholds(run, codes, span=0.016, points=8, rounds=3):
    """Each comparator's threshold at its code, by narrowing a bracket with `points` inputs a round."""
    low = {name: -span for name in COMPARATORS}
    high = {name: span for name in COMPARATORS}
    for _ in range(rounds):
        inputs = {name: [low[name] + (high[name] - low[name]) * (k + 1) / (points + 1) for k in range(points)]
                  for name in COMPARATORS}
        decided = run({name: [(codes[name], value) for value in inputs[name]] for name in COMPARATORS})
        for name in COMPARATORS:
            answers = decided[name]
            if len(answers) != points:
                raise TrimError(f"{name}: {len(answers)} decisions for {points} inputs")
            below = [value for value, above in zip(inputs[name], answers) if not above]
            above = [value for value, above in zip(inputs[name], answers) if above]
            if below and above and max(below) > min(above):
                raise TrimError(f"{name}: decisions are not monotonic in the input: {answers}")
            if below:
                low[name] = max(below)
            if above:
                high[name] = min(above)
    for name in COMPARATORS:
        if high[name] >= span or low[name] <= -span:
            raise TrimError(f"{name}: threshold outside +-{span * 1e3:.1f} mV")
    return {name: (low[name] + high[name]) / 2 for name in COMPARATORS}


def search(run, rising):
    """Trim codes by the outward rule, with the residual thresholds and the local step.

    The middle comparator takes the code nearest zero, the upper one the code whose threshold
    lies between 0 and one step above, and the lower one between 0 and one step below, so
    that the outer thresholds can only move outward."""
    boundary = bisect_codes(run, rising)
    for name in COMPARATORS:
        if boundary[name] in (0, CODES):
            raise TrimError(f"{name}: offset outside the trim range (boundary code {boundary[name]})")
    # the two codes either side of zero
    upper_side = {name: boundary[name] if rising else boundary[name] - 1 for name in COMPARATORS}
    lower_side = {name: boundary[name] - 1 if rising else boundary[name] for name in COMPARATORS}
    above_zero = thresholds(run, upper_side)
    below_zero = thresholds(run, lower_side)
    step = {name: abs(above_zero[name] - below_zero[name]) for name in COMPARATORS}
    codes = {
        "hi": upper_side["hi"],
        "lo": lower_side["lo"],
        "mid": upper_side["mid"] if abs(above_zero["mid"]) <= abs(below_zero["mid"]) else lower_side["mid"],
    }
    residual = {
        "hi": above_zero["hi"],
        "lo": below_zero["lo"],
        "mid": above_zero["mid"] if codes["mid"] == upper_side["mid"] else below_zero["mid"],
    }
    return codes, residual, step


def _one(decided, name):
    answers = decided.get(name)
    if not answers or len(answers) != 1:
        raise TrimError(f"{name}: expected one decision, got {answers}")
    return answers[0]
