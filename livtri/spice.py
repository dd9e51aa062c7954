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


def level(name):
    """A SPICE level of the project, with $ROOT filled in."""
    return (ROOT / "spice" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT))


def run(deck, folder, name, minutes=30, direct_op=False):
    """Run one deck in batch mode on one thread; return its output, or raise on any error.
    With direct_op, an operating point past dynamic gmin stepping is an error too."""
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
    bad = re.search(r"(?im)^.*(error|aborted|timestep too small|singular matrix|no such vector|could not find).*$", output)
    if done.returncode != 0 or bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip() if bad else f'exit {done.returncode}'}), see {log}")
    if direct_op and (fallback := operating_point_fallback(output)):
        raise SimulationError(f"{name}: the operating point needed a fallback ({fallback}), see {log}")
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


def operating_point_fallback(output):
    """The first line that shows failed gmin stepping, source stepping or a transient operating point,
    or None. A transient operating point can leave the latches metastable, so a whole-circuit run
    must not need one. Dynamic gmin stepping that completes is accepted, because ngspice's plain
    Newton iteration with the kit's PSP models already fails on a chain of six inverters."""
    found = re.search(r"(?im)^.*(gmin stepping failed|source stepping|transient op\b).*$", output)
    return found[0].strip() if found else None


def values(output):
    """Figures printed as 'name = number', with or without the window that meas adds behind it."""
    found = {}
    for name, number in re.findall(r"(?m)^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(?:\s+(?:from|at)=.*)?\s*$", output):
        found[name] = float(number)
    return found
