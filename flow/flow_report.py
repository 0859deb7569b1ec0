#!/usr/bin/env python3
"""Figures of the logic's flow"""
import argparse
import re
import sys
from pathlib import Path

DESIGN = "ihp-sg13g2/moltap_logic/base"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def route_violations(text):
    """Violations left by the router: the last count of the detailed router's log, which must end
    its routing after that count."""
    counts = [(m.start(), int(m.group(1)))
              for m in re.finditer(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)]
    done = [m.start() for m in re.finditer(r"\[INFO DRT-0198\] Complete detail routing\.", text)]
    if not counts:
        raise ReportError("route log: no count of violations (DRT-0199)")
    if not done or done[-1] < counts[-1][0]:
        raise ReportError("route log: detailed routing did not complete after its last count (DRT-0198)")
    return counts[-1][1]


def sections(text):
    """The corner report's sections, by the name after '=== '."""
    found = {}
    name = None
    for line in text.splitlines():
        if line.startswith("=== "):
            name = line[4:].strip()
            if name in found:
                raise ReportError(f"corner report: section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def corner_sections(text, corner):
    """Sections of one corner's report, checked to be that corner's and complete."""
    found = sections(text)
    heads = [name for name in found if name.startswith("corner ")]
    if len(heads) != 1:
        raise ReportError(f"{corner} report: no single 'corner' header")
    words = heads[0].split()
    if len(words) != 3 or words[1] != corner or f"_{corner}_" not in words[2]:
        raise ReportError(f"{corner} report: header '{heads[0]}' is not the {corner} corner's Liberty")
    if "end" not in found:
        raise ReportError(f"{corner} report: the timing session did not reach its end")
    return found


def worst_slack(found, section, kind, corner):
    """Worst slack in ns from 'worst slack max|min X'."""
    if section not in found:
        raise ReportError(f"{corner} report: no '{section}' section")
    values = [re.fullmatch(rf"worst slack {kind} ({NUMBER})", line.strip())
              for line in found[section] if line.strip()]
    if len(values) != 1 or values[0] is None:
        raise ReportError(f"{corner} report: '{section}' section unparsed")
    return float(values[0].group(1))


def total_power_mw(found, corner):
    """Total power in mW from the 'Total' row of report_power (Watts)."""
    if "power" not in found:
        raise ReportError(f"{corner} report: no 'power' section")
    lines = found["power"]
    if not any("(Watts)" in line for line in lines):
        raise ReportError(f"{corner} report: power section gives no unit")
    rows = [line.split() for line in lines if line.split()[:1] == ["Total"]]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise ReportError(f"{corner} report: power section has no single 'Total' row")
    try:
        internal, switching, leakage, total = (float(v) for v in rows[0][1:5])
    except ValueError as err:
        raise ReportError(f"{corner} report: 'Total' row unparsed ({err})") from err
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"{corner} report: 'Total' row does not add up")
    return total * 1e3


def figures(route_log, slow_report, fast_report, typ_report):
    """The six figures, in order, from the texts of the route log and the corner reports."""
    slow = corner_sections(slow_report, "slow")
    fast = corner_sections(fast_report, "fast")
    typ = corner_sections(typ_report, "typ")
    return [
        ("route_violations", route_violations(route_log)),
        ("setup_slack_slow_ns", worst_slack(slow, "setup", "max", "slow")),
        ("hold_slack_slow_ns", worst_slack(slow, "hold", "min", "slow")),
        ("setup_slack_fast_ns", worst_slack(fast, "setup", "max", "fast")),
        ("hold_slack_fast_ns", worst_slack(fast, "hold", "min", "fast")),
        ("power_mw", total_power_mw(typ, "typ")),
    ]


def read(path):
    if not path.is_file():
        raise ReportError(f"no file {path}")
    return path.read_text(errors="replace")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", type=Path, help="the flow's WORK_HOME (build/flow)")
    args = parser.parse_args(argv)
    logs = args.work / "logs" / DESIGN
    reports = args.work / "reports" / DESIGN

    # read every figure before printing any
    try:
        result = figures(read(logs / "5_2_route.log"),
                         *(read(reports / f"corner_{c}.rpt") for c in ("slow", "fast", "typ")))
    except ReportError as err:
        print(f"flow_report: {err}", file=sys.stderr)
        return 1

    for name, value in result:
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
