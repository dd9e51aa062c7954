#!/usr/bin/env python3
"""Trim bench: codes by bisection at 27 C, then residual, raw offset, step and range at the corner."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import trim
from livtri.bench import Bench, figure

bench = Bench()
codes, residual27, step27 = bench.trimmed()
run = bench.core_runner()

residual = trim.thresholds(run, codes)
raw = trim.thresholds(run, {name: trim.NEUTRAL for name in trim.COMPARATORS})
stepped = trim.thresholds(run, {name: min(codes[name] + 1, trim.CODES - 1) for name in trim.COMPARATORS})
lowest = trim.thresholds(run, {name: 0 for name in trim.COMPARATORS}, span=0.024)
highest = trim.thresholds(run, {name: trim.CODES - 1 for name in trim.COMPARATORS}, span=0.024)

for name in trim.COMPARATORS:
    figure(f"code_{name}", codes[name])
    figure(f"residual_{name}_mv", residual[name] * 1e3)
    figure(f"raw_{name}_mv", raw[name] * 1e3)
    figure(f"step_{name}_mv", abs(stepped[name] - residual[name]) * 1e3 / max(1, min(codes[name] + 1, trim.CODES - 1) - codes[name]))
    # range of the correction: how far the trim moves the threshold from code 16
    figure(f"range_low_{name}_mv", (lowest[name] - raw[name]) * 1e3)
    figure(f"range_high_{name}_mv", (highest[name] - raw[name]) * 1e3)

figure("offset_mv", max(abs(value) for value in residual.values()) * 1e3)
figure("offset_raw_mv", max(abs(value) for value in raw.values()) * 1e3)
figure("trim_step_mv", min(abs(stepped[name] - residual[name]) for name in trim.COMPARATORS) * 1e3)
figure("trim_step_max_mv", max(abs(stepped[name] - residual[name]) for name in trim.COMPARATORS) * 1e3)
figure("trim_range_down_mv", min(raw[name] - lowest[name] for name in trim.COMPARATORS) * 1e3)
figure("trim_range_up_mv", min(highest[name] - raw[name] for name in trim.COMPARATORS) * 1e3)
# outward rule: the upper residual must not be negative, the lower one not positive
figure("hi_residual_sign", 1 if residual["hi"] >= 0 else -1)
figure("lo_residual_sign", -1 if residual["lo"] <= 0 else 1)
figure("outer_residuals_outward", int(residual["hi"] >= 0 and residual["lo"] <= 0))
