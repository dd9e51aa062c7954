import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)


def draw(path, shapes):
    """shapes: (layer, x1, y1, x2, y2) in um, all in one top cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    return done.returncode, done.stdout + done.stderr


def tie(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1), (rules.PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2), (rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


def nplus(x, y):
    return [(rules.ACTIV, x, y, x + 1, y + 1)]


def measure_latch_up(path):
    layout = db.Layout()
    layout.read(str(path))
    return rules.latch_up(layout, layout.top_cell())


def measure_spacing(path, layers, width, run_length, space):
    layout = db.Layout()
    layout.read(str(path))
    return rules.wide_spacing(layout, layout.top_cell(), layers, width, run_length, space)


# LU.b

def test_tie_close_enough_passes(tmp_path):
    code, text = run(draw(tmp_path / "a.gds", tie(0, 0) + nplus(15, 0)))
    assert code == 0, text
    assert "LU.b pass" in text


def test_tie_too_far_fails(tmp_path):
    code, text = run(draw(tmp_path / "a.gds", tie(0, 0) + nplus(25, 0)))
    assert code == 1
    assert "LU.b FAIL" in text


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [(rules.ACTIV, 0, 0, 1, 1), (rules.PSD, -0.2, -0.2, 1.2, 1.2)] + nplus(5, 0)
    code, text = run(draw(tmp_path / "a.gds", shapes))
    assert code == 1, text


def test_nplus_in_nwell_is_exempt(tmp_path):
    shapes = tie(0, 0) + nplus(40, 0) + [(rules.NWELL, 39, -1, 42, 2)]
    assert run(draw(tmp_path / "a.gds", shapes))[0] == 0


@pytest.mark.parametrize("order", [1, -1])
def test_latch_up_reports_the_farthest_area(tmp_path, order):
    areas = [nplus(26, 0), nplus(0, 31)][::order]
    worst, _ = measure_latch_up(draw(tmp_path / "a.gds", tie(0, 0) + areas[0] + areas[1]))
    # far corner of the upper area: (1, 32) against the tie's corner (1, 1)
    assert worst == pytest.approx(31.0, abs=0.05)


# wide-metal spacing: a wide bar beside a narrow one, 3 um of parallel run

CLASSES = [
    (["Metal1"], rules.METALS["Metal1"], 0.5, 0.22, 0.20, 0.25),
    (["Metal2"], rules.METALS["Metal2"], 0.5, 0.24, 0.22, 0.26),
    (["Metal3"], rules.METALS["Metal3"], 0.5, 0.24, 0.22, 0.26),
    (["Metal4"], rules.METALS["Metal4"], 0.5, 0.24, 0.22, 0.26),
    (["Metal5"], rules.METALS["Metal5"], 0.5, 0.24, 0.22, 0.26),
]


def pair(layer, width, gap, run_length=3.0, narrow=0.3):
    return [(layer, 0, 0, width, run_length), (layer, width + gap, 0, width + gap + narrow, run_length)]


@pytest.mark.parametrize("layers,layer,width,space,bad,good", CLASSES)
def test_wide_metal_space(tmp_path, layers, layer, width, space, bad, good):
    threshold = 0.3 if layers == ["Metal1"] else 0.39
    assert measure_spacing(draw(tmp_path / "bad.gds", pair(layer, width, bad)), layers, threshold, 1.0, space)[0] == pytest.approx(bad)
    assert measure_spacing(draw(tmp_path / "good.gds", pair(layer, width, good)), layers, threshold, 1.0, space) is None


def test_narrow_metal_is_not_wide(tmp_path):
    shapes = pair(rules.METALS["Metal1"], 0.3, 0.19)
    assert measure_spacing(draw(tmp_path / "a.gds", shapes), ["Metal1"], 0.3, 1.0, 0.22) is None


def test_short_run_is_exempt(tmp_path):
    shapes = pair(rules.METALS["Metal2"], 0.5, 0.22, run_length=0.8)
    assert measure_spacing(draw(tmp_path / "a.gds", shapes), ["Metal2"], 0.39, 1.0, 0.24) is None


def test_whole_file_fails_on_wide_metal(tmp_path):
    code, text = run(draw(tmp_path / "a.gds", pair(rules.METALS["Metal3"], 0.5, 0.22)))
    assert code == 1
    assert "Metal3 wider than 0.39 um, run above 1 um, space 0.24 um: FAIL" in text


@pytest.mark.parametrize("name", list(rules.METALS))
def test_very_wide_metal_space(tmp_path, name):
    layer = rules.METALS[name]
    bad = [(layer, 0, 0, 12, 20), (layer, 12.5, 0, 24.5, 20)]
    good = [(layer, 0, 0, 12, 20), (layer, 12.65, 0, 24.65, 20)]
    assert measure_spacing(draw(tmp_path / "bad.gds", bad), [name], 10.0, 10.0, 0.6)[0] == pytest.approx(0.5)
    assert measure_spacing(draw(tmp_path / "good.gds", good), [name], 10.0, 10.0, 0.6) is None


def test_top_metal2_space(tmp_path):
    bad = [(rules.TOPMETAL2, 0, 0, 6, 60), (rules.TOPMETAL2, 10, 0, 16, 60)]
    good = [(rules.TOPMETAL2, 0, 0, 6, 60), (rules.TOPMETAL2, 11.5, 0, 17.5, 60)]
    short = [(rules.TOPMETAL2, 0, 0, 6, 40), (rules.TOPMETAL2, 10, 0, 16, 40)]
    assert measure_spacing(draw(tmp_path / "bad.gds", bad), ["TopMetal2"], 5.0, 50.0, 5.0)[0] == pytest.approx(4.0)
    assert measure_spacing(draw(tmp_path / "good.gds", good), ["TopMetal2"], 5.0, 50.0, 5.0) is None
    assert measure_spacing(draw(tmp_path / "short.gds", short), ["TopMetal2"], 5.0, 50.0, 5.0) is None
    code, text = run(draw(tmp_path / "file.gds", bad))
    assert code == 1 and "TopMetal2 wider than 5 um, run above 50 um, space 5 um: FAIL, 4.000" in text


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_reports_the_closest_pair(tmp_path, order):
    layer = rules.METALS["Metal2"]
    neighbours = [(layer, -0.53, 0, -0.23, 3), (layer, 0.7, 0, 1.0, 3)][::order]
    shapes = [(layer, 0, 0, 0.5, 3), *neighbours]
    assert measure_spacing(draw(tmp_path / "a.gds", shapes), ["Metal2"], 0.39, 1.0, 0.24)[0] == pytest.approx(0.2)


# files that cannot be judged

def test_missing_file_fails(tmp_path):
    code, text = run(tmp_path / "none.gds")
    assert code != 0
    assert "cannot read" in text


def test_unreadable_file_fails(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no GDS stream")
    assert run(path)[0] != 0
