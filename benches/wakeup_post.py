#!/usr/bin/env python3
"""Wake-up bench, after the deck: the first in-spec conversion and its sampling time."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import codes as adc
from livtri import spice, wake

text = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
print(f"operating point: {spice.check_operating_point(text, float(os.environ['SIGNOFF_VDD']))}")
found = spice.values(text)
if "first_sampling_ns" not in found:
    sys.exit("the deck printed no first_sampling_ns")
conversions, _ = adc.read_log(text)
vin = 257 * adc.H_VOLTS
for conversion in conversions:
    print(f"conversion code {conversion['code']}, ideal {adc.ideal_code(vin)}")
print(f"wake_us = {wake.wake_us(conversions, found['first_sampling_ns'], vin):.6g}")
