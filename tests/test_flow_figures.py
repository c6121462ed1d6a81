import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "flow_figures.py"
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "benches"))

import flow_figures  # noqa: E402


def reports(**changed):
    names = {"route_log": "route_clean.log", "drc_report": "route_clean_drc.rpt", "sta_slow": "sta_slow.log",
             "sta_fast": "sta_fast.log", "sta_typ": "sta_typ.log"}
    names.update(changed)
    return [CASES / names[key] if isinstance(names[key], str) else names[key]
            for key in ("route_log", "drc_report", "sta_slow", "sta_fast", "sta_typ")]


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
    assert figures == {"route_violations": 0, "slack_slow_ns": 0.343, "slack_fast_ns": 0.107,
                       "power_uw": pytest.approx(125.238, abs=1e-3), "cells": 562, "area_um2": 8330}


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
    ("1.252382062e-04 100.0%", "2.504764124e-04 100.0%"),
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
    ("worst slack min 0.343", "worst slack min INF"),
    ("worst slack max 1.697\n", ""),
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
    result = subprocess.run(["bash", str(ROOT / "benches" / "flow.sh")], cwd=ROOT, capture_output=True, text=True,
                            env=env)
    assert result.returncode != 0 and " = " not in result.stdout
