import shutil
from pathlib import Path

import pytest

from flow import reports, run

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# corner reports

def test_known_slacks():
    assert reports.corner_slacks(case("corner_slow.rpt"), "slow") == (78.992, 0.715)
    assert reports.corner_slacks(case("corner_fast.rpt"), "fast") == (86.652, 0.155)


def test_worst_path_of_a_section_in_either_group():
    # recovery 86.652 and setup 78.992 in the max section, removal 0.810 and hold 0.715 in min
    text = case("corner_slow.rpt")
    text = text.replace("86.652   slack", "12.500   slack").replace("0.810   slack", "0.300   slack")
    assert reports.corner_slacks(text, "slow") == (12.5, 0.3)


def test_negative_slack_is_negative():
    assert reports.corner_slacks(case("corner_slow_violated.rpt"), "slow") == (-1.25, -0.042)


def test_wrong_corner_fails():
    with pytest.raises(reports.ReportError, match="corner"):
        reports.corner_slacks(case("corner_slow.rpt"), "fast")
    mixed = case("corner_fast.rpt").replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(reports.ReportError, match="at corner slow"):
        reports.corner_slacks(mixed, "fast")


@pytest.mark.parametrize("name, says", [
    ("corner_slow_no_min.rpt", "no report_checks -path_delay min"),
    ("corner_slow_garbled.rpt", "not a number"),
    ("corner_slow_sign.rpt", "marked MET"),
    ("corner_slow_truncated.rpt", "no slack line"),
    ("corner_slow_no_paths.rpt", "no min path"),
])
def test_broken_corner_report_fails(name, says):
    with pytest.raises(reports.ReportError, match=says):
        reports.corner_slacks(case(name), "slow")


def test_empty_report_fails():
    with pytest.raises(reports.ReportError):
        reports.corner_slacks("", "slow")


# worst of two corners

def test_worst_in_both_orders():
    assert reports.worst({"slow": 78.992, "fast": 86.652}) == ("slow", 78.992)
    assert reports.worst({"fast": 86.652, "slow": 78.992}) == ("slow", 78.992)
    assert reports.worst({"slow": 0.715, "fast": 0.155}) == ("fast", 0.155)
    assert reports.worst({"fast": 0.155, "slow": 0.715}) == ("fast", 0.155)


def test_worst_takes_the_negative_one():
    assert reports.worst({"slow": -1.25, "fast": 0.5}) == ("slow", -1.25)
    assert reports.worst({"fast": 0.5, "slow": -1.25}) == ("slow", -1.25)


def test_worst_of_nothing_fails():
    with pytest.raises(reports.ReportError):
        reports.worst({})


# derates, route and final metrics

def test_derates():
    assert reports.derates(case("fill.sdc")) == (0.95, 1.05)
    with pytest.raises(reports.ReportError, match="-late"):
        reports.derates(case("fill_no_late.sdc"))


def test_route_drc():
    assert reports.route_drc(case("route.json")) == 3
    assert reports.route_drc(case("route_clean.json")) == 0


@pytest.mark.parametrize("name, says", [
    ("route_no_drc.json", "no detailedroute__route__drc_errors"),
    ("route_truncated.json", "not JSON"),
])
def test_broken_route_metrics_fail(name, says):
    with pytest.raises(reports.ReportError, match=says):
        reports.route_drc(case(name))


def test_route_drc_must_be_a_count():
    with pytest.raises(reports.ReportError, match="not a count"):
        reports.route_drc('{"detailedroute__route__drc_errors": -1}')
    with pytest.raises(reports.ReportError, match="not a count"):
        reports.route_drc('{"detailedroute__route__drc_errors": "0"}')


def test_route_check():
    check = reports.route_check(case("route_check.rpt"))
    assert check == {"antenna_nets": 1, "unrouted_nets": 2, "routed_nets": 1044}
    clean = reports.route_check(case("route_check_clean.rpt"))
    assert clean == {"antenna_nets": 0, "unrouted_nets": 0, "routed_nets": 1044}
    with pytest.raises(reports.ReportError, match="unrouted_nets"):
        reports.route_check(case("route_check_no_unrouted.rpt"))
    with pytest.raises(reports.ReportError, match="no count"):
        reports.route_check(case("route_check.rpt").replace("unrouted nets 2", "unrouted nets two"))
    with pytest.raises(reports.ReportError, match="no net was checked"):
        reports.route_check(case("route_check_clean.rpt").replace("pins 1044", "pins 0"))


def test_final_design():
    design = reports.final_design(case("final.json"))
    assert design["cells"] == 1177
    assert design["area_um2"] == pytest.approx(10326.2)
    assert design["core_area_um2"] == pytest.approx(22640.5)
    assert design["setup_ws_ns"] == pytest.approx(78.9919)
    with pytest.raises(reports.ReportError, match="count__stdcell"):
        reports.final_design(case("final_no_cells.json"))


# the whole set of reports as the flow leaves them

def flow_tree(tmp_path, **names):
    files = {
        ("results", "6_1_fill.sdc"): "fill.sdc",
        ("reports", "6_corner_slow.rpt"): "corner_slow.rpt",
        ("reports", "6_corner_fast.rpt"): "corner_fast.rpt",
        ("reports", "6_route_check.rpt"): "route_check.rpt",
        ("logs", "6_report.json"): "final.json",
        ("logs", "5_2_route.json"): "route.json",
    }
    for (stage, target), source in files.items():
        source = names.get(target.replace(".", "_"), source)
        folder = tmp_path / stage / run.DESIGN
        folder.mkdir(parents=True, exist_ok=True)
        if source is not None:
            shutil.copy(CASES / source, folder / target)
    return tmp_path


def test_figures_from_a_whole_set(tmp_path):
    values, _, read_paths = run.figures(flow_tree(tmp_path))
    assert values["setup_slack_ns"] == 78.992
    assert values["hold_slack_ns"] == 0.155
    assert values["setup_slack_fast_ns"] == 86.652
    assert values["hold_slack_slow_ns"] == 0.715
    assert values["violations"] == 3 + 1 + 2
    assert values["cells"] == 1177
    assert len(read_paths) == 6


def test_figures_fail_on_a_missing_corner(tmp_path):
    with pytest.raises(reports.ReportError, match="6_corner_fast.rpt is missing"):
        run.figures(flow_tree(tmp_path, **{"6_corner_fast_rpt": None}))


def test_figures_fail_on_missing_route_metrics(tmp_path):
    with pytest.raises(reports.ReportError, match="5_2_route.json is missing"):
        run.figures(flow_tree(tmp_path, **{"5_2_route_json": None}))


def test_figures_fail_when_corners_and_metrics_disagree(tmp_path):
    tree = flow_tree(tmp_path)
    final = tree / "logs" / run.DESIGN / "6_report.json"
    final.write_text(final.read_text().replace("0.155233", "0.455"))
    with pytest.raises(reports.ReportError, match="worst hold slack"):
        run.figures(tree)


def test_figures_fail_without_the_derate(tmp_path):
    with pytest.raises(reports.ReportError, match="-late"):
        run.figures(flow_tree(tmp_path, **{"6_1_fill_sdc": "fill_no_late.sdc"}))


def test_figures_fail_on_another_derate(tmp_path):
    tree = flow_tree(tmp_path)
    sdc = tree / "results" / run.DESIGN / "6_1_fill.sdc"
    sdc.write_text(sdc.read_text().replace("1.0500", "1.1000"))
    with pytest.raises(reports.ReportError, match="derates"):
        run.figures(tree)
