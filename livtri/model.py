"""Behavioural model of the three-comparator redundant SAR and its analog errors."""

import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from livtri import sndr
from livtri.codes import BITS, FULL, H_VOLTS, VREF

STEPS = BITS                     # nine steps and the correction step
HALF = FULL // 2
COMPARATORS = ("hi", "mid", "lo")
BOLTZMANN = 1.380649e-23


class ParameterError(ValueError):
    pass


# Algorithm of "Conversion Rate Improvement of SAR ADC with Digital Error Correction", section 2.1.
# We keep 2 Vm and 2 Vr(n) in half units of h, as the sequencer does, so the correction step stays exact.

def vr2(n):
    """2 Vr(n): Vr(1) = 512 h, halving every step, down to Vr(11) = h/2 after the correction step."""
    if not 1 <= n <= STEPS + 1:
        raise ValueError(f"no Vr({n}) in a {BITS}-bit conversion")
    return 1 << (BITS + 1 - n)


def count_of_ones(hi, mid, lo):
    return np.asarray(hi, dtype=np.int64) + np.asarray(mid, dtype=np.int64) + np.asarray(lo, dtype=np.int64)


def next_vm2(vm2, n, ones):
    """2 Vm(n+1) from Table 1 by the count of ones, saturated at +-(1024 - Vr(n+1)) h."""
    r = vr2(n + 1)
    table = np.array([-3 * r, -r, r, 3 * r], dtype=np.int64)
    moved = np.asarray(vm2, dtype=np.int64) + table[np.asarray(ones)]
    limit = 2 * FULL - r
    return np.clip(moved, -limit, limit)


def main_codes(vm2):
    """Main DAC codes p = 512 + ceil(Vm/2) and n = 512 - floor(Vm/2), so that p - n = Vm."""
    vm = np.asarray(vm2, dtype=np.int64) >> 1
    return HALF + ((vm + 1) >> 1), HALF - (vm >> 1)


def output_code(vm2):
    """dout = floor((Vm(11) + 1024 h) / 2 h), clamped to the code range."""
    return np.clip((np.asarray(vm2, dtype=np.int64) + 2 * FULL) >> 2, 0, FULL - 1)


def replay(decisions):
    """Code and the 2 Vm trail of one conversion from its ten (hi, mid, lo) decisions."""
    if len(decisions) != STEPS:
        raise ValueError(f"{len(decisions)} steps of decisions, not {STEPS}")
    vm2, trail = 0, [0]
    for n, (hi, mid, lo) in enumerate(decisions, start=1):
        vm2 = int(next_vm2(vm2, n, count_of_ones(hi, mid, lo)))
        trail.append(vm2)
    return int(output_code(vm2)), trail


# Parameters

@dataclass(frozen=True)
class Parameters:
    comparison_time_ns: float
    temperature_c: float
    input_common_mode_v: float
    sampling_capacitance_pf: float
    dac_tau_ns: float
    unit_capacitor_area_um2: float
    capacitor_mismatch_pct_um: float
    mismatch_seed: int
    noise_seed: int
    trim_step_mv: float
    offset_pattern: str
    attenuation: dict = field(default_factory=dict)
    offset_mv: dict = field(default_factory=dict)
    noise_uv_rms: dict = field(default_factory=dict)

    @classmethod
    def ideal(cls, **changes):
        """No noise, no mismatch, no offset and complete settling, with changes on top."""
        values = dict(
            comparison_time_ns=1000.0 / 48, temperature_c=27.0, input_common_mode_v=0.5,
            sampling_capacitance_pf=math.inf, dac_tau_ns=0.0, unit_capacitor_area_um2=1.3225,
            capacitor_mismatch_pct_um=0.0, mismatch_seed=1, noise_seed=2, trim_step_mv=0.67,
            offset_pattern="measured",
            attenuation={"hi": 0.65, "mid": 0.96, "lo": 0.65},
            offset_mv={"hi": 0.0, "mid": 0.0, "lo": 0.0},
            noise_uv_rms={"hi": 0.0, "mid": 0.0, "lo": 0.0},
        )
        values.update(changes)
        return checked(values)


# every key of the file: its type and the lowest and highest value it may take
NUMBERS = {
    "comparison_time_ns": (1e-3, 1e6),
    "temperature_c": (-273.15, 500.0),
    "input_common_mode_v": (0.0, 2.0),
    "sampling_capacitance_pf": (1e-6, math.inf),
    "dac_tau_ns": (0.0, 1e6),
    "unit_capacitor_area_um2": (1e-3, 1e6),
    "capacitor_mismatch_pct_um": (0.0, 100.0),
    "trim_step_mv": (0.0, 100.0),
}
SEEDS = ("mismatch_seed", "noise_seed")
PATTERNS = ("measured", "worst_outward")
PER_COMPARATOR = {
    "attenuation": (1e-3, 1.0),
    "offset_mv": (-1000.0, 1000.0),
    "noise_uv_rms": (0.0, 1e5),
}


