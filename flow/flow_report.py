"""usage: python3 flow/flow_report.py WORK_HOME [FLOW_VARIANT]"""
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

DESIGN = "gt_testmode"
PLATFORM = "sky130hd"
CORNERS = ("slow", "fast")


class FlowReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing {path}")
    return path.read_text(errors="replace")


def last_int(pattern, text, what):
    found = re.findall(pattern, text, flags=re.M)
    if not found:
        raise FlowReportError(f"no line for {what}")
    return int(found[-1])


def route_drc_violations(report, log):
    """Violations left by the detailed router: the entries of its DRC report, which must agree
    with the router's last count in its log."""
    entries = len(re.findall(r"^\s*violation type:", report, flags=re.M))
    logged = last_int(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log,
                      "the router's violation count")
    if entries != logged:
        raise FlowReportError(f"DRC report lists {entries} violations, the router's log {logged}")
    return entries


def antenna_violations(report, log):
    """Nets that break the antenna rule after routing: the checker's last count in the route log.
    Its report lists the nets, so a count above zero with an empty report is garbled."""
    nets = last_int(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log,
                    "the antenna checker's net count")
    pins = last_int(r"\[INFO ANT-0001\] Found (\d+) pin violations\.", log,
                    "the antenna checker's pin count")
    if (nets or pins) and not report.strip():
        raise FlowReportError(f"antenna checker found {nets} nets but its report is empty")
    if bool(nets) != bool(pins):
        raise FlowReportError(f"antenna checker found {nets} nets and {pins} pins")
    return nets


def klayout_drc_violations(lyrdb):
    """Items of KLayout's report database on the final GDS (the flow's own sky130hd deck)."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as err:
        raise FlowReportError(f"KLayout DRC report is not XML: {err}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise FlowReportError("KLayout DRC report has no categories or items")
    return len(items.findall("item"))


def sta_figures(text):
    """setup_ns, hold_ns and derate_pct printed once each by flow/sta.tcl."""
    out = {}
    for name in ("setup_ns", "hold_ns", "derate_pct"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
        if len(found) != 1:
            raise FlowReportError(f"'{name} = ...' printed {len(found)} times by the timing run")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowReportError(f"{name} is not a number: {found[0]!r}") from None
        if not math.isfinite(value):
            raise FlowReportError(f"{name} is not finite: {found[0]!r}")
        out[name] = value
    return out


def worst_slack(sta):
    return min(sta["setup_ns"], sta["hold_ns"])


def die_area_um2(deff):
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", deff, flags=re.M)
    die = re.search(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", deff, flags=re.M)
    if not units or not die:
        raise FlowReportError("no UNITS or DIEAREA line in the DEF")
    x0, y0, x1, y1 = (int(v) for v in die.groups())
    scale = int(units.group(1))
    area = (x1 - x0) * (y1 - y0) / scale ** 2
    if area <= 0:
        raise FlowReportError(f"die area {area} um2")
    return area, (x1 - x0) / scale, (y1 - y0) / scale


def flow_time(text):
    m = re.search(r"^wall_s ([\d.]+) user_s ([\d.]+) sys_s ([\d.]+)\s*$", text, flags=re.M)
    if not m:
        raise FlowReportError("no time line for the flow")
    wall, user, system = (float(v) for v in m.groups())
    return wall, user + system


def figures(work, variant="base"):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / variant
    logs = work / "logs" / PLATFORM / DESIGN / variant
    results = work / "results" / PLATFORM / DESIGN / variant

    route_log = read(logs / "5_2_route.log")
    drc = route_drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    ant = antenna_violations(read(reports / "drt_antennas.log"), route_log)
    gds_drc = klayout_drc_violations(read(reports / "6_drc.lyrdb"))
    out = {"route_drc_violations": drc, "antenna_violations": ant,
           "klayout_drc_violations": gds_drc, "violations": drc + ant + gds_drc}

    derates = set()
    for corner in CORNERS:
        sta = sta_figures(read(work / f"sta_{corner}.txt"))
        out[f"setup_{corner}_ns"] = sta["setup_ns"]
        out[f"hold_{corner}_ns"] = sta["hold_ns"]
        out[f"slack_{corner}_ns"] = worst_slack(sta)
        derates.add(sta["derate_pct"])
    if len(derates) != 1:
        raise FlowReportError(f"the corners ran with different derates: {sorted(derates)}")
    out["derate_pct"] = derates.pop()

    area, width, height = die_area_um2(read(results / "6_final.def"))
    out["die_area_um2"] = area
    out["die_width_um"] = width
    out["die_height_um"] = height
    out["flow_wall_s"], out["flow_cpu_s"] = flow_time(read(work / "time.txt"))
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    try:
        out = figures(argv[1], argv[2] if len(argv) == 3 else "base")
    except FlowReportError as err:
        print(f"flow_report: {err}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
