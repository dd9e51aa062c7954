import math
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

from livtri import codes, model, sndr

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
H = codes.H_VOLTS
ALPHA = {"hi": 0.65, "mid": 0.96, "lo": 0.65}


def ideal_codes(x_h):
    return np.floor((np.asarray(x_h) + codes.FULL) / 2).clip(0, codes.FULL - 1).astype(int)


def ramp(per_code=8):
    """Slow ramp over the full scale, never on a code boundary."""
    return (np.arange(-codes.FULL * per_code // 2, codes.FULL * per_code // 2) + 0.5) * 2 / per_code


# Algorithm

def test_ideal_ramp_gives_every_code():
    x = ramp()
    found = model.Converter(model.Parameters.ideal()).convert(x * H)
    assert np.array_equal(found, ideal_codes(x))
    assert set(found) == set(range(codes.FULL))
    assert np.array_equal(found, [codes.ideal_code(v) for v in x * H])


def test_hand_worked_conversion():
    # x = 2.1 h: Vm walks down from 256 h to 2 h, step 9 goes up to 3 h, the correction step to 2.5 h
    decisions = [(0, 1, 1)] + [(0, 0, 1)] * 7 + [(0, 1, 1), (0, 0, 1)]
    code, trail = model.replay(decisions)
    assert code == 513
    assert [vm2 / 2 for vm2 in trail] == [0, 256, 128, 64, 32, 16, 8, 4, 2, 3, 2.5]
    found, steps, model_trail = model.Converter(model.Parameters.ideal()).convert(2.1 * H, trace=True)
    assert found[0] == 513
    assert [tuple(int(bit) for bit in step[:, 0]) for step in steps] == decisions


def test_saturation_and_table():
    # all ones: Vm(3) = 768 + 384 h would pass 1024 - 128 h, so it stays there
    code, trail = model.replay([(1, 1, 1)] * 10)
    assert trail[1:4] == [2 * 768, 2 * 896, 2 * 960]
    assert trail[-1] == 2 * 1024 - 1 and code == 1023
    code, trail = model.replay([(0, 0, 0)] * 10)
    assert trail[-1] == -(2 * 1024 - 1) and code == 0
    # a disagreeing 101 counts as two ones
    assert model.replay([(1, 0, 1)] + [(0, 1, 1)] * 9)[1][1] == 2 * 256
    p, n = model.main_codes(np.array([2 * 5, -2 * 5, 2 * 1023]))
    assert list(p) == [515, 510, 1024] and list(n) == [510, 515, 1]
    with pytest.raises(ValueError):
        model.replay([(0, 1, 1)] * 9)


def test_replay_agrees_with_noisy_conversions():
    converter = model.Converter(model.read_parameters(CASES / "model_noisy.toml"))
    x = np.linspace(-1.0, 1.0, 301)
    found, steps, _ = converter.convert(x, trace=True)
    for index in range(0, len(x), 7):
        assert model.replay([tuple(step[:, index]) for step in steps])[0] == found[index]


# Agreement with the sequencer on the logic bench's settling DAC

def rtl_codes(tmp_path, **plusargs):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is needed to run the sequencer")
    image = tmp_path / "codes.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", image, ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "tb" / "settling_dac.sv",
                    CASES / "model_codes_tb.sv"],
                   check=True)
    run = subprocess.run(["vvp", "-n", image] + [f"+{key}={value}" for key, value in plusargs.items()],
                         check=True, capture_output=True, text=True)
    rows = [line.split() for line in run.stdout.splitlines() if line.startswith("code ")]
    return np.array([float(row[1]) for row in rows]), np.array([int(row[2]) for row in rows])


def test_same_codes_as_the_sequencer_at_tau_9p9_ns(tmp_path):
    x, expected = rtl_codes(tmp_path, tau=9.9)
    assert len(x) == 1914
    params = model.Parameters.ideal(dac_tau_ns=9.9, comparison_time_ns=20.833, attenuation=ALPHA)
    found = model.Converter(params).convert(x * H)
    assert np.array_equal(found, expected)
    errors = found - ideal_codes(x)
    assert np.abs(errors).max() == 1 and np.count_nonzero(errors) > 50


