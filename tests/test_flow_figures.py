import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "logic" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches" / "logic"))

import flow_figures  # noqa: E402


KEYS = ("route_log", "drc_report", "sta_slow", "sta_fast", "sta_typ", "electrical_slow", "electrical_fast")
# electrical_known.rpt: rows of report_check_types on the routed controller at the slow corner with
# limits tightened to 0.6 ns, 0.02 pF and a fanout of 4, cut to 3, 4 and 2 rows
KNOWN = {"max slew": 3, "max capacitance": 4, "max fanout": 2}


def reports(**changed):
    names = {"route_log": "route_clean.log", "drc_report": "route_clean_drc.rpt", "sta_slow": "sta_slow.log",
             "sta_fast": "sta_fast.log", "sta_typ": "sta_typ.log", "electrical_slow": "electrical_clean.rpt",
             "electrical_fast": "electrical_clean.rpt"}
    names.update(changed)
    return [CASES / names[key] if isinstance(names[key], str) else names[key] for key in KEYS]


def log_counting(folder, corner, counts):
    """The timing log of one corner with the given electrical counts."""
    text = (CASES / f"sta_{corner}.log").read_text()
    for check, number in counts.items():
        assert f"{check} violations 0\n" in text
        text = text.replace(f"{check} violations 0\n", f"{check} violations {number}\n")
    path = folder / f"sta_{corner}.log"
    path.write_text(text)
    return path


