"""Figures of the cal_logic flow: routing violations and worst slack at each corner."""

import argparse
import json
import math
import os
import re
import sys

CORNERS = ("slow", "fast")
SECTIONS = ("corner", "annotation", "check_setup", "setup", "hold", "end")

# CTS's dummy loads balance the tree and leave their outputs open, so they have no net to annotate.
DUMMY_LOAD = re.compile(r"clkload\d+/\w+$")


class ReportError(Exception):
    pass


def read_text(path):
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file")
    with open(path) as handle:
        return handle.read()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise ReportError(f"{where}: not a finite number: {text!r}")
    return value


def split_sections(text, path):
    """Lines under each '== NAME' header of sta.tcl's report; anything ahead of the first is tool chatter."""
    sections = {}
    current = None
    for line in text.splitlines():
        if line.startswith("== "):
            name, _, rest = line[3:].partition(" ")
            if name in sections:
                raise ReportError(f"{path}: section {name} appears twice")
            sections[name] = [rest] if rest else []
            current = name
        elif current is not None and line.strip():
            sections[current].append(line.strip())
    missing = [name for name in SECTIONS if name not in sections]
    if missing:
        raise ReportError(f"{path}: no section {', '.join(missing)}")
    return sections


def worst_slack(lines, kind, path):
    found = [line for line in lines if line.startswith(f"worst slack {kind}")]
    if len(found) != 1:
        raise ReportError(f"{path}: expected one 'worst slack {kind}' line, found {len(found)}")
    fields = found[0].split()
    if len(fields) != 4:
        raise ReportError(f"{path}: not a slack line: {found[0]!r}")
    return number(fields[3], path)


def check_annotation(lines, path):
    counts = {}
    open_drivers = []
    for line in lines:
        match = re.match(r"Found (\d+) (unannotated|partially unannotated) drivers\.$", line)
        if match:
            counts[match.group(2)] = int(match.group(1))
        elif not line.startswith("Found "):
            open_drivers.append(line)
    if set(counts) != {"unannotated", "partially unannotated"}:
        raise ReportError(f"{path}: the annotation section lacks its counts")
    if counts["partially unannotated"]:
        raise ReportError(f"{path}: {counts['partially unannotated']} drivers are partly without parasitics")
    real = [driver for driver in open_drivers if not DUMMY_LOAD.match(driver)]
    if real or counts["unannotated"] != len(open_drivers):
        raise ReportError(f"{path}: drivers without parasitics: {', '.join(real) or counts['unannotated']}")


def read_timing(path, corner):
    """Setup and hold worst slack (ns) from one corner's report."""
    sections = split_sections(read_text(path), path)
    named = sections["corner"][0] if sections["corner"] else "(none)"
    if named != corner:
        raise ReportError(f"{path}: a report of corner {named}, expected {corner}")
    check_annotation(sections["annotation"], path)
    if sections["check_setup"]:
        raise ReportError(f"{path}: check_setup reports: {sections['check_setup'][0]}")
    return worst_slack(sections["setup"], "max", path), worst_slack(sections["hold"], "min", path)


def read_metrics(path):
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON: {error}")
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return data


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} is {value!r}, not a count")
    return value


def read_routing(drc_path, metrics_path):
    """Detailed router violations, from its report and its metrics, which must agree, and antenna nets."""
    text = read_text(drc_path)
    listed = len(re.findall(r"^violation type:", text, re.MULTILINE))
    if text.strip() and not listed:
        raise ReportError(f"{drc_path}: holds no violation in the router's format")
    metrics = read_metrics(metrics_path)
    errors = count(metrics, "detailedroute__route__drc_errors", metrics_path)
    if errors != listed:
        raise ReportError(f"{drc_path} lists {listed} violations, {metrics_path} counts {errors}")
    antenna = count(metrics, "detailedroute__antenna__violating__nets", metrics_path)
    return errors, antenna


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the flow's routing violations and worst slack at each corner.")
    parser.add_argument("--drc", required=True, help="the detailed router's violation report")
    parser.add_argument("--route-metrics", required=True, help="metrics of the detailed routing step (JSON)")
    parser.add_argument("--final-metrics", required=True, help="metrics of the final report step (JSON)")
    parser.add_argument("timing", nargs="+", metavar="CORNER=FILE", help="one report of sta.tcl for each corner")
    args = parser.parse_args(argv)

    reports = {}
    for item in args.timing:
        corner, _, path = item.partition("=")
        if corner not in CORNERS or not path or corner in reports:
            parser.error(f"{item}: expected one of {', '.join(CORNERS)}=FILE, each once")
        reports[corner] = path
    if set(reports) != set(CORNERS):
        parser.error(f"a timing report is needed for each of {', '.join(CORNERS)}")

    try:
        errors, antenna = read_routing(args.drc, args.route_metrics)
        final = read_metrics(args.final_metrics)
        cells = count(final, "finish__design__instance__count__stdcell", args.final_metrics)
        slack = {corner: read_timing(path, corner) for corner, path in reports.items()}
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"note: {cells} standard cells, fill cells aside")
    print(f"note: {errors} detailed routing violations, {antenna} nets over the antenna rule")
    print(f"violations = {errors + antenna}")
    for corner in CORNERS:
        setup, hold = slack[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
