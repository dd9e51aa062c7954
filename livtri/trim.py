"""Trim search and threshold measurement of the three comparators, one decision a clock cycle.

A comparator's threshold is the differential input (volts, at its own inputs) at which its decision
flips. decide({name: (code, input)}) runs one clock cycle of the core and returns {name: True where the
input lies above the threshold}. Each comparator follows its own search, written as a generator that
yields settings and receives decisions, and drive() runs the three side by side, so a run lasts as
many cycles as its longest search.
"""

CODES = 32
NEUTRAL = 16
COMPARATORS = ("hi", "mid", "lo")

STEP_GUESS = 0.65e-3
REACH = 30e-3              # no threshold is sought beyond this
FINE = 10e-6               # bracket of the residual and step thresholds
COARSE = 80e-6             # bracket of the raw and end-of-range thresholds
DRIFT = 0.1e-3             # guessed move of a threshold from 27 C to a corner
RANGE_ERROR = 0.6e-3       # guessed error of the code 0 threshold from the step
ENDS_ERROR = 0.2e-3        # guessed error of the code 31 threshold from code 0

# The outer comparators are trimmed against +-50 uV rather than 0: a nominal threshold moves by 10 to
# 20 uV from 27 C to a corner, which must not turn an outer threshold inward.
GUARD = 50e-6

# once the bracket is down to this share of a guess with one end still untested, that end is tried
END_TEST = 0.25


class TrimError(RuntimeError):
    pass


class Bounds:
    """What the decisions so far tell about each code's threshold: the highest input decided below it
    and the lowest input decided above it."""

    def __init__(self):
        self.known = {}

    def add(self, code, value, above):
        below_value, above_value = self.get(code)
        if above:
            if below_value is not None and value <= below_value:
                raise TrimError(f"code {code}: {value * 1e3:.4f} mV decided above, {below_value * 1e3:.4f} mV below")
            if above_value is None or value < above_value:
                above_value = value
        else:
            if above_value is not None and value >= above_value:
                raise TrimError(f"code {code}: {value * 1e3:.4f} mV decided below, {above_value * 1e3:.4f} mV above")
            if below_value is None or value > below_value:
                below_value = value
        self.known[code] = (below_value, above_value)

    def get(self, code):
        return self.known.get(code, (None, None))

    def threshold(self, code):
        below_value, above_value = self.get(code)
        if below_value is None or above_value is None:
            raise TrimError(f"code {code}: the threshold is not bracketed")
        return (below_value + above_value) / 2


def drive(decide, searches):
    """Runs one search generator per comparator, all in the same cycles, and returns their results.
    A comparator whose search has ended repeats its last setting until the others end."""
    results = {}
    settings = {}
    for name in COMPARATORS:
        try:
            settings[name] = next(searches[name])
        except StopIteration as done:
            results[name] = done.value
    last = dict(settings)
    while settings:
        decided = decide({name: settings.get(name, last.get(name, (NEUTRAL, 0.0))) for name in COMPARATORS})
        if set(decided) != set(COMPARATORS) or not all(isinstance(decided[name], bool) for name in COMPARATORS):
            raise TrimError(f"a cycle returned {decided}")
        for name in list(settings):
            try:
                settings[name] = searches[name].send(decided[name])
                last[name] = settings[name]
            except StopIteration as done:
                results[name] = done.value
                del settings[name]
    return results


def boundary(bounds, rising, level=0.0):
    """Code b with threshold(b - 1) < level <= threshold(b) where thresholds rise with the code, or
    threshold(b - 1) >= level > threshold(b) where they fall, by bisection at that input (five cycles)."""
    low, high = 0, CODES
    while low < high:
        middle = (low + high) // 2
        above = yield (middle, level)
        bounds.add(middle, level, above)
        # below the boundary the input lies above a rising threshold
        if above == rising:
            low = middle + 1
        else:
            high = middle
    if low in (0, CODES):
        raise TrimError(f"offset outside the trim range (boundary code {low})")
    return low


