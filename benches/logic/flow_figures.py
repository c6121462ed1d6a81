"""Figures of the controller's run through the OpenROAD flow, read from the tools' own reports.

usage: flow_figures.py ROUTE_LOG DRC_REPORT STA_SLOW_LOG STA_FAST_LOG STA_TYP_LOG ELECTRICAL_SLOW ELECTRICAL_FAST
"""
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
# checks of report_check_types and the value column of each
ELECTRICAL = {"max slew": "Slew", "max capacitance": "Cap", "max fanout": "Fanout"}


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no report {path}")
    return path.read_text(errors="replace")


def section(text, name):
    """Lines between 'section NAME' and 'end NAME', which must occur exactly once."""
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip() == f"section {name}"]
    ends = [k for k, line in enumerate(lines) if line.strip() == f"end {name}"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ReportError(f"no complete section '{name}'")
    return lines[starts[0] + 1:ends[0]]


def only_match(pattern, lines, what):
    matches = [m for m in (re.fullmatch(pattern, line.strip()) for line in lines) if m]
    if len(matches) != 1:
        raise ReportError(f"{len(matches)} lines of {what}, expected one")
    return matches[0]


def route_drc(route_log, drc_report):
    """Violations left by the detailed router: its last count, which the marker report must repeat."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the route log holds no violation count")
    final = int(counts[-1])
    markers = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if markers != final:
        raise ReportError(f"the route log counts {final} violations, its report {markers}")
    return final


def antenna_nets(lines):
    return int(only_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", lines, "antenna nets").group(1))


def worst_slack(lines):
    """Worse of setup and hold, recovery and removal included, in ns."""
    setup = float(only_match(rf"worst slack max ({NUMBER})", lines, "setup slack").group(1))
    hold = float(only_match(rf"worst slack min ({NUMBER})", lines, "hold slack").group(1))
    return min(setup, hold)


def constraints_clean(lines):
    findings = [line for line in lines if line.strip()]
    if findings:
        raise ReportError(f"the constraint check reports: {findings[0].strip()}")


def total_power_uw(lines):
    """Total power of report_power, in uW, from a switching activity read wholly from the VCD."""
    warnings = [line.strip() for line in lines if "WARNING" in line]
    if warnings:
        # a VCD whose clock differs from the SDC's, for one, mixes two rates
        raise ReportError(f"the power run warns: {warnings[0]}")
    annotated = int(only_match(r"vcd\s+(\d+)", lines, "VCD annotation").group(1))
    unannotated = int(only_match(r"unannotated\s+(\d+)", lines, "unannotated pins").group(1))
    if annotated == 0 or unannotated != 0:
        raise ReportError(f"{unannotated} pins without activity from the VCD, {annotated} with")
    total = only_match(rf"Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%", lines,
                       "total power")
    internal, switching, leakage, power = (float(value) for value in total.groups())
    if abs(internal + switching + leakage - power) > 1e-3 * abs(power):
        raise ReportError("the total power is not the sum of its parts")
    return power * 1e6


def electrical_rows(text):
    """Violating pins by check in a report_check_types -violators report; a clean design leaves it empty."""
    counts = {}
    check = None
    expect = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if line in ELECTRICAL:
            if line in counts or expect is not None:
                raise ReportError(f"the electrical report has a second or empty '{line}' table")
            check, expect = line, "header"
            counts[check] = 0
        elif expect == "header" and re.fullmatch(rf"Pin\s+Limit\s+{ELECTRICAL[check]}\s+Slack", line):
            expect = "rule"
        elif expect == "rule" and re.fullmatch(r"-+", line):
            expect = "row"
        # OpenSTA leaves the slack column blank for a fanout one over its limit
        elif expect in ("row", None) and check and re.fullmatch(
                rf"\S+\s+{NUMBER}\s+{NUMBER}(?:\s+{NUMBER})?\s+\(VIOLATED\)", line):
            counts[check] += 1
            expect = None
        else:
            raise ReportError(f"unrecognised line in the electrical report: {line}")
    if expect is not None:
        raise ReportError(f"the electrical report ends inside its '{check}' table")
    return counts


def electrical_violations(text, lines):
    """Rows of the report, which must match the counts that the timing session printed."""
    rows = electrical_rows(text)
    total = 0
    for check in ELECTRICAL:
        printed = int(only_match(rf"{check} violations (\d+)", lines, f"{check} violations").group(1))
        if rows.get(check, 0) != printed:
            raise ReportError(f"the electrical report lists {rows.get(check, 0)} {check} violations, "
                              f"the timing session counts {printed}")
        total += printed
    if len(lines) != len(ELECTRICAL):
        raise ReportError("unrecognised line among the electrical counts")
    return total


def area_um2(lines):
    return float(only_match(rf"Design area ({NUMBER}) um\^2 {NUMBER}% utilization\.", lines, "area").group(1))


def cell_count(lines):
    """Instances without the fillers."""
    total = int(only_match(r"Total\s+(\d+)\s+" + NUMBER, lines, "cell total").group(1))
    fill = only_match(r"Fill cell\s+(\d+)\s+" + NUMBER, lines, "fill cells").group(1)
    return total - int(fill)


def figures(route_log, drc_report, sta_slow, sta_fast, sta_typ, electrical_slow, electrical_fast):
    logs = {corner: read(path) for corner, path in (("slow", sta_slow), ("fast", sta_fast), ("typ", sta_typ))}
    for text in logs.values():
        constraints_clean(section(text, "constraints"))
    typical = logs["typ"]
    return {
        # detailed-route DRC violations after the last router pass, plus nets that break an antenna rule
        "route_violations": route_drc(read(route_log), read(drc_report)) + antenna_nets(section(typical, "antennas")),
        "slack_slow_ns": worst_slack(section(logs["slow"], "timing slow")),
        "slack_fast_ns": worst_slack(section(logs["fast"], "timing fast")),
        # max slew, capacitance and fanout, summed over both sign-off corners
        "electrical_violations": sum(electrical_violations(read(report), section(logs[corner], f"electrical {corner}"))
                                     for corner, report in (("slow", electrical_slow), ("fast", electrical_fast))),
        # Typical corner, the clock at the SDC's 16 MHz, and the activity of a zero-delay run of the
        # routed netlist (no glitches) over 300 conversions, every other one with CORR2 high, on an
        # ideal comparator that sees bank A's MSB group of the P half two units heavy.
        "power_uw": total_power_uw(section(typical, "power")),
        "cells": cell_count(section(typical, "area")),
        "area_um2": area_um2(section(typical, "area")),
    }


def main(argv):
    if len(argv) != 7:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        values = figures(*argv)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
