"""Tests of the flow's figures (flow/flow_report.py)"""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
EXPECTED = {
    "route_violations": "0",
    "setup_slack_slow_ns": "5.1530",
    "hold_slack_slow_ns": "0.2546",
    "setup_slack_fast_ns": "6.8118",
    "hold_slack_fast_ns": "0.1076",
    "power_mw": "1.7791",
}


def texts():
    return {name: (CASES / f"{name}").read_text()
            for name in ("route.log", "corner_slow.rpt", "corner_fast.rpt", "corner_typ.rpt")}


def run(text):
    return flow_report.figures(text["route.log"], text["corner_slow.rpt"], text["corner_fast.rpt"],
                               text["corner_typ.rpt"])


@pytest.fixture
def work(tmp_path):
    """A WORK_HOME with the cases where the flow writes them."""
    logs = tmp_path / "logs" / flow_report.DESIGN
    reports = tmp_path / "reports" / flow_report.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    shutil.copy(CASES / "route.log", logs / "5_2_route.log")
    for corner in ("slow", "fast", "typ"):
        shutil.copy(CASES / f"corner_{corner}.rpt", reports / f"corner_{corner}.rpt")
    return tmp_path


# known figures

def test_prints_the_six_figures(work, capsys):
    assert flow_report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(EXPECTED)
    assert dict(line.split(" = ") for line in lines) == EXPECTED


def test_power_is_the_typical_total_in_mw():
    figures = dict(run(texts()))
    assert figures["power_mw"] == pytest.approx(1.779115, rel=1e-6)


def test_setup_and_hold_keep_their_corners():
    figures = dict(run(texts()))
    assert figures["setup_slack_slow_ns"] == 5.1530
    assert figures["hold_slack_slow_ns"] == 0.2546
    assert figures["setup_slack_fast_ns"] == 6.8118
    assert figures["hold_slack_fast_ns"] == 0.1076


def test_negative_slack_keeps_its_sign():
    text = texts()
    text["corner_fast.rpt"] = text["corner_fast.rpt"].replace("worst slack min 0.1076",
                                                              "worst slack min -0.0420")
    assert dict(run(text))["hold_slack_fast_ns"] == -0.0420


def test_route_takes_the_last_count():
    text = texts()
    text["route.log"] = text["route.log"].replace("Number of violations = 0.", "Number of violations = 3.")
    assert dict(run(text))["route_violations"] == 3


# swapped inputs

def test_swapped_corner_reports_fail():
    text = texts()
    with pytest.raises(ReportError, match="slow"):
        flow_report.figures(text["route.log"], text["corner_fast.rpt"], text["corner_slow.rpt"],
                            text["corner_typ.rpt"])


def test_power_from_a_slow_report_fails():
    text = texts()
    with pytest.raises(ReportError, match="typ"):
        flow_report.figures(text["route.log"], text["corner_slow.rpt"], text["corner_fast.rpt"],
                            text["corner_slow.rpt"])


def test_header_with_another_liberty_fails():
    text = texts()
    text["corner_slow.rpt"] = text["corner_slow.rpt"].replace("sg13g2_stdcell_slow_1p08V_125C.lib",
                                                              "sg13g2_stdcell_fast_1p32V_m40C.lib")
    with pytest.raises(ReportError, match="Liberty"):
        run(text)


def test_setup_section_with_the_hold_line_fails():
    text = texts()
    text["corner_slow.rpt"] = text["corner_slow.rpt"].replace("worst slack max 5.1530",
                                                              "worst slack min 5.1530")
    with pytest.raises(ReportError, match="setup"):
        run(text)


# missing and garbled sections

@pytest.mark.parametrize("report, section", [
    ("corner_slow.rpt", "setup"), ("corner_slow.rpt", "hold"), ("corner_fast.rpt", "setup"),
    ("corner_fast.rpt", "hold"), ("corner_typ.rpt", "power"), ("corner_typ.rpt", "end"),
])
def test_missing_section_fails(report, section):
    text = texts()
    text[report] = text[report].replace(f"=== {section}\n", "=== renamed\n", 1)
    with pytest.raises(ReportError):
        run(text)


@pytest.mark.parametrize("report, old, new", [
    ("corner_slow.rpt", "worst slack max 5.1530", "worst slack max INF"),
    ("corner_fast.rpt", "worst slack min 0.1076", "worst slack min"),
    ("corner_fast.rpt", "worst slack min 0.1076", "worst slack min 0.1076\nworst slack min 0.2000"),
    ("corner_typ.rpt", "Total                1.182509e-03", "Total                nan-ish"),
    ("corner_typ.rpt", "1.779115e-03 100.0%", "2.779115e-03 100.0%"),
    ("corner_typ.rpt", "Power (Watts)", "Power"),
])
def test_garbled_section_fails(report, old, new):
    text = texts()
    assert old in text[report]
    text[report] = text[report].replace(old, new)
    with pytest.raises(ReportError):
        run(text)


def test_route_log_without_completion_fails():
    text = texts()
    text["route.log"] = text["route.log"].replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="complete"):
        run(text)


def test_route_log_without_count_fails():
    text = texts()
    text["route.log"] = "\n".join(line for line in text["route.log"].splitlines()
                                  if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="violations"):
        run(text)


def test_missing_file_fails_and_prints_no_figure(work, capsys):
    (work / "reports" / flow_report.DESIGN / "corner_typ.rpt").unlink()
    assert flow_report.main([str(work)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "corner_typ.rpt" in captured.err


def test_garbled_report_prints_no_figure(work, capsys):
    report = work / "reports" / flow_report.DESIGN / "corner_slow.rpt"
    report.write_text(report.read_text().replace("worst slack max 5.1530", "worst slack max 5.15.30"))
    assert flow_report.main([str(work)]) == 1
    assert capsys.readouterr().out == ""
