"""Loop gain of a loop inside a cell, by double injection at one device terminal."""

import re
from pathlib import Path

import numpy as np

from . import spice

# node count of each primitive element; X lines end in the subcircuit's name
NODES = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "e": 4, "g": 4, "f": 2, "h": 2, "m": 4, "q": 3}

PROBE = "vloop"
INJECT = "iloop"
DATA = "loop.txt"
COLUMNS = ("v_load", "v_drive", "i_load")


def _block(text, cell):
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise spice.SimulationError(f"no subcircuit {cell} in the netlist")
    return match


def _lines(block):
    """The block's lines with continuation lines joined."""
    lines = []
    for line in block.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def _nodes(words):
    """Positions of the node words of one element line."""
    kind = words[0][0].lower()
    if kind == "x":
        end = next((index for index, word in enumerate(words) if "=" in word), len(words))
        return range(1, end - 1)
    if kind not in NODES:
        raise spice.SimulationError(f"can't tell the nodes of {words[0]}")
    return range(1, 1 + NODES[kind])


def cut(text, cell, device, terminal, net, new):
    """The netlist with one terminal of a device in the cell moved from net to a new net.
    terminal counts from 0 in the line's node order (drain, gate, source, bulk for a MOSFET)."""
    match = _block(text, cell)
    lines = _lines(match[0])
    words_of = [line.split() for line in lines]
    if any(new.lower() in (word.lower() for word in words) for words in words_of[1:]) or new.lower() in words_of[0][2:]:
        raise spice.SimulationError(f"{new} is already a net of {cell}")
    found = [index for index, words in enumerate(words_of) if words and words[0].lower() == device.lower()]
    if len(found) != 1:
        raise spice.SimulationError(f"{cell} has {len(found) or 'no'} device {device}")
    words = words_of[found[0]]
    nodes = _nodes(words)
    if terminal not in range(len(nodes)):
        raise spice.SimulationError(f"{device} has no terminal {terminal}")
    if words[nodes[terminal]].lower() != net.lower():
        raise spice.SimulationError(f"terminal {terminal} of {device} is on {words[nodes[terminal]]}, not {net}")
    words[nodes[terminal]] = new
    lines[found[0]] = " ".join(words)
    return text[:match.start()] + "\n".join(lines) + text[match.end():]


def add(text, cell, lines):
    """The netlist with lines put into the cell, before its .ends."""
    match = _block(text, cell)
    block = match[0]
    end = re.search(r"(?im)^\.ends\b", block).start()
    return text[:match.start()] + block[:end] + "\n".join(lines) + "\n" + block[end:] + text[match.end():]


def probe(load, drive):
    """The injection sources of the break, both idle. load is the side that carries the signal on
    around the loop, drive the side that brings it back."""
    return [f"{PROBE} {load} {drive} dc 0 ac 0", f"{INJECT} 0 {drive} dc 0 ac 0"]


def analysis(instance, load, drive, sweep="dec 20 10 10g"):
    """Control lines for the two AC runs and the file of their vectors. The probe sits inside
    the instance, so its sources are v.INSTANCE.vloop and i.INSTANCE.iloop. load and drive are the
    nets as the top level names them: INSTANCE.NET inside, the top's own net on a port."""
    voltage, current = f"v.{instance}.{PROBE}", f"i.{instance}.{INJECT}"
    return [
        f"alter {voltage} acmag=1",
        f"ac {sweep}",
        f"alter {voltage} acmag=0",
        f"alter {current} acmag=1",
        f"ac {sweep}",
        f"let v_load = ac1.v({load})",
        f"let v_drive = ac1.v({drive})",
        # i(vloop) flows from the load side into the drive side
        f"let i_load = -ac2.i({voltage})",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA} {' '.join(COLUMNS)}",
    ]


def read(text):
    """Frequency and the complex vectors from the wrdata file."""
    lines = [line.split() for line in text.strip().split("\n") if line.strip()]
    expected = ["frequency"] + [name for name in COLUMNS for _ in range(2)]
    if not lines or [word.lower() for word in lines[0]] != expected:
        raise spice.SimulationError(f"the loop data has no header {' '.join(expected)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise spice.SimulationError(f"the loop data has a word that is no number ({error})") from None
    if len(rows) < 2 or rows.shape[1:] != (len(expected),):
        raise spice.SimulationError("the loop data has too few rows or a ragged row")
    if not np.all(np.isfinite(rows)):
        raise spice.SimulationError("the loop data holds nan or inf")
    frequency = rows[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise spice.SimulationError("the loop data's frequencies do not rise")
    vectors = {name: rows[:, 1 + 2 * index] + 1j * rows[:, 2 + 2 * index] for index, name in enumerate(COLUMNS)}
    return frequency, vectors


def gain(v_load, v_drive, i_load):
    """Loop gain as the signal that comes back, positive for positive feedback.
    Middlebrook's double injection: the voltage run gives the drive side over the load side, the
    current run (1 A in) the current into the drive side over that into the load side, and the two
    combine to the return ratio T of negative feedback with both sides' loading counted, whose sign
    we turn. Tian's single formula gives the same T."""
    voltage_ratio = -v_drive / v_load
    current_ratio = (1 - i_load) / i_load
    ratio = (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)
    return -ratio


def figures(frequency, loop, at=1e3):
    """Signed magnitude at one frequency (the sign of the real part), its phase, and the highest
    magnitude over the sweep."""
    index = int(np.argmin(np.abs(np.log(frequency / at))))
    if abs(np.log(frequency[index] / at)) > 0.01:
        raise spice.SimulationError(f"the sweep has no point at {at:g} Hz")
    low = loop[index]
    return {
        "loop_gain": float(np.sign(low.real) * abs(low)),
        "loop_gain_phase_deg": float(np.degrees(np.angle(low))),
        "loop_gain_peak": float(np.max(np.abs(loop))),
    }


def measure(deck, folder, name, minutes=5):
    """Run a deck whose control block ends in analysis(); return its output, the frequencies and the loop gain."""
    path = Path(folder) / DATA
    path.unlink(missing_ok=True)
    output = spice.run(deck, folder, name, minutes=minutes)
    if not path.exists():
        raise spice.SimulationError(f"{name}: ngspice wrote no {DATA}")
    frequency, vectors = read(path.read_text())
    return output, frequency, gain(**vectors)