def test_same_codes_as_the_sequencer_with_offsets(tmp_path):
    offsets_h = {"hi": -0.613, "mid": 0.29, "lo": 0.457}
    x, expected = rtl_codes(tmp_path, tau=3.0, first=-1023.9, spacing=0.53,
                            hi=offsets_h["hi"], mid=offsets_h["mid"], lo=offsets_h["lo"])
    offsets_mv = {name: offsets_h[name] * H * 1e3 * ALPHA[name] for name in model.COMPARATORS}
    params = model.Parameters.ideal(dac_tau_ns=3.0, comparison_time_ns=20.833, attenuation=ALPHA,
                                    offset_mv=offsets_mv)
    found = model.Converter(params).convert(x * H)
    assert np.array_equal(found, expected)
    assert np.count_nonzero(found - ideal_codes(x)) > 500


# Offsets

def test_positive_offset_raises_the_threshold():
    # just above Vh(1) = 512 h, an upper offset of +1 mV at the comparator (1.6 h at the input) reads low
    x = np.array([512.3])
    raised = model.Parameters.ideal(offset_mv={"hi": 1.0, "mid": 0.0, "lo": 0.0})
    _, steps, _ = model.Converter(raised).convert(x * H, trace=True)
    assert tuple(steps[0][:, 0]) == (False, True, True)
    _, steps, _ = model.Converter(model.Parameters.ideal()).convert(x * H, trace=True)
    assert tuple(steps[0][:, 0]) == (True, True, True)


def test_outward_offsets_keep_the_codes_monotonic_and_inward_ones_do_not():
    x = ramp(per_code=16)
    outward = model.Parameters.ideal(offset_pattern="worst_outward")
    assert model.comparator_offsets_mv(outward) == {"hi": 0.67, "mid": 0.335, "lo": -0.67}
    found = model.Converter(outward).convert(x * H)
    errors = found - ideal_codes(x)
    assert np.all(np.diff(found) >= 0) and set(found) == set(range(codes.FULL))
    assert np.abs(errors).max() == 1 and np.count_nonzero(errors) > 0

    # the same residuals inward make boundaries non-monotonic
    inward = model.Parameters.ideal(offset_mv={"hi": -0.67, "mid": 0.335, "lo": 0.67})
    assert np.any(np.diff(model.Converter(inward).convert(x * H)) < 0)

    # mid-scale is decided last by the upper comparator from below and the lower one from above
    inward = model.Parameters.ideal(offset_mv={"hi": -0.4, "mid": 0.0, "lo": 0.4})
    found = model.Converter(inward).convert(np.array([-0.3, 0.3, -0.7, 0.7]) * H)
    assert 0.4e-3 / 0.65 / H == pytest.approx(0.63, abs=0.01)
    assert list(found) == [512, 511, 511, 512]


# Noise

def transition_sigma_h(params, step=0.1, count=4000):
    """rms noise at the 511/512 boundary, from the share of conversions either side of it."""
    converter = model.Converter(params)
    shares = []
    for d in (step, -step):
        found = converter.convert(np.full(count, d * H))
        assert set(found) <= {511, 512}
        shares.append(np.mean(found == 512))
    return 0.5 * (step / norm.ppf(shares[0]) - step / norm.ppf(shares[1]))


def test_ktc_noise():
    params = model.Parameters.ideal(sampling_capacitance_pf=0.5)
    expected = math.sqrt(2 * 1.380649e-23 * 300.15 / 0.5e-12) / H
    assert model.Converter(params).ktc_noise_h() == pytest.approx(expected)
    assert expected == pytest.approx(0.132, abs=0.002)
    assert transition_sigma_h(params) == pytest.approx(expected, rel=0.1)


def test_comparator_noise_referred_through_attenuation():
    # the boundary at mid-scale is decided last by an outer comparator, so its noise counts through 0.65
    params = model.Parameters.ideal(noise_uv_rms={"hi": 100.0, "mid": 100.0, "lo": 100.0})
    expected = 100e-6 / 0.65 / H
    assert transition_sigma_h(params) == pytest.approx(expected, rel=0.1)


def test_noise_draws_are_fixed_by_seed():
    params = model.read_parameters(CASES / "model_noisy.toml")
    x = np.linspace(-0.9, 0.9, 500)
    first = model.Converter(params).convert(x)
    assert np.array_equal(first, model.Converter(params).convert(x))
    assert not np.array_equal(first, model.Converter(replace(params, noise_seed=13)).convert(x))


# DAC mismatch and settling