def run(paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_known_run():
    code, figures = run(reports())
    assert code == 0
    assert figures == {"route_violations": 0, "slack_slow_ns": 0.374, "slack_fast_ns": 0.131,
                       "electrical_violations": 0, "power_uw": pytest.approx(168.243, abs=1e-3), "cells": 869,
                       "area_um2": 12107}


def test_slack_is_the_worse_of_setup_and_hold():
    assert flow_figures.worst_slack(["worst slack max 1.697", "worst slack min 0.343"]) == 0.343
    assert flow_figures.worst_slack(["worst slack max -0.250", "worst slack min 0.343"]) == -0.25
    assert flow_figures.worst_slack(["worst slack min 2.5", "worst slack max 0.8"]) == 0.8


def test_route_counts_markers_and_antenna_nets(tmp_path):
    assert flow_figures.route_drc((CASES / "route_dirty.log").read_text(),
                                  (CASES / "route_dirty_drc.rpt").read_text()) == 51
    typical = tmp_path / "sta_typ.log"
    typical.write_text((CASES / "sta_typ.log").read_text().replace("Found 0 net violations", "Found 2 net violations"))
    code, figures = run(reports(route_log="route_dirty.log", drc_report="route_dirty_drc.rpt", sta_typ=typical))
    assert code == 0 and figures["route_violations"] == 53


def test_route_log_and_marker_report_must_agree():
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_drc((CASES / "route_clean.log").read_text(), (CASES / "route_dirty_drc.rpt").read_text())


def test_power_in_microwatts():
    lines = ["vcd          1873", "unannotated     0",
             "Total                8.789844287e-05 2.057071288e-05 1.001227332e-07 1.085692784e-04 100.0%"]
    assert flow_figures.total_power_uw(lines) == pytest.approx(108.569, abs=1e-3)


@pytest.mark.parametrize("old, new", [
    ("unannotated     0", "unannotated    12"),
    ("1.682431466e-04 100.0%", "3.364862932e-04 100.0%"),
    ("end power\n", ""),
    ("section power\n", "section power\n[WARNING STA-1452] clock CLK vcd period 124.994 differs from SDC clock period 62.500\n"),
])
def test_power_without_full_activity_or_consistent_total_fails(tmp_path, old, new):
    typical = tmp_path / "sta_typ.log"
    text = (CASES / "sta_typ.log").read_text()
    assert old in text
    typical.write_text(text.replace(old, new))
    code, figures = run(reports(sta_typ=typical))
    assert code != 0 and figures == {}


@pytest.mark.parametrize("old, new", [
    ("worst slack min 0.374", "worst slack min INF"),
    ("worst slack max 1.648\n", ""),
    ("end constraints", "Warning: There are 3 unconstrained endpoints.\nend constraints"),
    ("section timing slow", "section timing fast"),
])
def test_garbled_timing_fails(tmp_path, old, new):
    slow = tmp_path / "sta_slow.log"
    text = (CASES / "sta_slow.log").read_text()
    assert old in text
    slow.write_text(text.replace(old, new))
    code, figures = run(reports(sta_slow=slow))
    assert code != 0 and figures == {}


def test_electrical_rows_by_check():
    assert flow_figures.electrical_rows((CASES / "electrical_known.rpt").read_text()) == KNOWN
    assert flow_figures.electrical_rows((CASES / "electrical_clean.rpt").read_text()) == {}


def test_electrical_violations_sum_both_corners_in_either_order(tmp_path):
    slow = log_counting(tmp_path, "slow", KNOWN)
    code, figures = run(reports(sta_slow=slow, electrical_slow="electrical_known.rpt"))
    assert code == 0 and figures["electrical_violations"] == 9
    fast = log_counting(tmp_path, "fast", KNOWN)
    code, figures = run(reports(sta_fast=fast, electrical_fast="electrical_known.rpt"))
    assert code == 0 and figures["electrical_violations"] == 9
    code, figures = run(reports(sta_slow=slow, sta_fast=fast, electrical_slow="electrical_known.rpt",
                                electrical_fast="electrical_known.rpt"))
    assert code == 0 and figures["electrical_violations"] == 18


@pytest.mark.parametrize("counts", [{}, {"max slew": 4, "max capacitance": 4, "max fanout": 2},
                                    {"max slew": 3, "max capacitance": 2, "max fanout": 4}])
def test_electrical_report_must_repeat_the_session_counts(tmp_path, counts):
    slow = log_counting(tmp_path, "slow", counts)
    code, figures = run(reports(sta_slow=slow, electrical_slow="electrical_known.rpt"))
    assert code != 0 and figures == {}


@pytest.mark.parametrize("old, new", [
    ("-0.47 (VIOLATED)", "-0.47 (MET)"),
    ("Limit    Slew   Slack", "Limit    Tran   Slack"),
    ("-----\n_1381_", "_1381_"),
    ("max fanout\n", "max slew\n"),
    ("0.60    1.07   -0.47 (VIOLATED)", "0.60    slow   -0.47 (VIOLATED)"),
    ("max capacitance\n", "Warning: no liberty for some cells\nmax capacitance\n"),
])
def test_garbled_electrical_report_fails(tmp_path, old, new):
    report = tmp_path / "electrical_slow.rpt"
    text = (CASES / "electrical_known.rpt").read_text()
    assert old in text
    report.write_text(text.replace(old, new, 1))
    slow = log_counting(tmp_path, "slow", KNOWN)
    code, figures = run(reports(sta_slow=slow, electrical_slow=report))
    assert code != 0 and figures == {}


def test_electrical_table_without_rows_fails(tmp_path):
    slow = log_counting(tmp_path, "slow", {"max slew": 1})
    code, figures = run(reports(sta_slow=slow, electrical_slow="electrical_garbled.rpt"))
    assert code != 0 and figures == {}


def test_missing_electrical_report_or_counts_fail(tmp_path):
    code, figures = run(reports(electrical_fast=tmp_path / "absent.rpt"))
    assert code != 0 and figures == {}
    fast = tmp_path / "sta_fast.log"
    text = (CASES / "sta_fast.log").read_text()
    fast.write_text(text.replace("max fanout violations 0\n", ""))
    code, figures = run(reports(sta_fast=fast))
    assert code != 0 and figures == {}
    fast.write_text(text.replace("section electrical fast", "section electrical slow"))
    code, figures = run(reports(sta_fast=fast))
    assert code != 0 and figures == {}


def test_missing_report_fails(tmp_path):
    code, figures = run(reports(sta_fast=tmp_path / "absent.log"))
    assert code != 0 and figures == {}
    code, figures = run(reports(drc_report=tmp_path / "absent.rpt"))
    assert code != 0 and figures == {}


def test_route_log_without_a_count_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0194] Start detail routing.\n")
    code, figures = run(reports(route_log=log))
    assert code != 0 and figures == {}


@pytest.mark.parametrize("missing", ["tools", "flow"])
def test_flow_script_without_its_tools_or_flow_fails(tmp_path, missing):
    env = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)}
    if missing == "flow":
        env = {"PATH": os.environ["PATH"], "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "absent")}
    result = subprocess.run(["bash", str(ROOT / "benches" / "logic" / "flow.sh")], cwd=ROOT, capture_output=True, text=True,
                            env=env)
    assert result.returncode != 0 and " = " not in result.stdout
