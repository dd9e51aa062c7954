"""Trim search and threshold measurement of the three comparators, one decision a clock cycle.

A comparator's threshold is the differential input (volts, at its own inputs) at which its decision
flips. decide({name: (code, input)}) runs one clock cycle of the core and returns {name: True where the
input lies above the threshold}. Each comparator follows its own search, written as a generator that
yields settings and receives decisions, and drive() runs the three side by side, so a run lasts as
many cycles as its longest search.

A search may also yield PHASE before it moves to another code. drive() then holds it on its last setting
until every search has reached its PHASE or ended, and moves them together, so that a run which gives a
new code a settling cycle of its own pays for one such cycle a move, not one a comparator.
"""

import math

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

# where the offset-only search looks first for the raw threshold at code 16, and the bracket of its
# residual: a twentieth of the 0.66 mV step, against a row of 1.9 mV
RAW_GUESS = 4e-3
OFFSET_FINE = 40e-6

# the level that each comparator's code is trimmed against
LEVEL = {"hi": GUARD, "mid": 0.0, "lo": -GUARD}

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


PHASE = object()


def drive(decide, searches):
    """Runs one search generator per comparator, all in the same cycles, and returns their results.
    A comparator whose search has ended, or waits at PHASE, repeats its last setting until the others
    end or reach their PHASE as well."""
    results = {}
    settings = {}
    waiting = set()
    last = {}

    def advance(name, answer):
        try:
            setting = searches[name].send(answer)
        except StopIteration as done:
            results[name] = done.value
            settings.pop(name, None)
            return
        if setting is PHASE:
            waiting.add(name)
            settings.pop(name, None)
        else:
            settings[name] = last[name] = setting

    for name in COMPARATORS:
        advance(name, None)
    while settings or waiting:
        if not settings:
            for name in sorted(waiting):
                waiting.discard(name)
                advance(name, None)
            continue
        decided = decide({name: settings.get(name, last.get(name, (NEUTRAL, 0.0))) for name in COMPARATORS})
        if set(decided) != set(COMPARATORS) or not all(isinstance(decided[name], bool) for name in COMPARATORS):
            raise TrimError(f"a cycle returned {decided}")
        for name in list(settings):
            advance(name, decided[name])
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


def locate(bounds, code, guess, resolution, limits=None):
    """Threshold at a code, bracketed to `resolution`. A side that no decision bounds yet starts from
    the guess (low, high). When a decision shows the threshold beyond an end of the guess, the next one
    looks twice as far out at once. With limits (lowest, highest) no input goes beyond them, and once a
    decision shows the threshold outside them the search gives up and returns None."""
    low_guess, high_guess = guess
    width = max(high_guess - low_guess, resolution)
    while True:
        below, above = bounds.get(code)
        if limits is not None and (above is not None and above <= limits[0] or below is not None and below >= limits[1]):
            return None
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
        if limits is not None:
            value = min(max(value, limits[0]), limits[1])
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
    level = LEVEL[name]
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


class Asker:
    """Questions to one comparator that remember every answer in its Bounds and yield PHASE before
    they move to another code."""

    def __init__(self, bounds, code=NEUTRAL):
        self.bounds = bounds
        self.code = code

    def move(self, code):
        if not 0 <= code < CODES:
            raise TrimError(f"offset outside the trim range (code {code})")
        if code != self.code:
            yield PHASE
            self.code = code

    def higher(self, code, value):
        """True where the threshold at code lies above value, from the bounds if they tell, else from
        one decision."""
        below, above = self.bounds.get(code)
        if below is not None and below >= value:
            return True
        if above is not None and above <= value:
            return False
        yield from self.move(code)
        decided_above = yield (code, value)
        self.bounds.add(code, value, decided_above)
        return not decided_above

    def locate(self, code, guess, resolution, limits=None):
        yield from self.move(code)
        return (yield from locate(self.bounds, code, guess, resolution, limits))