def locate(bounds, code, guess, resolution):
    """Threshold at a code, bracketed to `resolution`. A side that no decision bounds yet starts from
    the guess (low, high). When a decision shows the threshold beyond an end of the guess, the next one
    looks twice as far out at once."""
    low_guess, high_guess = guess
    width = max(high_guess - low_guess, resolution)
    while True:
        below, above = bounds.get(code)
        if below is not None and above is not None and above - below <= resolution:
            return (below + above) / 2
        if below is None and above is not None and above <= low_guess:
            width *= 2
            value = low_guess = above - width
        elif above is None and below is not None and below >= high_guess:
            width *= 2
            value = high_guess = below + width
        else:
            low = below if below is not None else low_guess
            high = above if above is not None else high_guess
            if high - low <= resolution or (below is None) != (above is None) and high - low <= END_TEST * width:
                value = low if below is None else high
            else:
                value = (low + high) / 2
        if abs(value) > REACH:
            raise TrimError(f"code {code}: threshold outside +-{REACH * 1e3:.0f} mV")
        above_now = yield (code, value)
        bounds.add(code, value, above_now)


def trim_one(name, bounds, rising):
    """Code of one comparator by the outward rule, the code across zero from it, and where its threshold
    is expected, (low, high).

    The middle comparator takes the code nearest zero, the upper one the code whose threshold lies
    between GUARD and one step above it, and the lower one between -GUARD and one step below, so
    that the outer thresholds can only move outward."""
    level = {"hi": GUARD, "mid": 0.0, "lo": -GUARD}[name]
    b = yield from boundary(bounds, rising, level)
    upper, lower = (b, b - 1) if rising else (b - 1, b)
    if name == "hi":
        return upper, lower, (level, level + 1.1 * STEP_GUESS)
    if name == "lo":
        return lower, upper, (level - 1.1 * STEP_GUESS, level)
    # one decision settles the nearer side, against half a nominal step
    nearer_upper = yield (upper, STEP_GUESS / 2)
    bounds.add(upper, STEP_GUESS / 2, nearer_upper)
    if nearer_upper:
        return upper, lower, (0.0, STEP_GUESS / 2)
    return lower, upper, (-STEP_GUESS / 2, 0.0)


def search(decide, rising, bounds=None):
    """Trim codes of the three comparators, the code across zero from each, and where each residual
    lies at 27 C. bounds, one Bounds a comparator, keeps every decision."""
    bounds = bounds if bounds is not None else {name: Bounds() for name in COMPARATORS}
    found = drive(decide, {name: trim_one(name, bounds[name], rising) for name in COMPARATORS})
    codes = {name: found[name][0] for name in COMPARATORS}
    across = {name: found[name][1] for name in COMPARATORS}
    expected = {name: found[name][2] for name in COMPARATORS}
    return codes, across, expected


def measure_one(bounds, code, across, rising, expected, full=True):
    """Residual at the trim code, the step to the code across zero, the raw threshold at code 16 and
    the thresholds at codes 0 and 31, each from the fewest decisions that bracket it well enough.
    Without `full`, only the residual and the raw threshold, guessed from the nominal step."""
    sign = 1 if rising else -1
    low, high = expected
    residual = yield from locate(bounds, code, (low - DRIFT, high + DRIFT), FINE)
    below, above = bounds.get(code)
    if below < 0 < above:
        # the outward rows ask on which side of zero the threshold lies, so the bracket gets zero as an end
        above_zero = yield (code, 0.0)
        bounds.add(code, 0.0, above_zero)
        residual = bounds.threshold(code)
    if not full:
        expected = residual + sign * (NEUTRAL - code) * STEP_GUESS
        spread = 0.15e-3 + 0.12 * abs(NEUTRAL - code) * STEP_GUESS
        raw = yield from locate(bounds, NEUTRAL, (expected - spread, expected + spread), COARSE)
        return {"residual": residual, "raw": raw}
    direction = sign * (across - code)
    near, far = residual + direction * 0.5 * STEP_GUESS, residual + direction * 1.45 * STEP_GUESS
    neighbour = yield from locate(bounds, across, (min(near, far), max(near, far)), FINE)
    step = abs(neighbour - residual)
    # Over several codes one step misleads by its own mismatch (up to 30% at a major carry), so the
    # nominal step carries most of the weight there.
    away = abs(NEUTRAL - code)
    average = 0.25 * step + 0.75 * STEP_GUESS
    expected = residual + sign * (NEUTRAL - code) * average
    spread = 0.15e-3 + 0.06 * away * STEP_GUESS
    raw = yield from locate(bounds, NEUTRAL, (expected - spread, expected + spread), COARSE)
    if away >= 4:
        average = abs(residual - raw) / away
    expected = raw - sign * NEUTRAL * average
    lowest = yield from locate(bounds, 0, (expected - RANGE_ERROR, expected + RANGE_ERROR), COARSE)
    # code 31 steers 15 of the 16 units that code 0 steers, the other way
    expected = raw + (raw - lowest) * (CODES - 1 - NEUTRAL) / NEUTRAL
    highest = yield from locate(bounds, CODES - 1, (expected - ENDS_ERROR, expected + ENDS_ERROR), COARSE)
    return {"residual": residual, "step": step, "raw": raw, "lowest": lowest, "highest": highest}


