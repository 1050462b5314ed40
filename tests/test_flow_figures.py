"""Figures of bench flow read from the flow's reports (flow/flow.tcl --figures)."""
import os
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "flow")


def figures(folder):
    proc = subprocess.run(["tclsh", os.path.join(ROOT, "flow", "flow.tcl"), "--figures",
                           os.path.join(folder, "reports"), os.path.join(folder, "logs")],
                          capture_output=True, text=True)
    values = {}
    for line in proc.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return proc.returncode, values, proc.stdout


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_known_case(case):
    rc, values, _ = figures(case)
    assert rc == 0
    assert values["route_violations"] == 3
    assert values["drc_violations"] == 2
    assert values["antenna_violations"] == 1
    assert values["violations"] == 6
    assert values["setup_slack_ns"] == pytest.approx(1.1234)
    assert values["hold_slack_ns"] == pytest.approx(0.1)
    assert values["core_area_um2"] == 37755
    assert values["cells"] == 2291


def test_worst_corner_either_way(case):
    # setup worst at fast and hold worst at slow: the other order of the known case
    slack = case / "reports" / "6_slack.txt"
    slack.write_text("slow setup 3.5000\nslow hold 0.1000\nfast setup -0.2000\nfast hold 0.2500\n")
    rc, values, _ = figures(case)
    assert rc == 0
    assert values["setup_slack_ns"] == pytest.approx(-0.2)
    assert values["hold_slack_ns"] == pytest.approx(0.1)
    assert values["setup_slack_slow_ns"] == pytest.approx(3.5)


def test_clean_reports(case):
    (case / "reports" / "5_route_drc.rpt").write_text("")
    lyrdb = case / "reports" / "6_drc.lyrdb"
    text = lyrdb.read_text()
    lyrdb.write_text(text[:text.index(" <items>")] + " <items>\n </items>\n</report-database>\n")
    edit(case / "logs" / "5_2_route.log", "Found 1 net violations", "Found 0 net violations")
    rc, values, _ = figures(case)
    assert rc == 0
    assert values["violations"] == 0


@pytest.mark.parametrize("name", ["reports/5_route_drc.rpt", "reports/6_drc.lyrdb", "reports/6_slack.txt",
                                  "logs/5_2_route.log", "logs/6_report.json"])
def test_missing_report_fails(case, name):
    os.remove(case / name)
    rc, _, out = figures(case)
    assert rc != 0
    assert "no report" in out


@pytest.mark.parametrize("old,new", [
    ("fast hold 0.1000", "fast hold 0.1000 ns"),
    ("fast hold 0.1000\n", ""),
    ("slow setup 1.1234", "typical setup 1.1234"),
    ("fast setup 3.5000", "fast setup 100000000000000000000.0000"),
])
def test_garbled_slack_fails(case, old, new):
    edit(case / "reports" / "6_slack.txt", old, new)
    rc, _, _ = figures(case)
    assert rc != 0


def test_garbled_route_report_fails(case):
    edit(case / "reports" / "5_route_drc.rpt", "violation type: Short", "violation: Short")
    assert figures(case)[0] != 0


def test_cut_drc_database_fails(case):
    edit(case / "reports" / "6_drc.lyrdb", "</report-database>", "")
    assert figures(case)[0] != 0


def test_no_antenna_check_fails(case):
    (case / "logs" / "5_2_route.log").write_text("detailed_route\n")
    assert figures(case)[0] != 0


def test_missing_metric_fails(case):
    edit(case / "logs" / "6_report.json", '"finish__design__core__area"', '"finish__design__die__area"')
    assert figures(case)[0] != 0
