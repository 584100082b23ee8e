import argparse
import itertools
import os
import re
import sys
import xml.etree.ElementTree as ElementTree

CHECKS = {"setup": "max", "hold": "min"}

SECTION = re.compile(r"^==== (\S+) (setup|hold)$")
GROUP = re.compile(r"^(max|min)_delay/(setup|hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+) \((\S+)\)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
HEADER = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")

ROUTER_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
ROUTER_ENTRY = re.compile(r"^(violation type: .+|\tsrcs: .*|\tbbox = \(.*\) - \(.*\) on Layer \S+)$")

DERATE_FLAGS = {"-rise", "-fall", "-clock", "-data", "-net_delay", "-cell_delay", "-cell_check"}


class ReportError(Exception):
    pass


def read_lines(path):
    if not os.path.isfile(path):
        raise ReportError(f"no {path}")
    with open(path) as report:
        return report.read().splitlines()


# TIMING
# One section a corner and check, each with the worst endpoint of every path group. A hold
# slack is actual less required, a setup slack the other way round, and the printed slack
# must agree with its two delays to catch a garbled or misread line.
def worst_slacks(path, corners, clocks):
    sections = {}
    current = None
    group = None
    for number, raw in enumerate(read_lines(path), 1):
        line = raw.strip()
        where = f"{path}:{number}"
        if not line:
            continue
        section = SECTION.match(line)
        if section:
            key = (section.group(1), section.group(2))
            if key in sections:
                raise ReportError(f"{where}: second section for {key[0]} {key[1]}")
            if key[0] not in corners:
                raise ReportError(f"{where}: unknown corner {key[0]}")
            sections[key] = {}
            current, group = key, None
            continue
        if current is None:
            raise ReportError(f"{where}: line before the first section: {line!r}")
        heading = GROUP.match(line)
        if heading:
            if heading.group(1) != CHECKS[current[1]] or heading.group(2) != current[1]:
                raise ReportError(f"{where}: {line!r} in the {current[1]} section")
            group = heading.group(3)
            if group in sections[current]:
                raise ReportError(f"{where}: second path group {group}")
            continue
        if HEADER.match(line):
            continue
        endpoint = ENDPOINT.match(line)
        if not endpoint or group is None:
            raise ReportError(f"{where}: unreadable line {line!r}")
        required, actual, slack = (float(endpoint.group(k)) for k in (3, 4, 5))
        expected = required - actual if current[1] == "setup" else actual - required
        if abs(slack - expected) > 0.0015 + 1e-9:
            raise ReportError(f"{where}: slack {slack} does not match its delays ({expected:.3f})")
        if (slack < 0) != (endpoint.group(6) == "VIOLATED"):
            raise ReportError(f"{where}: slack {slack} marked {endpoint.group(6)}")
        sections[current][group] = slack
        group = None

    worst = {}
    for check in CHECKS:
        for corner in corners:
            groups = sections.get((corner, check))
            if groups is None:
                raise ReportError(f"{path}: no {check} section for corner {corner}")
            missing = [clock for clock in clocks if clock not in groups]
            if missing:
                raise ReportError(f"{path}: {corner} {check} has no path group for {', '.join(missing)}")
            slack = min(groups.values())
            if check not in worst or slack < worst[check]:
                worst[check] = slack
    return worst["setup"], worst["hold"]


# ROUTING
# The router's last count in its log must match the entries of its final report, which is
# empty when the route is clean.
def router_violations(log_path, report_path):
    counts = []
    done = False
    for line in read_lines(log_path):
        count = ROUTER_COUNT.match(line.strip())
        if count:
            counts.append(int(count.group(1)))
            done = False
        elif line.strip() == ROUTER_DONE:
            done = True
    if not counts or not done:
        raise ReportError(f"{log_path}: the detailed router did not finish")

    entries = 0
    for number, line in enumerate(read_lines(report_path), 1):
        if not line.strip():
            continue
        if not ROUTER_ENTRY.match(line):
            raise ReportError(f"{report_path}:{number}: unreadable line {line.strip()!r}")
        entries += line.startswith("violation type:")
    if entries != counts[-1]:
        raise ReportError(f"{report_path} lists {entries} violations and the router's log {counts[-1]}")
    return entries


def drc_violations(path):
    if not os.path.isfile(path):
        raise ReportError(f"no {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise ReportError(f"{path} is not a finished KLayout report database")
    return sum(1 for item in items if item.tag == "item")


# DERATE
# Only whole-design derates are read. Each of early and late must cover cell and net delays on
# clock and data paths at both edges, and the smallest margin from 1 is the one reported.
def derate_pct(path):
    coverage = {"early": {}, "late": {}}
    for number, line in enumerate(read_lines(path), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        where = f"{path}:{number}"
        sides = [word[1:] for word in words[1:] if word in ("-early", "-late")]
        flags = [word for word in words[1:] if word in DERATE_FLAGS]
        rest = [word for word in words[1:] if word not in DERATE_FLAGS and word not in ("-early", "-late")]
        if len(sides) != 1 or len(rest) != 1:
            raise ReportError(f"{where}: unreadable derate {line.strip()!r}")
        try:
            value = float(rest[0])
        except ValueError:
            raise ReportError(f"{where}: unreadable derate {line.strip()!r}")
        margin = 100 * (value - 1) if sides[0] == "late" else 100 * (1 - value)

        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        kinds = kinds or ["cell_delay", "net_delay"]
        paths = [kind for kind in ("clock", "data") if f"-{kind}" in flags] or ["clock", "data"]
        edges = [edge for edge in ("rise", "fall") if f"-{edge}" in flags] or ["rise", "fall"]
        for case in itertools.product(kinds, paths, edges):
            coverage[sides[0]][case] = margin

    every = set(itertools.product(("cell_delay", "net_delay"), ("clock", "data"), ("rise", "fall")))
    for side, cases in coverage.items():
        missing = every - set(cases)
        if missing:
            raise ReportError(f"{path}: no {side} derate for {len(missing)} of the 8 delay kinds")
    return min(min(cases.values()) for cases in coverage.values())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", required=True)
    parser.add_argument("--router-log", required=True)
    parser.add_argument("--router-report", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--sdc", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--clocks", nargs="+", required=True)
    args = parser.parse_args()

    try:
        setup, hold = worst_slacks(args.timing, args.corners, args.clocks)
        violations = router_violations(args.router_log, args.router_report) + drc_violations(args.drc)
        derate = derate_pct(args.sdc)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)

    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    print(f"route_violations = {violations}")
    print(f"derate_pct = {derate:.2f}")


if __name__ == "__main__":
    main()
