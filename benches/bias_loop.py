#!/usr/bin/env python3
"""Bias loop gain: the constant-gm loop broken at M4's gate, at its operating point."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from livtri import loop, spice
from livtri.bench import Bench, figure

# below this the loop sits at its zero-current point, where the gain says nothing
LEAST_CURRENT = 1e-6

bench = Bench()
cells = Path(bench.netlist).read_text()

# every path back to nbias runs through M4, whose gate is only a capacitance on pb
cells = loop.cut(cells, "bias", "XM4", 1, "pb", "pb_m4")
cells = loop.add(cells, "bias", loop.probe("pb_m4", "pb"))

# current meters in the drains of M1 and M2
cells = loop.cut(cells, "bias", "XM1", 0, "nbias", "nbias_m1")
cells = loop.cut(cells, "bias", "XM2", 0, "pm", "pm_m2")
cells = loop.add(cells, "bias", ["vmeter_m1 nbias nbias_m1 0", "vmeter_m2 pm pm_m2 0"])
(bench.folder / "bias_loop_cells.spice").write_text(cells)

deck = "\n".join([
    "* Livtri bias loop gain",
    bench.header,
    ".include bias_loop_cells.spice",
    "vdda vdda 0 {vdd}",
    "vvref vref_source 0 {vref}",
    "rvref vref_source vref 50",
    "vpd pd 0 0",
    "vwake wake 0 0",
    "xbias nbias vcmt pd wake vref vdda 0 bias",
    # one mirror unit and the three preamp tails on nbias, as in the bias bench
    "vtail tdrain 0 0.4",
    "xtail tdrain nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1",
    "vload ldrain 0 0.4",
    "xload ldrain nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=12",
    ".control",
    "set num_threads=1",
    "op",
    "let m1_ua = i(v.xbias.vmeter_m1) * 1e6",
    "let m2_ua = i(v.xbias.vmeter_m2) * 1e6",
    "let tail_ua = -i(vtail) * 1e6",
    "let nbias_v = v(nbias)",
    "let pb_v = v(xbias.pb)",
    'echo "i_m1_ua = $&m1_ua"',
    'echo "i_m2_ua = $&m2_ua"',
    'echo "i_tail_ua = $&tail_ua"',
    'echo "nbias_v = $&nbias_v"',
    'echo "pb_v = $&pb_v"',
    *loop.analysis("xbias", "xbias.pb_m4", "xbias.pb"),
    ".endc",
    ".end",
    "",
])
try:
    output, frequency, gain = loop.measure(deck, bench.folder, "bias_loop")
except spice.SimulationError as error:
    sys.exit(str(error))

found = spice.values(output)
point = ["i_m1_ua", "i_m2_ua", "i_tail_ua", "nbias_v", "pb_v"]
if missing := [name for name in point if name not in found]:
    sys.exit(f"no {', '.join(missing)} in the output")
if found["i_m1_ua"] * 1e-6 < LEAST_CURRENT:
    sys.exit(f"the operating point is the zero-current one: M1 carries {found['i_m1_ua']:.3g} uA")

print(f"operating point: {spice.operating_point_method(output)}")
for name in point:
    figure(name, found[name])
for name, value in loop.figures(frequency, gain).items():
    figure(name, value)
