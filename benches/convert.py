#!/usr/bin/env python3
"""Convert bench: trim at 27 C, then eight conversions of the whole circuit at the corner."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import codes as adc
from livtri import spice, top
from livtri.bench import Bench, figure

bench = Bench()
trim_codes = bench.trimmed()
for name, code in trim_codes.items():
    figure(f"trim_{name}", code)

inputs = [vin for _, vin in adc.eight_inputs()]
output = spice.run(top.deck(bench.header, bench.netlist, inputs, trim_codes), bench.folder, "convert", minutes=75)
conversions, _ = adc.read_log(output)
if len(conversions) < len(inputs):
    sys.exit(f"{len(conversions)} conversions in the log, {len(inputs)} expected")
conversions = conversions[:len(inputs)]

for (label, vin), conversion in zip(adc.eight_inputs(), conversions):
    print(f"conversion {label}: vin {vin * 1e3:+.3f} mV, code {conversion['code']}, ideal {adc.ideal_code(vin)}")
    for step in conversion["steps"]:
        print(f"  step {step['step']:2d}  decisions {step['decisions']}  Vm {step['vm']:+5d} h")

misses = adc.errors([conversion["code"] for conversion in conversions], inputs)
values = spice.values(output)
vref = float(os.environ["SIGNOFF_VREF"])
power = -(values["i_vdda"] * bench.vdd + values["i_vref"] * vref) * 1e6

figure("max_error_lsb", max(abs(miss) for miss in misses))
figure("power_uw", power)
