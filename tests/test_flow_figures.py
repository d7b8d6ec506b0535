import shutil
from pathlib import Path

import pytest

from flow import figures
from flow.figures import FigureError

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def work_tree(root):
    """A run folder laid out as the flow leaves it, from the excerpts."""
    # The DEF's header is kept as a text excerpt, so that no layout file is committed.
    places = {
        "5_2_route.json": ("logs", "5_2_route.json"), "6_report.log": ("logs", "6_report.log"),
        "6_finish.rpt": ("reports", "6_finish.rpt"), "die_area_excerpt.txt": ("results", "6_final.def"),
    }
    for name, (folder, placed) in places.items():
        target = root / folder / figures.DESIGN
        target.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, target / placed)
    (root / "timing").mkdir()
    for name in ("slow.log", "fast.log", "routed_checks.log"):
        shutil.copy(CASES / name, root / "timing" / name)
    return root


# TIMING
def test_slacks_known_answer():
    assert figures.worst_slacks(case("slow.log")) == (0.741, 0.334)
    assert figures.worst_slacks(case("fast.log")) == (5.095, 0.169)


@pytest.mark.parametrize("slow, fast, corner", [(0.741, 0.169, "fast"), (0.169, 0.741, "slow")])
def test_worst_slack_both_orders(slow, fast, corner):
    assert figures.worst({"slow": slow, "fast": fast}) == (corner, min(slow, fast))


def test_worst_negative_slack():
    assert figures.worst({"slow": -0.2, "fast": 0.1}) == ("slow", -0.2)


def test_worst_needs_both_corners():
    with pytest.raises(FigureError):
        figures.worst({"slow": 0.5})


def test_unconstrained_ports_fail():
    with pytest.raises(FigureError, match="missing set_input_delay"):
        figures.worst_slacks(case("unconstrained.log"))


def test_infinite_slack_fails():
    with pytest.raises(FigureError, match="unreadable"):
        figures.worst_slacks(case("garbled.log"))


def test_missing_slack_line_fails():
    with pytest.raises(FigureError):
        figures.worst_slacks(case("slow.log").replace("worst slack min", "slack min"))


# ROUTING
def test_route_drc_is_the_last_count():
    assert figures.route_drc(case("5_2_route.json")) == 0


def test_route_drc_garbled_fails():
    with pytest.raises(FigureError):
        figures.route_drc(case("5_2_route.json")[:-20])
    with pytest.raises(FigureError):
        figures.route_drc('{"detailedroute__route__net": 1642}')


def test_routed_checks():
    assert figures.antenna_violations(case("routed_checks.log")) == 2
    assert figures.unrouted_nets(case("routed_checks.log")) == 1


def test_routed_checks_missing_fail():
    with pytest.raises(FigureError):
        figures.antenna_violations("[INFO ORD-0030] Using 1 thread(s).\n")
    with pytest.raises(FigureError):
        figures.unrouted_nets("unrouted net _0213_\n")


# AREA AND POWER
def test_area_known_answer():
    assert figures.cell_count(case("6_report.log")) == 1548
    assert figures.design_area(case("6_report.log")) == 16057
    assert figures.die_area(case("die_area_excerpt.txt")) == pytest.approx(187.095 ** 2)


def test_cell_report_garbled_fails():
    with pytest.raises(FigureError):
        figures.cell_count(case("6_report.log").replace("  Total ", "  Total cells x "))


def test_power_known_answer():
    assert figures.power_w(case("6_finish.rpt")) == {"slow": 1.81e-3, "fast": 2.63e-3}


@pytest.mark.parametrize("slow, fast, corner", [(1.81e-3, 2.63e-3, "fast"), (2.63e-3, 1.81e-3, "slow")])
def test_worst_power_both_orders(slow, fast, corner):
    assert figures.worst({"slow": slow, "fast": fast}, max) == (corner, 2.63e-3)


def test_power_without_total_fails():
    text = case("6_finish.rpt").replace("Total                  1.69e-03", "Sum 1.69e-03")
    with pytest.raises(FigureError):
        figures.power_w(text)


# A WHOLE RUN
def test_collect(tmp_path):
    found, corners = figures.collect(work_tree(tmp_path))
    values = dict(found)
    assert values["violations"] == 3
    assert values["setup_slack_ns"] == 0.741
    assert values["hold_slack_ns"] == 0.169
    assert values["power_mw"] == pytest.approx(2.63)
    assert values["cells"] == 1548
    assert corners == {"setup": "slow", "hold": "fast", "power": "fast"}


@pytest.mark.parametrize("missing", ["timing/fast.log", "timing/routed_checks.log",
                                     f"reports/{figures.DESIGN}/6_finish.rpt"])
def test_collect_missing_report_fails(tmp_path, missing):
    work = work_tree(tmp_path)
    (work / missing).unlink()
    with pytest.raises(FigureError, match="missing"):
        figures.collect(work)
