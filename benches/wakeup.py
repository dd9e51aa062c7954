#!/usr/bin/env python3
"""Wake-up bench: the deck benches/wakeup.sp on the schematic cells, then the first in-spec conversion
and its sampling time."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from livtri import codes as adc  # noqa: E402
from livtri import modelbench, spice, wake  # noqa: E402
from livtri.bench import Bench, figure  # noqa: E402

# A command bench, so that the deck keeps the schematic comparators of spice/comparators.sp: a deck
# bench would get the drawn core's extracted netlist in their place, since the configuration lists it.
bench = Bench()
deck = modelbench.deck_from_file(ROOT / "benches" / "wakeup.sp", bench.header, bench.netlist)
# The levels go in inline with $ROOT filled in, as in the convert deck, because ngspice does not expand
# $ROOT in the sequencer's .model line of livtri.sp (it reads it as $root).
deck = re.sub(rf"(?m)^\.include {re.escape(str(spice.ROOT))}/spice/(\w+)\.sp$", lambda match: spice.level(match[1]), deck)
text = spice.run(deck, bench.folder, "run", minutes=30)

print(f"operating point: {spice.check_operating_point(text, bench.vdd)}")
found = spice.values(text)
for name in ("vcm_top_first_v", "vcmt_first_v", "vcmt_second_v", "first_sampling_ns"):
    if name not in found:
        sys.exit(f"the deck printed no {name}")
    figure(name, found[name])
conversions, _ = adc.read_log(text)
vin = 257 * adc.H_VOLTS
for conversion in conversions:
    print(f"conversion code {conversion['code']}, ideal {adc.ideal_code(vin)}")
figure("wake_us", wake.wake_us(conversions, found["first_sampling_ns"], vin))
