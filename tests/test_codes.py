import pytest

from livtri import codes, wake
from livtri.spice import PERIOD


def test_ideal_code_edges():
    h = codes.H_VOLTS
    assert codes.ideal_code(0.0) == 512
    assert codes.ideal_code(-0.1 * h) == 511
    assert codes.ideal_code(1.999 * h) == 512
    assert codes.ideal_code(2.001 * h) == 513
    assert codes.ideal_code(-1.0) == 0
    assert codes.ideal_code(1.0) == 1023
    assert codes.ideal_code(-5.0) == 0


def test_eight_inputs_land_where_named():
    found = {label: codes.ideal_code(vin) for label, vin in codes.eight_inputs()}
    assert found["0.25 LSB below 511/512"] == 511
    assert found["0.25 LSB above 511/512"] == 512
    assert found["0.25 LSB above 255/256"] == 256
    assert found["0.25 LSB below 767/768"] == 767
    assert found["0.25 LSB above 127/128"] == 128
    assert found["centre of code 2"] == 2
    assert found["centre of code 640"] == 640
    assert found["centre of code 1021"] == 1021
    # a quarter LSB is 0.49 mV, not twice or half that
    below, above = [vin for label, vin in codes.eight_inputs()[:2]]
    assert above - below == pytest.approx(codes.LSB_VOLTS / 2)


LOG = """noise before
livtri sampling time_ns 354.167
livtri step 1 decisions 011 vm 0 time_ns 479.2
livtri step 2 decisions 101 vm -512 time_ns 520.8
livtri result 383 time_ns 875.0
livtri step 1 decisions 111 vm 0 time_ns 979.2
livtri result 900 time_ns 1375.0
"""


def test_read_log():
    conversions, sampling = codes.read_log(LOG)
    assert sampling == pytest.approx(354.167)
    assert [c["code"] for c in conversions] == [383, 900]
    assert conversions[0]["steps"][1] == {"step": 2, "decisions": "101", "vm": -512, "time_ns": 520.8}


def test_garbled_log_fails():
    with pytest.raises(codes.LogError):
        codes.read_log("livtri step one decisions 011 vm 0 time_ns 1\n")
    with pytest.raises(codes.LogError):
        codes.read_log("livtri step 1 decisions 0x1 vm 0 time_ns 1\n")
    with pytest.raises(codes.LogError):
        codes.errors([1, 2], [0.0])


def test_errors_sign():
    assert codes.errors([513, 510], [0.0, 0.0]) == [1, -2]


def test_wake_takes_first_conversion_in_spec():
    vin = 257 * codes.H_VOLTS
    good, bad = {"code": 640, "steps": []}, {"code": 600, "steps": []}
    assert wake.wake_us([good, good], 354.0, vin) == pytest.approx(0.354)
    assert wake.wake_us([bad, good], 354.0, vin) == pytest.approx(0.354 + 12 * PERIOD * 1e6)
    with pytest.raises(wake.WakeError):
        wake.wake_us([bad, bad], 354.0, vin)
    with pytest.raises(wake.WakeError):
        wake.wake_us([], 354.0, vin)
    with pytest.raises(wake.WakeError):
        wake.wake_us([good], -1.0, vin)


def _step(n, decisions, vm):
    return {"step": n, "decisions": decisions, "vm": vm, "time_ns": 0.0}


def _ideal_steps(x):
    """Decisions of ideal thresholds along the count-of-ones table."""
    steps, vm = [], 0
    for n in range(1, 11):
        vr = codes.threshold_step(n)
        bits = [x > vm + vr, x > vm, x > vm - vr]
        steps.append(_step(n, "".join("1" if b else "0" for b in bits), vm))
        if n < 10:
            nxt = vr // 2
            vm += {3: 3 * nxt, 2: nxt, 1: -nxt, 0: -3 * nxt}[sum(bits)]
    return steps


def test_threshold_step_halves_down_to_one_h():
    assert [codes.threshold_step(n) for n in (1, 2, 9, 10)] == [512, 256, 2, 1]
    with pytest.raises(codes.LogError):
        codes.threshold_step(11)


def test_ideal_decisions_imply_no_shift():
    for x in (-1019.0, -0.5, 100.5, 511.5, 1019.0):
        shifts = codes.implied_shifts(_ideal_steps(x), x * codes.H_VOLTS)
        assert shifts == {"hi": 0.0, "mid": 0.0, "lo": 0.0}


def test_wrong_outer_decisions_give_their_inward_shift():
    x = 100.5
    # the upper threshold 96 + 8 = 104 read below the input: at least 3.5 h inward
    shifts = codes.implied_shifts([_step(7, "111", 96)], x * codes.H_VOLTS)
    assert shifts["hi"] == pytest.approx(3.5)
    assert shifts["lo"] == 0.0
    # the lower threshold 100 - 1 = 99 read above the input: at least 1.5 h inward (upward)
    shifts = codes.implied_shifts([_step(10, "010", 100)], x * codes.H_VOLTS)
    assert shifts["lo"] == pytest.approx(1.5)
    assert shifts["hi"] == 0.0
    # an outward shift forces nothing: the upper copy reading 0 for an input above it
    shifts = codes.implied_shifts([_step(10, "011", 99)], x * codes.H_VOLTS)
    assert shifts["hi"] == 0.0


def test_middle_shift_either_way_and_the_worst_step_in_both_orders():
    x = 100.5
    small, large = _step(9, "001", 98), _step(8, "011", 104)
    for steps in ([small, large], [large, small]):
        shifts = codes.implied_shifts(steps, x * codes.H_VOLTS)
        assert shifts["mid"] == pytest.approx(3.5)
    shifts = codes.implied_shifts([_step(9, "001", 99)], x * codes.H_VOLTS)
    assert shifts["mid"] == pytest.approx(1.5)


def test_garbled_steps_fail():
    with pytest.raises(codes.LogError):
        codes.implied_shifts([], 0.0)
    with pytest.raises(codes.LogError):
        codes.implied_shifts([_step(3, "1x1", 0)], 0.0)
    with pytest.raises(codes.LogError):
        codes.implied_shifts([_step(12, "111", 0)], 0.0)
