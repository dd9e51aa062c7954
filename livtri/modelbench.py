"""Block figures that the model bench feeds to the behavioural model, and its parameter file."""

import json
import math
import re
from pathlib import Path

from . import attenuation, model, spice
from .trim import COMPARATORS

FREQUENCY = 1e6
VCM = 0.65

DAC_CELLS = ("driver_enable", "cdac_driver", "cdac_driver_2x", "cdac_driver_4x", "cdac_driver_8x", "rem_driver_rise",
             "rem_driver_fall", "top_switch", "cdac_array", "rem_array")
BUILT = spice.ROOT / "build" / "xschem"

# one side of the sampled input: three main arrays and the remainder arrays of the outer copies
SAMPLING_DECK = """* Livtri sampling capacitance, one side
{header}
.include {netlist}
vtop top 0 dc {vcm} ac 1
xmid top 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xhi top 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xlo top 0 0 0 0 0 0 0 0 0 0 0 cdac_array
xremhi top 0 0 0 0 0 0 0 0 0 rem_array
xremlo top 0 0 0 0 0 0 0 0 0 rem_array
.control
ac lin 1 {frequency} {frequency}
let i_imag = imag(i(vtop))
print i_imag
.endc
.end
"""


def deck_from_file(path, header, netlist):
    """A deck bench's file as a deck of its own: signoff's header and the cell netlist in front of its
    body, and $ROOT filled in."""
    lines = path.read_text().splitlines()
    body = "\n".join(lines[1:]).replace("$ROOT", str(spice.ROOT))
    return f"{lines[0]}\n{header}\n.include {netlist}\n{body}\n"


def sampling_deck(header, netlist):
    return SAMPLING_DECK.format(header=header, netlist=netlist, vcm=VCM, frequency=FREQUENCY)


def capacitance_pf(output, frequency=FREQUENCY):
    """Capacitance from the imaginary part of the source current of a 1 V AC run."""
    # the current flows out of the source's positive node into the plates
    capacitance = -figure_from(output, "i_imag") / (2 * math.pi * frequency) * 1e12
    if not capacitance > 0:
        raise spice.SimulationError(f"sampling capacitance of {capacitance} pF")
    return capacitance


def figure_from(output, name):
    found = spice.values(output)
    if name not in found:
        raise spice.SimulationError(f"the run printed no {name}")
    return found[name]


def unit_area_um2(netlist_text):
    """Area of the unit capacitor of the main array: its one cap_cmim with m=1."""
    block = re.search(r"(?ims)^\.subckt\s+cdac_array\s.*?^\.ends", netlist_text)
    if not block:
        raise spice.SimulationError("the netlist holds no cdac_array")
    for line in block[0].splitlines():
        if "cap_cmim" in line and re.search(r"\bm=1\b", line):
            width = float(re.search(r"\bw=([\d.eE+-]+)", line)[1])
            length = float(re.search(r"\bl=([\d.eE+-]+)", line)[1])
            return width * length * 1e12
    raise spice.SimulationError("cdac_array holds no unit capacitor (cap_cmim with m=1)")


def parameters(temperature, sampling_pf, tau_ns, alpha, residual_mv, step_mv, noise_uv, pattern, unit_area,
               common_mode=0.5):
    """The model's parameter set at a corner, from the bench's own block runs."""
    for name in COMPARATORS:
        if name not in alpha or name not in residual_mv:
            raise KeyError(f"no figure of the {name} comparator")
    return {
        "comparison_time_ns": 1e9 / 24e6 / 2,
        "temperature_c": temperature,
        "input_common_mode_v": common_mode,
        "sampling_capacitance_pf": sampling_pf,
        "dac_tau_ns": tau_ns,
        "unit_capacitor_area_um2": unit_area,
        "capacitor_mismatch_pct_um": 1.0,
        "mismatch_seed": 1,
        "noise_seed": 2,
        "trim_step_mv": step_mv,
        "offset_pattern": pattern,
        "attenuation": {name: alpha[name] for name in COMPARATORS},
        "offset_mv": {name: residual_mv[name] for name in COMPARATORS},
        "noise_uv_rms": {name: noise_uv for name in COMPARATORS},
    }


