#!/usr/bin/env python3
# ==============================================================================
# results.py  figures of the routed controller from the flow's reports
# ==============================================================================
"""Routing, timing, size and supply figures of one flow run."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("ihp-sg13g2") / "controller" / "base"


class ReportError(Exception):
    pass


def number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ReportError(f"cannot read {what} from {text!r}") from None


# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
def route_violations(drc_report, route_log):
    """Detailed-route violations: the DRC report's entries and the router's last count, the larger."""
    entries = len(re.findall(r"(?m)^\s*violation type:", drc_report))
    if drc_report.strip() and not entries:
        raise ReportError("the detailed-route DRC report holds no readable violation")
    counts = re.findall(r"Number of violations = (\d+)\.", route_log)
    if not counts:
        raise ReportError("the detailed-route log gives no violation count")
    return max(entries, int(counts[-1]))


def antenna_violations(route_log):
    """Nets and pins over the antenna rule at the router's last check."""
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", route_log)
    pins = re.findall(r"ANT-0001\] Found (\d+) pin violations", route_log)
    if not nets or not pins:
        raise ReportError("the detailed-route log gives no antenna count")
    return int(nets[-1]) + int(pins[-1])


def electrical_violations(finish_report):
    """Slew, capacitance and fanout checks of the flow's final report that have negative slack."""
    count = 0
    for check in ("max_slew", "max_capacitance", "max_fanout"):
        found = re.search(rf"(?m)^finish {check}_check_slack\n-+\n(\S+)", finish_report)
        if not found:
            raise ReportError(f"the final report has no {check} check")
        count += int(number(found.group(1), check) < 0)
    return count


# ------------------------------------------------------------------------------
# Timing and size
# ------------------------------------------------------------------------------
def read_pairs(text, prefix):
    """The 'PREFIX NAME VALUE' lines of report.tcl."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] != prefix:
            raise ReportError(f"cannot read the line {line!r}")
        values[words[1]] = number(words[2], words[1])
    return values


def worst_slacks(timing):
    """Worst setup and hold slack over the corners, from {corner: report text}."""
    figures = {}
    for corner in CORNERS:
        if corner not in timing:
            raise ReportError(f"no timing report for the {corner} corner")
        values = read_pairs(timing[corner], corner)
        for kind in ("setup", "hold"):
            if f"{kind}_slack_ns" not in values:
                raise ReportError(f"the {corner} report has no {kind} slack")
            # An unconstrained design reports an infinite slack, never more than a period
            if abs(values[f"{kind}_slack_ns"]) >= 1e6:
                raise ReportError(f"the {corner} report has no constrained {kind} path")
            figures[f"{kind}_slack_{corner}_ns"] = values[f"{kind}_slack_ns"]
    for kind in ("setup", "hold"):
        figures[f"{kind}_slack_ns"] = min(figures[f"{kind}_slack_{corner}_ns"] for corner in CORNERS)
    return figures


def design_size(text):
    values = read_pairs(text, "design")
    missing = {"cell_count", "fill_count", "cell_area_um2", "area_um2"} - set(values)
    if missing:
        raise ReportError(f"the design report lacks {sorted(missing)}")
    for name in ("cell_count", "fill_count"):
        if not values[name].is_integer():
            raise ReportError(f"{name} is not a whole number")
        values[name] = int(values[name])
    return values


def supply_current(log):
    found = re.findall(r"(?m)^idd_ua\s*=\s*(\S+)", log)
    if len(found) != 1:
        raise ReportError("the supply transient gives no single idd_ua")
    return number(found[0], "idd_ua")


# ------------------------------------------------------------------------------
# One run
# ------------------------------------------------------------------------------
def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError:
        raise ReportError(f"missing report {path}") from None


def collect(folder, supply=False):
    folder = Path(folder)
    logs, reports = folder / "logs" / STAGE, folder / "reports" / STAGE
    figures = {
        "route_violations": route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log")),
        "antenna_violations": antenna_violations(read(logs / "5_2_route.log")),
        "electrical_violations": electrical_violations(read(reports / "6_finish.rpt")),
    }
    figures.update(worst_slacks({corner: read(folder / f"timing_{corner}.txt") for corner in CORNERS}))
    figures.update(design_size(read(folder / "design.txt")))
    if supply:
        figures["idd_ua"] = supply_current(read(folder / "supply.log"))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the flow's output folder")
    parser.add_argument("--supply", action="store_true", help="read the supply transient too")
    args = parser.parse_args(argv)
    try:
        figures = collect(args.folder, args.supply)
    except ReportError as error:
        print(f"results.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        text = f"{value:d}" if isinstance(value, int) else f"{value:.4f}"
        print(f"{name} = {text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
