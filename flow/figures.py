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


POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")


def power_row(text, group):
    found = re.findall(rf"^{group}\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$", text, re.M)
    if len(found) != 1:
        raise ReportError(f"report_power: {len(found)} {group} lines, expected one")
    internal, switching, leakage, total = (number(value, f"report_power {group}") for value in found[0])
    if min(internal, switching, leakage) < 0 or abs(internal + switching + leakage - total) > 1e-3 * max(total, 1e-12):
        raise ReportError(f"report_power: {group} parts {internal}, {switching}, {leakage} do not add up to {total}")
    return total


def power_groups(text):
    total = power_row(text, "Total")
    groups = {group: power_row(text, group) for group in POWER_GROUPS}
    if total <= 0 or abs(sum(groups.values()) - total) > 1e-3 * total:
        raise ReportError(f"report_power: groups add up to {sum(groups.values())}, not to the total {total}")
    return groups, total


def total_power(text):
    return power_groups(text)[1]


def vcd_annotation(text):
    warnings = re.findall(r"^\[WARNING .*$|^Warning: .*$", text, re.M)
    if warnings:
        raise ReportError("read_vcd: " + "; ".join(warnings))
    pins = re.findall(r"^Annotated (\d+) pin activities\.\s*$", text, re.M)
    vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.M)
    if len(pins) != 1 or len(vcd) != 1 or len(unannotated) != 1:
        raise ReportError("report_activity_annotation: expected one count each of pins read, vcd and unannotated pins")
    other = re.findall(r"^(?:saif|input)\s+\d+\s*$", text, re.M)
    if other:
        raise ReportError(f"report_activity_annotation: activity from elsewhere than the VCD ({', '.join(other)})")
    if int(pins[0]) == 0 or int(pins[0]) != int(vcd[0]):
        raise ReportError(f"read_vcd: {pins[0]} pins read, {vcd[0]} annotated from the VCD")
    if int(unannotated[0]) != 0:
        raise ReportError(f"report_activity_annotation: {unannotated[0]} pins have no activity from the VCD")
    return int(vcd[0])


def activity_power(text):
    vcd_annotation(text)
    groups, total = power_groups(text)
    return {
        "power_uw": total * 1e6,
        "power_sequential_uw": groups["Sequential"] * 1e6,
        "power_combinational_uw": groups["Combinational"] * 1e6,
        "power_clock_uw": groups["Clock"] * 1e6,
    }


def activity_bench(text):
    found = {}
    for name in ("window_us", "events", "captured", "holds"):
        lines = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(lines) != 1:
            raise ReportError(f"activity testbench: {len(lines)} {name} lines, expected one")
        found[name] = number(lines[0], f"activity testbench {name}")
    if found["window_us"] < 1000:
        raise ReportError(f"activity testbench: a window of {found['window_us']} us is shorter than 1 ms")
    if not 0 < found["holds"] <= found["captured"] <= found["events"]:
        raise ReportError("activity testbench: holds, captured events and events out of order")
    return {
        "activity_window_us": found["window_us"],
        "activity_events": int(found["events"]),
        "activity_holds": int(found["holds"]),
    }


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


def all_figures(slow, fast, route_log, route_drc, typical, activity, bench):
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
        **activity_power(activity),
        **activity_bench(bench),
        "power_input_0p1_uw": total_power(typical) * 1e6,
        "cells": standard_cells(typical),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    for name in ("slow", "fast", "route-log", "route-drc", "typical", "activity", "activity-bench"):
        parser.add_argument(f"--{name}", required=True)
    args = parser.parse_args(argv)
    try:
        found = all_figures(read(args.slow), read(args.fast), read(args.route_log), read(args.route_drc),
                            read(args.typical), read(args.activity), read(args.activity_bench))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
