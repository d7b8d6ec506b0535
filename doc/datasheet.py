#!/usr/bin/env python3
import argparse
import ast
import csv
import fnmatch
import json
import math
import operator
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "doc" / "datasheet_template.md"
OUTPUT = ROOT / "doc" / "datasheet.md"
CONFIGS = {"pll": "signoff/pll.toml", "vco_core": "signoff/vco_core.toml"}
DEFAULT_RUNS = {"pll": "build/signoff/pll", "vco_core": "build/signoff/vco_core"}
TYPICAL = "tt"
LOGIC_CLOCK_HZ = 62.5e6          # the 125 MHz reference divided by 2
LAYOUT_FACTOR = 3.0              # drawn area over summed device area of the drawn VCO core
KIT_PREFIX = "sky130_fd_pr__"

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf)\s*$",
                         re.IGNORECASE)


class DatasheetError(Exception):
    pass


class Inputs:
    """Collects what is missing when a partial datasheet is allowed, and fails otherwise."""

    def __init__(self, partial=False):
        self.partial = partial
        self.missing = []

    def lack(self, text):
        if not self.partial:
            raise DatasheetError(f"{text} (--partial writes a datasheet that lists what is missing)")
        if text not in self.missing:
            self.missing.append(text)


def relative(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return path.name


def number(value, digits=4):
    """Four significant digits, integers as integers, thousands separated from 10,000."""
    if not math.isfinite(value):
        return str(value)
    if abs(value) >= 10000:
        return f"{value:,.0f}"
    if value == int(value):
        return str(int(value))
    if abs(value) >= 1000:
        return f"{value:.0f}"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


# CONFIGURATION

@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    config: str = "pll"
    corners: list = field(default_factory=list)
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self):
        return self.figure.split(".", 1)[1] if "." in self.figure else ""

    def margin(self, value):
        bars = []
        if self.min is not None:
            bars.append(value - self.min)
        if self.max is not None:
            bars.append(self.max - value)
        return min(bars, default=0.0)


def read_config(path):
    """Rows of a signoff configuration, those of its locked limits files first."""
    path = Path(path)
    try:
        config = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{relative(path)} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None
    included = config.get("include", [])
    included = [included] if isinstance(included, str) else included
    parts = [read_config(ROOT / name) for name in included if name.endswith(".limits.toml")]
    parts += [read_config(ROOT / name) for name in included if not name.endswith(".limits.toml")]
    rows = [row for part in parts for row in part]
    for entry in config.get("spec", []):
        if "name" not in entry:
            raise DatasheetError(f"{relative(path)}: a [[spec]] row has no name")
        rows.append(Row(name=entry["name"], figure=entry.get("figure", ""), about=entry.get("about", ""),
                        unit=entry.get("unit", ""), min=entry.get("min"), max=entry.get("max"),
                        stretch=bool(entry.get("stretch", False)), corners=list(entry.get("corners", [])),
                        at=dict(entry.get("at", {}))))
    return rows


def read_corners(path):
    config = tomllib.loads(Path(path).read_text())
    corners = list(config.get("corner", []))
    for name in [config["include"]] if isinstance(config.get("include"), str) else config.get("include", []):
        corners += read_corners(ROOT / name)
    return corners