def write(path, values):
    path.write_text(json.dumps(values, indent=2) + "\n")
    return path


def measure_blocks(bench):
    """The block figures that the model takes, from runs of the bench's own netlist at its corner, and
    the trim codes with their figures: (figures, codes)."""
    header, netlist, folder = bench.header, bench.netlist, bench.folder
    cdac = spice.run(deck_from_file(spice.ROOT / "benches" / "cdac.sp", header, netlist), folder, "cdac")
    noise = spice.run(deck_from_file(spice.ROOT / "benches" / "comparator_noise.sp", header, netlist), folder, "noise")
    codes, found, _ = bench.trim("step")
    alpha = attenuation.measure(header, netlist, folder)
    return block_figures(bench, netlist, cdac, noise, found, alpha), codes


def measure_drawn_core(bench):
    """measure_blocks for a bench whose netlist holds the drawn comparator core alone: the noise, the
    residuals and the steps from that core with nbias from the bench reference, each new trim code
    settled for a cycle as in the core's trim bench; tau, the sampling capacitance and the unit area
    from the schematic DAC cells, and alpha from those cells with the drawn core on the top plates."""
    header, netlist, folder = bench.header, bench.netlist, bench.folder
    dac = dac_netlist(folder)
    both = Path(folder) / "dac_and_core.spice"
    # the drawn core first, since ngspice keeps a subcircuit's first definition
    both.write_text(Path(netlist).read_text() + "\n" + dac.read_text())
    cdac = spice.run(deck_from_file(spice.ROOT / "benches" / "cdac.sp", header, dac), folder, "cdac")
    noise = spice.run(deck_from_file(spice.ROOT / "benches" / "core_noise.sp", header, netlist), folder, "noise")
    codes, found, _ = bench.trim("step", bench_bias=True, settle=True)
    alpha = attenuation.measure(header, both, folder, bench_bias=True)
    return block_figures(bench, dac, cdac, noise, found, alpha), codes


def dac_netlist(folder, cells=DAC_CELLS, built=BUILT):
    """The schematic netlists of the DAC cells in one file of the run folder. The DAC is not drawn, so a
    configuration of the drawn core takes them from the project's build (make netlists)."""
    texts = []
    for cell in cells:
        path = Path(built) / f"{cell}.spice"
        if not path.is_file():
            raise spice.SimulationError(f"no schematic netlist {path}: run make netlists")
        text = path.read_text()
        if not spice.defines(text, cell):
            raise spice.SimulationError(f"{path} defines no subcircuit {cell}")
        texts.append(text)
    out = Path(folder) / "dac_cells.spice"
    out.write_text("\n".join(texts))
    return out


def block_figures(bench, dac, cdac, noise, found, alpha):
    """The figures dict of measure_blocks from its runs' outputs, with the sampling capacitance and the
    unit area from the DAC netlist."""
    header, folder = bench.header, bench.folder
    return {
        "temperature": spice.corner_temp(header),
        "sampling_pf": capacitance_pf(spice.run(sampling_deck(header, dac), folder, "sampling")),
        "tau_ns": figure_from(cdac, "tau_ns"),
        "alpha": alpha,
        "residual_mv": {name: found[name]["residual"] * 1e3 for name in COMPARATORS},
        "step_mv": sum(found[name]["step"] for name in COMPARATORS) / len(COMPARATORS) * 1e3,
        "noise_uv": figure_from(noise, "noise_uv_rms"),
        "unit_area": unit_area_um2(Path(dac).read_text()),
    }


def model_parameters(figures, folder, pattern, common_mode=0.5):
    """The model's parameters from measure_blocks' figures, written to the run folder and read back."""
    values = parameters(figures["temperature"], figures["sampling_pf"], figures["tau_ns"], figures["alpha"],
                        figures["residual_mv"], figures["step_mv"], figures["noise_uv"], pattern,
                        figures["unit_area"], common_mode)
    return model.read_parameters(write(Path(folder) / f"model_{pattern}.json", values))
