import pytest

from livtri import trim

STEP = {"hi": 0.65e-3, "mid": 0.6e-3, "lo": 0.7e-3}
LSB = 2.0 / 1024


class Comparators:
    """Thresholds offset + (code - 16) * step, or minus where falling, one decision a cycle."""

    def __init__(self, offsets, step=STEP, rising=True):
        self.offsets = offsets
        self.step = step
        self.sign = 1 if rising else -1
        self.cycles = 0

    def threshold(self, name, code):
        return self.offsets[name] + (code - trim.NEUTRAL) * self.step[name] * self.sign

    def decide(self, settings):
        self.cycles += 1
        return {name: value > self.threshold(name, code) for name, (code, value) in settings.items()}


def trim_and_measure(comparators, rising=True, same_run=True):
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    codes, across, expected = trim.search(comparators.decide, rising, bounds)
    found = trim.measure(comparators.decide, codes, across, rising, expected, bounds if same_run else None)
    return codes, across, found


@pytest.mark.parametrize("rising", [True, False])
def test_outward_rule_and_residuals(rising):
    comparators = Comparators({"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3}, rising=rising)
    codes, _, found = trim_and_measure(comparators, rising)
    for name in trim.COMPARATORS:
        assert found[name]["step"] == pytest.approx(STEP[name], abs=trim.FINE)
        assert found[name]["residual"] == pytest.approx(comparators.threshold(name, codes[name]), abs=trim.FINE / 2)
    assert trim.GUARD <= found["hi"]["residual"] < STEP["hi"] + trim.GUARD
    assert -STEP["lo"] - trim.GUARD < found["lo"]["residual"] <= -trim.GUARD
    # the middle code is the nearer side against half a nominal step of 0.65 mV
    assert abs(found["mid"]["residual"]) <= max(trim.STEP_GUESS / 2, STEP["mid"] - trim.STEP_GUESS / 2) + 1e-6


def test_known_codes_and_figures():
    # a +3.1 mV offset on a rising 0.65 mV step: 16 - 3.1/0.65 = 11.23, so code 12 sits 0.5 mV above zero
    step = {name: 0.65e-3 for name in trim.COMPARATORS}
    comparators = Comparators({name: 3.1e-3 for name in trim.COMPARATORS}, step)
    codes, across, found = trim_and_measure(comparators)
    assert codes == {"hi": 12, "mid": 11, "lo": 11}
    assert across == {"hi": 11, "mid": 12, "lo": 12}
    assert found["hi"]["residual"] == pytest.approx(0.5e-3, abs=trim.FINE / 2)
    assert found["lo"]["residual"] == pytest.approx(-0.15e-3, abs=trim.FINE / 2)
    for name in trim.COMPARATORS:
        assert found[name]["raw"] == pytest.approx(3.1e-3, abs=trim.COARSE / 2)
        assert found[name]["lowest"] == pytest.approx(3.1e-3 - 16 * 0.65e-3, abs=trim.COARSE / 2)
        assert found[name]["highest"] == pytest.approx(3.1e-3 + 15 * 0.65e-3, abs=trim.COARSE / 2)


def test_outer_codes_keep_a_guard_from_zero():
    # thresholds 20 uV from zero at code 16 move the outer codes one step outward, not the middle one
    comparators = Comparators({"hi": 20e-6, "mid": 20e-6, "lo": -20e-6})
    codes, _, found = trim_and_measure(comparators)
    assert codes == {"hi": 17, "mid": 16, "lo": 15}
    assert found["hi"]["residual"] == pytest.approx(20e-6 + STEP["hi"], abs=trim.FINE / 2)
    assert found["lo"]["residual"] == pytest.approx(-20e-6 - STEP["lo"], abs=trim.FINE / 2)
    assert found["mid"]["residual"] == pytest.approx(20e-6, abs=trim.FINE / 2)


def test_separate_corner_run_from_guesses():
    # the corner run starts afresh and only keeps the residuals found at 27 C as guesses
    comparators = Comparators({"hi": 2.0e-3, "mid": -1.2e-3, "lo": 0.4e-3})
    codes, across, expected = trim.search(comparators.decide, True)
    moved = Comparators({"hi": 2.9e-3, "mid": -2.0e-3, "lo": -0.5e-3})
    found = trim.measure(moved.decide, codes, across, True, expected)
    for name in trim.COMPARATORS:
        assert found[name]["residual"] == pytest.approx(moved.threshold(name, codes[name]), abs=trim.FINE / 2)
        assert found[name]["step"] == pytest.approx(STEP[name], abs=trim.FINE)


def test_cycle_counts():
    # the budget of a run is about 40 cycles of the core, warm-up included
    comparators = Comparators({"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3})
    trim_and_measure(comparators)
    assert comparators.cycles <= 36
    first = Comparators({"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3})
    codes, across, expected = trim.search(first.decide, True)
    assert first.cycles == 6
    corner = Comparators({"hi": 3.15e-3, "mid": -4.4e-3, "lo": 0.25e-3})
    trim.measure(corner.decide, codes, across, True, expected)
    assert corner.cycles <= 30


@pytest.mark.parametrize("rising", [True, False])
def test_offset_only_measures_residual_and_raw_in_fewer_cycles(rising):
    offsets = {"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3}
    full = Comparators(offsets, rising=rising)
    codes, across, found_full = trim_and_measure(full, rising)
    short = Comparators(offsets, rising=rising)
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    short_codes, short_across, expected = trim.search(short.decide, rising, bounds)
    found = trim.measure(short.decide, short_codes, short_across, rising, expected, bounds, full=False)
    assert short_codes == codes
    for name in trim.COMPARATORS:
        assert set(found[name]) == {"residual", "raw"}
        assert found[name]["residual"] == pytest.approx(found_full[name]["residual"], abs=trim.FINE)
        assert found[name]["raw"] == pytest.approx(offsets[name], abs=trim.COARSE / 2)
    assert short.cycles <= full.cycles - 8


class Settling(Comparators):
    """Comparators whose run spends a dropped cycle on every change of any trim code, as the drawn core's
    run does, and counts those moves."""

    def __init__(self, offsets, step=STEP, rising=True):
        super().__init__(offsets, step, rising)
        self.last = None
        self.moves = 0

    def decide(self, settings):
        codes = {name: code for name, (code, _) in settings.items()}
        if self.last is not None and codes != self.last:
            self.cycles += 1
            self.moves += 1
        self.last = codes
        return super().decide(settings)


OFFSET_CASES = [
    {"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3},
    {"hi": 20e-6, "mid": 20e-6, "lo": -20e-6},
    {"hi": -1.3e-3, "mid": 0.31e-3, "lo": 4.2e-3},
    {"hi": 6.0e-3, "mid": -0.34e-3, "lo": -5.5e-3},
]


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offsets", OFFSET_CASES)
def test_offset_search_keeps_the_codes_of_the_bisection(offsets, rising):
    bisection = Comparators(offsets, rising=rising)
    codes, across, _ = trim.search(bisection.decide, rising)
    comparators = Comparators(offsets, rising=rising)
    found_codes, found_across, _, found = trim.offset_search(comparators.decide, rising)
    assert found_codes == codes
    assert found_across == across
    for name in trim.COMPARATORS:
        assert found[name]["residual"] == pytest.approx(comparators.threshold(name, codes[name]), abs=trim.OFFSET_FINE / 2)
        assert found[name]["raw"] == pytest.approx(offsets[name], abs=trim.COARSE / 2)


@pytest.mark.parametrize("rising", [True, False])
def test_offset_search_walks_from_a_wrong_prediction(rising):
    # steps of 0.5 and 0.8 mV against the nominal 0.65 mV put the predicted code one or two codes off
    step = {"hi": 0.5e-3, "mid": 0.8e-3, "lo": 0.5e-3}
    offsets = {"hi": 5.2e-3, "mid": -5.0e-3, "lo": -4.9e-3}
    bisection = Comparators(offsets, step, rising)
    codes, _, _ = trim.search(bisection.decide, rising)
    comparators = Comparators(offsets, step, rising)
    found_codes, _, _, found = trim.offset_search(comparators.decide, rising)
    assert found_codes == codes
    assert trim.GUARD <= found["hi"]["residual"] < trim.GUARD + step["hi"]
    assert -trim.GUARD - step["lo"] < found["lo"]["residual"] <= -trim.GUARD


def test_offset_search_finds_a_residual_beyond_a_long_step():
    # steps of 0.85 mV put the upper residual at 0.8 mV, beyond 1.1 nominal steps above the guard,
    # and the lower one at -0.8 mV
    step = {name: 0.85e-3 for name in trim.COMPARATORS}
    offsets = {"hi": 2.5e-3, "mid": 0.1e-3, "lo": -2.5e-3}
    comparators = Comparators(offsets, step)
    codes, _, _, found = trim.offset_search(comparators.decide, True)
    assert codes["hi"] == 14 and codes["lo"] == 18
    assert found["hi"]["residual"] == pytest.approx(0.8e-3, abs=trim.OFFSET_FINE / 2)
    assert found["lo"]["residual"] == pytest.approx(-0.8e-3, abs=trim.OFFSET_FINE / 2)


def test_locate_gives_up_beyond_its_limits():
    comparators = Comparators({name: 2e-3 for name in trim.COMPARATORS})
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    found = trim.drive(comparators.decide, {name: trim.locate(bounds[name], 16, (0.0, 0.5e-3), trim.FINE, (-1e-3, 1e-3))
                                            for name in trim.COMPARATORS})
    assert found == {name: None for name in trim.COMPARATORS}
    # no input went beyond the limits
    assert all(bounds[name].get(16) == (1e-3, None) for name in trim.COMPARATORS)


def test_offset_search_moves_the_codes_less_often():
    # the bisection moves the codes at every decision of its search; the raw-first search about twice
    offsets = {"hi": 3.1e-3, "mid": -2.45e-3, "lo": 1.2e-3}
    bisection = Settling(offsets)
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    codes, across, expected = trim.search(bisection.decide, True, bounds)
    trim.measure(bisection.decide, codes, across, True, expected, bounds, full=False)
    raw_first = Settling(offsets)
    trim.offset_search(raw_first.decide, True)
    assert bisection.moves >= 6
    assert raw_first.moves <= 3
    assert raw_first.cycles <= bisection.cycles - 5


def test_phase_moves_every_waiting_search_together():
    moves = []

    def search(name, count):
        for code in (16, 10):
            for _ in range(count):
                yield (code, 0.0)
            yield trim.PHASE
        return name

    def decide(settings):
        moves.append(tuple(code for code, _ in settings.values()))
        return {name: True for name in settings}

    found = trim.drive(decide, {"hi": search("hi", 1), "mid": search("mid", 3), "lo": search("lo", 2)})
    assert found == {"hi": "hi", "mid": "mid", "lo": "lo"}
    # three cycles at code 16, then all three move at once
    assert moves == [(16, 16, 16)] * 3 + [(10, 10, 10)] * 3


def test_offset_search_outside_the_range_fails():
    with pytest.raises(trim.TrimError):
        trim.offset_search(Comparators({"hi": 25e-3, "mid": 0.0, "lo": 0.0}).decide, True)


@pytest.mark.parametrize("swap", [False, True])
def test_offset_figures_pick_the_worst_in_either_order(swap):
    first, second = ("hi", "lo") if not swap else ("lo", "hi")
    found = {first: {"residual": 0.6e-3, "raw": -0.1e-3}, second: {"residual": -0.2e-3, "raw": 2.5e-3},
             "mid": {"residual": 0.3e-3, "raw": -1.0e-3}}
    out = trim.offset_figures(CODES, found)
    assert out["offset_mv"] == pytest.approx(0.6)
    assert out["offset_raw_mv"] == pytest.approx(2.5)
    assert out[f"residual_{second}_mv"] == pytest.approx(-0.2)
    with pytest.raises(KeyError):
        trim.offset_figures(CODES, {"hi": found["hi"], "mid": found["mid"]})


def test_boundary_takes_five_cycles():
    comparators = Comparators({name: 1e-3 for name in trim.COMPARATORS})
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    found = trim.drive(comparators.decide, {name: trim.boundary(bounds[name], True) for name in trim.COMPARATORS})
    assert comparators.cycles == 5
    # 1 mV over steps of 0.6 to 0.7 mV: code 15 is the first at or above zero
    assert found == {"hi": 15, "mid": 15, "lo": 15}


def test_locate_widens_a_wrong_guess():
    comparators = Comparators({name: 6e-3 for name in trim.COMPARATORS})
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    found = trim.drive(comparators.decide, {name: trim.locate(bounds[name], 16, (-1e-3, 1e-3), trim.FINE)
                                            for name in trim.COMPARATORS})
    for name in trim.COMPARATORS:
        assert found[name] == pytest.approx(6e-3, abs=trim.FINE / 2)


def test_offset_outside_range_fails():
    with pytest.raises(trim.TrimError):
        trim.search(Comparators({"hi": 30e-3, "mid": 0.0, "lo": 0.0}).decide, True)


def test_threshold_beyond_reach_fails():
    comparators = Comparators({name: 40e-3 for name in trim.COMPARATORS})
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    with pytest.raises(trim.TrimError):
        trim.drive(comparators.decide, {name: trim.locate(bounds[name], 16, (-1e-3, 1e-3), trim.FINE)
                                        for name in trim.COMPARATORS})


def test_garbled_run_fails():
    with pytest.raises(trim.TrimError):
        trim.search(lambda settings: {name: [] for name in settings}, True)
    with pytest.raises(trim.TrimError):
        trim.search(lambda settings: {"hi": True}, True)


def test_contradicting_decisions_fail():
    bounds = trim.Bounds()
    bounds.add(16, 1e-3, True)
    with pytest.raises(trim.TrimError):
        bounds.add(16, 2e-3, False)


def found_with(residual, step=0.65e-3, raw=0.0, lowest=-10.4e-3, highest=9.75e-3):
    return {"residual": residual, "step": step, "raw": raw, "lowest": lowest, "highest": highest}


ALPHA = {"hi": 0.64, "mid": 0.93, "lo": 0.64}
CODES = {name: 16 for name in trim.COMPARATORS}


def test_figures_refer_residuals_to_the_input():
    found = {"hi": found_with(0.5e-3), "mid": found_with(-0.2e-3), "lo": found_with(-0.3e-3)}
    out = trim.figures(CODES, found, ALPHA, LSB)
    assert out["residual_hi_lsb"] == pytest.approx(0.5e-3 / 0.64 / LSB)
    assert out["residual_lo_lsb"] == pytest.approx(-0.3e-3 / 0.64 / LSB)
    assert out["offset_input_lsb"] == pytest.approx(0.4, abs=0.001)
    assert out["outer_residuals_outward"] == 1


@pytest.mark.parametrize("swap", [False, True])
def test_figures_pick_the_worst_in_either_order(swap):
    first, second = ("hi", "lo") if not swap else ("lo", "hi")
    found = {first: found_with(0.6e-3 if first == "hi" else -0.6e-3, step=0.62e-3, lowest=-9.9e-3, highest=9.8e-3),
             second: found_with(0.1e-3 if second == "hi" else -0.1e-3, step=0.69e-3, lowest=-11e-3, highest=9.1e-3),
             "mid": found_with(0.25e-3, step=0.65e-3, raw=0.4e-3, lowest=-10e-3, highest=10.2e-3)}
    out = trim.figures(CODES, found, ALPHA, LSB)
    assert out["offset_mv"] == pytest.approx(0.6)
    assert out["offset_raw_mv"] == pytest.approx(0.4)
    assert out["offset_input_lsb"] == pytest.approx(0.6e-3 / 0.64 / LSB)
    assert out["trim_step_mv"] == pytest.approx(0.62)
    assert out["trim_step_max_mv"] == pytest.approx(0.69)
    assert out["trim_range_down_mv"] == pytest.approx(9.9)
    assert out["trim_range_up_mv"] == pytest.approx(9.1)
    assert out["outer_residuals_outward"] == 1


def test_inward_residual_is_flagged():
    found = {"hi": found_with(-0.05e-3), "mid": found_with(0.0), "lo": found_with(-0.1e-3)}
    out = trim.figures(CODES, found, ALPHA, LSB)
    assert out["hi_residual_sign"] == -1
    assert out["outer_residuals_outward"] == 0
    found["lo"] = found_with(0.02e-3)
    found["hi"] = found_with(0.1e-3)
    out = trim.figures(CODES, found, ALPHA, LSB)
    assert out["lo_residual_sign"] == 1
    assert out["outer_residuals_outward"] == 0


def test_figures_need_every_comparator():
    found = {"hi": found_with(0.5e-3), "mid": found_with(-0.2e-3)}
    with pytest.raises(KeyError):
        trim.figures(CODES, found, ALPHA, LSB)


def test_core_reads_one_cycle():
    from livtri import core, spice
    text = "t_now = 1.2300000000e-07\nd_hi = 1.2e+00\nd_mid = 3.1e-04\nd_lo = 1.19e+00\n"
    assert core.read_decisions(text, 1.2, 1.23e-7) == {"hi": True, "mid": False, "lo": True}
    with pytest.raises(spice.SimulationError):
        core.read_decisions(text, 1.2, 1.64e-7)
    with pytest.raises(spice.SimulationError):
        core.read_decisions(text.replace("d_mid = 3.1e-04", "d_mid = 6.0e-01"), 1.2, 1.23e-7)
    with pytest.raises(spice.SimulationError):
        core.read_decisions(text.replace("d_lo", "garbled"), 1.2, 1.23e-7)


def test_core_drives_each_side_with_half_the_input():
    from livtri import core, spice
    values = core.sources({"hi": (17, 1e-3), "mid": (16, 0.0), "lo": (0, -2e-3)}, 1.2)
    # the upper comparator sees inp = thn, so a positive input raises thn
    assert float(values["vthn"]) - float(values["vthp"]) == pytest.approx(1e-3)
    assert float(values["vthn"]) + float(values["vthp"]) == pytest.approx(2 * (core.VCM + core.APART["hi"]))
    # no two comparators share a common mode
    assert len({float(values[f"v{p}"]) + float(values[f"v{n}"]) for p, n in core.TOPS.values()}) == 3
    assert float(values["vtln"]) - float(values["vtlp"]) == pytest.approx(-2e-3)
    assert [values[f"vtrim_hi{bit}"] for bit in range(5)] == ["1.2", "0", "0", "0", "1.2"]
    assert all(values[f"vtrim_lo{bit}"] == "0" for bit in range(5))
    with pytest.raises(spice.SimulationError):
        core.sources({"hi": (32, 0.0), "mid": (16, 0.0), "lo": (16, 0.0)}, 1.2)


def test_core_deck_takes_nbias_from_the_bias_cell_or_a_bench_reference(tmp_path):
    from livtri import core
    settings = {name: (16, 0.0) for name in ("hi", "mid", "lo")}
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt bias nbias vcmt pd wake vref vdda vssa\n.ends bias\n")
    with_cell = core.deck("* header", cells, settings, 1.2)
    assert "xbias nbias vcmt pd wake vref vdda 0 bias" in with_cell
    assert "ibias" not in with_cell
    bench = core.deck("* header", cells, settings, 1.2, bench_bias=True)
    assert "xbias" not in bench
    assert "ibias vdda nbias 5u" in bench
    assert "xnref nbias nbias 0 0 sg13_lv_nmos w=4u l=1u ng=1" in bench


def test_core_deck_leaves_out_the_level_of_an_extracted_core(tmp_path):
    from livtri import core
    settings = {name: (16, 0.0) for name in ("hi", "mid", "lo")}
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt preamp inp inn outp outn nbias pd vdda vssa\n.ends preamp\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* comparators, extracted by Magic\n.subckt comparators tmp tmn\n.ends comparators\n")
    level = "Xhi thn thp clk"
    assert level in core.deck("* header", schematic, settings, 1.2)
    assert level not in core.deck("* header", extracted, settings, 1.2)


class RecordingCore:
    """A Core whose cycles are recorded instead of simulated."""

    def __new__(cls, settle):
        from livtri import core

        class Recording(core.Core):
            def _cycle(self, settings):
                self.seen.append({name: settings[name][0] for name in settings})
                return {name: True for name in settings}

        run = Recording("* header", "cells.spice", ".", "record", 1.2, settle=settle)
        run.seen = []
        return run


@pytest.mark.parametrize("settle", [False, True])
def test_settle_drops_one_cycle_after_each_code_change(settle):
    run = RecordingCore(settle)
    same = {"hi": (16, 0.0), "mid": (16, 0.0), "lo": (15, 0.0)}
    changed = {"hi": (16, 0.0), "mid": (16, 1e-3), "lo": (14, 0.0)}
    for settings in (same, same, changed, changed, same):
        run.decide(settings)
    # two code changes, and an input change alone settles nothing
    assert run.cycles == (7 if settle else 5)
    assert run.settling == (2 if settle else 0)
    assert [seen["lo"] for seen in run.seen] == ([15, 15, 14, 14, 14, 15, 15] if settle else [15, 15, 14, 14, 15])


@pytest.mark.parametrize("rising", [True, False])
@pytest.mark.parametrize("offsets", OFFSET_CASES)
def test_steps_after_the_offset_search_in_the_same_run(offsets, rising):
    comparators = Settling(offsets, rising=rising)
    bounds = {name: trim.Bounds() for name in trim.COMPARATORS}
    codes, across, expected, _ = trim.offset_search(comparators.decide, rising, bounds)
    moves = comparators.moves
    at = dict(comparators.last)
    found = trim.measure_steps(comparators.decide, codes, across, rising, expected, at, bounds)
    for name in trim.COMPARATORS:
        assert set(found[name]) == {"residual", "step"}
        assert found[name]["residual"] == pytest.approx(comparators.threshold(name, codes[name]), abs=trim.FINE / 2)
        assert found[name]["step"] == pytest.approx(STEP[name], abs=trim.FINE)
    # the three move together, once at most
    assert comparators.moves - moves <= 1


def test_steps_in_a_fresh_corner_run():
    # trimmed at 27 C, then every threshold 0.1 mV higher at the corner
    offsets = {"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3}
    codes, across, expected, _ = trim.offset_search(Comparators(offsets).decide, True)
    corner = Settling({name: value + 0.1e-3 for name, value in offsets.items()})
    found = trim.measure_steps(corner.decide, codes, across, True, expected, codes)
    for name in trim.COMPARATORS:
        assert found[name]["residual"] == pytest.approx(corner.threshold(name, codes[name]), abs=trim.FINE / 2)
        assert found[name]["step"] == pytest.approx(STEP[name], abs=trim.FINE)
    assert corner.moves == 1
    assert corner.cycles <= 16


def test_steps_fail_on_a_garbled_cycle():
    codes = {"hi": 17, "mid": 16, "lo": 15}
    across = {"hi": 16, "mid": 17, "lo": 16}
    expected = {"hi": (0.05e-3, 0.7e-3), "mid": (-0.3e-3, 0.0), "lo": (-0.7e-3, -0.05e-3)}
    with pytest.raises(trim.TrimError):
        trim.measure_steps(lambda settings: {"hi": True, "mid": "1"}, codes, across, True, expected, codes)


class FakeRun:
    """A core run on Settling comparators, with Core's context, cycle count and last settings."""

    def __init__(self, comparators):
        self.comparators = comparators
        self.last = None

    def __enter__(self):
        return self

    def __exit__(self, *_):
        pass

    @property
    def cycles(self):
        return self.comparators.cycles

    def decide(self, settings):
        self.last = settings
        return self.comparators.decide(settings)


def fake_bench(header, runs):
    from livtri.bench import Bench

    bench = Bench.__new__(Bench)
    bench.header = header
    bench.core = lambda header, name, bench_bias=False, settle=False: runs.pop(0)
    return bench


def test_bench_step_mode_goes_on_in_the_trim_run_at_the_trim_condition():
    offsets = {"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3}
    run = FakeRun(Settling(offsets))
    bench = fake_bench(".temp 27\n.param vdd=1.2\n", [run])
    codes, found, cycles = bench.trim("step", bench_bias=True, settle=True)
    assert cycles == run.cycles
    for name in trim.COMPARATORS:
        assert found[name]["step"] == pytest.approx(STEP[name], abs=trim.FINE)
        assert found[name]["residual"] == pytest.approx(run.comparators.threshold(name, codes[name]), abs=trim.FINE / 2)


def test_bench_step_mode_measures_a_corner_in_a_second_run():
    offsets = {"hi": 3.1e-3, "mid": -4.45e-3, "lo": 0.2e-3}
    trim_run = FakeRun(Settling(offsets))
    corner_run = FakeRun(Settling({name: value - 0.1e-3 for name, value in offsets.items()}))
    bench = fake_bench(".temp 85\n.param vdd=1.32\n", [trim_run, corner_run])
    codes, found, cycles = bench.trim("step")
    assert cycles == trim_run.cycles + corner_run.cycles
    for name in trim.COMPARATORS:
        assert found[name]["residual"] == pytest.approx(corner_run.comparators.threshold(name, codes[name]), abs=trim.FINE / 2)
    with pytest.raises(ValueError):
        bench.trim("steps")