def checked(values):
    """Parameters from a mapping, after checking every key, type and range."""
    if not isinstance(values, dict):
        raise ParameterError("parameters must be a table of keys")
    expected = set(NUMBERS) | set(SEEDS) | set(PER_COMPARATOR) | {"offset_pattern"}
    if missing := expected - set(values):
        raise ParameterError(f"missing parameters: {', '.join(sorted(missing))}")
    if unknown := set(values) - expected:
        raise ParameterError(f"unknown parameters: {', '.join(sorted(unknown))}")

    def number(name, value, low, high):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{name} = {value!r} is not a number")
        if math.isnan(value) or not low <= value <= high:
            raise ParameterError(f"{name} = {value} lies outside {low} to {high}")
        return float(value)

    out = {name: number(name, values[name], *limits) for name, limits in NUMBERS.items()}
    for name in SEEDS:
        if isinstance(values[name], bool) or not isinstance(values[name], int) or values[name] < 0:
            raise ParameterError(f"{name} = {values[name]!r} is not a seed (an integer from 0)")
        out[name] = values[name]
    if values["offset_pattern"] not in PATTERNS:
        raise ParameterError(f"offset_pattern = {values['offset_pattern']!r}, not one of {PATTERNS}")
    out["offset_pattern"] = values["offset_pattern"]
    for name, limits in PER_COMPARATOR.items():
        table = values[name]
        if not isinstance(table, dict) or set(table) != set(COMPARATORS):
            raise ParameterError(f"{name} must give exactly {', '.join(COMPARATORS)}, not {table!r}")
        out[name] = {key: number(f"{name}.{key}", table[key], *limits) for key in COMPARATORS}
    return Parameters(**out)


