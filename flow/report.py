#!/usr/bin/env python3

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGE = Path("ihp-sg13g2") / "viswell_logic" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
LIBS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
SLACKS = ("setup_ring_clk", "setup_clk", "setup_all", "hold_ring_clk", "hold_clk", "hold_all")


class ReportError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text()


def metric(path, key):
    try:
        value = json.loads(read_text(path))[key]
    except (KeyError, json.JSONDecodeError) as error:
        raise ReportError(f"no {key} in {path}: {error}")
    return value


# ROUTING
def route_violations():
    drc = metric(LOGS / "5_2_route.json", "detailedroute__route__drc_errors")
    if not isinstance(drc, int) or drc < 0:
        raise ReportError(f"bad DRC count {drc!r} in 5_2_route.json")
    listed = len(re.findall(r"^\s*violation type:", read_text(REPORTS / "5_route_drc.rpt"), re.M))
    if listed != drc:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the metrics say {drc}")
    # The antenna report lists offending nets only, so the count is the last one in the log.
    read_text(REPORTS / "drt_antennas.log")
    counts = re.findall(r"ANT-0002\] Found (\d+) net violations", read_text(LOGS / "5_2_route.log"))
    if not counts:
        raise ReportError("5_2_route.log has no count of antenna violations")
    antenna = int(counts[-1])
    if antenna != metric(LOGS / "5_2_route.json", "detailedroute__antenna__violating__nets"):
        raise ReportError("the antenna count in 5_2_route.log differs from the metrics")
    return drc + antenna


# OPENSTA
def corner_figures(corner):
    log = WORK / "report" / f"{corner}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ,
               REPORT_CORNER=corner,
               REPORT_LIB=str(LIBS / CORNER_LIBS[corner]),
               REPORT_ODB=str(RESULTS / "6_final.odb"),
               REPORT_SPEF=str(RESULTS / "6_final.spef"),
               REPORT_SDC=str(ROOT / "flow" / "constraint.sdc"))
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report_corner.tcl")]
    try:
        with open(log, "w") as output:
            status = subprocess.run(command, env=env, stdout=output, stderr=subprocess.STDOUT).returncode
    except FileNotFoundError:
        raise ReportError("openroad not found")
    text = log.read_text()
    if status != 0 or re.search(r"^(Error|\[ERROR)", text, re.M):
        raise ReportError(f"openroad failed at {corner} (status {status}), see {log}")
    figures = {}
    for name, value in re.findall(r"^figure (\S+) (\S+)$", text, re.M):
        try:
            figures[name] = float(value)
        except ValueError:
            raise ReportError(f"unparsed figure {name} {value} at {corner}")
        if not math.isfinite(figures[name]):
            raise ReportError(f"{name} is {value} at {corner}")
    return figures


def slacks():
    worst = {"setup": [], "hold": []}
    for corner in ("slow", "fast"):
        figures = corner_figures(corner)
        for name in SLACKS:
            if name not in figures:
                raise ReportError(f"no {name} at {corner}")
            worst[name.split("_")[0]].append(figures[name])
    return min(worst["setup"]), min(worst["hold"])


def power_uw():
    figures = corner_figures("typ")
    if "power_uw" not in figures:
        raise ReportError("no power figure at typ")
    return figures["power_uw"]


def area_um2():
    area = metric(LOGS / "6_report.json", "finish__design__instance__area__stdcell")
    if not isinstance(area, (int, float)) or area <= 0:
        raise ReportError(f"bad cell area {area!r} in 6_report.json")
    return area


def main():
    try:
        violations = route_violations()
        setup, hold = slacks()
        power = power_uw()
        area = area_um2()
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"power_uw = {power:.1f}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
