import shutil

import numpy as np
import pytest

from livtri import loop, spice

# an amplifier of gain A through rs into rl and cl, broken at the end of rs (the drive side), where both
# sides load the break: loop gain A rl / (rs + rl) / (1 + s cl (rs || rl))
RING = """* ring
.subckt ring out
e1 a 0 n 0 {gain}
rs a n 1k
rl n 0 3k
cl n 0 1n
rout n out 1
.ends
"""


def ring_gain(tmp_path, gain):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed to measure the ring")
    cells = loop.cut(RING.format(gain=gain), "ring", "rs", 1, "n", "n_back")
    cells = loop.add(cells, "ring", loop.probe("n", "n_back"))
    deck = "\n".join([cells, "xring out ring", "rload out 0 1meg", ".control",
                      *loop.analysis("xring", "xring.n", "xring.n_back", "dec 10 1k 100meg"), ".endc", ".end", ""])
    _, frequency, found = loop.measure(deck, tmp_path, "ring")
    return frequency, found


@pytest.mark.parametrize("gain", [-4, 0.8])
def test_ring_gain_by_hand(tmp_path, gain):
    frequency, found = ring_gain(tmp_path, gain)
    expected = gain * 0.75 / (1 + 2j * np.pi * frequency * 1e-9 * 750)
    assert np.abs(found / expected - 1).max() < 0.02
    figures = loop.figures(frequency, found)
    assert figures["loop_gain"] == pytest.approx(gain * 0.75, rel=0.02)
    assert figures["loop_gain_peak"] == pytest.approx(abs(gain) * 0.75, rel=0.02)


def test_cut_moves_one_terminal():
    text = ".subckt bias nbias vdda vssa\nXM1 nbias nbias vssa vssa sg13_lv_nmos w=4u\n+ l=1u m=1\n.ends\n.end\n"
    cut = loop.cut(text, "bias", "XM1", 0, "nbias", "nbias_m1")
    assert "XM1 nbias_m1 nbias vssa vssa sg13_lv_nmos w=4u l=1u m=1\n.ends" in cut
    assert cut.endswith(".end\n")


def test_cut_fails_without_its_device_or_net():
    text = ".subckt bias nbias pb vdda\nXM4 nbias pb vdda vdda sg13_lv_pmos w=4u l=1u\nr1 pb 0 1k\n.ends\n"
    with pytest.raises(spice.SimulationError, match="no device"):
        loop.cut(text, "bias", "XM3", 1, "pb", "pb_m4")
    with pytest.raises(spice.SimulationError, match="not pb"):
        loop.cut(text, "bias", "XM4", 0, "pb", "pb_m4")
    with pytest.raises(spice.SimulationError, match="no terminal"):
        loop.cut(text, "bias", "r1", 2, "pb", "pb_r1")
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        loop.cut(text, "preamp", "XM4", 1, "pb", "pb_m4")
    with pytest.raises(spice.SimulationError, match="already"):
        loop.cut(text, "bias", "XM4", 1, "pb", "vdda")


def test_garbled_output_fails():
    header = "frequency v_load v_load v_drive v_drive i_load i_load\n"
    good = header + "1e3 1 0 -0.5 0 0.1 0\n1e4 1 0 -0.5 0 0.1 0\n"
    frequency, vectors = loop.read(good)
    assert list(frequency) == [1e3, 1e4]
    assert loop.gain(**vectors)[0] == pytest.approx(-(0.5 * 9 - 1) / (0.5 + 9 + 2))
    garbled = [
        "",
        good.replace("v_drive v_drive", "v_drive"),
        good.replace("-0.5 0 0.1 0\n1e4", "-0.5 0 0.1\n1e4"),
        good.replace("0.1 0\n1e4", "0.1 O\n1e4"),
        good.replace("1e4 1 0", "1e4 nan 0"),
        good.replace("1e4", "1e2"),
        header + "1e3 1 0 -0.5 0 0.1 0\n",
    ]
    for text in garbled:
        with pytest.raises(spice.SimulationError):
            loop.read(text)


def test_failed_run_fails(tmp_path):
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is needed for the failed run")
    deck = "* no probe\nr1 a 0 1k\nv1 a 0 1\n.control\n" + "\n".join(loop.analysis("x1", "a", "a")) + "\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        loop.measure(deck, tmp_path, "broken")
