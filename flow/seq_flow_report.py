# Stock flow figures

import argparse
import os
import re
import sys

CORNER = re.compile(r"^corner (\S+)$")
SECTION = re.compile(r"^report_checks -path_delay (max|min)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S.*)$")
HEADER = re.compile(r"^\s*(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)\s*$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ROUTE_ENTRY = re.compile(r"^violation type: ")
ROUTE_DETAIL = re.compile(r"^\s+(srcs: |bbox = |congestion information: )")

# Slack agrees with required and actual to the reports' 4 digits
TOLERANCE_NS = 3e-4

GROUP_KIND = {"max_delay/setup": "max", "min_delay/hold": "min"}


class ReportError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise ReportError(f"missing {path}")
    with open(path) as handle:
        return handle.read().splitlines()


def corner_slacks(path, corner):
    """Worst setup and hold slack in one corner's endpoint report."""
    lines = read_lines(path)
    if not lines or CORNER.match(lines[0]) is None:
        raise ReportError(f"{path}: no corner line at the top")
    named = CORNER.match(lines[0]).group(1)
    if named != corner:
        raise ReportError(f"{path}: holds corner {named}, not {corner}")

    worst = {}
    section = None
    group_kind = None
    for number, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number}"
        if not line.strip() or HEADER.match(line):
            continue

        match = SECTION.match(line)
        if match:
            section = match.group(1)
            if section in worst:
                raise ReportError(f"{where}: section {section} repeated")
            worst[section] = None
            group_kind = None
            continue

        match = GROUP.match(line)
        if match:
            if section is None:
                raise ReportError(f"{where}: group outside a section")
            group_kind = GROUP_KIND[match.group(1)]
            if group_kind != section:
                raise ReportError(f"{where}: {match.group(1)} group in the {section} section")
            continue

        match = ENDPOINT.match(line)
        if match is None:
            raise ReportError(f"{where}: unparsed line: {line}")
        if group_kind is None:
            raise ReportError(f"{where}: endpoint outside a group")
        required, actual, slack = (float(match.group(index)) for index in (3, 4, 5))
        expected = required - actual if section == "max" else actual - required
        if abs(slack - expected) > TOLERANCE_NS:
            raise ReportError(f"{where}: slack {slack} does not match {required} and {actual}")
        if slack != 0 and (slack < 0) != (match.group(6) == "VIOLATED"):
            raise ReportError(f"{where}: slack {slack} marked {match.group(6)}")
        if worst[section] is None or slack < worst[section]:
            worst[section] = slack

    for section in ("max", "min"):
        if section not in worst:
            raise ReportError(f"{path}: no report_checks -path_delay {section} section")
        if worst[section] is None:
            raise ReportError(f"{path}: no endpoint in the {section} section")
    return worst["max"], worst["min"]


def route_violations(log_path, drc_path):
    """Detailed route's final violation count, checked against its report."""
    counts = []
    for number, line in enumerate(read_lines(log_path), start=1):
        if "DRT-0199" in line:
            match = ROUTE_COUNT.search(line)
            if match is None:
                raise ReportError(f"{log_path}:{number}: unparsed line: {line}")
            counts.append(int(match.group(1)))
    if not counts:
        raise ReportError(f"{log_path}: no violation count from the detailed router")

    entries = 0
    for number, line in enumerate(read_lines(drc_path), start=1):
        if ROUTE_ENTRY.match(line):
            entries += 1
        elif line.strip() and not ROUTE_DETAIL.match(line):
            raise ReportError(f"{drc_path}:{number}: unparsed line: {line}")
    if entries != counts[-1]:
        raise ReportError(f"{drc_path}: {entries} violations listed, the log counts {counts[-1]}")
    return counts[-1]


def figures(reports, logs, corners):
    slacks = [corner_slacks(os.path.join(reports, f"6_finish_{corner}.rpt"), corner)
              for corner in corners]
    violations = route_violations(os.path.join(logs, "5_2_route.log"),
                                  os.path.join(reports, "5_route_drc.rpt"))
    return violations, min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def main():
    parser = argparse.ArgumentParser(description="Read routing violations and slack from the stock flow")
    parser.add_argument("reports", help="the flow's reports folder")
    parser.add_argument("logs", help="the flow's logs folder")
    parser.add_argument("--corners", nargs="+", required=True)
    arguments = parser.parse_args()

    try:
        violations, setup, hold = figures(arguments.reports, arguments.logs, arguments.corners)
    except ReportError as error:
        print(f"seq_flow_report: {error}", file=sys.stderr)
        return 1
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
