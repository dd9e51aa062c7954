import json
import math

import pytest

from livtri import model, modelbench, spice

ALPHA = {"hi": 0.64, "mid": 0.93, "lo": 0.64}
RESIDUAL = {"hi": 0.6, "mid": -0.1, "lo": -0.5}


def test_capacitance_from_the_source_current():
    # 8.8 pF at 1 MHz draws 55.3 uA of current 90 degrees ahead, out of the source
    current = -2 * math.pi * 1e6 * 8.8e-12
    assert modelbench.capacitance_pf(f"i_imag = {current:.6e}\n") == pytest.approx(8.8, rel=1e-5)
    assert modelbench.capacitance_pf(f"i_imag = {current:.6e}\n", frequency=2e6) == pytest.approx(4.4, rel=1e-5)
    with pytest.raises(spice.SimulationError):
        modelbench.capacitance_pf(f"i_imag = {-current:.6e}\n")
    with pytest.raises(spice.SimulationError):
        modelbench.capacitance_pf("garbled\n")


def test_unit_area_from_the_main_array():
    netlist = (".subckt other top\nXC0 top b0 cap_cmim w=2e-6 l=2e-6 m=1\n.ends\n"
               ".subckt cdac_array top b1 b0\nXC1 top b1 cap_cmim w=1.15e-6 l=1.15e-6 m=2\n"
               "XC0 top b0 cap_cmim w=1.15e-6 l=1.2e-6 m=1\n.ends\n")
    assert modelbench.unit_area_um2(netlist) == pytest.approx(1.38)
    with pytest.raises(spice.SimulationError):
        modelbench.unit_area_um2(".subckt other top\n.ends\n")


def test_parameters_read_back_by_the_model(tmp_path):
    values = modelbench.parameters(85.0, 8.9, 0.82, ALPHA, RESIDUAL, 0.65, 168.0, "measured", 1.3225)
    params = model.read_parameters(modelbench.write(tmp_path / "model.json", values))
    assert params.temperature_c == 85.0
    assert params.dac_tau_ns == pytest.approx(0.82)
    assert params.offset_mv["lo"] == pytest.approx(-0.5)
    assert params.attenuation["mid"] == pytest.approx(0.93)
    assert params.comparison_time_ns == pytest.approx(20.833, abs=1e-3)
    assert json.loads((tmp_path / "model.json").read_text())["noise_uv_rms"] == {"hi": 168.0, "mid": 168.0, "lo": 168.0}
    with pytest.raises(KeyError):
        modelbench.parameters(27.0, 8.9, 1.1, {"hi": 0.64, "mid": 0.93}, RESIDUAL, 0.65, 137.0, "measured", 1.3225)


def test_deck_from_a_bench_file(tmp_path):
    path = tmp_path / "bench.sp"
    path.write_text("Title line\n.include $ROOT/spice/cdac.sp\n.end\n")
    deck = modelbench.deck_from_file(path, "* header", "cells.spice")
    assert deck.splitlines()[:3] == ["Title line", "* header", ".include cells.spice"]
    assert f".include {spice.ROOT}/spice/cdac.sp" in deck
    assert "$ROOT" not in deck


def test_dac_netlist_joins_the_schematic_cells(tmp_path):
    built = tmp_path / "xschem"
    built.mkdir()
    for cell in ("cdac_array", "rem_array"):
        (built / f"{cell}.spice").write_text(f"** {cell}\n.subckt {cell} top b0\n.ends\n")
    out = modelbench.dac_netlist(tmp_path, ("cdac_array", "rem_array"), built)
    assert out == tmp_path / "dac_cells.spice"
    text = out.read_text()
    assert text.index(".subckt cdac_array") < text.index(".subckt rem_array")


def test_dac_netlist_fails_on_a_missing_or_garbled_cell(tmp_path):
    built = tmp_path / "xschem"
    built.mkdir()
    (built / "cdac_array.spice").write_text(".subckt cdac_array top b0\n.ends\n")
    with pytest.raises(spice.SimulationError, match="make netlists"):
        modelbench.dac_netlist(tmp_path, ("cdac_array", "rem_array"), built)
    (built / "rem_array.spice").write_text("** xschem left the subcircuit commented out\n**.subckt rem_array top r0\n")
    with pytest.raises(spice.SimulationError, match="no subcircuit"):
        modelbench.dac_netlist(tmp_path, ("cdac_array", "rem_array"), built)


def test_dac_cells_are_those_of_the_whole_circuit():
    # the model bench runs the drawn core alone and reads the DAC cells that the cdac bench simulates
    import tomllib

    config = tomllib.loads((spice.ROOT / "signoff" / "livtri.toml").read_text())
    benches = {bench["name"]: bench for bench in config["bench"]}
    assert benches["model"]["cell"] == ["comparators"]
    assert "--drawn-core" in benches["model"]["command"]
    assert set(modelbench.DAC_CELLS) == set(benches["cdac"]["cell"])
    assert set(modelbench.DAC_CELLS) <= set(benches["convert"]["cell"])


def test_alpha_deck_of_a_drawn_core_with_the_bench_reference(tmp_path):
    from livtri import attenuation

    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt preamp inp inn outp outn nbias pd vdda vssa\n.ends preamp\n")
    drawn = tmp_path / "drawn.spice"
    drawn.write_text("* comparators, extracted by Magic\n.subckt comparators tmp tmn\n.ends comparators\n")
    plain = attenuation.deck("* header", schematic)
    assert "Xhi thn thp clk" in plain and "xbias nbias vcmt pd wake vref vdda 0 bias" in plain
    assert "noopiter" not in plain
    deck = attenuation.deck("* header", drawn, bench_bias=True)
    assert "Xhi thn thp clk" not in deck and ".options noopiter" in deck
    assert "xbias" not in deck
    assert "ibias vdda nbias 5u" in deck and "vvcmt vcmt 0 0.65" in deck


def test_core_noise_deck_drives_the_upper_comparator():
    deck = modelbench.deck_from_file(spice.ROOT / "benches" / "core_noise.sp", "* header", "cells.spice")
    assert deck.splitlines()[0] == "Livtri comparator core noise"
    assert "comparators" in deck and "noise v(xcore.hi_pp, xcore.hi_pn) vp" in deck
    assert "Vp thn cm dc 0 ac 1" in deck
    assert not any(line.lower().startswith(".option") and "klu" in line.lower() for line in deck.splitlines())