def offset_one(name, bounds, rising, resolution=OFFSET_FINE):
    """Code of one comparator by the same rule as trim_one, found from its raw threshold at code 16
    instead of a bisection over the codes, and its residual there.

    The raw threshold predicts the code through the nominal step. The decisions at the levels of the
    rule on that code and on its neighbour confirm it, or move it a code at a time, so the code
    changes about twice in all rather than five times. Returns the code, the code across
    zero from it, where its residual lies (low, high), and {"residual", "raw"}."""
    sign = 1 if rising else -1
    level = LEVEL[name]
    half = STEP_GUESS / 2
    ask = Asker(bounds)
    raw = yield from ask.locate(NEUTRAL, (-RAW_GUESS, RAW_GUESS), COARSE)
    # steps from code 16 to the first threshold at or above the level
    steps = math.ceil((level - raw) / STEP_GUESS)
    upper = NEUTRAL + sign * steps
    if name == "hi" or name == "mid" and raw + steps * STEP_GUESS < half:
        code, role = upper, "upper"
    else:
        code, role = upper - sign, "lower"
    for _ in range(2 * CODES):
        if role == "upper":
            # the threshold here lies at or above the level (and below half a step for the middle one)
            if not (yield from ask.higher(code, level)):
                code, role = (code + sign, "upper") if name == "hi" else (code, "lower")
                continue
            if name == "mid" and (yield from ask.higher(code, half)):
                code, role = code - sign, "lower"
                continue
            window = (level, level + 1.1 * STEP_GUESS) if name == "hi" else (0.0, half)
            # a threshold more than a long step above the level leaves the neighbour above it too
            limits = (level, level + 1.1 * STEP_GUESS)
        else:
            if (yield from ask.higher(code, level)):
                code, role = (code - sign, "lower") if name == "lo" else (code, "upper")
                continue
            window = (level - 1.1 * STEP_GUESS, level) if name == "lo" else (-half, 0.0)
            # likewise below, where the neighbour must reach the level, or half a step
            limits = (level - 1.1 * STEP_GUESS, level) if name == "lo" else (half - 1.1 * STEP_GUESS, 0.0)
        # narrow the window to where the raw threshold and the nominal step put the residual
        away = abs(code - NEUTRAL)
        guess = raw + sign * (code - NEUTRAL) * STEP_GUESS
        spread = 0.15e-3 + 0.12 * away * STEP_GUESS
        low, high = max(window[0], guess - spread), min(window[1], guess + spread)
        if low >= high:
            low, high = window
        # the residual first, since the prediction is mostly right and the neighbour is one more move;
        # a threshold beyond the limits goes straight to the neighbour, which then mostly moves the code
        residual = yield from ask.locate(code, (low, high), resolution, limits)
        # the neighbour across the level confirms the code: below the level where this code is the
        # upper one; where it is the lower one, at or above the level, and for the middle comparator
        # at or above half a step, which puts it above zero as well
        if role == "upper":
            across = code - sign
            confirmed = not (yield from ask.higher(across, level))
        else:
            across = code + sign
            confirmed = (yield from ask.higher(across, half if name == "mid" else level))
        if confirmed:
            if residual is None:
                # a step longer than 1.1 nominal ones: the residual lies beyond the limits
                residual = yield from ask.locate(code, window, resolution)
            return code, across, window, {"residual": residual, "raw": raw}
        code = across
        if name == "mid":
            # the new code takes the upper role where it lies at or above zero; the next pass asks
            # the rest
            role = "upper" if (yield from ask.higher(code, level)) else "lower"
    raise TrimError(f"{name}: no code settles the rule")


def offset_search(decide, rising, bounds=None, resolution=OFFSET_FINE):
    """Trim codes of the three comparators by offset_one, the code across zero from each, where each
    residual lies, and {name: {"residual", "raw"}}, all at the condition of the run."""
    bounds = bounds if bounds is not None else {name: Bounds() for name in COMPARATORS}
    found = drive(decide, {name: offset_one(name, bounds[name], rising, resolution) for name in COMPARATORS})
    codes = {name: found[name][0] for name in COMPARATORS}
    across = {name: found[name][1] for name in COMPARATORS}
    expected = {name: found[name][2] for name in COMPARATORS}
    return codes, across, expected, {name: found[name][3] for name in COMPARATORS}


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


def step_one(bounds, code, across, rising, expected, at):
    """Residual at the trim code and the step to the code across zero from it, both bracketed to FINE,
    for a run that gives a new code a settling cycle: the comparator starts on code `at`, takes the
    one of the two codes that it stands on first, and moves once. Returns {"residual", "step"}."""
    sign = 1 if rising else -1
    direction = sign * (across - code)
    low, high = expected
    ask = Asker(bounds, at)

    def neighbour(residual):
        near, far = residual + direction * 0.5 * STEP_GUESS, residual + direction * 1.45 * STEP_GUESS
        return (yield from ask.locate(across, (min(near, far), max(near, far)), FINE))

    if at == across:
        below, above = bounds.get(code)
        centre = (below + above) / 2 if below is not None and above is not None else (low + high) / 2
        threshold = yield from neighbour(centre)
        residual = yield from ask.locate(code, (low - DRIFT, high + DRIFT), FINE)
    else:
        residual = yield from ask.locate(code, (low - DRIFT, high + DRIFT), FINE)
        threshold = yield from neighbour(residual)
    return {"residual": residual, "step": abs(threshold - residual)}


def measure_steps(decide, codes, across, rising, expected, at, bounds=None):
    """Figures of each comparator by step_one, with `at` the code that each one stands on."""
    bounds = bounds if bounds is not None else {name: Bounds() for name in COMPARATORS}
    return drive(decide, {name: step_one(bounds[name], codes[name], across[name], rising, expected[name], at[name])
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