def test_unit_mismatch_sets_the_spread_of_each_capacitor():
    # 1 %um over 1.3225 um2 is 0.87 % a unit, so the 512-unit capacitor spreads by 0.038 %
    errors = []
    for seed in range(40):
        params = model.Parameters.ideal(capacitor_mismatch_pct_um=1.0, mismatch_seed=seed)
        converter = model.Converter(params)
        errors += [copy.main[side][-1] / 512 - 1 for copy in converter.copies.values() for side in "pn"]
    assert np.std(errors) == pytest.approx(0.0087 / math.sqrt(512), rel=0.15)


def test_attenuation_sets_the_plate_but_not_the_ideal_threshold():
    converter = model.Converter(model.Parameters.ideal())
    assert converter.copies["hi"].gain == pytest.approx(0.65)
    assert converter.copies["mid"].gain == pytest.approx(0.96)
    p, n = model.main_codes(np.array([2 * 300]))
    assert converter.copies["mid"].threshold_volts(p, n, 9 - 4, False, 0.5) == pytest.approx([300 * H])
    assert converter.copies["hi"].threshold_volts(p, n, 9 - 4, False, 0.5) == pytest.approx([(300 + 64) * H])
    assert converter.copies["lo"].threshold_volts(p, n, 0, True, 0.5) == pytest.approx([(300 - 1) * H])
    with pytest.raises(model.ParameterError):
        model.Converter(model.Parameters.ideal(attenuation={"hi": 0.7, "mid": 0.96, "lo": 0.65}))


def test_slow_settling_errs_only_below_2p1_time_constants():
    x = ramp(per_code=2)
    quick = model.Parameters.ideal(dac_tau_ns=20.833 / 2.5)
    slow = model.Parameters.ideal(dac_tau_ns=20.833 / 1.25)
    assert np.array_equal(model.Converter(quick).convert(x * H), ideal_codes(x))
    errors = model.Converter(slow).convert(x * H) - ideal_codes(x)
    assert np.abs(errors).max() >= 1 and np.sqrt(np.mean(errors ** 2.0)) < 1


def test_tone_of_an_ideal_converter():
    # a -1 dBFS sine on an ideal 10-bit quantizer: 6.02 * 10 + 1.76 - 1 dB
    cycles, found = model.tone_codes(model.Converter(model.Parameters.ideal()))
    assert cycles == 1843 and len(found) == 4096
    assert sndr.measure(found, cycles).sndr_db == pytest.approx(60.96, abs=0.2)
    assert found.max() - found.min() == pytest.approx(0.891 * 1024, abs=2)


# Parameter files

def test_toml_and_json_give_the_same_parameters():
    assert model.read_parameters(CASES / "model_noisy.toml") == model.read_parameters(CASES / "model_noisy.json")


def test_missing_or_garbled_parameters_fail(tmp_path):
    with pytest.raises(model.ParameterError, match="cannot read"):
        model.read_parameters(tmp_path / "absent.toml")
    with pytest.raises(model.ParameterError):
        model.read_parameters(CASES / "model_garbled.toml")

    text = (CASES / "model_noisy.toml").read_text()
    cases = {
        "missing": (text.replace("dac_tau_ns = 1.5\n", ""), "missing parameters: dac_tau_ns"),
        "unknown": ("extra = 1\n" + text, "unknown parameters: extra"),
        "text": (text.replace("dac_tau_ns = 1.5", 'dac_tau_ns = "1.5"'), "not a number"),
        "nan": (text.replace("dac_tau_ns = 1.5", "dac_tau_ns = nan"), "outside"),
        "negative": (text.replace("temperature_c = 27.0", "temperature_c = -300.0"), "outside"),
        "seed": (text.replace("noise_seed = 12", "noise_seed = 1.5"), "not a seed"),
        "pattern": (text.replace('"measured"', '"inward"'), "offset_pattern"),
        "comparator": (text.replace("lo = -0.55", "low = -0.55"), "offset_mv must give"),
    }
    for name, (garbled, message) in cases.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(garbled)
        with pytest.raises(model.ParameterError, match=message):
            model.read_parameters(path)

    broken = tmp_path / "broken.json"
    broken.write_text((CASES / "model_noisy.json").read_text()[:-20])
    with pytest.raises(model.ParameterError):
        model.read_parameters(broken)
    other = tmp_path / "params.yaml"
    other.write_text(text)
    with pytest.raises(model.ParameterError):
        model.read_parameters(other)
