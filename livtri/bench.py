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

    def trimmed(self):
        """Trim codes found at 27 C and 1.2 V on this corner's process and sample."""
        with self.core(self.trim_header(), "trim27") as run:
            codes, _, _ = trim.search(run.decide, RISING)
        return codes


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
