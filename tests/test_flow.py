"""Report parsing of the sequencer's flow"""

import shutil
from pathlib import Path

import pytest

from felspar import flowreport
from felspar.measure import MeasurementError

CASE = Path("tests/cases/flow")


def finish_text():
    return (CASE / "6_finish.rpt").read_text()


def section_text(title, body):
    return f"\n{'=' * 74}\n{title}\n{'-' * 74}\n{body}\n"


def hold_section(*slacks):
    paths = "".join(f"Startpoint: a\n  Delay    Time\n{'-' * 57}\n{value:>15.2f}   slack "
                    f"({'VIOLATED' if value < 0 else 'MET'})\n\n" for value in slacks)
    return section_text("finish report_checks -path_delay min", paths)


# known answer

def test_known_answer():
    result, parts = flowreport.figures(CASE, CASE)
    assert result["setup_slack_ns"] == pytest.approx(-0.42)
    assert result["hold_slack_ns"] == pytest.approx(0.17)
    assert parts == {"route_drc": 2, "antenna": 1, "klayout_drc": 3, "slew": 1, "cap": 0, "fanout": 2}
    assert result["violations"] == 8 + 1


def test_setup_comes_from_max_and_hold_from_min():
    found = flowreport.sections(finish_text())
    # the max section's worst path is -0.42 and the reg-to-reg min section reads 0.09
    assert flowreport.setup_slack(found) < 0 < flowreport.hold_slack(found)
    assert flowreport.hold_slack(found) != pytest.approx(0.09)


# worst of several paths, in both orders

@pytest.mark.parametrize("slacks", [(0.53, -0.08), (-0.08, 0.53)])
def test_hold_takes_the_least_in_either_order(slacks):
    found = flowreport.sections(hold_section(*slacks))
    assert flowreport.hold_slack(found) == pytest.approx(-0.08)


def test_positive_setup():
    found = flowreport.sections(finish_text().replace("worst slack max -0.42", "worst slack max 1.25"))
    assert flowreport.setup_slack(found) == pytest.approx(1.25)


def test_negative_hold():
    text = finish_text().replace("finish report_checks -path_delay min\n", "finish report_checks -path_delay min old\n")
    found = flowreport.sections(text + hold_section(0.2, -0.3))
    assert flowreport.hold_slack(found) == pytest.approx(-0.3)


# missing and garbled input

def test_missing_report_fails(tmp_path):
    for name in ("5_route_drc.rpt", "5_2_route.json", "6_drc_count.rpt"):
        shutil.copy(CASE / name, tmp_path)
    with pytest.raises(MeasurementError, match="6_finish.rpt is missing"):
        flowreport.figures(tmp_path, tmp_path)


@pytest.mark.parametrize("old, new, reader", [
    ("worst slack max -0.42", "worst slack max nan", flowreport.setup_slack),
    ("worst slack max -0.42", "worst slack max -0.4x2", flowreport.setup_slack),
    ("worst slack max -0.42", "", flowreport.setup_slack),
    ("finish report_worst_slack", "finish report_worst", flowreport.setup_slack),
    ("0.17   slack (MET)", "0.17   slack (MET)\n 0.1.7   slack (MET)", flowreport.hold_slack),
    ("max fanout violation count 2", "max fanout violation count two", flowreport.drv_violations),
    ("finish max_cap_violation_count", "finish max_capacitance", flowreport.drv_violations),
])
def test_garbled_finish_report_fails(old, new, reader):
    found = flowreport.sections(finish_text().replace(old, new))
    with pytest.raises(MeasurementError):
        reader(found)


def test_repeated_section_fails():
    with pytest.raises(MeasurementError, match="twice"):
        flowreport.sections(hold_section(0.2) + hold_section(0.3))


def test_hold_section_without_paths_fails():
    with pytest.raises(MeasurementError, match="no path"):
        flowreport.hold_slack(flowreport.sections(section_text("finish report_checks -path_delay min", "No paths found.")))


def test_slack_with_wrong_verdict_fails():
    text = section_text("finish report_checks -path_delay min", "          -0.25   slack (MET)\n")
    with pytest.raises(MeasurementError, match="marked MET"):
        flowreport.hold_slack(flowreport.sections(text))


def test_route_drc_report():
    assert flowreport.route_drc_violations("") == 0
    assert flowreport.route_drc_violations((CASE / "5_route_drc.rpt").read_text()) == 2
    with pytest.raises(MeasurementError):
        flowreport.route_drc_violations("segmentation fault\n")


def test_antenna_and_klayout_counts():
    assert flowreport.antenna_violations({"detailedroute__antenna__violating__nets": 0}) == 0
    with pytest.raises(MeasurementError):
        flowreport.antenna_violations({"detailedroute__route__drc_errors": 0})
    with pytest.raises(MeasurementError):
        flowreport.antenna_violations({"detailedroute__antenna__violating__nets": "0"})
    assert flowreport.klayout_violations("12\n") == 12
    for garbled in ("", "DRC not supported on this platform", "-1"):
        with pytest.raises(MeasurementError):
            flowreport.klayout_violations(garbled)


def test_garbled_metrics_fail(tmp_path):
    for name in ("6_finish.rpt", "5_route_drc.rpt", "6_drc_count.rpt"):
        shutil.copy(CASE / name, tmp_path)
    (tmp_path / "5_2_route.json").write_text('{"detailedroute__antenna__violating__nets": ')
    with pytest.raises(MeasurementError, match="not JSON"):
        flowreport.figures(tmp_path, tmp_path)
