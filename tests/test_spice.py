import pytest

from livtri import spice

OUTPUT = """livtri result 1021 time_ns 4375.012
i_vdda              =  -8.012602e-05 from=  3.541667e-07 to=  4.354169e-06
d_mid_0             =  1.200000e+00
vcmt = 0.65
i_vref              =  -7.432139e-05 at=  2.0e-07
garbled = 1.2.3
"""


def test_values_read_meas_lines():
    found = spice.values(OUTPUT)
    assert found["i_vdda"] == pytest.approx(-8.012602e-05)
    assert found["i_vref"] == pytest.approx(-7.432139e-05)
    assert found["d_mid_0"] == pytest.approx(1.2)
    assert found["vcmt"] == pytest.approx(0.65)
    assert "garbled" not in found


def test_header_moves_temperature_and_supply():
    header = ".lib x mos_ss\n.temp -40\n.param vdd=1.08\n.param vref=1.0\n"
    moved = spice.header_at(header, temp=27, vdd=1.2)
    assert ".temp 27\n" in moved and ".param vdd=1.2\n" in moved and "vref=1.0" in moved
    assert spice.corner_vdd(header) == pytest.approx(1.08)
    with pytest.raises(spice.SimulationError):
        spice.header_at(".param vdd=1.2\n", temp=27)
    with pytest.raises(spice.SimulationError):
        spice.corner_vdd(".temp 27\n")


def test_operating_point_method_and_fallback():
    clean = "Doing analysis at TEMP = 27.000000\nInitial Transient Solution\n"
    gmin = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    source = gmin.replace("completed", "failed") + "Note: Starting source stepping\nNote: Source stepping completed\n"
    transient = source.replace("Source stepping completed", "Transient op started")
    assert spice.operating_point_method(clean) == "direct"
    assert spice.operating_point_method(clean + gmin) == "gmin stepping"
    assert spice.operating_point_method(clean + source) == "source stepping"
    assert spice.operating_point_method(clean + transient) == "transient op"


def test_operating_point_check_needs_cleared_latches():
    transient = "Note: Transient op started\nNote: Transient op finished successfully\n"
    cleared = "latch_hi_0 = 1.2e-08\nlatch_mid_0 = 0.0\nlatch_lo_0 = 3e-09\n"
    assert spice.check_operating_point("Initial Transient Solution\n" + cleared, 1.2) == "direct"
    assert spice.check_operating_point(transient + cleared, 1.2) == "transient op"
    # one latch half way up, or fully set, fails whatever the method
    for value in ("0.6", "1.2"):
        with pytest.raises(spice.SimulationError):
            spice.check_operating_point(transient + cleared.replace("latch_mid_0 = 0.0", f"latch_mid_0 = {value}"), 1.2)
    with pytest.raises(spice.SimulationError):
        spice.check_operating_point(cleared.replace("latch_lo_0 = 3e-09\n", ""), 1.2)


def test_alpha_read_and_garbled():
    from livtri import attenuation
    output = "a_hi = 6.342e-01\na_mid = 9.279e-01\na_lo = 6.342e-01\n"
    assert attenuation.read(output) == pytest.approx({"hi": 0.6342, "mid": 0.9279, "lo": 0.6342})
    with pytest.raises(spice.SimulationError):
        attenuation.read(output.replace("a_lo = 6.342e-01", "a_lo = 1.9e+00"))
    with pytest.raises(spice.SimulationError):
        attenuation.read("a_hi = 6.342e-01\na_mid = 9.279e-01\n")


def test_defines_finds_a_subcircuit_by_its_whole_name():
    from livtri import spice
    text = "* net\n.SUBCKT comparators tmp tmn\n.ends\n.subckt comparator_x a b\n.ends\n"
    assert spice.defines(text, "comparators")
    assert not spice.defines(text, "comparator")
    assert not spice.defines("* .subckt comparators in a comment\n", "comparators")


def test_a_figure_named_error_is_no_failure():
    assert spice.FAILED.search("copy_error_lsb = 0.0069\ntau_ns = 1.14\n") is None
    assert spice.FAILED.search("Error: no such vector tmp_63\n")
    assert spice.FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 6.05e-07\n")
    assert spice.FAILED.search("simulation(s) aborted\n")
