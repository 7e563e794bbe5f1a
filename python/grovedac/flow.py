"""Figures of the controller's OpenROAD run, read from the reports that the flow leaves."""

import argparse
import difflib
import json
import math
import re
import sys
from pathlib import Path

STAGE = Path("sky130hd/grovedac_ctrl/base")
CORNERS = ("slow", "fast")
CHECKS = {"setup": "setup_slack", "hold": "hold_slack"}


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from error


def read_slacks(path):
    """Worst setup and hold slack of each corner, in ns, keyed as the bench prints them."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) (setup|hold) (\S+)", line.strip())
        if not match or match[1] not in CORNERS:
            raise FlowReportError(f"{path}:{number}: cannot read '{line}'")
        try:
            slack = float(match[3])
        except ValueError:
            raise FlowReportError(f"{path}:{number}: slack '{match[3]}' is no number") from None

        # OpenSTA gives an infinite slack when no path is timed at all
        if not math.isfinite(slack) or abs(slack) >= 1e29:
            raise FlowReportError(f"{path}:{number}: no timed path ({match[3]})")

        name = f"{CHECKS[match[2]]}_{match[1]}_ns"
        if name in slacks:
            raise FlowReportError(f"{path}:{number}: {match[1]} {match[2]} given twice")
        slacks[name] = slack

    missing = [f"{CHECKS[check]}_{corner}_ns" for corner in CORNERS for check in CHECKS
               if f"{CHECKS[check]}_{corner}_ns" not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no {', '.join(missing)}")
    return slacks


def read_metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: {error}") from error
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{path}: no number under {key}")
    return value


def count_drc_report(path):
    """Entries of the detailed router's DRC report, which is empty when routing is clean."""
    return sum(line.strip().startswith("violation type:") for line in read_text(path).splitlines())


def read_violations(logs, reports):
    """Routing DRC errors and antenna nets left after detailed routing."""
    route = Path(logs) / "5_2_route.json"
    errors = read_metric(route, "detailedroute__route__drc_errors")
    antennas = read_metric(route, "detailedroute__antenna__violating__nets")
    listed = count_drc_report(Path(reports) / "5_route_drc.rpt")
    if listed != errors:
        raise FlowReportError(f"{route} counts {errors} DRC errors, 5_route_drc.rpt lists {listed}")
    return int(errors + antennas)


def netlist_differences(fresh, committed, top="grovedac_ctrl"):
    """Lines in which the netlist of this run differs from the committed one, added and removed alike."""
    lines = {}
    for role, path in (("fresh", fresh), ("committed", committed)):
        text = read_text(path)
        if not re.search(rf"(?im)^\.subckt\s+{top}\s", text):
            raise FlowReportError(f"{path}: the {role} netlist holds no subcircuit {top}")
        lines[role] = text.splitlines()
    matcher = difflib.SequenceMatcher(None, lines["committed"], lines["fresh"], autojunk=False)
    return sum(max(last - first, end - start) for tag, first, last, start, end in matcher.get_opcodes()
               if tag != "equal")


def read_figures(work, netlist=None):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    figures = read_slacks(reports / "6_finish_corners.rpt")
    figures["violations"] = read_violations(logs, reports)
    final = logs / "6_report.json"
    figures["cells"] = int(read_metric(final, "finish__design__instance__count__stdcell"))
    figures["die_area_um2"] = read_metric(final, "finish__design__die__area")
    if netlist is not None:
        figures["netlist_differences"] = netlist_differences(work / "grovedac_ctrl.cdl", netlist)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the controller's flow run")
    parser.add_argument("work", type=Path, help="WORK_HOME of the run")
    parser.add_argument("--netlist", type=Path, help="committed netlist to compare with the run's own")
    args = parser.parse_args(argv)
    try:
        figures = read_figures(args.work, args.netlist)
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
