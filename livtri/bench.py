"""What every command bench shares: signoff's header, netlist and run folder."""

import os
import sys
from pathlib import Path

from . import core, spice, trim

TRIM_TEMP = 27
TRIM_VDD = 1.2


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

    def trimmed(self):
        """Trim codes found by bisection at 27 C and 1.2 V on this corner's process and sample."""
        header = spice.header_at(self.header, temp=TRIM_TEMP, vdd=TRIM_VDD)
        run = core.runner(header, self.netlist, self.folder / "trim27", TRIM_VDD)
        return trim.search(run, rising=RISING)

    def core_runner(self):
        return core.runner(self.header, self.netlist, self.folder / "corner", self.vdd)


# a higher trim code raises the comparator's threshold
RISING = True


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)
