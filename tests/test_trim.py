import pytest

from livtri import trim


def fake_run(offsets, step, rising=True, counter=None):
    """Comparators with threshold offset + (code - 16) * step (or minus, where falling)."""
    def threshold(name, code):
        return offsets[name] + (code - trim.NEUTRAL) * step[name] * (1 if rising else -1)

    def run(plan):
        if counter is not None:
            counter.append(1)
        return {name: [value > threshold(name, code) for code, value in cycles] for name, cycles in plan.items()}
    return run


STEP = {"hi": 0.65e-3, "mid": 0.6e-3, "lo": 0.7e-3}


@pytest.mark.parametrize("rising", [True, False])
def test_outward_rule_and_residuals(rising):
    offsets = {"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3}
    codes, residual, step = trim.search(fake_run(offsets, STEP, rising), rising)
    for name in trim.COMPARATORS:
        assert step[name] == pytest.approx(STEP[name], abs=0.05e-3)
    assert 0 <= residual["hi"] < STEP["hi"]
    assert -STEP["lo"] < residual["lo"] <= 0
    assert abs(residual["mid"]) <= STEP["mid"] / 2 + 0.05e-3
    # the code really gives that residual
    sign = 1 if rising else -1
    expected = offsets["mid"] + (codes["mid"] - 16) * STEP["mid"] * sign
    assert residual["mid"] == pytest.approx(expected, abs=0.05e-3)


def test_known_codes():
    # a +3.1 mV offset on a rising 0.65 mV step: 16 - 3.1/0.65 = 11.23, so code 12 sits 0.35 mV above zero
    offsets = {"hi": 3.1e-3, "mid": 3.1e-3, "lo": 3.1e-3}
    step = {name: 0.65e-3 for name in trim.COMPARATORS}
    codes, residual, _ = trim.search(fake_run(offsets, step), True)
    assert codes == {"hi": 12, "mid": 11, "lo": 11}
    assert residual["hi"] == pytest.approx(0.5e-3, abs=0.05e-3)
    assert residual["lo"] == pytest.approx(-0.15e-3, abs=0.05e-3)


def test_asymmetric_offsets_in_both_orders():
    a = {"hi": 5e-3, "mid": -2e-3, "lo": 1e-3}
    b = {"hi": -2e-3, "mid": 5e-3, "lo": 1e-3}
    codes_a, _, _ = trim.search(fake_run(a, STEP), True)
    codes_b, _, _ = trim.search(fake_run(b, STEP), True)
    assert codes_a["hi"] < codes_b["hi"]
    assert codes_a["mid"] > codes_b["mid"]


def test_bisection_uses_five_runs():
    counter = []
    trim.bisect_codes(fake_run({n: 1e-3 for n in trim.COMPARATORS}, STEP, counter=counter), True)
    assert len(counter) == 5


def test_offset_outside_range_fails():
    offsets = {"hi": 30e-3, "mid": 0.0, "lo": 0.0}
    with pytest.raises(trim.TrimError):
        trim.search(fake_run(offsets, STEP), True)


def test_garbled_run_fails():
    def run(plan):
        return {name: [] for name in plan}
    with pytest.raises(trim.TrimError):
        trim.search(run, True)