def read_pending(path):
    pending = {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending.items():
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    return ""


# RUN FOLDERS

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class TableLine:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str


def read_values(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise DatasheetError(f"{relative(path)} is missing") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{relative(path)}: the header is not {','.join(VALUES_HEADER)}")
    values = []
    for index, cells in enumerate(lines[1:], start=2):
        if len(cells) != len(VALUES_HEADER) or not cells[0] or not cells[1]:
            raise DatasheetError(f"{relative(path)}: line {index} is not row,where,value,unit,netlist")
        try:
            value = float(cells[2])
        except ValueError:
            raise DatasheetError(f"{relative(path)}: line {index} has the value {cells[2]!r}") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{relative(path)}: line {index} has the value {cells[2]!r}")
        if cells[4] not in ("schematic", "layout", "configured"):
            raise DatasheetError(f"{relative(path)}: line {index} has the netlist {cells[4]!r}")
        values.append(Value(cells[0], cells[1], value, cells[3], cells[4]))
    return values


def split_table_line(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace(r"\|", "|") for cell in cells]


def read_table(path):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise DatasheetError(f"{relative(path)} is missing") from None
    if len(lines) < 2 or split_table_line(lines[0]) != TABLE_HEADER or not set(lines[1]) <= set("|-"):
        raise DatasheetError(f"{relative(path)}: the header is not that of the specification table")
    table = []
    for index, line in enumerate(lines[2:], start=3):
        cells = split_table_line(line.strip())
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{relative(path)}: line {index} is not a row of {len(TABLE_HEADER)} cells")
        about, limit, worst, unit, where, _, _, status = cells
        table.append(TableLine(about, limit, worst, unit, where, status))
    return table


def read_report(path):
    path = Path(path)
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise DatasheetError(f"{relative(path)} is missing") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{relative(path)}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{relative(path)} holds no report")
    for key, kind in (("name", str), ("version", str), ("verdict", str), ("figures", dict), ("checks", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{relative(path)}: {key} is missing or not a {kind.__name__}")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) \
                or not isinstance(check.get("items"), list):
            raise DatasheetError(f"{relative(path)}: check {name} has no status or items")
    return report


def read_figures(path):
    """Every 'name = number' line of a bench's log, each name with all its values in order."""
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def row_points(row, corners):
    """The where of each run of a row, as signoff writes it: the corner, then each condition of at."""
    lists = [[(name, value) for value in (values if isinstance(values, list) else [values])]
             for name, values in row.at.items()]
    points = [""]
    for choices in lists:
        points = [f"{point} {name}={value}" for point in points for name, value in choices]
    return [corner + point for corner in (row.corners or corners) for point in points]


def point_folder(where):
    """The folder of a run, as signoff names it from its corner, conditions and sample."""
    return re.sub(r"[^\w.+-]", "_", where)


def join_table(table, rows, values, whole, source):
    """The row name of each line of table.md, whose first column is the row's about text."""
    names = []
    if whole:
        if len(table) != len(rows):
            raise DatasheetError(f"{source}: table.md has {len(table)} rows and the configuration {len(rows)}")
        for line, row in zip(table, rows):
            if line.about != (row.about or row.name):
                raise DatasheetError(f"{source}: table.md row {line.about!r} is not {row.name}")
            names.append(row.name)
        return names

    # A signoff sim runs some rows only, in the order of the configuration.
    start = 0
    for line in table:
        for index in range(start, len(rows)):
            row = rows[index]
            measured = row.name in values
            if line.about == (row.about or row.name) and line.unit == row.unit and measured == bool(line.worst) \
                    and (not measured or line.where in {value.where for value in values[row.name]}):
                names.append(row.name)
                start = index + 1
                break
        else:
            raise DatasheetError(f"{source}: table.md row {line.about!r} is no row of the configuration")
    return names


class Run:
    def __init__(self, folder, config, inputs, rows=None):
        self.folder = Path(folder)
        self.config = config
        self.label = relative(self.folder)
        if not self.folder.is_dir():
            raise FileNotFoundError(self.label)
        report = self.folder / "report.json"
        if report.exists():
            self.report = read_report(report)
            if self.report["name"] != config:
                raise DatasheetError(f"{self.label}/report.json is the run of {self.report['name']}, not {config}")
        else:
            self.report = None
            inputs.lack(f"{self.label}/report.json (a signoff sim folder, not a whole run)")
        values = read_values(self.folder / "spec" / "values.csv")
        self.values = {}
        for value in values:
            self.values.setdefault(value.row, []).append(value)
        self.table = read_table(self.folder / "spec" / "table.md")
        self.rows = rows if rows is not None else read_config(ROOT / CONFIGS[config])
        known = {row.name for row in self.rows}
        if unknown := sorted(set(self.values) - known):
            raise DatasheetError(f"{self.label}/spec/values.csv has rows that {CONFIGS[config]} lacks: "
                                 + ", ".join(unknown))
        names = join_table(self.table, self.rows, self.values, self.report is not None, f"{self.label}/spec")
        self.lines = dict(zip(names, self.table))
        if missing := sorted(set(self.values) - set(self.lines)):
            raise DatasheetError(f"{self.label}/spec: table.md lacks the rows {', '.join(missing)}")

    def describe(self):
        if self.report is None:
            corners = sorted({value.where.split()[0] for values in self.values.values() for value in values}
                             | {point.name.split("_")[0] for point in (self.folder / "spec").glob("*/*")
                                if point.is_dir()})
            return f"{self.label} (signoff sim, {', '.join(corners) or 'no run'})"
        return f"{self.label} (signoff {self.report['version']}, SIGNOFF {self.report['verdict']})"

    def point(self, bench, where):
        return self.folder / "spec" / bench / point_folder(where)

    def logs(self, bench, where):
        folder = self.point(bench, where)
        return [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]

    def figures(self, bench, where):
        figures = {}
        for log in self.logs(bench, where):
            for name, found in read_figures(log).items():
                figures.setdefault(name, []).extend(found)
        return figures


# WORST OF A ROW

def pick_worst(row, values):
    """The value with the least margin to the row's limits; the first one on a tie."""
    if not values:
        raise DatasheetError(f"row {row.name} has no values")
    return min(values, key=lambda value: row.margin(value.value))


def pretty_where(where):
    words = []
    for token in re.findall(r"sample \d+|\S+", where):
        name, equal, value = token.partition("=")
        if not equal:
            words.append(token)
        elif name == "fref":
            words.append(f"{float(value) / 1e6:g} MHz")
        elif name in ("vctrl", "vdd"):
            words.append(f"{name} {float(value):g} V")
        elif name == "temp":
            words.append(f"{float(value):g} C")
        else:
            words.append(f"{name} {value}")
    return ", ".join(words)


def run_description(run, bench, quantity, where):
    """Which run made a figure, as its bench's log names it."""
    for log in run.logs(bench, where):
        text = log.read_text(errors="replace")
        named = re.search(rf"(?m)^{re.escape(quantity)}: (.+)$", text)
        if named:
            words = re.sub(r"\s*\([^)]*\)", "", named[1]).split(",")[0].strip()
            return f"{bench} bench, {words}"
        if "every figure of this bench is a model estimate" in text:
            return f"{bench} bench, model estimate"
    return f"{bench} bench"


def netlist_of(run, bench, where, value):
    if value.netlist == "layout":
        return "extracted"
    cells = run.point(bench, where) / "cells.spice"
    if not cells.is_file():
        return value.netlist
    text = cells.read_text(errors="replace")
    if not re.search(r"(?mi)^\.subckt\b", text):
        # the flow bench times the routed block, the logic bench simulates the RTL
        return "routed logic" if bench == "flow" else "RTL"
    extracted = re.findall(r"(?m)^\* (\w+), extracted\b", text)
    if extracted:
        return "extracted " + " and ".join("core" if name == "vco_core" else name for name in extracted)
    return "schematic"


@dataclass
class Result:
    row: Row
    run: Run = None
    values: list = field(default_factory=list)
    status: str = "not run"
    limit: str = ""
    pending: str = ""
    voided: list = field(default_factory=list)

    @property
    def met(self):
        return self.status.startswith("met")


def judged_failed(run, row):
    """Whether the whole run's report fails the row in its spec check."""
    if run.report is None:
        return False
    items = run.report["checks"].get("spec", {}).get("items", [])
    return any(item.get("name") == row.name and item.get("status") == "fail" for item in items)


def voided_points(run, row):
    """The points of a row that the report fails, where its bench ran and left a log but no value:
    the deck voids the figure, as the startup bench does for a node still outside its band at the
    end of its run. A row with none of these is not measured."""
    if not judged_failed(run, row):
        return []
    corners = sorted({point.name.split("_")[0] for point in (run.folder / "spec" / row.bench).glob("*")
                      if point.is_dir()})
    return [where for where in row_points(row, corners) if run.logs(row.bench, where)]


def collect_results(runs, pending, inputs, configs=None):
    """One result for each row of each configuration, the drawn core's first."""
    configs = configs or {name: read_config(ROOT / CONFIGS[name]) for name in ("vco_core", "pll")}
    results = []
    for config, rows in configs.items():
        owners = [run for run in runs if run.config == config]
        absent, unmeasured = [], []
        for row in rows:
            row.config = config
            holders = [run for run in owners if row.name in run.lines]
            if len(holders) > 1:
                raise DatasheetError(f"row {row.name} is in {holders[0].label} and {holders[1].label}")
            result = Result(row, pending=pending_reason(pending, config, row.name))
            if holders:
                run = holders[0]
                line = run.lines[row.name]
                result.run = run
                result.values = run.values.get(row.name, [])
                result.limit = line.limit
                result.status = line.status.replace(" (stretch)", "").replace(" on the schematic", "")
                if not result.values:
                    result.voided = voided_points(run, row)
                    if result.voided:
                        result.status = "missed"
                    else:
                        unmeasured.append(row.name)
            else:
                absent.append(row.name)
            results.append(result)
        if absent:
            inputs.lack(f"rows of {config} in no run folder: {', '.join(absent)}")
        if unmeasured:
            inputs.lack(f"values of the rows of {config} that were not measured: {', '.join(unmeasured)}")
    return results


# TEXT HELPERS

def quantity_text(text, unit):
    if not text:
        return ""
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}".strip()


def quantity(value, unit):
    return quantity_text(number(value), unit)


def markdown_table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    text += ["| " + " | ".join(str(cell) for cell in line) + " |" for line in lines]
    return "\n".join(text)


def markdown_section_table(text, heading, source):
    """The first table under a heading of a Markdown document, as a list of dicts."""
    match = re.search(rf"(?m)^#+ {re.escape(heading)}\s*$", text)
    if not match:
        raise DatasheetError(f"{source} has no section {heading}")
    lines = []
    for line in text[match.end():].splitlines():
        if line.startswith("|"):
            lines.append(line.strip())
        elif lines or line.startswith("#"):
            break
    if len(lines) < 3:
        raise DatasheetError(f"{source}: the section {heading} has no table")
    header = split_table_line(lines[0])
    rows = []
    for line in lines[2:]:
        cells = split_table_line(line)
        if cells is None or len(cells) != len(header):
            raise DatasheetError(f"{source}: a row of the {heading} table has the wrong number of cells")
        rows.append(dict(zip(header, cells)))
    return rows


# PINS

ANALOG_PINS = {
    "ref": ("in", "vdd18", "reference clock from the crystal buffer, 122 to 128 MHz"),
    "clk_out_p": ("out", "vdd18", "4 GHz clock, CML, true side, to the serializer's retimer"),
    "clk_out_n": ("out", "vdd18", "4 GHz clock, CML, complement side"),
    "vctrl": ("analog", "", "control voltage on the loop filter, brought out for test"),
    "vdd18": ("supply", "", "1.8 V supply of every block, 1.71 to 1.89 V"),
    "vss": ("ground", "", "ground and substrate"),
}

# Analog pins joined inside the IP to a logic port, with the bit for a bus.
JOINED = {
    "amp_low": ("amp_low", None), "fb": ("fb", None), "phase_wide": ("phase_wide", None),
    "en": ("en", None), "start": ("start", None), "bypass": ("ldo_bypass", None),
    "preset": ("preset", None), "pump_en": ("pump_en", None), "rst_b": ("rst_b", None),
    "lock_clear": ("lock_clear", None), "vctrl_high": ("vctrl_high", None), "vctrl_low": ("vctrl_low", None),
    "band0": ("band", 0), "band1": ("band", 1), "band2": ("band", 2), "band3": ("band", 3),
    "trim0": ("trim", 0), "trim1": ("trim", 1), "trim2": ("trim", 2), "trim3": ("trim", 3), "trim4": ("trim", 4),
}

# Logic ports that are pins of the IP, against those joined to the analog.
LOGIC_PINS = ["clk", "reset_n", "bus_address", "bus_write_data", "bus_write_enable", "bus_read_data",
              "locked", "cal_fail"]


def join_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckt_ports(path, name):
    for line in join_lines(Path(path).read_text()):
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise DatasheetError(f"{relative(path)} has no subcircuit {name}")


def module_ports(path):
    """Direction and width of each port of a SystemVerilog module header."""
    text = Path(path).read_text()
    header = text[:text.find(");")]
    ports = {}
    for direction, msb, lsb, name in re.findall(r"\b(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", header):
        ports[name] = ("in" if direction == "input" else "out", int(msb) - int(lsb) + 1 if msb else 1)
    if not ports:
        raise DatasheetError(f"{relative(path)} has no ports")
    return ports


def pin_table(pll_spice, logic_sv, logic_md):
    analog = subckt_ports(pll_spice, "pll")
    ports = module_ports(logic_sv)
    described = {row["Port"]: row for row in markdown_section_table(Path(logic_md).read_text(), "Ports",
                                                                     relative(logic_md))}
    if unknown := sorted(set(analog) - set(ANALOG_PINS) - set(JOINED)):
        raise DatasheetError(f"{relative(pll_spice)}: the pins {', '.join(unknown)} are not described")
    if gone := sorted((set(ANALOG_PINS) | set(JOINED)) - set(analog)):
        raise DatasheetError(f"{relative(pll_spice)}: the pins {', '.join(gone)} are described and not there")
    if unknown := sorted(set(ports) ^ set(described)):
        raise DatasheetError(f"{relative(logic_sv)} and {relative(logic_md)} differ in the ports "
                             + ", ".join(unknown))
    for name, (direction, width) in ports.items():
        if described[name]["Direction"] != direction or int(described[name]["Width"]) != width:
            raise DatasheetError(f"{relative(logic_md)} gives port {name} another direction or width")
    joined = {port for port, _ in JOINED.values()}
    if loose := sorted(set(ports) - joined - set(LOGIC_PINS)):
        raise DatasheetError(f"{relative(logic_sv)}: the ports {', '.join(loose)} are neither pins nor joined")

    lines = []
    for name in analog:
        if name in ANALOG_PINS:
            direction, supply, meaning = ANALOG_PINS[name]
            lines.append([name, direction, 1, supply, meaning])
    for name in LOGIC_PINS:
        direction, width = ports[name]
        lines.append([name, direction, width, "vdd18", described[name]["Meaning"]])
    for port in dict.fromkeys(port for port, _ in JOINED.values()):
        pins = [pin for pin, (logic, _) in JOINED.items() if logic == port]
        direction, width = ports[port]
        way = "logic to analog" if direction == "out" else "analog to logic"
        if len(pins) != width:
            raise DatasheetError(f"logic port {port} is {width} wide and joined to {len(pins)} analog pins")
        analog_names = pins[0] if width == 1 else f"{pins[0]} to {pins[-1]}"
        name = port if port == pins[0] else f"{port} ({analog_names})"
        lines.append([name, f"internal, {way}", width, "vdd18", described[port]["Meaning"]])
    return markdown_table(["Pin", "Direction", "Width", "Supply", "Meaning"], lines)


# REGISTERS AND STATES

REGISTER_MEANINGS = {
    "control": "enable starts the calibration from OFF, and clearing it returns to OFF; the other bits select the modes",
    "override": "band and trim driven while manual band or manual trim is set, taken when each state is entered",
    "status": "state of the sequencer (codes in the start-up table), lock flag, calibration failure, and amp_low "
              "seen while locked (cleared by writing 1)",
    "result": "band and trim in use, and the last feedback count, which is 256 on target",
}


def register_table(registers_sv, logic_md):
    addresses = {name.lower(): int(value) for name, value in
                 re.findall(r"localparam\s+logic\s*\[1:0\]\s*(\w+)\s*=\s*2'd(\d+)", Path(registers_sv).read_text())}
    rows = markdown_section_table(Path(logic_md).read_text(), "Registers", relative(logic_md))
    if {row["Name"] for row in rows} != set(addresses) or set(addresses) != set(REGISTER_MEANINGS):
        raise DatasheetError(f"{relative(registers_sv)} and {relative(logic_md)} name other registers")
    lines = []
    for row in rows:
        if int(row["Address"]) != addresses[row["Name"]]:
            raise DatasheetError(f"register {row['Name']} is at {row['Address']} in {relative(logic_md)} "
                                 f"and at {addresses[row['Name']]} in {relative(registers_sv)}")
        lines.append([row["Address"], row["Name"], row["Bits"], row["Access"], row["Reset"],
                      REGISTER_MEANINGS[row["Name"]]])
    return markdown_table(["Address", "Name", "Bits", "Access", "Reset", "Meaning"], lines)


def sequencer_parameters(path):
    text = Path(path).read_text()
    parameters = {name: int(value) for name, value in re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    states = {name: int(value) for name, value in re.findall(r"\b([A-Z][A-Z0-9]*)\s*=\s*4'd(\d+)", text)}
    return parameters, states


def state_table(sequencer_sv, logic_md):
    parameters, codes = sequencer_parameters(sequencer_sv)
    needed = ["START_CYCLES", "TRIM_WAIT", "BAND_WAIT", "COUNT_CYCLES", "LOCK_CYCLES", "SETTLE_WINDOWS"]
    if lacking := [name for name in needed if name not in parameters]:
        raise DatasheetError(f"{relative(sequencer_sv)} lacks the parameters {', '.join(lacking)}")
    documented = {row["State"]: int(row["Code"]) for row in
                  markdown_section_table(Path(logic_md).read_text(), "States", relative(logic_md))}
    if documented != codes:
        raise DatasheetError(f"{relative(logic_md)} and {relative(sequencer_sv)} give other state codes")

    def us(cycles):
        return number(cycles / LOGIC_CLOCK_HZ * 1e6, 3)

    count = parameters["BAND_WAIT"] + parameters["COUNT_CYCLES"]
    trim = parameters["TRIM_WAIT"]
    window = parameters["LOCK_CYCLES"]
    last = parameters["SETTLE_WINDOWS"] * window
    steps = {
        "OFF": ("until enable is set", ""),
        "START": (f"{parameters['START_CYCLES']}", us(parameters["START_CYCLES"])),
        "TRIM0": (f"{trim} a trim code, 32 codes at most", f"{us(trim)} a code, {us(32 * trim)} at most"),
        "SEARCH": (f"{count} a count, one count a band bit", f"{us(count)} a count, {us(4 * count)} for 4 bits"),
        "TRIM": (f"{trim} a trim code", f"{us(trim)} a code"),
        "RECOUNT": (f"{count} a count, two counts at least", f"{us(2 * count)} at least"),
        "SETTLE": (f"{window} a window, {last} at most", f"{us(window)} a window, {us(last)} at most"),
        "LOCKED": ("windows of {} go on".format(window), ""),
        "FAIL": ("until enable is cleared", ""),
    }
    if set(steps) != set(codes):
        raise DatasheetError(f"{relative(sequencer_sv)} has states that the datasheet does not time")
    lines = [[name, code, *steps[name]] for name, code in sorted(codes.items(), key=lambda item: item[1])]
    return markdown_table(["State", "Code", "Logic cycles", "Time at 62.5 MHz (us)"], lines)


# AREA FROM THE NETLISTS

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


def spice_value(text, scope, where):
    """A number with an optional SPICE suffix, or an expression of parameters in braces or quotes."""
    text = text.strip()
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text, re.IGNORECASE)
    if match:
        return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)
    expression = text[1:-1] if text[:1] + text[-1:] in ("{}", "''") else text

    def evaluate(node):
        if isinstance(node, ast.Expression):
            return evaluate(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            return scope.get(node.id.lower(), where)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.operand))
        raise DatasheetError(f"{where}: cannot evaluate {text!r}")

    try:
        return evaluate(ast.parse(expression, mode="eval"))
    except (SyntaxError, ZeroDivisionError):
        raise DatasheetError(f"{where}: cannot evaluate {text!r}") from None


class Scope:
    """Parameters of one instance of a subcircuit, each evaluated when it is first used."""

    def __init__(self, defaults, given):
        self.defaults = defaults
        self.values = dict(given)
        self.open = set()

    def get(self, name, where):
        if name in self.values:
            return self.values[name]
        if name not in self.defaults or name in self.open:
            raise DatasheetError(f"{where}: {name} is no parameter")
        self.open.add(name)
        self.values[name] = spice_value(self.defaults[name], self, where)
        return self.values[name]


@dataclass
class Subckt:
    name: str
    params: dict
    elements: list    # (where, tokens, parameters)


PARAMETER = re.compile(r"(\w+)=('[^']*'|\{[^}]*\}|\S+)")


def split_element(line):
    """Plain tokens and parameters of a netlist line, with expressions kept whole."""
    line = re.sub(r"\s*=\s*", "=", line)
    line = re.sub(r"'[^']*'|\{[^}]*\}", lambda match: match[0].replace(" ", ""), line)
    parameters = dict(PARAMETER.findall(line))
    plain = PARAMETER.sub("", line).split()
    return plain, parameters


def read_netlist(path, library=None):
    """Subcircuits of a SPICE file, added to library."""
    library = {} if library is None else library
    current = None
    source = relative(path)
    for index, line in enumerate(join_lines(Path(path).read_text()), start=1):
        line = re.sub(r"(\s|^)[$;].*$", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        plain, parameters = split_element(line)
        where = f"{source}:{index}"
        if not plain:
            raise DatasheetError(f"{where}: a line of parameters alone")
        if plain[0] == ".subckt":
            if current is not None or len(plain) < 2:
                raise DatasheetError(f"{where}: .subckt inside {current.name}" if current else f"{where}: bad .subckt")
            current = Subckt(plain[1], parameters, [])
        elif plain[0] == ".ends":
            if current is None:
                raise DatasheetError(f"{where}: .ends with no .subckt")
            if current.name in library:
                raise DatasheetError(f"{where}: subcircuit {current.name} is defined twice")
            library[current.name] = current
            current = None
        elif plain[0] == ".param" and current is not None:
            current.params.update(parameters)
        elif plain[0] in (".nodeset", ".ic") and current is not None:
            continue
        elif plain[0].startswith("."):
            raise DatasheetError(f"{where}: {plain[0]} is not read here")
        elif current is None:
            raise DatasheetError(f"{where}: element outside a subcircuit")
        else:
            current.elements.append((where, plain, parameters))
    if current is not None:
        raise DatasheetError(f"{source}: subcircuit {current.name} has no .ends")
    return library


def device_area(model, nodes, params, where):
    """Kind and drawn area in um2 of one kit device.

    The kit's w is the total width of all fingers (nf divides it in the model), so a MOS counts
    W L and not W L nf. A MOS with drain and source on one net is a capacitor."""
    kind = model.removeprefix(KIT_PREFIX)
    if pnp := re.fullmatch(r"pnp_\w+_w(\d+)p(\d+)l(\d+)p(\d+)", kind):
        return "bipolar", float(f"{pnp[1]}.{pnp[2]}") * float(f"{pnp[3]}.{pnp[4]}")
    if re.fullmatch(r"[np]fet_\w+", kind):
        if len(nodes) != 4:
            raise DatasheetError(f"{where}: {model} has {len(nodes)} nodes, not 4")
        group = "MOS capacitor" if nodes[0] == nodes[2] else "MOS"
    elif kind.startswith("cap_mim"):
        group = "MIM"
    elif kind.startswith("cap_var"):
        group = "varactor"
    elif re.fullmatch(r"res_(x)?high_po\w*|res_generic_nd", kind):
        group = "resistor"
    else:
        raise DatasheetError(f"{where}: no area is known for {model}")
    for size in ("w", "l"):
        if size not in params:
            raise DatasheetError(f"{where}: {model} has no {size}")
        if params[size] <= 0:
            raise DatasheetError(f"{where}: {model} has {size} of {params[size]}")
    return group, params["w"] * params["l"]


def footprint(areas):
    """Summed device area, with MIM capacitors placed over the MOS capacitors of the same block."""
    return sum(areas.values()) - min(areas.get("MIM", 0.0), areas.get("MOS capacitor", 0.0))


def block_area(name, library, given=None, stack=()):
    """Summed device area of a subcircuit by kind of device, in um2."""
    if name not in library:
        raise DatasheetError(f"no subcircuit {name}")
    if name in stack:
        raise DatasheetError(f"subcircuit {name} contains itself")
    subckt = library[name]
    scope = Scope(subckt.params, given or {})
    areas = {}
    for where, plain, parameters in subckt.elements:
        letter = plain[0][0]
        if letter in "crl":
            continue    # wire loads and the coil's model, which take no device area
        if letter != "x":
            raise DatasheetError(f"{where}: element {plain[0]} is not read here")
        if len(plain) < 3:
            raise DatasheetError(f"{where}: instance {plain[0]} has no nodes or model")
        model = plain[-1]
        values = {key: spice_value(text, scope, where) for key, text in parameters.items()}
        multiplier = values.pop("m", 1.0)
        if model in library:
            for kind, area in block_area(model, library, values, (*stack, name)).items():
                areas[kind] = areas.get(kind, 0.0) + multiplier * area
        elif model.startswith(KIT_PREFIX):
            kind, area = device_area(model, plain[1:-1], values, where)
            areas[kind] = areas.get(kind, 0.0) + multiplier * area
        else:
            raise DatasheetError(f"{where}: no subcircuit {model}")
    return areas


def top_blocks(library, top):
    """Subcircuit and count of each instance of the top level."""
    counts = {}
    for where, plain, _ in library[top].elements:
        if plain[0][0] == "x":
            if plain[-1] not in library:
                raise DatasheetError(f"{where}: no subcircuit {plain[-1]}")
            counts[plain[-1]] = counts.get(plain[-1], 0) + 1
    return counts


# DOCUMENT PARTS

# Rows whose bench drives the block from ideal sources in place of the blocks that feed it in the
# IP; the words go after the row's point in the Where column.
HELD_BY_SOURCES = {
    "divider_count_slow_cold": "vreg held at 1.35 V by a source, 4.0 GHz sine from a source",
    "feedback_count_slow_cold": ("vreg held by a source at the regulator's lowest output after START and 4% below, "
                                 "sine from a source"),
}


def conditions(row, where):
    words = pretty_where(where)
    if row.name in HELD_BY_SOURCES:
        words += ", " + HELD_BY_SOURCES[row.name]
    return words


def row_lines(results):
    lines = []
    for result in results:
        row = result.row
        name = row.name + (" (vco_core)" if row.config == "vco_core" else "") + (" (stretch)" * row.stretch)
        limit = quantity_text(result.limit, row.unit)
        if result.run is None:
            lines.append([name, limit, "missing", "", "", "", "", "not in these runs"])
            continue
        if result.voided:
            where = result.voided[0]
            lines.append([name, limit, "no value", conditions(row, where), "",
                          run_description(result.run, row.bench, row.quantity, where),
                          netlist_of(result.run, row.bench, where, Value(row.name, where, math.nan, row.unit, "")),
                          f"**{result.status}**"])
            continue
        if not result.values:
            lines.append([name, limit, "not measured", "", "", "", "", f"**{result.status}**"])
            continue
        worst = pick_worst(row, result.values)
        numbers = [value.value for value in result.values]
        text = quantity(worst.value, row.unit)
        status = result.status
        if not result.met:
            text, status = f"**{text}**", f"**{status}**"
        spread = f"{number(min(numbers))} to {number(max(numbers))} ({len(numbers)} values)" if len(numbers) > 1 else ""
        run = result.run
        lines.append([name, limit, text, conditions(row, worst.where), spread,
                      run_description(run, row.bench, row.quantity, worst.where),
                      netlist_of(run, row.bench, worst.where, worst), status])
    return markdown_table(["Row", "Limit", "Worst", "Where", "Range", "Run", "Netlist", "Status"], lines)


def unmet_lines(results):
    lines = []
    for result in results:
        if result.met or result.run is None:
            continue
        reason = result.pending or "not on the pending list"
        stretch = " (stretch row, which gates nothing)" if result.row.stretch else ""
        lines.append(f"- {result.row.name}{stretch}: {reason}")
    return "\n".join(lines) if lines else "Every row that was run is met."


def figure_at(runs, bench, quantity, inputs, wheres=(TYPICAL,)):
    """A printed figure of one bench at the first of wheres that a run folder holds.

    Mismatch samples of that point are averaged. Returns the value, the run and the number of runs."""
    for where in wheres:
        pattern = re.compile(re.escape(point_folder(where)) + r"(_sample_\d+)?")
        for run in runs:
            folder = run.folder / "spec" / bench
            points = sorted(path.name for path in folder.iterdir() if path.is_dir() and pattern.fullmatch(path.name)) \
                if folder.is_dir() else []
            found = []
            for point in points:
                values = run.figures(bench, point).get(quantity)
                if not values:
                    inputs.lack(f"figure {bench}.{quantity}, which {run.label}/spec/{bench}/{point} did not print")
                    return None, None, 0
                if len(set(values)) > 1:
                    raise DatasheetError(f"{run.label}/spec/{bench}/{point} printed {quantity} {len(values)} times")
                if not math.isfinite(values[0]):
                    raise DatasheetError(f"{run.label}/spec/{bench}/{point}: {quantity} is {values[0]}")
                found.append(values[0])
            if found:
                return sum(found) / len(found), run, len(found)
    inputs.lack(f"figure {bench}.{quantity} at {wheres[0]}")
    return None, None, 0


def row_value(results, name, where=TYPICAL):
    for result in results:
        if result.row.name == name:
            found = [value for value in result.values if value.where == where]
            return found[0] if found else None
    raise DatasheetError(f"no row {name}")


# Current figures of the block benches: bench, figure, scale to A, block, supply, condition, points.
BLOCK_CURRENTS = [
    ("vco", "vco_ma", 1e-3, "VCO core", "vreg", "tail current at the lock band and trim", (TYPICAL,)),
    ("divider", "div_ma", 1e-3, "CML divide-by-2", "vreg", "dividing 4 GHz", (TYPICAL,)),
    ("detect", "buffer_ma", 1e-3, "output buffer", "vdd18", "into the retimer load at 4.1 GHz", (TYPICAL,)),
    ("detect", "detect_ua", 1e-6, "peak detector and amplitude comparator", "vreg and vdd18", "", (TYPICAL,)),
    ("ldo", "ignd_ua", 1e-6, "bandgap and regulator", "vdd18", "ground current at 5 mA of load", (TYPICAL,)),
    ("pump", "supply_ua", 1e-6, "phase detector and charge pump", "vdd18", "in lock at vctrl 0.9 V",
     (f"{TYPICAL} vctrl=0.9", TYPICAL)),
]


def power_part(pll_runs, results, vdd, inputs):
    lines = []
    measured = 0.0
    for bench, figure, scale, block, supply, condition, wheres in BLOCK_CURRENTS:
        value, run, count = figure_at(pll_runs, bench, figure, inputs, wheres)
        if value is None:
            lines.append([block, f"{bench}.{figure}", supply, "missing", "missing", condition])
            continue
        if count > 1:
            condition += f", mean of {count} mismatch samples"
        current = value * scale
        measured += current * vdd
        lines.append([block, f"{bench}.{figure}", supply, f"{number(value)} {'mA' if scale == 1e-3 else 'uA'}",
                      number(current * vdd * 1e3), condition])
    lines.append(["sum of the blocks above", "", "", "", f"**{number(measured * 1e3)}**", ""])

    total = row_value(results, "power")
    if total is not None:
        lines.append(["blocks not measured alone (total less the sum)", "", "vdd18 and vreg", "",
                      number(total.value - measured * 1e3),
                      "bias reference, VCO bias, bank driver, CML to CMOS, TSPC and static dividers, "
                      "feedback retimer, lock window"])
        lines.append(["analog total", "loop.power_mw", "vdd18", "", f"**{number(total.value)}**",
                      "power row, ten cycles on transistors in lock at 125 MHz"])
    else:
        inputs.lack("row power (loop.power_mw) at tt")
        lines.append(["analog total", "loop.power_mw", "vdd18", "", "missing", "power row"])
    logic, _, _ = figure_at(pll_runs, "flow", "power_mw", inputs)
    lines.append(["calibration logic", "flow.power_mw", "vdd18", "", number(logic) if logic is not None else "missing",
                  "report_power of the routed logic, the larger of the flow's two corners, default activity"])
    if total is not None and logic is not None:
        lines.append(["IP total", "", "", "", f"**{number(total.value + logic)}**", "analog total and logic"])
    return markdown_table(["Block", "Figure", "Supply", "Current", "Power (mW)", "Condition"], lines)


BLOCK_NAMES = {
    "bandgap": "bandgap", "beta_bias": "bias reference", "ldo": "regulator", "pfd": "phase detector",
    "charge_pump": "charge pump", "loop_filter": "loop filter", "lock_window": "lock window",
    "coil": "coil", "vco_core": "VCO core", "vco_bias": "VCO bias", "bank_driver": "bank driver",
    "peak_detector": "peak detector", "amp_comparator": "amplitude comparator", "cml_div2": "CML divide-by-2",
    "cml_to_cmos": "CML to CMOS", "tspc_div2": "TSPC divide-by-2", "cmos_div4": "static divide-by-4",
    "fb_retime": "feedback retimer", "cml_buffer": "output buffer",
}


AREA_KINDS = ["MOS", "MOS capacitor", "MIM", "varactor", "resistor", "bipolar"]


def area_part(circuits, core_run, pll_runs, inputs):
    library = {}
    for path in sorted(Path(circuits).glob("*.spice")):
        read_netlist(path, library)
    if "pll" not in library:
        raise DatasheetError(f"{relative(circuits)} has no subcircuit pll")
    counts = top_blocks(library, "pll")

    drawn = None
    if core_run is not None and core_run.report is not None:
        drawn = core_run.report["figures"].get("vco_core.area_um2")
        if not isinstance(drawn, (int, float)) or not drawn > 0:
            raise DatasheetError(f"{core_run.label}/report.json has no figure vco_core.area_um2")
    else:
        inputs.lack("drawn area of the VCO core (report.json of the vco_core run)")
    logic, _, _ = figure_at(pll_runs, "flow", "die_area_um2", inputs)
    placed, _, _ = figure_at(pll_runs, "flow", "core_area_um2", inputs)
    cells, _, _ = figure_at(pll_runs, "flow", "cells", inputs)

    lines = []
    total = 0.0
    for name, count in counts.items():
        label = BLOCK_NAMES.get(name, name) + (f" (x{count})" if count > 1 else "")
        if name == "coil":
            lines.append([label, *[""] * len(AREA_KINDS), "", "outside the IP's cells, not counted"])
            continue
        areas = {kind: area * count for kind, area in block_area(name, library).items()}
        kinds = [number(areas[kind]) if kind in areas else "" for kind in AREA_KINDS]
        estimate = footprint(areas) * LAYOUT_FACTOR
        if name == "vco_core" and drawn is not None:
            total += drawn
            lines.append([label, *kinds, f"**{number(drawn)}**",
                          f"drawn, LVS of {core_run.label} (estimate {number(estimate)})"])
            continue
        total += estimate
        lines.append([label, *kinds, number(estimate), "estimate"])
    if logic is not None:
        total += logic
        source = "flow, die area (flow.die_area_um2)"
        if placed is not None and cells is not None:
            source += f", of which {number(placed)} in {number(cells)} cells"
        lines.append(["calibration logic", *[""] * len(AREA_KINDS), f"**{number(logic)}**", source])
    else:
        lines.append(["calibration logic", *[""] * len(AREA_KINDS), "missing", "flow"])
    lines.append(["IP", *[""] * len(AREA_KINDS), f"**{number(total)}**",
                  "sum of the drawn, flow and estimated areas" + (", without the missing ones" * bool(inputs.missing))])
    header = ["Block", *[f"{kind} (um2)" for kind in AREA_KINDS], "Area (um2)", "Source"]
    return markdown_table(header, lines)


def core_checks(core_run, inputs):
    if core_run is None or core_run.report is None:
        inputs.lack("checks of the vco_core run (report.json)")
        return "The checks of the drawn core are missing."
    lines = []
    for name, check in core_run.report["checks"].items():
        if check["status"] == "n/a" or name == "lock":
            continue
        for item in check["items"]:
            text = re.split(r" at \(|; ", str(item.get("text", "")))[0]
            state = item.get("status", "")
            if item.get("pending"):
                state += ", on the pending list"
            lines.append([name, item.get("name", ""), state, text])
    return markdown_table(["Check", "Item", "Status", "Result"], lines)


JITTER_SOURCES = {
    "vco": "oscillator devices and tank loss", "tail_bias": "tail current and bias",
    "regulator": "regulator noise on vreg", "divider_vreg": "feedback retimer through vreg",
    "pump": "charge pump", "pfd_inputs": "edges at the phase detector inputs",
    "filter_resistor": "loop filter resistor",
}
SUPPLY_PATHS = {
    "regulator": "regulator and pushing from vreg", "bias": "bias references", "bank": "bank rail",
    "buffer": "output buffer", "detector": "peak detector", "fb_vdd18": "feedback edge from vdd18",
    "fb_vreg": "feedback edge from vreg", "pump_offset": "pump offset from vdd18",
}


def noise_part(pll_runs, inputs):
    figures = {}
    for run in pll_runs:
        figures = run.figures("model", TYPICAL)
        if figures:
            source = run
            break
    if not figures:
        inputs.lack("figures of the model bench at tt (spec/model/tt/command.log)")
        return "The model bench's figures at tt are missing."

    def one(name):
        found = figures.get(name)
        if not found or len(set(found)) > 1 or not math.isfinite(found[0]):
            raise DatasheetError(f"{source.label}: model.{name} is missing, repeated or not finite at tt")
        return found[0]

    parts = []
    jitter = [(name[len("jitter_"):-len("_ps")], one(name)) for name in figures
              if name.startswith("jitter_") and name.endswith("_ps") and name != "jitter_ps"]
    if not jitter:
        raise DatasheetError(f"{source.label}: the model bench printed no jitter by source at tt")
    total = one("jitter_ps")
    lines = [[JITTER_SOURCES.get(name, name), f"model.jitter_{name}_ps", number(value),
              number(100 * value**2 / total**2, 3)] for name, value in sorted(jitter, key=lambda item: -item[1])]
    lines.append(["all sources", "model.jitter_ps", f"**{number(total)}**", "100"])
    parts.append(markdown_table(["Source", "Figure", "Jitter (ps rms)", "Share of variance (%)"], lines))

    paths = [(name[len("supply_"):-len("_ps")], one(name)) for name in figures
             if name.startswith("supply_") and name.endswith("_ps") and name != "supply_jitter_ps"]
    lines = [[SUPPLY_PATHS.get(name, name), f"model.supply_{name}_ps", number(value)] for name, value in paths]
    lines.append(["all paths, with their phases", "model.supply_jitter_ps", f"**{number(one('supply_jitter_ps'))}**"])
    parts.append(markdown_table(["Path", "Figure", "Jitter (ps peak to peak)"], lines))
    parts.append(f"The free-running oscillator's phase noise at 1 MHz offset is {number(one('pn_1mhz_dbc'))} dBc/Hz "
                 f"(model.pn_1mhz_dbc at tt, {source.label}).")
    return "\n\n".join(parts)


def timing_part(results):
    parts = []
    for name, words in (("start_settle", "settling of vreg, vbank and the bias nodes after en (startup bench)"),
                        ("cold_start", "cold start to lock with trim and band search (model bench, the RTL on the model)")):
        result = next(result for result in results if result.row.name == name)
        if not result.values:
            parts.append(f"- {name}, {words}: {'missing' if result.run is None else 'not measured'}")
            continue
        by_where = ", ".join(f"{quantity(value.value, result.row.unit)} at {pretty_where(value.where)}"
                             for value in result.values)
        parts.append(f"- {name}, {words}: {by_where}, against {quantity_text(result.limit, result.row.unit)}")
    return "\n".join(parts)


# Each caption names the run that drew its plot; the plots are not redrawn by this script.
PLOTS = [
    ("tuning_tt.png", "Tuning curves of every band at tt (vco bench, extracted core, drawn by model.plots from "
                      "the CI run of 36e65aa)"),
    ("lock_tt.png", "Lock transient of the whole transistor loop at tt and 125 MHz on the extracted core "
                    "(make loop on a clean clone of commit cb82a28, after its CI run; 48.7 ps after 87 cycles)"),
    ("cold_start_tt.png", "Cold start at tt and 125 MHz, the logic's states and the model's frequency "
                          "(model bench with MODEL_BENCH_PLOTS=1 at commit 834f1e0, before the later circuit changes)"),
    ("phase_noise_tt.png", "Phase noise by source at tt, estimates of the model bench (MODEL_BENCH_PLOTS=1 at "
                           "commit 834f1e0, before the later circuit changes)"),
    ("temperature_tt.png", "Temperature ramp from -40 to 125 C after calibration at -40 C at tt and 122 MHz: "
     "temperature, band, vctrl and phase error of the model bench with the logic under cocotb, with one band "
     "step by the unslowed bank driver (model bench of the CI run of 36e65aa)"),
    ("vco_core_layout.png", "Drawn VCO core (make layout-plot)"),
    ("logic_layout.png", "Calibration logic after the OpenROAD flow (make flow-plot on the flow of the CI run "
                         "of 36e65aa)"),
]


def plots_part(doc, inputs):
    parts = []
    for name, caption in PLOTS:
        if (Path(doc) / name).is_file():
            parts.append(f"![{name.removesuffix('.png')}]({name})\n\n{caption}.")
        else:
            inputs.lack(f"plot doc/{name}")
    return "\n\n".join(parts)


def corner_text(corners):
    words = []
    for corner in corners:
        passives = f", resistors and capacitors {corner['res']}" if corner.get("res") else ""
        words.append(f"{corner['name']} ({corner['vdd']} V, {corner['temp']} C{passives})")
    return ", ".join(words)


def render(template, parts):
    used = set()

    def fill(match):
        if match[1] not in parts:
            raise DatasheetError(f"the template names {match[1]}, which the generator does not make")
        used.add(match[1])
        return parts[match[1]]

    text = re.sub(r"\{\{(\w+)\}\}", fill, template)
    if unused := sorted(set(parts) - used):
        raise DatasheetError(f"the template lacks {', '.join(unused)}")
    return text


def build(pll_folders, core_folder, partial=False, template=TEMPLATE, run_name=None):
    inputs = Inputs(partial)
    runs = []
    for folder in pll_folders:
        try:
            runs.append(Run(folder, "pll", inputs))
        except FileNotFoundError:
            inputs.lack(f"run folder {relative(folder)}")
    core_run = None
    try:
        core_run = Run(core_folder, "vco_core", inputs)
        runs.append(core_run)
    except FileNotFoundError:
        inputs.lack(f"run folder {relative(core_folder)}")
    pll_runs = [run for run in runs if run.config == "pll"]

    pending = read_pending(ROOT / "signoff" / "pending")
    results = collect_results(runs, pending, inputs)
    if stale := sorted(set(HELD_BY_SOURCES) - {result.row.name for result in results}):
        raise DatasheetError(f"HELD_BY_SOURCES names rows that no configuration has: {', '.join(stale)}")
    corners = read_corners(ROOT / CONFIGS["pll"])
    typical = next(corner for corner in corners if corner["name"] == TYPICAL)

    parts = {
        "pins": pin_table(ROOT / "circuits" / "pll.spice", ROOT / "rtl" / "pll_logic.sv", ROOT / "doc" / "logic.md"),
        "registers": register_table(ROOT / "rtl" / "pll_registers.sv", ROOT / "doc" / "logic.md"),
        "states": state_table(ROOT / "rtl" / "pll_sequencer.sv", ROOT / "doc" / "logic.md"),
        "timing": timing_part(results),
        "corners": corner_text(corners),
        "rows": row_lines(results),
        "unmet": unmet_lines(results),
        "power": power_part(pll_runs, results, float(typical["vdd"]), inputs),
        "area": area_part(ROOT / "circuits", core_run, pll_runs, inputs),
        "layout_factor": number(LAYOUT_FACTOR),
        "core_checks": core_checks(core_run, inputs),
        "noise": noise_part(pll_runs, inputs),
        "plots": plots_part(ROOT / "doc", inputs),
    }
    described = [run.describe() for run in runs]
    sources = ", ".join(described[:-1]) + " and " * (len(described) > 1) + described[-1] if described else "none"
    if run_name:
        sources = f"{run_name}: {sources}"
    parts["generated"] = (f"<!-- Generated by doc/datasheet.py from {sources}; "
                          "do not edit by hand, edit doc/datasheet_template.md or the generator. -->")
    parts["sources"] = sources
    if inputs.missing:
        parts["missing"] = ("## Missing from this datasheet\n\nThis datasheet was made with --partial, "
                            "and these inputs were missing:\n\n" + "\n".join(f"- {text}" for text in inputs.missing)
                            + "\n")
        parts["partial"] = ("This datasheet is partial: the inputs listed at its end were missing when it was made.\n\n")
    else:
        parts["missing"] = ""
        parts["partial"] = ""
    return render(Path(template).read_text(), parts), inputs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/datasheet.py", description="writes doc/datasheet.md from sign-off runs")
    parser.add_argument("--pll", action="append", metavar="DIR",
                        help=f"run folder of {CONFIGS['pll']}, repeatable (default {DEFAULT_RUNS['pll']})")
    parser.add_argument("--core", metavar="DIR", default=ROOT / DEFAULT_RUNS["vco_core"],
                        help=f"run folder of {CONFIGS['vco_core']} (default {DEFAULT_RUNS['vco_core']})")
    parser.add_argument("--partial", action="store_true",
                        help="write the datasheet even when inputs are missing, and list them in it")
    parser.add_argument("--output", default=str(OUTPUT), help="default doc/datasheet.md")
    parser.add_argument("--run-name", help="what made the run folders, for example the CI run of a commit")
    args = parser.parse_args(argv)
    try:
        text, inputs = build(args.pll or [ROOT / DEFAULT_RUNS["pll"]], args.core, args.partial,
                             run_name=args.run_name)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    for missing in inputs.missing:
        print(f"datasheet: missing {missing}", file=sys.stderr)
    print(f"datasheet: wrote {relative(args.output)}" + (f", {len(inputs.missing)} inputs missing" * bool(inputs.missing)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