def measure(decide, codes, across, rising, expected, bounds=None, full=True):
    """Figures of each comparator at its trim code, see measure_one."""
    bounds = bounds if bounds is not None else {name: Bounds() for name in COMPARATORS}
    return drive(decide, {name: measure_one(bounds[name], codes[name], across[name], rising, expected[name], full)
                          for name in COMPARATORS})


def offset_figures(codes, found):
    """The printed figures of an offset-only run: each comparator's code, residual and raw threshold,
    then the worst residual and the worst raw threshold of the three."""
    out = {}
    for name in COMPARATORS:
        out[f"code_{name}"] = codes[name]
        out[f"residual_{name}_mv"] = found[name]["residual"] * 1e3
        out[f"raw_{name}_mv"] = found[name]["raw"] * 1e3
    out["offset_mv"] = max(abs(found[name]["residual"]) for name in COMPARATORS) * 1e3
    out["offset_raw_mv"] = max(abs(found[name]["raw"]) for name in COMPARATORS) * 1e3
    return out


def figures(codes, found, alpha, lsb):
    """The printed figures of the trim bench, in order: each comparator's, then the worst of the three."""
    out = {}
    for name in COMPARATORS:
        result = found[name]
        out[f"code_{name}"] = codes[name]
        out[f"residual_{name}_mv"] = result["residual"] * 1e3
        out[f"raw_{name}_mv"] = result["raw"] * 1e3
        out[f"step_{name}_mv"] = result["step"] * 1e3
        # range of the correction: how far the trim moves the threshold from code 16
        out[f"range_low_{name}_mv"] = (result["lowest"] - result["raw"]) * 1e3
        out[f"range_high_{name}_mv"] = (result["highest"] - result["raw"]) * 1e3
        out[f"alpha_{name}"] = alpha[name]
        out[f"residual_{name}_lsb"] = result["residual"] / alpha[name] / lsb
    residual = {name: found[name]["residual"] for name in COMPARATORS}
    step = [found[name]["step"] for name in COMPARATORS]
    out["offset_mv"] = max(abs(value) for value in residual.values()) * 1e3
    out["offset_raw_mv"] = max(abs(found[name]["raw"]) for name in COMPARATORS) * 1e3
    out["offset_input_lsb"] = max(abs(residual[name]) / alpha[name] for name in COMPARATORS) / lsb
    out["trim_step_mv"] = min(step) * 1e3
    out["trim_step_max_mv"] = max(step) * 1e3
    out["trim_range_down_mv"] = min(found[name]["raw"] - found[name]["lowest"] for name in COMPARATORS) * 1e3
    out["trim_range_up_mv"] = min(found[name]["highest"] - found[name]["raw"] for name in COMPARATORS) * 1e3
    # outward rule: the upper residual must not be negative, the lower one not positive
    out["hi_residual_sign"] = 1 if residual["hi"] >= 0 else -1
    out["lo_residual_sign"] = -1 if residual["lo"] <= 0 else 1
    out["outer_residuals_outward"] = int(residual["hi"] >= 0 and residual["lo"] <= 0)
    return out
