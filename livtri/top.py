"""The whole-circuit deck of the convert bench."""

from . import spice
from .trim import COMPARATORS

LEVELS = ("sampler", "cdac", "comparator", "comparators", "livtri")
WAKE_EDGES = 10      # rising edges from the first one to the first sampling: two to release, eight to wake
CYCLES = 12
VCM_IN = 0.5
# the end-of-sampling interlock is a loop of ten inversions: starting it at its power-down level
# lets gmin stepping reach the operating point at every corner
NODESET = ".nodeset v(xadc.drv_en)=0"
# trapezoidal integration and a 2 ns largest step gave the same decisions as gear and 1 ns; reltol 2e-4
# gave the same decisions, power and wake-up as 1e-4 and runs about a quarter faster, while it moves
# the comparator thresholds by 10 to 20 uV (the trim core stays at 1e-4, see the note on simulation cost)
OPTIONS = ".options method=trap reltol=2e-4"
STEP = "2n"
# the three SR latch outputs at the operating point
LATCH_MEASURES = [f"meas tran latch_{name}_0 find v(xadc.c_{name}) at=0" for name in ("hi", "mid", "lo")]


def edge(k):
    """Time of rising clock edge k; the clock starts low."""
    return spice.PERIOD / 2 + k * spice.PERIOD


def sampling_edge(j):
    return WAKE_EDGES + CYCLES * j


def pins(prefix, width):
    return " ".join(f"{prefix}{bit}" for bit in range(width - 1, -1, -1))


def deck(header, netlist, inputs, codes, common_mode=VCM_IN):
    """Eight conversions (or as many as inputs) after the wake-up count, with the given trim codes,
    around the given input common mode."""
    count = len(inputs)
    # each input changes just after the previous sampling ends, and settles during that conversion
    points = {"p": [], "n": []}
    for side, sign in (("p", 1), ("n", -1)):
        level = [common_mode + sign * vin / 2 for vin in inputs]
        points[side].append(f"0 {level[0]:.7f}")
        for j in range(1, count):
            start = edge(sampling_edge(j - 1) + 2) + 3e-9
            points[side].append(f"{start:.6e} {level[j - 1]:.7f}")
            points[side].append(f"{start + 1e-9:.6e} {level[j]:.7f}")
    first, last = edge(sampling_edge(0)), edge(sampling_edge(count))
    end = last + spice.PERIOD / 2 + 2e-9
    lines = [
        "* Livtri whole circuit, conversions",
        header,
        f".include {netlist}",
        *(spice.level(name) for name in LEVELS),
        OPTIONS,
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 50",
        f"vclk clk_source 0 pulse(0 {{vdd}} {spice.PERIOD / 2 - 0.25e-9:.6e} 0.5n 0.5n {spice.PERIOD / 2 - 0.5e-9:.6e} {spice.PERIOD:.6e})",
        "rclk clk_source clk 50",
        # start in power-down with reset asserted, as in use, so the operating point is defined
        "vrst rst_n 0 pwl(0 0 5n 0 5.15n {vdd})",
        "vpd pd 0 pwl(0 {vdd} 12n {vdd} 12.15n 0)",
        f"vinp vinp_source 0 pwl({' '.join(points['p'])})",
        f"vinn vinn_source 0 pwl({' '.join(points['n'])})",
        "rinp vinp_source vinp 1k",
        "rinn vinn_source vinn 1k",
    ]
    trims = []
    for name in COMPARATORS:
        for bit in range(5):
            lines.append(f"vtrim_{name}{bit} trim_{name}{bit} 0 {{{'vdd' if codes[name] >> bit & 1 else 0}}}")
        trims.append(pins(f"trim_{name}", 5))
    lines += [
        f"xadc vinp vinn vref vdda 0 vddd 0 clk rst_n pd {' '.join(trims)} {pins('dout', 10)} valid ready livtri",
        NODESET,
        f".tran {STEP} {end:.6e}",
        ".control",
        "set num_threads=1",
        "save vdda#branch vvref#branch valid xadc.c_hi xadc.c_mid xadc.c_lo",
        "run",
        *LATCH_MEASURES,
        f"meas tran i_vdda avg vdda#branch from={first:.6e} to={last:.6e}",
        f"meas tran i_vref avg vvref#branch from={first:.6e} to={last:.6e}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def split_supplies(text):
    """The top level with every block on its own vdda and vref branch, through 0 V sources,
    so that a bench can read the current of each block. Returns the text and the meters."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    lines, meters = [], []
    for line in joined:
        tokens = line.split()
        if tokens and tokens[0][0] in "xX":
            block = tokens[0].lower()
            pins = tokens[1:-1]
            for supply in ("vdda", "vref"):
                if supply in pins:
                    pins = [f"{supply}_{block}" if pin == supply else pin for pin in pins]
                    meters.append((block, supply))
            line = " ".join([tokens[0], *pins, tokens[-1]])
        if line.startswith(".ends"):
            lines += [f"v{supply}_{block} {supply} {supply}_{block} 0" for block, supply in meters]
        lines.append(line)
    if not meters:
        raise spice.SimulationError("no block with a vdda or vref pin in the top level")
    return "\n".join(lines) + "\n", meters


def powerdown_deck(header, netlist, settle=300e-9, end=600e-9):
    """The whole circuit held in power-down with the clock stopped, current of every block."""
    top, meters = split_supplies(spice.level("livtri"))
    lines = [
        "* Livtri whole circuit, power-down current",
        header,
        f".include {netlist}",
        *(spice.level(name) for name in LEVELS[:-1]),
        top,
        OPTIONS,
        "vdda vdda 0 {vdd}",
        "vddd vddd 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 50",
        "vclk clk_source 0 0",
        "rclk clk_source clk 50",
        "vrst rst_n 0 pwl(0 0 5n 0 5.15n {vdd})",
        "vpd pd 0 {vdd}",
        "vinp vinp_source 0 0.5",
        "vinn vinn_source 0 0.5",
        "rinp vinp_source vinp 1k",
        "rinn vinn_source vinn 1k",
    ]
    trims = []
    for name in COMPARATORS:
        for bit in range(5):
            lines.append(f"vtrim_{name}{bit} trim_{name}{bit} 0 {{{'vdd' if bit == 4 else 0}}}")
        trims.append(pins(f"trim_{name}", 5))
    lines += [
        f"xadc vinp vinn vref vdda 0 vddd 0 clk rst_n pd {' '.join(trims)} {pins('dout', 10)} valid ready livtri",
        NODESET,
        f".tran {STEP} {end:.6e}",
        ".control",
        "set num_threads=1",
        "save vdda#branch vvref#branch xadc.c_hi xadc.c_mid xadc.c_lo " + " ".join(f"v.xadc.v{supply}_{block}#branch" for block, supply in meters),
        "run",
        *LATCH_MEASURES,
        f"meas tran i_vdda avg vdda#branch from={settle:.6e} to={end:.6e}",
        f"meas tran i_vref avg vvref#branch from={settle:.6e} to={end:.6e}",
    ]
    lines += [f"meas tran i_{block}_{supply} avg v.xadc.v{supply}_{block}#branch from={settle:.6e} to={end:.6e}"
              for block, supply in meters]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), meters
