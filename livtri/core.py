"""The three-comparator core with its bias in one interactive ngspice run, one decision a clock cycle."""

import os
import re
import subprocess
from pathlib import Path

from . import spice
from .trim import CODES, COMPARATORS

VCM = 0.65          # top-plate common mode

# Two comparators that decide in exactly the same or exactly mirrored states (the outer ones often
# sit at codes 17 and 15 with opposite inputs) stopped resumed runs with too small a time step, and
# 1 nV on one of them was enough to pass. Their common modes therefore sit 0.1 mV apart.
APART = {"hi": 0.1e-3, "mid": 0.0, "lo": -0.1e-3}
SOURCE_OHMS = 1000  # top plates seen through the DAC
TOPS = {"hi": ("thp", "thn"), "mid": ("tmp", "tmn"), "lo": ("tlp", "tln")}
MAX_CYCLES = 400

# The latch evaluates in the second half of a cycle. Its decision is read, and the next code and
# input are applied, this long before the cycle ends, which leaves the preamp and the trim DAC
# about 22 ns to settle before the next falling edge.
READ_BEFORE_END = 2e-9
EDGE = 0.2e-9

# A tran step of 2 ns ran 3.6 times faster than 1 ns but moved one threshold by 16 uV.
STEP = 1e-9

# Trapezoidal integration runs the core 20 to 30% faster at slow_cold than gear. KLU factors the
# extracted core's matrix about ten times faster than Sparse 1.3, but its first Newton iteration at
# the operating point can stop on a singular matrix between two rppd segments, so the run goes
# straight to gmin stepping (noopiter), which ends at the same point.
OPTIONS = "method=trap reltol=1e-4 klu noopiter"

# Should a resumed run still stop with too small a time step, a fresh run that warms up on the
# previous cycle's settings takes over, since the state of the core hardly outlives a cycle. This
# happens at most this many times a cycle.
RESTARTS = 2

ERRORS = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|no such vector|could not find).*$")


class Stalled(spice.SimulationError):
    pass


# Without the bias cell, nbias comes from a bench reference as in the comparator bench: 5 uA, a
# quarter of each preamp tail, into one tail unit.
BENCH_BIAS = [
    "ibias vdda nbias 5u",
    "xnref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1",
]


def deck(header, netlist, settings, vdd, bench_bias=False):
    """The core with its trim pins and top plates on PWL sources that the run alters from cycle to cycle."""
    bias = BENCH_BIAS if bench_bias else ["xbias nbias vcmt pd wake vref vdda 0 bias"]
    # a drawn core comes extracted in the netlist, and then its SPICE level stays out
    drawn = spice.defines(Path(netlist).read_text(), "comparators")
    lines = [
        "* Livtri comparator core, trim run",
        header,
        f".include {netlist}",
        "" if drawn else spice.level("comparators"),
        f".options {OPTIONS}",
        "vdda vdda 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 50",
        "vpd pd 0 0",
        "vwake wake 0 0",
        f"vclk clk_source 0 pulse({{vdd}} 0 {spice.PERIOD / 2} 0.5n 0.5n {spice.PERIOD / 2 - 0.5e-9} {spice.PERIOD})",
        "rclk clk_source clk 50",
        *bias,
    ]
    values = sources(settings, vdd)
    for name in COMPARATORS:
        for bit in range(5):
            lines.append(f"vtrim_{name}{bit} trim_{name}{bit} 0 pwl(0 {values[f'vtrim_{name}{bit}']})")
        for node in TOPS[name]:
            lines.append(f"v{node} {node}_source 0 pwl(0 {values[f'v{node}']})")
            lines.append(f"r{node} {node}_source {node} {SOURCE_OHMS}")
    trims = [" ".join(f"trim_{name}{bit}" for bit in range(4, -1, -1)) for name in COMPARATORS]
    lines.append("xcore tmp tmn thp thn tlp tln clk " + " ".join(trims) + " c_hi c_mid c_lo nbias pd vref vdda 0 comparators")
    lines += [".end", ""]
    return "\n".join(lines)


def sources(settings, vdd):
    """Every source value as it is written in the deck and in alter commands."""
    values = {}
    for name in COMPARATORS:
        code, value = settings[name]
        if not 0 <= code < CODES or abs(value) > 0.1:
            raise spice.SimulationError(f"{name}: no such setting, code {code}, input {value}")
        for bit in range(5):
            values[f"vtrim_{name}{bit}"] = f"{vdd if code >> bit & 1 else 0}"
        positive, negative = TOPS[name][1], TOPS[name][0]
        values[f"v{positive}"] = f"{VCM + APART[name] + value / 2:.9f}"
        values[f"v{negative}"] = f"{VCM + APART[name] - value / 2:.9f}"
    return values


