#!/usr/bin/env python3
"""Power-down bench: whole circuit held in power-down, clock stopped, current in all and by block."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import spice, top
from livtri.bench import Bench, figure

bench = Bench()
deck, meters = top.powerdown_deck(bench.header, bench.netlist)
output = spice.run(deck, bench.folder, "powerdown", minutes=20)
print(f"operating point: {spice.check_operating_point(output, bench.vdd)}")
found = spice.values(output)
missing = [name for name in ["i_vdda", "i_vref"] + [f"i_{block}_{supply}" for block, supply in meters] if name not in found]
if missing:
    sys.exit(f"no {', '.join(missing)} in the output")

# supply sources count current out of their + node as negative, block meters into the block as positive
for block, supply in meters:
    figure(f"{block[1:]}_{supply}_na", found[f"i_{block}_{supply}"] * 1e9)
figure("vdda_na", -found["i_vdda"] * 1e9)
figure("vref_na", -found["i_vref"] * 1e9)
figure("current_ua", (abs(found["i_vdda"]) + abs(found["i_vref"])) * 1e6)
