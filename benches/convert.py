#!/usr/bin/env python3
"""Convert bench: trim at 27 C, then eight conversions of the whole circuit at the corner, and the same
eight inputs through the behavioural model with parameters from the bench's own block runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import codes as adc
from livtri import model, modelbench, spice, top
from livtri.bench import Bench, figure

bench = Bench()
# the block runs give the model its parameters, and their trim gives the codes
blocks, trim_codes = modelbench.measure_blocks(bench)
for name, code in trim_codes.items():
    figure(f"trim_{name}", code)

inputs = [vin for _, vin in adc.eight_inputs()]
# the input common mode, moved by a crossing run (--at vcm_in=0.45)
common_mode = float(os.environ.get("SIGNOFF_VCM_IN", top.VCM_IN))
deck = top.deck(bench.header, bench.netlist, inputs, trim_codes, common_mode)
output = spice.run(deck, bench.folder, "convert", minutes=75)
print(f"operating point: {spice.check_operating_point(output, bench.vdd)}")
conversions, _ = adc.read_log(output)
if len(conversions) < len(inputs):
    sys.exit(f"{len(conversions)} conversions in the log, {len(inputs)} expected")
conversions = conversions[:len(inputs)]

shifts = {name: 0.0 for name in ("hi", "mid", "lo")}
for (label, vin), conversion in zip(adc.eight_inputs(), conversions):
    implied = adc.implied_shifts(conversion["steps"], vin)
    print(f"conversion {label}: vin {vin * 1e3:+.3f} mV = {vin / adc.H_VOLTS:+.2f} h, "
          f"code {conversion['code']}, ideal {adc.ideal_code(vin)}, implied shifts "
          + ", ".join(f"{name} {value:.2f} h" for name, value in implied.items()))
    for step in conversion["steps"]:
        print(f"  step {step['step']:2d}  decisions {step['decisions']}  Vm {step['vm']:+5d} h")
    shifts = {name: max(shifts[name], implied[name]) for name in shifts}

misses = adc.errors([conversion["code"] for conversion in conversions], inputs)
values = spice.values(output)
vref = float(os.environ["SIGNOFF_VREF"])
power = -(values["i_vdda"] * bench.vdd + values["i_vref"] * vref) * 1e6

figure("max_error_lsb", max(abs(miss) for miss in misses))
# inward shifts of the outer thresholds that the decisions force, in h
figure("inward_hi_h", shifts["hi"])
figure("inward_lo_h", shifts["lo"])
figure("inward_outer_h", max(shifts["hi"], shifts["lo"]))
figure("mid_shift_h", shifts["mid"])
figure("power_uw", power)

# the model on the same inputs, with the residuals that this corner's trim left
params = modelbench.model_parameters(blocks, bench.folder, "measured", common_mode)
model_codes = model.Converter(params).convert(np.array(inputs))
transistor_codes = [conversion["code"] for conversion in conversions]
print("model codes: " + ", ".join(f"{found} (transistors {code})" for found, code in zip(model_codes, transistor_codes)))
figure("model_difference_lsb", max(abs(int(found) - code) for found, code in zip(model_codes, transistor_codes)))
