import json
import re
from pathlib import Path

CORNERS = ("slow", "fast")
DESIGN = "sky130hd/pll_logic/base"

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FigureError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"missing report {path}")
    return path.read_text(errors="replace")


def single(pattern, text, what):
    """The number of the one line that matches pattern; none or several is an error."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError(f"{what}: {len(found)} matching lines, expected 1")
    if not re.fullmatch(NUMBER, found[0]):
        raise FigureError(f"{what}: unreadable number {found[0]!r}")
    return float(found[0])


# TIMING
def worst_slacks(text):
    """Setup and hold slack in ns from one corner's timing log."""
    problems = [line for line in text.splitlines()
                if line.startswith("Warning") or re.search(r"\[(WARNING|ERROR) ", line)]
    if problems:
        raise FigureError(f"timing session: {problems[0].strip()}")
    setup = single(r"^worst slack max (\S+)\s*$", text, "setup slack")
    hold = single(r"^worst slack min (\S+)\s*$", text, "hold slack")
    return setup, hold


def worst(by_corner, pick=min):
    """The corner and value that pick chooses, with every corner present."""
    missing = [corner for corner in CORNERS if corner not in by_corner]
    if missing:
        raise FigureError(f"no figure at {', '.join(missing)}")
    corner = pick(CORNERS, key=lambda name: by_corner[name])
    return corner, by_corner[corner]


# ROUTING
def route_drc(text):
    """The detailed router's last violation count from its metrics file."""
    counts = []

    def keep(pairs):
        counts.extend(value for key, value in pairs if key == "detailedroute__route__drc_errors")
        return dict(pairs)

    try:
        json.loads(text, object_pairs_hook=keep)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics: {error}") from None
    if not counts or not isinstance(counts[-1], int):
        raise FigureError("route metrics: no detailedroute__route__drc_errors")
    return counts[-1]


def antenna_violations(text):
    nets = single(r"\[INFO ANT-0002\] Found (\S+) net violations", text, "antenna nets")
    return int(nets)


def unrouted_nets(text):
    return int(single(r"^unrouted nets: (\S+)\s*$", text, "unrouted nets"))


# AREA AND POWER
def cell_count(text):
    """Cells of the cell type report, fill and tap cells left out."""
    rows = {}
    match = re.search(r"^Cell type report:.*\n((?:  \S.*\n?)+)", text, re.MULTILINE)
    if not match:
        raise FigureError("no cell type report")
    for line in match.group(1).splitlines():
        found = re.match(rf"^  (\S.*?)\s+(\d+)\s+({NUMBER})\s*$", line)
        if not found:
            raise FigureError(f"cell type report: unreadable line {line.strip()!r}")
        rows[found.group(1)] = int(found.group(2))
    if "Total" not in rows:
        raise FigureError("cell type report: no total")
    return rows["Total"] - rows.get("Fill cell", 0) - rows.get("Tap cell", 0)


def design_area(text):
    return single(rf"^Design area ({NUMBER}) um\^2", text, "design area")


def die_area(text):
    units = single(r"^UNITS DISTANCE MICRONS (\d+) ;", text, "DEF units")
    found = re.findall(rf"^DIEAREA \( ({NUMBER}) ({NUMBER}) \) \( ({NUMBER}) ({NUMBER}) \) ;",
                       text, re.MULTILINE)
    if len(found) != 1:
        raise FigureError("DEF: no rectangular DIEAREA")
    x0, y0, x1, y1 = (float(value) / units for value in found[0])
    return (x1 - x0) * (y1 - y0)


def power_w(text):
    """Total power in W at each corner of the flow's last report_power."""
    start = text.rfind("report_power\n")
    if start < 0:
        raise FigureError("no report_power section")
    power = {}
    for corner, section in re.findall(r"^Corner: (\S+)\n(.*?)(?=^Corner: |\Z)", text[start:],
                                      re.MULTILINE | re.DOTALL):
        power[corner] = single(rf"^Total\s+{NUMBER}\s+{NUMBER}\s+{NUMBER}\s+(\S+)", section,
                               f"power at {corner}")
    return power


# ALL FIGURES OF A RUN
def collect(work):
    """Every figure of a run whose flow used work as WORK_HOME, as (name, value) pairs."""
    work = Path(work)
    results = work / "results" / DESIGN
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    figures = []

    drc = route_drc(read(logs / "5_2_route.json"))
    checks = read(work / "timing" / "routed_checks.log")
    antennas = antenna_violations(checks)
    unrouted = unrouted_nets(checks)
    figures += [("violations", drc + antennas + unrouted), ("drc_violations", drc),
                ("antenna_violations", antennas), ("unrouted_nets", unrouted)]

    setup, hold = {}, {}
    for corner in CORNERS:
        setup[corner], hold[corner] = worst_slacks(read(work / "timing" / f"{corner}.log"))
    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)
    figures += [("setup_slack_ns", setup_worst), ("hold_slack_ns", hold_worst)]
    figures += [(f"setup_slack_{corner}_ns", setup[corner]) for corner in CORNERS]
    figures += [(f"hold_slack_{corner}_ns", hold[corner]) for corner in CORNERS]

    report = read(logs / "6_report.log")
    figures += [("cells", cell_count(report)), ("core_area_um2", design_area(report)),
                ("die_area_um2", die_area(read(results / "6_final.def")))]

    power = power_w(read(reports / "6_finish.rpt"))
    power_corner, power_worst = worst(power, max)
    figures += [("power_mw", power_worst * 1e3)]
    figures += [(f"power_{corner}_mw", power[corner] * 1e3) for corner in CORNERS]
    return figures, {"setup": setup_corner, "hold": hold_corner, "power": power_corner}
