"""Violations and worst slack of the routed lna_ctrl in build/flow.

Usage: python3 flow/report.py [work folder]
"""

import hashlib
import json
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow"
RESULTS = RUN / "results" / "sky130hd" / "lna_ctrl" / "base"
REPORTS = RUN / "reports" / "sky130hd" / "lna_ctrl" / "base"
LOGS = RUN / "logs" / "sky130hd" / "lna_ctrl" / "base"
LIBERTY_DIR = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"

# the flow's CORNERS, one STA session each
CORNERS = {
    "slow": LIBERTY_DIR / "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": LIBERTY_DIR / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}


class ReportError(Exception):
    pass


def need(path):
    if not path.is_file():
        raise ReportError(f"missing {path.relative_to(ROOT)}; run make flow")
    return path


def check_sources():
    """The run must have been made from the sources as they are now."""
    listing = need(RUN / "sources.sha256").read_text().split("\n")
    entries = [line.split() for line in listing if line.strip()]
    if not entries:
        raise ReportError("build/flow/sources.sha256 is empty")
    for digest, name in entries:
        now = hashlib.sha256((ROOT / name).read_bytes()).hexdigest()
        if now != digest:
            raise ReportError(f"{name} changed since the flow ran; run make flow")


def route_drc_count():
    """Detailed router's final DRC report, checked against its own metric."""
    text = need(REPORTS / "5_route_drc.rpt").read_text()
    counted = len(re.findall(r"violation type:", text))
    metrics = json.loads(need(LOGS / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in metrics:
        raise ReportError("5_2_route.json has no detailedroute__route__drc_errors")
    reported = int(metrics["detailedroute__route__drc_errors"])
    if counted != reported:
        raise ReportError(f"5_route_drc.rpt lists {counted} violations, the metric says {reported}")
    return counted


def klayout_drc_count():
    """KLayout's DRC of the final GDS (ORFS make drc), one item a marker."""
    tree = ElementTree.parse(need(REPORTS / "6_drc.lyrdb"))
    items = tree.getroot().find("items")
    if items is None:
        raise ReportError("6_drc.lyrdb has no items section")
    return len(items.findall("item"))


def timing(corner, liberty, work):
    environment = dict(
        os.environ,
        REPORT_LIBERTY=str(need(liberty)),
        REPORT_ODB=str(need(RESULTS / "6_final.odb")),
        REPORT_SPEF=str(need(RESULTS / "6_final.spef")),
        REPORT_SDC=str(need(ROOT / "flow" / "constraint.sdc")),
    )
    log = work / f"sta_{corner}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
               str(ROOT / "flow" / "report.tcl")]
    with open(log, "w") as stream:
        result = subprocess.run(command, env=environment, stdout=stream,
                                stderr=subprocess.STDOUT, cwd=work)
    text = log.read_text()
    if result.returncode != 0:
        raise ReportError(f"openroad failed at {corner} (exit {result.returncode}), see {log}")
    if re.search(r"^\[ERROR|^Error", text, re.MULTILINE):
        raise ReportError(f"openroad reported an error at {corner}, see {log}")

    figures = {}
    for name in ("setup_slack_ns", "hold_slack_ns", "antenna_nets"):
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ReportError(f"no single '{name}' line at {corner}, see {log}")
        value = float(found[0])
        if not math.isfinite(value) or abs(value) > 1e3:
            raise ReportError(f"{name} = {found[0]} at {corner} is no measured figure")
        figures[name] = value
    return figures


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else RUN / "report").resolve()
    work.mkdir(parents=True, exist_ok=True)

    check_sources()
    route_drc = route_drc_count()
    klayout_drc = klayout_drc_count()
    corners = {corner: timing(corner, liberty, work) for corner, liberty in CORNERS.items()}

    antenna = max(int(figures["antenna_nets"]) for figures in corners.values())
    print(f"route_drc_violations = {route_drc}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_drc_violations = {klayout_drc}")
    print(f"violations = {route_drc + antenna + klayout_drc}")
    for corner, figures in corners.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"setup_slack_ns = {min(f['setup_slack_ns'] for f in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(f['hold_slack_ns'] for f in corners.values()):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ReportError, OSError, ElementTree.ParseError, ValueError) as error:
        print(f"flow report: {error}", file=sys.stderr)
        sys.exit(1)
