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

    def trim(self, full=True, bench_bias=False, settle=False):
        """Trim codes found at 27 C and 1.2 V, then the figures of each comparator at the corner (see
        trim.measure, or trim.offset_search where not full), and the cycles that took."""
        bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
        trim_header = self.trim_header()
        found = None
        with self.core(trim_header, "trim27", bench_bias, settle) as run:
            # at tt and in its samples the corner is the trim condition itself, so the same run goes on
            if full:
                codes, across, expected = trim.search(run.decide, RISING, bounds)
                if trim_header == self.header:
                    found = trim.measure(run.decide, codes, across, RISING, expected, bounds)
            else:
                codes, across, expected, found_here = trim.offset_search(run.decide, RISING, bounds)
                if trim_header == self.header:
                    found = found_here
            cycles = run.cycles
        if found is None:
            with self.core(self.header, "corner", bench_bias, settle) as run:
                found = trim.measure(run.decide, codes, across, RISING, expected, full=full)
                cycles += run.cycles
        return codes, found, cycles


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
