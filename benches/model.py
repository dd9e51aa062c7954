#!/usr/bin/env python3
"""Model bench: the DAC time constant, the comparator noise, the trim residuals and steps, the copies'
attenuation and the sampling capacitance at the corner from the bench's own block runs, then the
behavioural model on a coherent -1 dBFS tone near 0.9 MHz at 2 MS/s.

With --drawn-core the netlist holds the drawn comparator core alone, as in the core's configuration: the
comparator figures come from it, and the DAC figures from the schematic DAC cells in build/xschem."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from livtri import model, modelbench, sndr  # noqa: E402
from livtri.bench import Bench, figure  # noqa: E402
from livtri.trim import COMPARATORS  # noqa: E402

parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
parser.add_argument("--drawn-core", action="store_true", help="comparators from the drawn core, DAC cells from build/xschem")
arguments = parser.parse_args()

bench = Bench()
figures, codes = (modelbench.measure_drawn_core if arguments.drawn_core else modelbench.measure_blocks)(bench)

# the model with the measured residuals, then with the worst outward pattern within one step
records = {}
for pattern in ("measured", "worst_outward"):
    params = modelbench.model_parameters(figures, bench.folder, pattern)
    cycles, record = model.tone_codes(model.Converter(params))
    records[pattern] = sndr.measure(record, cycles)

worst = min(records.values(), key=lambda spectrum: spectrum.sndr_db)
figure("sndr_db", worst.sndr_db)
figure("snr_db", worst.snr_db)
figure("thd_db", worst.thd_db)
figure("enob", worst.enob)
figure("sndr_measured_db", records["measured"].sndr_db)
figure("sndr_worst_outward_db", records["worst_outward"].sndr_db)
figure("tau_ns", figures["tau_ns"])
figure("noise_uv_rms", figures["noise_uv"])
figure("sampling_pf", figures["sampling_pf"])
figure("trim_step_mv", figures["step_mv"])
for name in COMPARATORS:
    figure(f"trim_{name}", codes[name])
    figure(f"alpha_{name}", figures["alpha"][name])
    figure(f"residual_{name}_mv", figures["residual_mv"][name])
