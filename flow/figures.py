import argparse
import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def worst_slack(text, side):
    found = re.findall(rf"^worst slack {side} (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"worst slack {side}: {len(found)} lines, expected one")
    return number(found[0], f"worst slack {side}")


def setup_warnings(text):
    found = re.findall(r"^Warning: There (?:is|are) \d+ .*$", text, re.M)
    if found:
        raise ReportError("check_setup: " + "; ".join(found))


def timing(text):
    setup_warnings(text)
    return worst_slack(text, "max"), worst_slack(text, "min")


def route_violations(log, drc):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.M)
    if not counts:
        raise ReportError("detailed routing: no count of violations in its log")
    final = int(counts[-1])
    listed = len(re.findall(r"^violation type:", drc, re.M))
    if listed != final:
        raise ReportError(f"detailed routing: log counts {final} violations, its DRC report lists {listed}")
    return final


def antenna_violations(text):
    nets = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.M)
    pins = re.findall(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, re.M)
    if len(nets) != 1 or len(pins) != 1:
        raise ReportError(f"check_antennas: {len(nets)} net and {len(pins)} pin counts, expected one each")
    if (int(nets[0]) == 0) != (int(pins[0]) == 0):
        raise ReportError(f"check_antennas: {nets[0]} nets but {pins[0]} pins in violation")
    return int(nets[0])


def total_power(text):
    found = re.findall(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"report_power: {len(found)} total lines, expected one")
    internal, switching, leakage, total = (number(value, "report_power total") for value in found[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise ReportError(f"report_power: parts {internal}, {switching}, {leakage} do not add up to {total}")
    return total


def standard_cells(text):
    table = re.search(r"^Cell type report:\s+Count\s+Area\s*\n((?:  .*\n?)+)", text, re.M)
    if not table:
        raise ReportError("report_cell_usage: no cell type table")
    rows = {}
    for line in table.group(1).splitlines():
        row = re.fullmatch(rf"  (\S.*?)\s+(\d+)\s+({NUMBER})\s*", line)
        if not row:
            raise ReportError(f"report_cell_usage: unread line '{line.strip()}'")
        rows[row.group(1)] = int(row.group(2))
    total = rows.pop("Total", None)
    if total is None or sum(rows.values()) != total:
        raise ReportError("report_cell_usage: rows do not add up to the total")
    return total - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def all_figures(slow, fast, route_log, route_drc, typical):
    setup_slow, hold_slow = timing(slow)
    setup_fast, hold_fast = timing(fast)
    drc = route_violations(route_log, route_drc)
    antennas = antenna_violations(typical)
    return {
        "setup_slow_ns": setup_slow,
        "hold_slow_ns": hold_slow,
        "setup_fast_ns": setup_fast,
        "hold_fast_ns": hold_fast,
        "worst_slack_ns": min(setup_slow, hold_slow, setup_fast, hold_fast),
        "route_drc": drc,
        "antenna_nets": antennas,
        "violations": drc + antennas,
        "power_uw": total_power(typical) * 1e6,
        "cells": standard_cells(typical),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    for name in ("slow", "fast", "route-log", "route-drc", "typical"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    try:
        found = all_figures(read(args.slow), read(args.fast), read(args.route_log), read(args.route_drc), read(args.typical))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
