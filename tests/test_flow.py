import shutil
from pathlib import Path

import pytest

from livtri import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_dir(tmp_path, slow="sta_slow.log", fast="sta_fast.log", report="route_drc.rpt", log="route.log"):
    """A finished run's folder, from the case files."""
    (tmp_path / flow.REPORTS).mkdir(parents=True)
    (tmp_path / flow.LOGS).mkdir(parents=True)
    for source, target in ((slow, "sta_slow.log"), (fast, "sta_fast.log"),
                           (report, flow.REPORTS / "5_route_drc.rpt"), (log, flow.LOGS / "5_2_route.log")):
        if source is not None:
            shutil.copy(CASES / source, tmp_path / target)
    return tmp_path


# known answers

def test_corner_slacks_known_answer():
    assert flow.corner_slacks(case("sta_slow.log"), "slow") == (7.6159, 0.3414)
    assert flow.corner_slacks(case("sta_fast.log"), "fast") == (8.9929, 0.1104)


def test_route_violations_known_answer():
    assert flow.route_violations(case("route_drc.rpt"), case("route.log")) == 3
    assert flow.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


def test_figures_of_a_run(tmp_path, capsys):
    work = work_dir(tmp_path)
    assert flow.main(["flow", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 7.6159", "hold_slack_ns = 0.1104", "route_violations = 3"]


# worst of the two corners, whichever comes first

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    slacks = {"slow": (7.6159, 0.3414), "fast": (8.9929, 0.1104)}
    assert flow.worst_slacks({corner: slacks[corner] for corner in order}) == (7.6159, 0.1104)


def test_worst_hold_may_come_from_either_corner():
    assert flow.worst_slacks({"slow": (1.0, -0.2), "fast": (3.0, 0.5)}) == (1.0, -0.2)
    assert flow.worst_slacks({"fast": (-1.0, 0.5), "slow": (3.0, 0.05)}) == (-1.0, 0.05)


# reports that can't be read fail

def test_missing_corner_log_fails(tmp_path, capsys):
    work = work_dir(tmp_path, fast=None)
    with pytest.raises(flow.FlowError, match="sta_fast.log"):
        flow.figures(work)
    assert flow.main(["flow", str(work)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="5_route_drc.rpt"):
        flow.figures(work_dir(tmp_path, report=None))


def test_swapped_corner_logs_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="names corners"):
        flow.figures(work_dir(tmp_path, slow="sta_fast.log", fast="sta_slow.log"))


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack max 7.6159\n",
    "corner slow\nworst slack max 7.6159\nworst slack min 0.3414\nworst slack min 0.2\n",
    "corner slow\nworst slack max 7.6.1\nworst slack min 0.3414\n",
    "corner slow\nworst slack max\nworst slack min 0.3414\n",
])
def test_garbled_timing_log_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text, "slow")


def test_unconstrained_design_fails():
    with pytest.raises(flow.FlowError, match="INF"):
        flow.corner_slacks(case("sta_unconstrained.log"), "slow")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="unknown line"):
        flow.route_violations("Segmentation fault\n", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_drc_report_disagreeing_with_router_fails():
    # a report cut short by a crash
    with pytest.raises(flow.FlowError, match="lists 2"):
        flow.route_violations("\n".join(case("route_drc.rpt").splitlines()[:6]), case("route.log"))
    with pytest.raises(flow.FlowError, match="no final violation count"):
        flow.route_violations("", "")
