"""Figures of one flow run: python3 flow/figures.py RUN_FOLDER"""

import json
import pathlib
import re
import sys

STAGE = "sky130hd/sar_logic/base"
CORNERS = ("slow", "fast")
# Cells that carry no logic: fill, tap, decap and antenna diodes
PHYSICAL = re.compile(r"sky130_fd_sc_hd__(fill|tapvpwrvgnd|decap|diode)_")


class FigureError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FigureError(f"missing {path}")
    return path.read_text()


def corner_slack(text):
    """Worst setup and hold slack (ns) over the slow and fast corners."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"corner (\S+) setup_ns (\S+) hold_ns (\S+)", line.strip())
        if not match:
            raise FigureError(f"unparsed slack line: {line!r}")
        try:
            found[match[1]] = (float(match[2]), float(match[3]))
        except ValueError:
            raise FigureError(f"unparsed slack line: {line!r}") from None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise FigureError(f"no slack for corner {', '.join(missing)}")
    return min(found[c][0] for c in CORNERS), min(found[c][1] for c in CORNERS)


def route_violations(text):
    """Detailed routing's violation count after its last iteration."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"unreadable route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or count < 0:
        raise FigureError("route metrics hold no violation count")
    return count


def power_uw(text):
    """Total power (uW) of report_power, after checking that the VCD set the activity."""
    counts = {}
    for source in ("vcd", "unannotated"):
        match = re.search(rf"^\s*{source}\s+(\d+)\s*$", text, re.MULTILINE)
        counts[source] = int(match[1]) if match else 0
    if counts["vcd"] == 0:
        raise FigureError("no pin activity came from the VCD")
    if counts["unannotated"] > 0.02 * (counts["vcd"] + counts["unannotated"]):
        raise FigureError(f"{counts['unannotated']} pins have no activity from the VCD")
    match = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", text, re.MULTILINE)
    if not match:
        raise FigureError("no Total line in the power report")
    try:
        return float(match[4]) * 1e6
    except ValueError:
        raise FigureError(f"unparsed Total line: {match[0]!r}") from None


def logic_cells(text):
    """Standard cells of the routed netlist, less fill, tap, decap and diodes."""
    count = 0
    for line in text.splitlines():
        match = re.match(r"\s*(sky130_fd_sc_hd__\w+)\s+\S+\s*\(", line)
        if match and not PHYSICAL.match(match[1]):
            count += 1
    if count == 0:
        raise FigureError("no cells in the routed netlist")
    return count


def figures(run):
    run = pathlib.Path(run)
    reports = run / "reports" / STAGE
    setup, hold = corner_slack(read(reports / "6_corner_slack.rpt"))
    return {
        "setup_slack_ns": f"{setup:.3f}",
        "hold_slack_ns": f"{hold:.3f}",
        "drc_violations": str(route_violations(read(run / "logs" / STAGE / "5_2_route.json"))),
        "power_uw": f"{power_uw(read(reports / '6_power_continuous.rpt')):.1f}",
        "power_triggered_uw": f"{power_uw(read(reports / '6_power_triggered.rpt')):.1f}",
        "cells": str(logic_cells(read(run / "results" / STAGE / "6_final.v"))),
    }


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        found = figures(argv[1])
    except FigureError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