def read_parameters(path):
    """Parameters from a TOML or JSON file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read the parameter file {path}: {error.strerror}") from error
    try:
        if path.suffix == ".toml":
            values = tomllib.loads(text)
        elif path.suffix == ".json":
            values = json.loads(text)
        else:
            raise ParameterError(f"{path}: a parameter file is .toml or .json")
    except (tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from error
    try:
        return checked(values)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from error


def comparator_offsets_mv(params):
    """Offset of each comparator at its own input, positive when it raises the threshold.

    The worst outward pattern puts each outer threshold one trim step outward and the middle one
    half a step up, the most that the trim search leaves."""
    if params.offset_pattern == "worst_outward":
        step = params.trim_step_mv
        return {"hi": step, "mid": step / 2, "lo": -step}
    return dict(params.offset_mv)


# DAC

MAIN_UNITS = np.array([1] + [1 << (k - 1) for k in range(1, BITS + 1)])     # dummy, then bits 1..10
REMAINDER_UNITS = np.array([1 << k for k in range(BITS - 1)])               # bits 0..8
REMAINDER_SIGN = {"hi": (1, -1), "mid": (0, 0), "lo": (-1, 1)}              # p and n side, when set


def draw_array(rng, units, sigma):
    """Capacitance of each capacitor in units, the sum of its own unit draws."""
    return np.array([np.sum(1 + sigma * rng.standard_normal(count)) for count in units])


def driven(code):
    """Which main capacitors a code drives to vref: the dummy (on only at full scale), then bits 1..10."""
    bits = (code[:, None] >> np.arange(BITS)) & 1
    full = code >= FULL
    on = np.concatenate([full[:, None].astype(np.int64), bits], axis=1)
    on[full] = 1
    return on


@dataclass
class Copy:
    """One DAC copy: the main and remainder arrays of both sides and all that hangs on each top plate."""
    main: dict
    remainder: dict
    total: dict
    remainder_sign: tuple

    @property
    def gain(self):
        return 0.5 * sum(self.main[side].sum() / self.total[side] for side in "pn")

    def threshold_volts(self, p, n, flipped, p_only, vcm):
        """Input-referred threshold of this copy's comparator once the DAC has settled.

        flipped is the remainder capacitor of the step. At the correction step (p_only) the p-side
        unit flips alone. The input common mode enters through any mismatch between the sides."""
        level = {"p": VREF * (driven(p) @ self.main["p"]), "n": VREF * (driven(n) @ self.main["n"])}
        sign_p, sign_n = self.remainder_sign
        level["p"] = level["p"] + sign_p * VREF * self.remainder["p"][flipped]
        if not p_only:
            level["n"] = level["n"] + sign_n * VREF * self.remainder["n"][flipped]
        common = vcm * (self.main["p"].sum() / self.total["p"] - self.main["n"].sum() / self.total["n"])
        return (level["p"] / self.total["p"] - level["n"] / self.total["n"] - common) / self.gain


class Converter:
    """The converter at one set of parameters, with its capacitors drawn once from the mismatch seed."""

    def __init__(self, params):
        self.params = params
        rng = np.random.default_rng(params.mismatch_seed)
        sigma = params.capacitor_mismatch_pct_um / 100 / math.sqrt(params.unit_capacitor_area_um2)
        self.copies = {}
        for name in COMPARATORS:
            main = {side: draw_array(rng, MAIN_UNITS, sigma) for side in "pn"}
            if name == "mid":
                remainder = {side: np.zeros(len(REMAINDER_UNITS)) for side in "pn"}
            else:
                remainder = {side: draw_array(rng, REMAINDER_UNITS, sigma) for side in "pn"}

            # the plate's parasitic capacitance is what the nominal attenuation leaves over
            alpha = params.attenuation[name]
            parasitic = FULL / alpha - FULL - (0 if name == "mid" else REMAINDER_UNITS.sum())
            if parasitic < 0:
                raise ParameterError(f"attenuation.{name} = {alpha} is above what the arrays alone give")
            total = {side: main[side].sum() + remainder[side].sum() + parasitic for side in "pn"}
            self.copies[name] = Copy(main, remainder, total, REMAINDER_SIGN[name])

    def ktc_noise_h(self):
        params = self.params
        kelvin = params.temperature_c + 273.15
        return math.sqrt(2 * BOLTZMANN * kelvin / (params.sampling_capacitance_pf * 1e-12)) / H_VOLTS

    def convert(self, vin, trace=False):
        """Codes of differential inputs in volts, or (codes, decisions, 2 Vm trail) with trace.

        decisions has shape (steps, comparators, inputs) and the trail (steps + 1, inputs)."""
        params = self.params
        vin = np.atleast_1d(np.asarray(vin, dtype=float))
        if vin.ndim != 1 or not np.all(np.isfinite(vin)):
            raise ValueError("inputs must be a finite 1-D array of volts")
        rng = np.random.default_rng(params.noise_seed)
        count = len(vin)

        # sampling
        x = vin / H_VOLTS + self.ktc_noise_h() * rng.standard_normal(count)

        # comparators referred to the input, in h
        offsets = comparator_offsets_mv(params)
        offset_h = {name: offsets[name] * 1e-3 / self.copies[name].gain / H_VOLTS for name in COMPARATORS}
        noise_h = {name: params.noise_uv_rms[name] * 1e-6 / self.copies[name].gain / H_VOLTS
                   for name in COMPARATORS}

        # settling over the comparison time and over the whole cycle
        if params.dac_tau_ns > 0:
            left_at_decision = math.exp(-params.comparison_time_ns / params.dac_tau_ns)
            left_at_change = math.exp(-2 * params.comparison_time_ns / params.dac_tau_ns)
        else:
            left_at_decision = left_at_change = 0.0

        start = {name: x.copy() for name in COMPARATORS}
        vm2 = np.zeros(count, dtype=np.int64)
        decisions = np.zeros((STEPS, 3, count), dtype=bool)
        trail = [vm2]
        for n in range(1, STEPS + 1):
            p_code, n_code = main_codes(vm2)
            flipped = BITS - 1 - n if n < BITS else 0
            for index, name in enumerate(COMPARATORS):
                copy = self.copies[name]
                target = copy.threshold_volts(p_code, n_code, flipped, n == BITS, params.input_common_mode_v) / H_VOLTS
                seen = target + (start[name] - target) * left_at_decision
                decisions[n - 1, index] = x > seen + offset_h[name] + noise_h[name] * rng.standard_normal(count)
                start[name] = target + (start[name] - target) * left_at_change
            vm2 = next_vm2(vm2, n, count_of_ones(*decisions[n - 1]))
            trail.append(vm2)

        codes = output_code(vm2)
        if trace:
            return codes, decisions, np.array(trail)
        return codes


def tone_codes(converter, frequency=0.9e6, rate=2e6, dbfs=-1.0, length=4096, phase=0.1):
    """Codes of a coherent sine record, and its whole number of cycles."""
    cycles = sndr.coherent_cycles(frequency, rate, length)
    amplitude = 10 ** (dbfs / 20) * FULL * H_VOLTS
    vin = amplitude * np.sin(2 * np.pi * cycles * np.arange(length) / length + phase)
    return cycles, converter.convert(vin)