def read_decisions(text, vdd, at):
    """Decisions from the printout of one cycle, which must have stopped at `at`."""
    found = spice.values(text)
    if "t_now" not in found or abs(found["t_now"] - at) > 1e-12:
        raise spice.SimulationError(f"the cycle stopped at {found.get('t_now')} s, not at {at} s")
    decided = {}
    for name in COMPARATORS:
        volts = found.get(f"d_{name}")
        if volts is None or 0.2 * vdd < volts < 0.8 * vdd:
            raise spice.SimulationError(f"c_{name} = {volts} is no logic level")
        decided[name] = volts > vdd / 2
    return decided


class Core:
    """decide({name: (code, input)}) runs one clock cycle and returns {name: True where the input is above the
    threshold}. A run starts with one warm-up cycle on the settings of the cycle before, or on its own."""

    def __init__(self, header, netlist, folder, name, vdd, bench_bias=False, settle=False):
        self.header = header
        self.bench_bias = bench_bias
        self.settle = settle
        self.settling = 0
        self.netlist = netlist
        self.folder = Path(folder)
        self.name = name
        self.vdd = vdd
        self.cycles = 0
        self.runs = 0
        self.in_run = 0
        self.process = None
        self.log = None
        self.values = {}
        self.last = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()

    def decide(self, settings):
        # With settle, a new trim code gets a cycle of its own whose decision is dropped, because
        # the extracted trim DAC is not back within one cycle after its switches change.
        if self.settle and self.last is not None and any(settings[name][0] != self.last[name][0] for name in settings):
            self._counted(settings)
            self.settling += 1
        return self._counted(settings)

    def _counted(self, settings):
        if self.cycles >= MAX_CYCLES:
            raise spice.SimulationError(f"{self.name}: more than {MAX_CYCLES} cycles")
        for attempt in range(RESTARTS + 1):
            try:
                decided = self._cycle(settings)
                break
            except Stalled:
                self.close()
                if attempt == RESTARTS:
                    raise
        self.cycles += 1
        self.last = settings
        return decided

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.log.write(self.process.stdout.read())
        except (BrokenPipeError, ValueError):
            pass
        finally:
            self.process.wait()
            self.log.close()
            self.process = None

    def _cycle(self, settings):
        values = sources(settings, self.vdd)
        if self.process is None:
            self._start(self.last or settings)
        now = _read_time(self.in_run - 1)
        # A step in a DC source has once stopped the run with too small a time step some 20 ns later,
        # while the same inputs as ramps ran, so each change is a ramp from now.
        changes = [f"alter @{source}[pwl] = [ 0 {self.values[source]} {now:.6e} {self.values[source]} "
                   f"{now + EDGE:.6e} {value} ]" for source, value in values.items() if self.values[source] != value]
        if changes:
            self._send(changes)
        self.values = values
        at = _read_time(self.in_run)
        answer = self._send([f"stop when time = {at:.6e}", "resume",
                             *(f"let d_{name} = v(c_{name})[length(time) - 1]" for name in COMPARATORS),
                             "let t_now = time[length(time) - 1]",
                             "print t_now " + " ".join(f"d_{name}" for name in COMPARATORS)])
        self._check(answer)
        self.in_run += 1
        try:
            return read_decisions(answer, self.vdd, at)
        except spice.SimulationError as error:
            raise spice.SimulationError(f"{self.name}, cycle {self.cycles}: {error}") from None

    def _start(self, settings):
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs += 1
        name = self.name if self.runs == 1 else f"{self.name}_{self.runs}"
        path = self.folder / f"{name}.sp"
        path.write_text(deck(self.header, self.netlist, settings, self.vdd, self.bench_bias))
        self.values = sources(settings, self.vdd)
        self.log = open(self.folder / f"{name}.log", "w")
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        # ngspice buffers a pipe in blocks, so stdbuf makes it hand over each line as it comes
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", path.name], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        end = (MAX_CYCLES + 2) * spice.PERIOD
        self.in_run = 0
        # cycle 0 of a run is the warm-up
        self._check(self._send(["save c_hi c_mid c_lo", f"stop when time = {_read_time(-1):.6e}", f"tran {STEP:g} {end:.6e}"]))

    def _send(self, commands):
        marker = f"@@ {self.name} {self.cycles} {len(commands)}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                return "".join(lines)
            lines.append(line)
        self.log.flush()
        raise spice.SimulationError(f"{self.name}: ngspice ended early, see {self.log.name}")

    def _check(self, text):
        bad = ERRORS.search(text)
        if bad:
            self.log.flush()
            kind = Stalled if "timestep too small" in bad[0].lower() else spice.SimulationError
            raise kind(f"{self.name}: ngspice failed ({bad[0].strip()}), see {self.log.name}")


def _read_time(cycle):
    # decision k of a run is read near the end of its cycle k + 1, after the warm-up
    return (cycle + 2) * spice.PERIOD - READ_BEFORE_END
