"""What every command bench shares: signoff's header, netlist and run folder."""

import os
import sys
from pathlib import Path

from . import core, spice, trim

TRIM_TEMP = 27
TRIM_VDD = 1.2

# a higher trim code raises the comparator's threshold
RISING = True


class Bench:
    def __init__(self):
        try:
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            sys.exit(f"{missing} is not set: run this bench through signoff")
        if not Path(self.netlist).read_text().strip():
            sys.exit("the cell netlist is empty")
        self.vdd = spice.corner_vdd(self.header)

    def trim_header(self):
        """This corner's process and sample at 27 C and 1.2 V, where the codes are found."""
        return spice.header_at(self.header, temp=TRIM_TEMP, vdd=TRIM_VDD)

    def core(self, header, name, bench_bias=False, settle=False):
        return core.Core(header, self.netlist, self.folder, name, spice.corner_vdd(header), bench_bias, settle)

    def trim(self, mode="full", bench_bias=False, settle=False):
        """Trim codes found at 27 C and 1.2 V, then the figures of each comparator at the corner, and the
        cycles that took. In mode "full" the codes come from the bisection and the figures from
        trim.measure. In modes "offset" and "step" the codes come from trim.offset_search, and the figures
        are the residual and the raw offset (trim.measure without full), or the residual and the step
        (trim.measure_steps)."""
        if mode not in ("full", "offset", "step"):
            raise ValueError(f"no trim mode {mode}")
        bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
        trim_header = self.trim_header()
        found = None
        with self.core(trim_header, "trim27", bench_bias, settle) as run:
            # at tt and in its samples the corner is the trim condition itself, so the same run goes on
            if mode == "full":
                codes, across, expected = trim.search(run.decide, RISING, bounds)
                if trim_header == self.header:
                    found = trim.measure(run.decide, codes, across, RISING, expected, bounds)
            else:
                codes, across, expected, found_here = trim.offset_search(run.decide, RISING, bounds)
                if trim_header == self.header:
                    if mode == "offset":
                        found = found_here
                    else:
                        at = {name: run.last[name][0] for name in trim.COMPARATORS}
                        found = trim.measure_steps(run.decide, codes, across, RISING, expected, at, bounds)
            cycles = run.cycles
        if found is None:
            with self.core(self.header, "corner", bench_bias, settle) as run:
                if mode == "step":
                    found = trim.measure_steps(run.decide, codes, across, RISING, expected, codes)
                else:
                    found = trim.measure(run.decide, codes, across, RISING, expected, full=mode == "full")
                cycles += run.cycles
        return codes, found, cycles


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
