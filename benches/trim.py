#!/usr/bin/env python3
"""Trim bench: codes at 27 C, then residual, step, raw offset and range at the corner, and each residual
referred to the input through the alpha of its DAC copy.

With --offset-only it measures only the residual after trim and the raw offset at code 16, and runs
no attenuation: the raw offset comes first and predicts the codes, which decisions around them then
confirm, so that the trim codes change about twice in a run rather than five times. With --bench-bias
nbias comes from a bench reference instead of the bias cell. With --settle every new trim code gets
one cycle whose decision is dropped. The drawn core's configuration uses all three: its one row is the
offset after trim, the bias is not drawn, and the extracted trim DAC takes more than a cycle to settle
after a code change."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import attenuation, trim
from livtri.bench import Bench, figure

LSB = 2.0 / 1024

parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
parser.add_argument("--offset-only", action="store_true", help="residual and raw offset only")
parser.add_argument("--bench-bias", action="store_true", help="nbias from a bench reference, no bias cell")
parser.add_argument("--settle", action="store_true", help="a dropped cycle after every code change")
arguments = parser.parse_args()
full = not arguments.offset_only

bench = Bench()
codes, found, cycles = bench.trim("full" if full else "offset", arguments.bench_bias, arguments.settle)

if full:
    alpha = attenuation.measure(bench.header, bench.netlist, bench.folder)
    printed = trim.figures(codes, found, alpha, LSB)
else:
    printed = trim.offset_figures(codes, found)
for name, value in printed.items():
    figure(name, value)
figure("core_cycles", cycles)
