"""Runs of the three-comparator core on its own, for the trim search."""

from . import spice
from .trim import COMPARATORS

VCM = 0.65          # top-plate common mode
SOURCE_OHMS = 1000  # top plates seen through the DAC
TOPS = {"hi": ("thp", "thn"), "mid": ("tmp", "tmn"), "lo": ("tlp", "tln")}


def deck(header, netlist, plan):
    """A transient with one warm-up cycle, then one cycle for each (code, input) of the plan.
    Every comparator keeps one trim code through a run."""
    cycles = {len(steps) for steps in plan.values()}
    if len(cycles) != 1:
        raise spice.SimulationError(f"every comparator needs the same number of cycles: {cycles}")
    count = cycles.pop()
    period = spice.PERIOD
    lines = [
        "* Livtri comparator core, trim run",
        header,
        f".include {netlist}",
        spice.level("comparator"),
        spice.level("comparators"),
        ".options method=gear reltol=1e-4",
        "vdda vdda 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 50",
        "vpd pd 0 0",
        "vwake wake 0 0",
        f"vclk clk_source 0 pulse({{vdd}} 0 {period / 2} 0.5n 0.5n {period / 2 - 0.5e-9} {period})",
        "rclk clk_source clk 50",
        "xbias nbias vcmt pd wake vref vdda 0 bias",
    ]
    trims = []
    for name in COMPARATORS:
        codes = {code for code, _ in plan[name]}
        if len(codes) != 1:
            raise spice.SimulationError(f"{name}: one trim code a run, not {sorted(codes)}")
        code = codes.pop()
        for bit in range(5):
            lines.append(f"vtrim_{name}{bit} trim_{name}{bit} 0 {{{'vdd' if code >> bit & 1 else 0}}}")
        trims.append(" ".join(f"trim_{name}{bit}" for bit in range(4, -1, -1)))
        negative, positive = TOPS[name]
        for node, sign in ((positive, 1), (negative, -1)):
            points = []
            for k, (_, value) in enumerate([plan[name][0], *plan[name]]):
                volts = VCM + sign * value / 2
                start = k * period
                points.append(f"{start + (0.2e-9 if k else 0):.6e} {volts:.7f}")
                points.append(f"{start + period - 0.2e-9:.6e} {volts:.7f}")
            lines.append(f"v{node} {node}_source 0 pwl({' '.join(points)})")
            lines.append(f"r{node} {node}_source {node} {SOURCE_OHMS}")
    lines.append("xcore tmp tmn thp thn tlp tln clk " + " ".join(trims) + " c_hi c_mid c_lo nbias pd vref vdda 0 comparators")
    lines += [f".tran 1n {(count + 1) * period:.6e}", ".control", "set num_threads=1", "save c_hi c_mid c_lo", "run"]
    for k in range(count):
        at = (k + 2) * period - 2e-9
        for name in COMPARATORS:
            lines.append(f"meas tran d_{name}_{k} find v(c_{name}) at={at:.6e}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def runner(header, netlist, folder, vdd):
    """A run function for the trim search: decisions of every comparator at every cycle."""
    counter = [0]

    def run(plan):
        counter[0] += 1
        output = spice.run(deck(header, netlist, plan), folder, f"core{counter[0]:03d}")
        found = spice.values(output)
        decided = {}
        for name in COMPARATORS:
            answers = []
            for k in range(len(plan[name])):
                key = f"d_{name}_{k}"
                if key not in found:
                    raise spice.SimulationError(f"run {counter[0]}: no {key} in the output")
                volts = found[key]
                if 0.2 * vdd < volts < 0.8 * vdd:
                    raise spice.SimulationError(f"run {counter[0]}: {key} = {volts:.3f} V is no logic level")
                answers.append(volts > vdd / 2)
            decided[name] = answers
        return decided

    run.count = counter
    return run
