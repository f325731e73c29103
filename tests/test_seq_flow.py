import json
import os
import re
import shutil

import pytest

from elkora import measure
from flow import seq_flow

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, f"seq_flow_{name}")


def report(path, source, setup, hold):
    # a real report with its worst slacks replaced
    text = open(case(source)).read()
    text = re.sub(r"^worst slack max .*$", f"worst slack max {setup}", text, flags=re.M)
    text = re.sub(r"^worst slack min .*$", f"worst slack min {hold}", text, flags=re.M)
    path.write_text(text)
    return str(path)


def test_figures_of_a_real_run():
    reports = {"slow": case("slow.rpt"), "fast": case("fast.rpt")}
    # setup is worst at slow (9.1782 against 9.6556), hold at fast (0.1079 against 0.3284)
    assert seq_flow.figures(case("route.json"), case("deck_clean.lyrdb"), reports) == {
        "drc_violations": 0,
        "setup_slack_ns": pytest.approx(9.1782, abs=1e-9),
        "hold_slack_ns": pytest.approx(0.1079, abs=1e-9),
    }


@pytest.mark.parametrize("slow,fast,setup,hold", [
    (("1.5", "0.2"), ("-0.25", "-0.03"), -0.25, -0.03),
    (("-0.25", "-0.03"), ("1.5", "0.2"), -0.25, -0.03),
    (("-0.25", "0.2"), ("1.5", "-0.03"), -0.25, -0.03),
    (("1.5", "-0.03"), ("-0.25", "0.2"), -0.25, -0.03),
])
def test_figures_take_the_worst_corner(tmp_path, slow, fast, setup, hold):
    reports = {
        "slow": report(tmp_path / "slow.rpt", "slow.rpt", *slow),
        "fast": report(tmp_path / "fast.rpt", "fast.rpt", *fast),
    }
    figures = seq_flow.figures(case("route.json"), case("deck_clean.lyrdb"), reports)
    assert figures["setup_slack_ns"] == pytest.approx(setup, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(hold, abs=1e-9)


def test_drc_count_is_the_final_one_not_an_iteration(tmp_path):
    # the real metrics count 9, 2, 2 and 0 violations over the iterations
    assert seq_flow.drc_violations(case("route.json")) == 0
    metrics = json.load(open(case("route.json")))
    metrics["detailedroute__route__drc_errors"] = 3
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert seq_flow.drc_violations(str(path)) == 3


@pytest.mark.parametrize("damage", ["missing", "no_count", "not_json", "negative", "text"])
def test_drc_count_fails_on_a_bad_record(tmp_path, damage):
    path = tmp_path / "route.json"
    metrics = json.load(open(case("route.json")))
    if damage == "no_count":
        del metrics["detailedroute__route__drc_errors"]
    elif damage == "negative":
        metrics["detailedroute__route__drc_errors"] = -1
    elif damage == "text":
        metrics["detailedroute__route__drc_errors"] = "0"
    if damage != "missing":
        path.write_text("{\n\t\"detailedroute__route__net\": 98,\n" if damage == "not_json" else json.dumps(metrics))
    with pytest.raises(measure.MeasureError):
        seq_flow.drc_violations(str(path))


def test_a_cut_report_fails():
    with pytest.raises(measure.MeasureError):
        seq_flow.worst_slacks(case("cut.rpt"))


@pytest.mark.parametrize("setup,hold", [("INF", "0.1"), ("9.2", "nan"), ("9.2", "0.1x"), ("", "0.1")])
def test_a_slack_that_is_no_number_fails(tmp_path, setup, hold):
    path = report(tmp_path / "slow.rpt", "slow.rpt", setup, hold)
    with pytest.raises(measure.MeasureError):
        seq_flow.worst_slacks(path)


def test_a_report_in_other_units_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    path.write_text(open(case("slow.rpt")).read().replace(" time 1ns", " time 1ps"))
    with pytest.raises(measure.MeasureError):
        seq_flow.worst_slacks(str(path))


def test_a_report_with_two_answers_fails(tmp_path):
    path = tmp_path / "slow.rpt"
    text = open(case("slow.rpt")).read()
    path.write_text(text + "worst slack max -1.0\n")
    with pytest.raises(measure.MeasureError):
        seq_flow.worst_slacks(str(path))


def test_a_missing_corner_fails(tmp_path):
    shutil.copy(case("slow.rpt"), tmp_path / "slow.rpt")
    reports = {"slow": str(tmp_path / "slow.rpt"), "fast": str(tmp_path / "fast.rpt")}
    with pytest.raises(measure.MeasureError):
        seq_flow.figures(case("route.json"), case("deck_clean.lyrdb"), reports)
    with pytest.raises(measure.MeasureError):
        seq_flow.figures(case("route.json"), case("deck_clean.lyrdb"), {})


def test_deck_items_are_counted():
    assert seq_flow.deck_violations(case("deck_clean.lyrdb")) == 0
    assert seq_flow.deck_violations(case("deck_two.lyrdb")) == 2


def test_deck_items_add_to_the_router_count(tmp_path):
    reports = {"slow": case("slow.rpt"), "fast": case("fast.rpt")}
    metrics = json.load(open(case("route.json")))
    metrics["detailedroute__route__drc_errors"] = 3
    path = tmp_path / "route.json"
    path.write_text(json.dumps(metrics))
    assert seq_flow.figures(str(path), case("deck_two.lyrdb"), reports)["drc_violations"] == 5


@pytest.mark.parametrize("name", ["deck_cut.lyrdb", "slow.rpt", "missing.lyrdb"])
def test_a_cut_or_missing_deck_report_fails(name):
    with pytest.raises(measure.MeasureError):
        seq_flow.deck_violations(case(name))

