"""Input attenuation (alpha) of each DAC copy as its comparator sees it, from an AC run.

A copy's top plate moves by alpha times a bottom-plate step, where alpha is its main array over all
that hangs on the plate: the main array, the remainder array of an outer copy, the top switch, the
wire load and the comparator input. The run drives every main bottom plate of one side against the
other with 1 V differential, holds the remainder plates at AC ground as their drivers do, keeps the
top switches open and reads the differential swing of each top-plate pair.
"""

from pathlib import Path

from . import core, spice

FREQUENCY = 1e6
TOPS = {"hi": ("thp", "thn"), "mid": ("tmp", "tmn"), "lo": ("tlp", "tln")}
BITS = range(10, -1, -1)
REMAINDER = range(8, -1, -1)

# the drivers only hold their nets, so ideal ones stand in for them here
DRIVERS = """.subckt driver_enable drv_en pd en en_b pd_buf vdda vssa
ren en vssa 1e6
ren_b en_b vssa 1e6
rpd_buf pd_buf vssa 1e6
.ends driver_enable
.subckt cdac_driver d en en_b pd_buf b vref vdda vssa
rleak b vssa 1e12
.ends cdac_driver
.subckt cdac_driver_2x d en en_b pd_buf b vref vdda vssa
rleak b vssa 1e12
.ends cdac_driver_2x
.subckt cdac_driver_4x d en en_b pd_buf b vref vdda vssa
rleak b vssa 1e12
.ends cdac_driver_4x
.subckt cdac_driver_8x d en en_b pd_buf b vref vdda vssa
rleak b vssa 1e12
.ends cdac_driver_8x
.subckt rem_driver_rise c en en_b r vref vdda vssa
rhold r vssa 1
.ends rem_driver_rise
.subckt rem_driver_fall c en en_b pd_buf r vref vdda vssa
rhold r vssa 1
.ends rem_driver_fall"""


def deck(header, netlist, bench_bias=False):
    bottoms = " ".join([f"bp{bit}" for bit in BITS] + [f"bn{bit}" for bit in BITS])
    codes = " ".join([f"dp{bit}" for bit in BITS] + [f"dn{bit}" for bit in BITS])
    remainders = " ".join(f"r{side}{bit}" for side in ("hp", "hn", "lp", "ln") for bit in REMAINDER)
    # A drawn core comes extracted in the netlist, as in the trim run. Its operating point ends in gmin
    # stepping anyway, and the plain Newton attempt before it took 12 of 16 CPU seconds, so it is skipped.
    drawn = spice.defines(Path(netlist).read_text(), "comparators")
    bias = [*core.BENCH_BIAS, f"vvcmt vcmt 0 {core.VCM}"] if bench_bias else ["xbias nbias vcmt pd wake vref vdda 0 bias"]
    lines = [
        "* Livtri DAC copies into the comparators, alpha",
        header,
        f".include {netlist}",
        ".options noopiter" if drawn else spice.level("comparators"),
        spice.level("cdac"),
        DRIVERS,
        "vdda vdda 0 {vdd}",
        "vvref vref_source 0 {vref}",
        "rvref vref_source vref 50",
        "vpd pd 0 0",
        "vwake wake 0 0",
        "vsmp smp_top 0 0",
        "vdrv drv_en 0 0",
        "vclk clk 0 {vdd}",
        *bias,
    ]
    for bit in BITS:
        lines.append(f"vbp{bit} bp{bit} 0 dc 0.5 ac 0.5")
        lines.append(f"vbn{bit} bn{bit} 0 dc 0.5 ac 0.5 180")
    for name in codes.split() + remainders.split():
        lines.append(f"v{name} {name} 0 0")
    # An open top plate has no DC path, which stops the operating point, so each plate sees vcmt
    # through 1 GOhm, against 70 kOhm of plate capacitance at the test frequency.
    for pair in TOPS.values():
        for node in pair:
            lines.append(f"rdc_{node} {node} vcmt 1e9")
    trims = []
    for name in TOPS:
        for bit in range(5):
            lines.append(f"vtrim_{name}{bit} trim_{name}{bit} 0 {{{'vdd' if bit == 4 else 0}}}")
        trims.append(" ".join(f"trim_{name}{bit}" for bit in range(4, -1, -1)))
    lines += [
        f"xdac {bottoms} {codes} {remainders} drv_en smp_top pd tmp tmn thp thn tlp tln vcmt vref vdda 0 cdac",
        "xcore tmp tmn thp thn tlp tln clk " + " ".join(trims) + " c_hi c_mid c_lo nbias pd vref vdda 0 comparators",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY} {FREQUENCY}",
    ]
    for name, (positive, negative) in TOPS.items():
        lines.append(f"let a_{name} = mag(v({positive}) - v({negative}))")
        lines.append(f"print a_{name}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(header, netlist, folder, bench_bias=False):
    return read(spice.run(deck(header, netlist, bench_bias), folder, "alpha"))


def read(output):
    """Alpha of each copy from the printout; a copy outside 0.3 to 1 means a broken run."""
    found = spice.values(output)
    alpha = {}
    for name in TOPS:
        value = found.get(f"a_{name}")
        if value is None or not 0.3 < value < 1.0:
            raise spice.SimulationError(f"alpha of the {name} copy is {value}, see alpha.log")
        alpha[name] = value
    return alpha
