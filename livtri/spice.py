"""ngspice decks and runs for the command benches."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / 24e6


class SimulationError(RuntimeError):
    pass


def header_at(text, temp=None, vdd=None):
    """The corner's header with its temperature or supply moved, for a search at 27 C and 1.2 V."""
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the header has no single .temp line")
    if vdd is not None:
        text, count = re.subn(r"(?m)^(\.param\s+vdd\s*=\s*)\S+", rf"\g<1>{vdd}", text)
        if count != 1:
            raise SimulationError("the header has no single vdd parameter")
    return text


def corner_vdd(header):
    match = re.search(r"(?m)^\.param\s+vdd\s*=\s*([\d.eE+-]+)", header)
    if not match:
        raise SimulationError("the header gives no vdd")
    return float(match[1])


def corner_temp(header):
    match = re.search(r"(?m)^\.temp\s+([\d.eE+-]+)", header)
    if not match:
        raise SimulationError("the header gives no temperature")
    return float(match[1])


def level(name):
    """A SPICE level of the project, with $ROOT filled in."""
    return (ROOT / "spice" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))


def defines(netlist_text, name):
    """True where a netlist holds its own .subckt of that name, as an extracted cell does."""
    return re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", netlist_text) is not None


# ngspice's complaints; a figure whose name holds one of the words (copy_error_lsb) is none
FAILED = re.compile(r"(?im)^.*\b(error|aborted|timestep too small|singular matrix|no such vector|could not find)\b.*$")


def run(deck, folder, name, minutes=30):
    """Run one deck in batch mode on one thread; return its output, or raise on any error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, env=environment)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: no result after {minutes} minutes") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = FAILED.search(output)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {done.returncode}'}), see {log}")
    return output


def operating_point_method(output):
    """How ngspice reached the operating point: direct, gmin stepping, source stepping or transient op."""
    if re.search(r"(?im)^.*transient op\b", output):
        return "transient op"
    if re.search(r"(?im)^.*source stepping", output):
        return "source stepping"
    if re.search(r"(?im)^.*gmin stepping", output):
        return "gmin stepping"
    return "direct"


LATCHES = ("latch_hi_0", "latch_mid_0", "latch_lo_0")


def check_operating_point(output, vdd):
    """How the whole circuit reached its operating point, after checking that every SR latch
    starts cleared. Power-down and reset clear the latches, so a latch at any other level means
    the operating point left it metastable, which a transient operating point can do."""
    method = operating_point_method(output)
    found = values(output)
    missing = [name for name in LATCHES if name not in found]
    if missing:
        raise SimulationError(f"no {', '.join(missing)} in the output")
    uncleared = {name: found[name] for name in LATCHES if found[name] > 0.2 * vdd}
    if uncleared:
        raise SimulationError(f"operating point by {method} leaves latches set or metastable: {uncleared}")
    return method


def values(output):
    """Figures printed as 'name = number', with or without the window that meas adds behind it."""
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s+(?:from|at)=.*)?\s*$", output):
        found[name] = float(number)
    return found
