"""Report readers of the sequencer flow"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).parent
ROOT = HERE.parent
CASES = HERE / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import reports  # noqa: E402


def text(name):
    return (CASES / name).read_text()


def figures(drc="drc_clean.rpt", route="route_clean.log", antennas="antennas_clean.log",
            slow="timing_hold_worst.log", fast="timing_setup_worst.log"):
    print(f"reading {drc}, {route}, {antennas}, {slow}, {fast}")
    return reports.figures(CASES / drc, CASES / route, CASES / antennas, {"slow": CASES / slow, "fast": CASES / fast})


def test_drc_report_with_two_violations():
    assert reports.drc_count(text("drc_two.rpt")) == 2


def test_empty_drc_report_is_clean():
    assert reports.drc_count(text("drc_clean.rpt")) == 0


def test_truncated_drc_report_fails():
    with pytest.raises(reports.ReportError, match="line 6"):
        reports.drc_count(text("drc_garbled.rpt"))


def test_route_log_takes_last_iteration():
    assert reports.route_log_count(text("route_clean.log")) == 0
    assert reports.route_log_count(text("route_two.log")) == 2


def test_antenna_nets_are_counted():
    assert reports.antenna_count(text("antennas_clean.log")) == 0
    assert reports.antenna_count(text("antennas_three.log")) == 3


def test_garbled_antenna_log_fails():
    with pytest.raises(reports.ReportError, match="is no count"):
        reports.antenna_count(text("antennas_garbled.log"))


def test_hold_worse_than_setup():
    assert reports.worst_slack(text("timing_hold_worst.log")) == (1874.2338, 0.2817)
    assert figures()["slack_slow_ns"] == 0.2817


def test_setup_worse_than_hold_stays_negative():
    assert reports.worst_slack(text("timing_setup_worst.log")) == (-0.3125, 0.1190)
    assert figures()["slack_fast_ns"] == -0.3125


def test_negative_hold_is_kept():
    assert figures(slow="timing_hold_negative.log")["slack_slow_ns"] == -0.0420


def test_garbled_slack_fails():
    with pytest.raises(reports.ReportError, match="no number"):
        figures(fast="timing_garbled.log")


def test_untimed_design_fails():
    with pytest.raises(reports.ReportError, match="no path is timed"):
        figures(slow="timing_unconstrained.log")


def test_violations_add_routing_and_antennas():
    found = figures(drc="drc_two.rpt", route="route_two.log", antennas="antennas_three.log")
    assert found == {"violations": 5, "slack_slow_ns": 0.2817, "slack_fast_ns": -0.3125}


def test_report_and_log_must_agree():
    with pytest.raises(reports.ReportError, match="route log counts 0"):
        figures(drc="drc_two.rpt")


@pytest.mark.parametrize("missing", ["drc", "route", "antennas", "slow", "fast"])
def test_missing_report_fails(missing):
    with pytest.raises(reports.ReportError, match="is missing"):
        figures(**{missing: "absent.log"})


def fake_flow(folder, stage_recipe):
    (folder / "Makefile").write_text(
        "print-%:\n\t@echo '$*: /nonexistent/$*'\n"
        f"synth floorplan place cts route finish:\n\t{stage_recipe}\n")
    return subprocess.run([sys.executable, str(ROOT / "flow" / "run.py"), str(folder / "work")],
                          env=os.environ | {"FLOW_HOME": str(folder)}, capture_output=True, text=True, timeout=120)


def test_crashed_flow_prints_no_figure(tmp_path):
    done = fake_flow(tmp_path, "@echo 'Segmentation fault'; exit 139")
    print(done.stdout)
    assert done.returncode == 1
    assert "stage synth" in done.stdout
    assert " = " not in done.stdout


def test_flow_without_results_prints_no_figure(tmp_path):
    done = fake_flow(tmp_path, "@true")
    print(done.stdout)
    assert done.returncode == 1
    assert "timing.tcl" in done.stdout
    assert " = " not in done.stdout
