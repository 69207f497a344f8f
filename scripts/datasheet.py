#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import tomllib
from dataclasses import dataclass, field
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from donut_sar import model, ratios  # noqa: E402

LIMITS = ROOT / "signoff" / "donut_sar.limits.toml"
PENDING = ROOT / "signoff" / "pending"
RTL = ROOT / "rtl" / "sar_ctrl.sv"
ANALOG = ROOT / "circuits" / "sar_analog.spice"
CONFIG_NAME = "donut_sar"

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+)\s*$")
LEVEL = re.compile(r"^# level\s+([-+]?[0-9.]+) mV\s+code\s+(\d+)"
                   r"(?:\s+model\s+(\d+)\s+unrounded\s+([-+]?[0-9.]+))?\s*$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
MODEL_FIGURES = {"adc.model_agree_lsb"}
MODEL_BENCHES = {"sndr"}

LINE_WORDS = {"line_ktc_mv": "kT/C", "line_sum_mv": "sum of the lines"}

NOT_RUN = "not run"
NO_FIGURE = "no figure"


class DatasheetError(RuntimeError):
    pass


def need_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{what} is missing: {path}")
    return path


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not a finite number")
    return value


def show(value, digits=4):
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    text = f"{value:.{decimals}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def show_bound(value):
    return f"{value:g}"


# RUN FOLDER FILES

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str

    @property
    def corner(self):
        return re.split(r"[ ,]", self.where, maxsplit=1)[0]

    @property
    def qualifier(self):
        return self.where[len(self.corner):].lstrip(" ,")


def read_values(path):
    path = need_file(path, "values table of the run")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER) or not fields[0] or not fields[1]:
            raise DatasheetError(f"{path}:{line_number}: garbled line {','.join(fields)!r}")
        values.append(Value(fields[0], fields[1], to_number(fields[2], f"{path}:{line_number}"),
                            fields[3], fields[4]))
    return values


def read_table(path):
    """Rows of spec/table.md as dictionaries keyed by the table's own column names."""
    path = need_file(path, "specification table of the run")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise DatasheetError(f"{path}:1: header is not {' | '.join(TABLE_HEADER)}")
    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(header):
            raise DatasheetError(f"{path}:{line_number}: garbled line {line!r}")
        rows.append(dict(zip(header, cells)))
    return rows


def log_figures(path):
    """Every `name = number` line of a bench log; a later line under the same name wins."""
    path = need_file(path, "bench log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = to_number(match.group(2), f"{path}: {match.group(1)}")
    return found


@dataclass
class Level:
    level_mv: float
    code: int
    model_code: int | None = None
    model_unrounded: float | None = None


def level_lines(path):
    path = need_file(path, "adc command log")
    levels = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.startswith("# level"):
            continue
        match = LEVEL.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}: garbled level line {line!r}")
        level, code, model_code, unrounded = match.groups()
        levels.append(Level(float(level), int(code),
                            int(model_code) if model_code is not None else None,
                            float(unrounded) if unrounded is not None else None))
    return levels


def read_report(path):
    path = Path(path)
    if not path.is_file():
        return None
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict) or "checks" not in report:
        raise DatasheetError(f"{path}: no checks in the report")
    return report


def spec_items(report):
    if report is None:
        return {}
    return {item["name"]: item for item in report["checks"].get("spec", {}).get("items", [])}


def corner_conditions(run, corner):
    """Supply, temperature, references and process of a corner, from any deck or header it ran."""
    spec = run / "spec"
    for bench in sorted(spec.iterdir()) if spec.is_dir() else []:
        for folder in sorted(bench.glob(f"{corner}*")):
            if folder.name != corner and not folder.name.startswith(f"{corner}_sample_"):
                continue
            for name in ("header.spice", "run.sp"):
                path = folder / name
                if path.is_file():
                    conditions = spice_conditions(path.read_text(errors="replace"))
                    if {"vdd", "temp"} <= conditions.keys():
                        return conditions
    return {}


def spice_conditions(text):
    conditions = {}
    for line in text.splitlines():
        line = line.strip().lower()
        if match := re.match(r"^\.temp\s+([-+0-9.e]+)", line):
            conditions["temp"] = float(match.group(1))
        elif match := re.match(r"^\.param\s+(vdd|vref|vcm)\s*=\s*([-+0-9.e]+)\s*$", line):
            conditions[match.group(1)] = float(match.group(2))
        elif match := re.match(r"^\.include\s+\S*/corners/(\w\w)\.spice", line):
            conditions["process"] = match.group(1)
    return conditions


def clock_of(deck):
    """Period and high time, at mid-swing, of the CLK pulse source of a macro deck."""
    for line in Path(deck).read_text(errors="replace").splitlines():
        if line.lower().startswith("vclk "):
            match = re.search(r"pulse\(([^)]*)\)", line, re.IGNORECASE)
            fields = match.group(1).split() if match else []
            if len(fields) == 7:
                _, _, _, rise, fall, width, period = (float(x) for x in fields)
                return {"period": period, "high": width + (rise + fall) / 2}
    raise DatasheetError(f"{deck}: no pulse source on Vclk")


def cells_of(path):
    """Cells of a bench netlist, each marked True where it is an extraction."""
    cells = {}
    comment = ""
    for line in Path(path).read_text(errors="replace").splitlines():
        if line.startswith("*"):
            comment = line
        elif line.lower().startswith(".subckt"):
            name = line.split()[1]
            cells[name] = "extracted" in comment.lower()
    return cells


def run_commit(run, report):
    if report is not None and report.get("commit"):
        return str(report["commit"]), "from report.json"
    try:
        head = subprocess.run(["git", "-C", str(run), "rev-parse", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", str(run), "status", "--porcelain",
                                "--untracked-files=no"], capture_output=True, text=True,
                               check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        return None, ("report.json records no commit and the folder is not inside a git work tree"
                      if report is not None else
                      "the folder has no report.json and is not inside a git work tree")
    where = ("report.json records none, so it is `git rev-parse HEAD` of the work tree that holds "
             "the folder, read when this page was written")
    if report is None:
        where = ("the folder has no report.json, so it is `git rev-parse HEAD` of the work tree "
                 "that holds the folder, read when this page was written")
    if dirty:
        where += ", and that tree had uncommitted changes"
    return head[:12], where


def project_folder(folder):
    """A run folder named relative to the clone that holds it, never by an absolute path."""
    folder = Path(folder).resolve()
    try:
        top = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"],
                             capture_output=True, text=True, check=True).stdout.strip()
    except (subprocess.CalledProcessError, FileNotFoundError):
        top = None
    bases = ([Path(top).resolve()] if top else []) + [ROOT]
    for base in bases:
        if folder.is_relative_to(base):
            return folder.relative_to(base).as_posix()
    raise DatasheetError(f"{folder} is in no clone of the project, so it cannot be named relative "
                         "to the project")


# PROJECT FILES

@dataclass
class Row:
    name: str
    figure: str
    about: str
    corners: list
    unit: str = ""
    low: float | None = None
    high: float | None = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.split(".")[0]

    def limit_words(self):
        parts = []
        if self.high is not None:
            parts.append(f"at most {show_bound(self.high)} {self.unit}".strip())
        if self.low is not None:
            parts.append(f"at least {show_bound(self.low)} {self.unit}".strip())
        return ", ".join(parts) if parts else "none, reported"

    def margin(self, value):
        margins = []
        if self.high is not None:
            margins.append(self.high - value)
        if self.low is not None:
            margins.append(value - self.low)
        return min(margins) if margins else None

    def worse(self, a, b):
        """The worse of two values of this row."""
        if self.high is None and self.low is not None:
            return min(a, b)
        return max(a, b)


def read_limits(path=LIMITS):
    path = need_file(path, "limits of the specification")
    data = tomllib.loads(path.read_text())
    corners = [corner["name"] for corner in data.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no corners")
    rows = []
    for spec in data.get("spec", []):
        rows.append(Row(spec["name"], spec["figure"], spec.get("about", spec["name"]),
                        list(spec.get("corners", corners)), spec.get("unit", ""),
                        spec.get("min"), spec.get("max"), bool(spec.get("stretch", False))))
    return corners, rows


def read_pending(path=PENDING):
    """Row patterns of this configuration that signoff/pending lists, with their reasons."""
    path = Path(path)
    if not path.is_file():
        return {}
    pending = {}
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and fnmatch.fnmatch(CONFIG_NAME, parts[0]) and parts[1] == "spec":
            pending[parts[2]] = reason
    return pending


def pending_reason(pending, name):
    for pattern, reason in pending.items():
        if fnmatch.fnmatch(name, pattern):
            return reason
    return None


def rtl_ports(path=RTL):
    text = need_file(path, "RTL of the controller").read_text()
    ports = {}
    for direction, width, name in re.findall(
            r"\b(input|output)\s+logic\s*(\[\d+:\d+\])?\s*(\w+)", text):
        ports[name] = (direction, width)
    last = re.search(r"LAST_CYCLE\s*=\s*\d+'d(\d+)", text)
    if not ports or not last:
        raise DatasheetError(f"{path}: no ports or no LAST_CYCLE")
    return ports, int(last.group(1))


def analog_ports(path=ANALOG):
    text = need_file(path, "analog top").read_text()
    match = re.search(r"^\.subckt\s+sar_analog\s+(.*?)(?=^[^+])", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path}: no sar_analog subcircuit")
    return match.group(1).replace("+", " ").split()


# ROWS

@dataclass
class Cell:
    text: str
    margin: float | None = None
    missed: bool = False
    source: str | None = None


@dataclass
class RowResult:
    row: Row
    cells: dict = field(default_factory=dict)
    status: str = ""
    pending: str | None = None


def run_folders(run, bench, corner):
    folder = run / "spec" / bench
    if not folder.is_dir():
        return []
    found = [path for path in folder.glob(f"{corner}*") if path.is_dir() and
             (path.name == corner or path.name.startswith(f"{corner}_sample_"))]
    return sorted(found, key=lambda path: sample_number(path.name))


def sample_number(name):
    match = re.search(r"_sample_(\d+)$", name)
    return int(match.group(1)) if match else 0


def source_of(run, row, value):
    if row.bench in MODEL_BENCHES or row.figure in MODEL_FIGURES:
        return "model"
    if row.bench == "logic":
        return "RTL in Icarus"
    if row.bench == "flow":
        return "routed netlist"
    kinds = set()
    for folder in run_folders(run, row.bench, value.corner):
        if (folder / "cells.spice").is_file():
            cells = cells_of(folder / "cells.spice")
            drawn = sorted(name for name, extracted in cells.items() if extracted)
            if drawn:
                kinds.add("extracted" if len(drawn) == len(cells) else
                          "extracted " + ", ".join(drawn))
            elif cells:
                kinds.add("schematic")
    if not kinds:
        kinds.add({"configured": "as configured"}.get(value.netlist, value.netlist))
    return ", ".join(sorted(kinds))


def judge_rows(run, rows, values, table, report, pending):
    items = spec_items(report)
    statuses = {}
    for entry in table:
        for row in rows:
            if entry["Row"] == row.about and same_limit(entry["Limit"], row):
                statuses[row.name] = entry["Status"]
    results = []
    for row in rows:
        result = RowResult(row)
        result.pending = pending_reason(pending, row.name) or items.get(row.name, {}).get("pending")
        for corner in row.corners:
            mine = [v for v in values if v.row == row.name and v.corner == corner]
            if not mine:
                ran = run_folders(run, row.bench, corner)
                logged = logged_values(ran, row, corner)
                if not logged:
                    result.cells[corner] = Cell(NO_FIGURE if ran else NOT_RUN)
                    continue
                mine = logged
            worst = mine[0]
            for value in mine[1:]:
                if row.worse(worst.value, value.value) == value.value:
                    worst = value
            text = show(worst.value)
            if worst.netlist == "log":
                text += " (run log)"
            if len(mine) > 1:
                text += f" (worst of {len(mine)} samples)"
            elif worst.qualifier:
                text += f" ({worst.qualifier.replace(' samples', '')})"
            margin = row.margin(worst.value)
            missed = margin is not None and margin < 0
            if missed:
                text += " (missed)"
            result.cells[corner] = Cell(text, margin, missed, source_of(run, row, worst))
        measured = [cell for cell in result.cells.values() if cell.source]
        failed = (any(cell.missed or cell.text == NO_FIGURE for cell in result.cells.values())
                  or statuses.get(row.name, "").startswith("missed")
                  or (items.get(row.name, {}).get("status") == "fail" and measured))
        if not measured and not failed:
            result.status = NOT_RUN
        elif row.low is None and row.high is None and not failed:
            result.status = "reported"
        elif failed or result.pending:
            result.status = "unmet"
        elif len(measured) < len(row.corners):
            result.status = "met where run"
        else:
            result.status = "met"
        if result.pending:
            result.status += ", pending"
        if row.stretch:
            result.status += " (stretch)"
        results.append(result)
    return results


def logged_values(folders, row, corner):
    """The row's figure from run logs that signoff did not take up, where no run failed.

    signoff leaves a row out of values.csv when any of its runs gives no value, so a run that
    did print the figure is only found in its log.
    """
    name = row.figure.split(".", 1)[1]
    values = []
    for folder in folders:
        logs = [folder / log for log in ("command.log", "run.log", "post.log")
                if (folder / log).is_file()]
        text = "\n".join(log.read_text(errors="replace") for log in logs)
        if re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
            return []
        figures = {}
        for log in logs:
            figures.update(log_figures(log))
        if name in figures:
            values.append(Value(row.name, corner, figures[name], row.unit, "log"))
    return values


def same_limit(words, row):
    bounds = dict(re.findall(r"at (most|least) ([-+0-9.eE]+)", words))
    high = float(bounds["most"]) if "most" in bounds else None
    low = float(bounds["least"]) if "least" in bounds else None
    return high == row.high and low == row.low


# TABLE HELPERS

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def figure_or(figures, name, digits=4):
    return show(figures[name], digits) if figures is not None and name in figures else NOT_RUN


class Run:
    def __init__(self, folder, comparator, blocks=None):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise DatasheetError(f"run folder is missing: {self.folder}")
        self.values = read_values(self.folder / "spec" / "values.csv")
        self.table = read_table(self.folder / "spec" / "table.md")
        self.report = read_report(self.folder / "report.json")
        self.comparator = read_report(Path(comparator) / "report.json") if comparator else None
        self.comparator_folder = comparator
        self.blocks = {}
        for name, block in (blocks or {}).items():
            block = Path(block)
            report = read_report(block / "report.json")
            values = (read_values(block / "spec" / "values.csv")
                      if (block / "spec" / "values.csv").is_file() else [])
            self.blocks[name] = (block, report, values)

    def log(self, bench, corner, name="command.log"):
        path = self.folder / "spec" / bench / corner / name
        return log_figures(path) if path.is_file() else None

    def benches(self):
        spec = self.folder / "spec"
        return sorted(path.name for path in spec.iterdir() if path.is_dir())


UNIT_LINE = re.compile(r"^# model parameter: unit capacitor ([0-9.]+) fF", re.MULTILINE)
PLATE_LINE = re.compile(r"^# model parameter: (whole top-plate parasitic [PN] .*?) \(", re.MULTILINE)


def unit_capacitor(run, corner):
    """One unit's capacitance in farads from the adc log's model parameters, or None."""
    path = run.folder / "spec" / "adc" / corner / "command.log"
    if not path.is_file():
        return None
    match = UNIT_LINE.search(path.read_text())
    return float(match.group(1)) * 1e-15 if match else None


def plate_lines(run, corner):
    path = run.folder / "spec" / "adc" / corner / "command.log"
    return PLATE_LINE.findall(path.read_text()) if path.is_file() else []


BLOCK_ROWS = {"cdac": "cdac_top_parasitic", "sampler": "sampler_droop"}


def drawn_block_rows(run):
    rows = []
    for name, (folder, report, values) in run.blocks.items():
        figures = report.get("figures", {}) if report else {}
        checks = report.get("checks", {}) if report else {}
        own = [value for value in values
               if value.netlist == "layout" and value.row == BLOCK_ROWS.get(name)]
        spread = (f"{show(min(v.value for v in own))} to {show(max(v.value for v in own))} "
                  f"{own[0].unit} ({own[0].row})" if own else NOT_RUN)
        rows.append([name, f"`{project_folder(folder)}`",
                     f"{show(figures[name + '.area_um2'])} um2" if name + ".area_um2" in figures
                     else NOT_RUN,
                     f"{show(figures[name + '.wiring_fF'])} fF" if name + ".wiring_fF" in figures
                     else NOT_RUN,
                     checks.get("drc", {}).get("status", NOT_RUN),
                     checks.get("lvs", {}).get("status", NOT_RUN), spread,
                     report.get("verdict", NOT_RUN) if report else NOT_RUN])
    return rows


def array_section(run, corners, typical):
    text = ["## Drawn blocks", "",
            "The arrays and samplers are drawn like the comparator, each signed off on its own "
            "extracted layout by its own configuration. The run folders sit beside this one.", ""]
    text += table(["block", "run", "area", "extracted wiring", "DRC", "LVS",
                   "own row at the corners", "verdict"], drawn_block_rows(run))
    text += ["", "## Capacitor array", ""]
    netlist = run.folder / "netlists" / "cdac.spice"
    unit = unit_capacitor(run, typical)
    if not netlist.is_file() or unit is None:
        return text + [f"The extracted array or the unit capacitor at {typical} is {NOT_RUN}.", ""]
    try:
        found = ratios.element_ratios(netlist, unit)
    except model.ModelInputError as error:
        raise DatasheetError(str(error))
    text += ["Each element's capacitance is its units at the corner's value plus its extracted "
             "coupling to the top plate. The error is against the ideal binary and segment "
             f"weights, with the array scaled to the ideal total (extracted, {typical}, "
             f"`{project_folder(netlist.parent)}/{netlist.name}`).", ""]
    text += table(["element", "units", "coupling (fF)", "effective units", "error (units)",
                   "error (ppm)"],
                  [[ratio.element, ratio.units, f"{ratio.coupling_f * 1e15:.2f}",
                    f"{ratio.effective:.4f}", f"{ratio.error_units:+.4f}",
                    f"{ratio.error_ppm:+.0f}"] for ratio in found])
    text += ["", "The whole top plate beyond its units and element couplings, as the model "
             "takes it from the charge block run of the macro's netlist at each corner:", ""]
    for corner in corners:
        lines = plate_lines(run, corner)
        text += [f"- {corner}: " + ("; ".join(lines) if lines else NOT_RUN)]
    return text + [""]


# DATASHEET

def frame_rows(last_cycle):
    return [
        ["0", "DOUT takes the last frame, DOUT[0] straight from q. EOC rises, smp rises and "
              "every element returns to VCM", ""],
        ["1", "", "smp falls (sampling instant)"],
        ["2", "in test mode the DAC moves to DTEST", "cclk rises, decision 9 (MSB) on the held "
                                                    "input"],
        [f"3 to {last_cycle}", "the last decision is captured and one DAC step is taken",
         "cclk rises, decisions 8 to 0"],
    ]


def pin_rows(run, corners, rtl, analog):
    typical = corner_conditions(run.folder, "typical" if "typical" in corners else corners[0])
    everywhere = [corner_conditions(run.folder, corner) for corner in corners]
    supplies = [c["vdd"] for c in everywhere if "vdd" in c]
    temps = [c["temp"] for c in everywhere if "temp" in c]
    vref = f"{show_bound(typical['vref'])} V" if "vref" in typical else NOT_RUN
    vcm = f"{show_bound(typical['vcm'])} V" if "vcm" in typical else NOT_RUN
    supply = (f"{show_bound(min(supplies))} to {show_bound(max(supplies))} V, "
              f"{show_bound(min(temps))} to {show_bound(max(temps))} C over the corners run"
              if supplies and temps else NOT_RUN)
    clocks = [clock_of(deck) for corner in corners
              for deck in [run.folder / "spec" / "adc" / corner / "adc.sp"] if deck.is_file()]
    if clocks:
        duties = [100 * clock["high"] / clock["period"] for clock in clocks]
        clock = (f"{show(1e-3 / clocks[0]['period'], 3)} kHz, {show(min(duties), 2)} to "
                 f"{show(max(duties), 2)}% duty over the corners run")
    else:
        clock = NOT_RUN
    ports, last_cycle = rtl
    analog = set(analog)
    words = {
        "vinp": ("VINP, VINN", "analog in", "input, 0 V to VREF each, around VCM"),
        "vref": ("VREF", "analog in", f"{vref} reference, the DAC's top level"),
        "vcm": ("VCM", "analog in", f"{vcm}, the DAC's middle level and the input common mode"),
        "vdd": ("VDD, VSS", "supply", supply),
        "clk": ("CLK", "in", f"{clock}, {last_cycle + 1} cycles a conversion"),
        "rst_n": ("RST_N", "in", "asynchronous reset, active low, released synchronously. The "
                                 "first result after power-up must be discarded (Conversion "
                                 "frame)"),
        "tm": ("TM", "in", "test mode, taken at the start of each frame"),
        "dtest": ("DTEST", "in", "DAC code held in test mode (0 is held as 1)"),
        "dout": ("DOUT", "out", "result, new at each EOC. In test mode DOUT[0] carries each "
                                "decision"),
        "eoc": ("EOC", "out", "high for the first cycle of a frame, when DOUT is new"),
    }
    rows = []
    for port, (name, direction, function) in words.items():
        if port in ports:
            rtl_direction, width = ports[port]
            if direction != ("in" if rtl_direction == "input" else "out"):
                raise DatasheetError(f"{RTL}: {port} is an {rtl_direction}")
            name += width or ""
        elif port not in analog:
            raise DatasheetError(f"pin {port} is neither in {RTL.name} nor in {ANALOG.name}")
        rows.append([name, direction, function])
    return rows


def bits_of(rtl):
    ports, _ = rtl
    width = ports.get("dout", (None, None))[1]
    match = re.match(r"\[(\d+):(\d+)\]", width or "")
    if not match:
        raise DatasheetError(f"{RTL}: dout has no width")
    return int(match.group(1)) - int(match.group(2)) + 1


def write_datasheet(run, output, plots):
    corners, rows = read_limits()
    rtl = rtl_ports()
    analog = analog_ports()
    bits = bits_of(rtl)
    pending = read_pending()
    results = judge_rows(run.folder, rows, run.values, run.table, run.report, pending)
    commit, commit_source = run_commit(run.folder, run.report)
    adc = {corner: run.log("adc", corner) for corner in corners}
    typical = "typical" if "typical" in corners else corners[0]
    conditions = {corner: corner_conditions(run.folder, corner) for corner in corners}

    text = ["# donut-sar datasheet", ""]

    # INTRODUCTION
    clock = None
    deck = run.folder / "spec" / "adc" / typical / "adc.sp"
    if deck.is_file():
        clock = clock_of(deck)
    rate = f", {1e-3 / (clock['period'] * (rtl[1] + 1)):.3g} kS/s" if clock else ""
    power = figure_or(adc[typical], "power_uw")
    power = (f"At the {typical} corner the macro draws {power} uW from its supply and reference "
             f"pins (adc bench, {typical})." if power != NOT_RUN else
             f"Its power at the {typical} corner is {NOT_RUN}.")
    text += [
        f"donut-sar is a {bits}-bit{rate} differential SAR ADC hard macro for SKY130. It samples "
        "the input through bootstrapped switches on the top plates of two capacitor arrays and "
        "switches them around VCM, so the comparator's input common mode stays at VCM for the "
        "whole conversion. The comparator is a bi-directional dynamic comparator: a PMOS pair "
        "charges the preamp nodes up from ground, and at half VDD a phase latch hands over to an "
        "NMOS pair and the regenerative latch. A production test mode holds the DAC at a code and "
        "puts every comparator decision on DOUT[0].",
        "",
        power,
        "",
    ]
    commit_words = (f"The folder is from commit {commit} ({commit_source})." if commit else
                    f"No commit is known for the folder, since {commit_source}.")
    text += [
        f"Every figure on this page was read from the run folder `{project_folder(run.folder)}` "
        "of a clone by "
        f"scripts/datasheet.py. {commit_words} It holds runs of "
        f"{', '.join(run.benches()) or 'no bench'}. A figure the folder lacks is printed as "
        f"\"{NOT_RUN}\", and a run that printed none as \"{NO_FIGURE}\".",
        "",
    ]

    # PINS
    text += ["## Pins", ""]
    text += table(["pin", "direction", "function"], pin_rows(run, corners, rtl, analog))
    vref = conditions[typical].get("vref")
    text += [""]
    if vref:
        text += [f"The code is {1 << (bits - 1)} + floor((VINP - VINN)/LSB) with LSB = 2 VREF/"
                 f"{1 << bits} = {show(2 * vref / (1 << bits) * 1e3, 3)} mV, clipped to 0 and "
                 f"{(1 << bits) - 1}. The full scale is {show_bound(2 * vref)} V peak-to-peak "
                 "differential.", ""]
    text += ["The top-plate parasitic shrinks the DAC's range to VREF C/(C + Cp), so codes clip "
             "slightly before full scale. The adc bench gives the range from its model "
             "parameters at each corner:", ""]
    range_rows = []
    for corner in corners:
        share = adc[corner].get("input_range_pct") if adc[corner] else None
        reference = conditions[corner].get("vref")
        if share is None or reference is None:
            range_rows.append([corner, NOT_RUN, NOT_RUN])
        else:
            range_rows.append([corner, f"±{show(share / 100 * reference)} V",
                               f"{show(share)}% of {show_bound(2 * reference)} V p-p"])
    text += table(["corner", "differential input range", "share of full scale"], range_rows)
    text += [""]

    # CONVERSION FRAME
    ports, last_cycle = rtl
    text += ["## Conversion frame", "",
             "Every flip-flop of sar_ctrl runs on the rising edge of CLK, except the one that ends "
             "sampling, which runs on the falling edge. The comparator clock cclk is CLK inverted "
             "and gated, so each decision has the low phase of CLK and each DAC step the high "
             "phase.", ""]
    text += table(["cycle", "rising edge", "falling edge"], frame_rows(last_cycle))
    text += ["", "After power-up, the first result after RST_N is released is wrong and must be "
             "discarded. smp is high through reset, and the samplers' bootstrap capacitors are "
             "charged only in hold, so they are not charged to VDD when the first frame is "
             "sampled. Later results are valid.", ""]
    text += ["The clock of each corner run of the adc bench:", ""]
    clock_rows = []
    for corner in corners:
        deck = run.folder / "spec" / "adc" / corner / "adc.sp"
        if not deck.is_file():
            clock_rows.append([corner] + [NOT_RUN] * 4)
            continue
        clock = clock_of(deck)
        clock_rows.append([corner, f"{show(clock['period'] * 1e9)} ns",
                           f"{show(100 * clock['high'] / clock['period'], 3)}%",
                           f"{show((clock['period'] - clock['high']) * 1e9)} ns",
                           f"{show(clock['high'] * 1e9)} ns"])
    text += table(["corner", "CLK period", "duty", "decision (CLK low)", "DAC step (CLK high)"],
                  clock_rows)
    text += [""]

    # TEST MODE
    text += ["## Test mode", "",
             "TM is taken at the rising edge that starts a frame and holds for that frame. At "
             f"DTEST = {1 << (bits - 1)} every element stays at VCM, so the decisions carry the "
             "comparator offset and the sampler's differential error and nothing of the DAC.", ""]
    text += table(["cycle", "rising edge", "falling edge"], [
        ["0", "TM taken. DOUT[0] takes decision 0 of the last frame, EOC rises, smp rises", ""],
        ["1", "", "smp falls, no decision during sampling"],
        ["2", "the DAC moves to DTEST and stays there", "cclk rises, first decision"],
        [f"3 to {last_cycle}", f"DOUT[0] takes the last decision, DOUT[{bits - 1}:1] stay low",
         "cclk rises, next decision"],
    ])
    text += [""]

    # SPECIFICATION ROWS
    text += ["## Specification rows", "",
             "Each row of the specification at every corner it names. The source says whether a "
             "figure comes from the model, the schematic or extracted layouts. A macro bench "
             "marked with the blocks it extracted simulates the other blocks as schematics. A blank "
             "cell is a corner that the row does not judge. The margin is the worst over the "
             "corners that ran, and a negative one is a miss. A figure marked \"run log\" was "
             "printed by its run but left out of values.csv, since another run of the row gave no "
             "value.", ""]
    spec_rows = []
    for result in results:
        row = result.row
        cells = [result.cells[c].text if c in result.cells else "" for c in corners]
        sources = sorted({cell.source for cell in result.cells.values() if cell.source})
        if not sources and (row.bench in MODEL_BENCHES or row.figure in MODEL_FIGURES):
            sources = ["model"]
        margins = [cell.margin for cell in result.cells.values() if cell.margin is not None]
        margin = f"{show(min(margins))} {row.unit}".strip() if margins else ""
        unit = f" ({row.unit})" if row.unit else ""
        spec_rows.append([row.name, row.figure + unit, ", ".join(sources), *cells,
                          row.limit_words(), margin, result.status])
    text += table(["row", "figure", "source", *corners, "limit", "worst margin", "status"],
                  spec_rows)
    reasons = [(result.row.name, result.pending) for result in results if result.pending]
    if reasons:
        text += ["", "Rows that stand in signoff/pending:", ""]
        text += [f"- {name}: {reason}" for name, reason in reasons]
    text += [""]

    # LINEARITY
    levels = {corner: level_lines(run.folder / "spec" / "adc" / corner / "command.log")
              for corner in corners if adc[corner] is not None}
    reference = next(iter(levels.values()), [])
    count = f"{len(reference)} DC levels" if reference else "its DC levels"
    text += ["## Linearity and model agreement", "",
             f"The adc bench converts {count} on the whole macro, then the model converts the "
             f"same held inputs with noise off. {macro_words(run.folder, 'adc')}", ""]
    text += table(["corner", "INL (LSB)", "gain error (%)", "offset (code)",
                   "model agreement (LSB)"],
                  [[corner, figure_or(adc[corner], "inl_lsb"),
                    figure_or(adc[corner], "gain_error_pct"),
                    figure_or(adc[corner], "offset_code", 7),
                    figure_or(adc[corner], "model_agree_lsb")] for corner in corners])
    if reference:
        text += ["", "Codes and model differences (model code, unrounded, less transistor code, "
                 "in LSB) at each level:", ""]
        level_rows = []
        for level in reference:
            cells = [f"{show(level.level_mv, 5)}"]
            for corner in corners:
                found = [index for index, other in enumerate(levels.get(corner, []))
                         if other.level_mv == level.level_mv]
                if not found:
                    cells.append(NOT_RUN)
                    continue
                index = found[0]
                difference = adc[corner].get(f"model_diff_{index}_lsb")
                cells.append(f"{levels[corner][index].code}, "
                             + (f"{difference:+.3f}" if difference is not None else
                                f"model {NOT_RUN}"))
            level_rows.append(cells)
        text += table(["level (mV)", *[f"{corner} code, model difference" for corner in corners]],
                      level_rows)
    text += ["", f"![Codes and INL at each level, adc bench at {typical}]({plots['transfer']})", ""]

    # POWER
    parts = [("power_vdd_uw", "VDD"), ("power_vref_uw", "VREF"), ("power_vcm_uw", "VCM"),
             ("power_analog_uw", "analog"), ("power_logic_uw", "logic (OpenSTA)"),
             ("power_uw", "total")]
    text += ["## Power", "",
             "Mean power over the conversions of the adc bench, in uW. A pin that returns "
             "charge counts as zero. The logic power is OpenSTA's report_power on the routed "
             "sar_ctrl (build/flow) with its extracted parasitics and the activity of the same "
             "run.", ""]
    text += table(["corner", *[words for _, words in parts]],
                  [[corner, *[figure_or(adc[corner], name) for name, _ in parts]]
                   for corner in corners])
    text += [""]

    # SNDR
    sndr = {corner: run.log("sndr", corner) for corner in corners}
    sndr_corners = [corner for corner in corners if sndr[corner] is not None or any(
        row.bench == "sndr" and corner in row.corners for row in rows)]
    lines = []
    for figures in sndr.values():
        lines += [name for name in figures or {} if name.startswith("line_") and name not in lines]
    records = [sndr_record(run.folder / "spec" / "sndr" / corner / "command.log",
                           conditions[corner].get("vref")) for corner in sndr_corners
               if sndr[corner] is not None]
    record = (f"a {records[0][1]} sine near Nyquist over {records[0][0]} capacitor mismatch draws"
              if records else "a sine near Nyquist over its capacitor mismatch draws")
    text += ["## SNDR from the model", "",
             "The sndr bench runs the blocks at the corner, takes the comparator's offset and "
             "noise, the sampler's on-resistance and kT/C and the top plate's charge against "
             f"voltage from them, and converts {record}. The budget lines are of the worst draw, "
             "in mV rms.", ""]
    sndr_rows = [[words, *[figure_or(sndr[corner], name) for corner in sndr_corners]]
                 for name, words in [("sndr_db", "SNDR, worst draw (dB)"),
                                     ("sndr_median_db", "SNDR, median draw (dB)"),
                                     ("sndr_budget_db", "SNDR from the budget lines (dB)")]]
    sndr_rows += [[LINE_WORDS.get(name, name[len("line_"):-len("_mv")].replace("_", " ")),
                   *[figure_or(sndr[corner], name) for corner in sndr_corners]] for name in lines]
    text += table(["figure", *sndr_corners], sndr_rows)
    text += ["", f"![Spectrum of the worst draw, model, slow corner]({plots['spectrum']})", ""]

    # COMPARATOR
    figures = run.comparator.get("figures", {}) if run.comparator else {}
    checks = run.comparator.get("checks", {}) if run.comparator else {}
    text += ["## Comparator", "",
             f"The comparator's own sign-off run "
             f"(`{project_folder(run.comparator_folder)}`) gives:", ""]
    text += table(["figure", "value"], [
        ["area", f"{show(figures['comparator.area_um2'])} um2"
         if "comparator.area_um2" in figures else NOT_RUN],
        ["extracted wiring capacitance", f"{show(figures['comparator.wiring_fF'])} fF"
         if "comparator.wiring_fF" in figures else NOT_RUN],
        ["DRC", checks.get("drc", {}).get("status", NOT_RUN)],
        ["LVS", checks.get("lvs", {}).get("status", NOT_RUN)],
    ])
    noise = {corner: run.log("cmp_noise", corner, "post.log") for corner in corners}
    text += ["", "The noise is an estimate: .noise at each preamp phase's operating point, "
             "integrated over 1/(2T) of that phase, with the phases added in power by their share "
             "of the signal at the latch (cmp_noise).", ""]
    text += table(["corner", "noise (mV rms)", "PMOS phase (mV rms)", "NMOS phase (mV rms)",
                   "PMOS share (%)", "source"],
                  [[corner, figure_or(noise[corner], "noise_mv"),
                    figure_or(noise[corner], "pmos_noise_mv"),
                    figure_or(noise[corner], "nmos_noise_mv"),
                    figure_or(noise[corner], "pmos_share_pct"),
                    deck_source(run.folder, "cmp_noise", corner)] for corner in corners])
    text += ["", f"![Preamp nodes through one decision]({plots['preamp']})", "",
             "The preamp plot is made by `make plot` from the cmp_wave bench at typical on the "
             "schematic, not from this run folder.", "",
             f"![Drawn comparator]({plots['layout']})", "",
             "The layout plot is made by `make plot` from build/gds/comparator.gds.", ""]

    text += array_section(run, corners, typical)

    # CPU TIME
    text += ["## CPU time", "",
             "The CPU time of each run, one ngspice thread a run, as the command benches print "
             "it (cpu_s). The decks print none."]
    if run.report is not None:
        seconds = run.report["checks"].get("spec", {}).get("seconds")
        text[-1] += (f" report.json gives {show(seconds)} s of wall time for the whole spec check "
                     "and no time for a single bench." if seconds is not None else
                     " report.json gives no time for a single bench.")
    text += [""]
    cpu_rows = []
    for bench in run.benches():
        cells = []
        for corner in corners:
            folders = run_folders(run.folder, bench, corner)
            if not folders:
                cells.append(NOT_RUN)
                continue
            times = []
            for folder in folders:
                log = folder / "command.log"
                found = log_figures(log) if log.is_file() else {}
                times.append(f"{show(found['cpu_s'])} s" if "cpu_s" in found else None)
            if all(time is None for time in times):
                cells.append("not recorded" + (f" ({len(folders)} samples)"
                                               if len(folders) > 1 else ""))
            else:
                cells.append(", ".join(time or "not recorded" for time in times))
        cpu_rows.append([bench, *cells])
    text += table(["bench", *corners], cpu_rows)
    text += [""]

    missing = [plot for plot in plots.values() if not (Path(output).parent / plot).is_file()]
    if missing:
        raise DatasheetError(f"plots missing beside {output}: {', '.join(missing)}")
    Path(output).write_text("\n".join(text))
    return commit, commit_source


def sndr_record(log, vref):
    """Draw count and input level of an sndr run, as its log states them."""
    text = need_file(log, "sndr command log").read_text(errors="replace")
    draws = len(re.findall(r"^# draw\s+\d+ ", text, re.MULTILINE))
    match = re.search(r"^# input ([0-9.]+) V peak differential", text, re.MULTILINE)
    if not draws or not match or not vref:
        raise DatasheetError(f"{log}: no draw lines, no input line or no VREF for the corner")
    return draws, f"{20 * math.log10(float(match.group(1)) / vref):.1f} dBFS"


def words_list(names):
    if len(names) < 2:
        return "".join(f"the {name}" for name in names)
    return ", ".join(f"the {name}" for name in names[:-1]) + f" and the {names[-1]}"


def macro_words(run, bench):
    """How the macro benches simulated the blocks, from the netlist of their first run."""
    for folder in sorted((run / "spec" / bench).glob("*")):
        if (folder / "cells.spice").is_file():
            cells = cells_of(folder / "cells.spice")
            drawn = sorted(name for name, extracted in cells.items() if extracted)
            drawn_words = " and ".join(f"the extracted {name}" for name in drawn)
            others = words_list(sorted(name for name in cells if name not in drawn))
            if drawn:
                return f"It simulates {drawn_words} with {others} as schematics."
            return f"It simulates {others} as schematics."
    return ""


def deck_source(run, bench, corner):
    for folder in run_folders(run, bench, corner):
        if (folder / "cells.spice").is_file():
            cells = cells_of(folder / "cells.spice")
            return "extracted" if cells.get("comparator") else "schematic"
    return ""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="run folder of signoff/donut_sar.toml")
    parser.add_argument("output")
    parser.add_argument("--comparator", help="run folder of signoff/comparator.toml "
                        "(default: comparator beside the run folder)")
    parser.add_argument("--transfer", default="adc_transfer.png")
    parser.add_argument("--spectrum", default="sndr_spectrum.png")
    parser.add_argument("--preamp", default="preamp_nodes.png")
    parser.add_argument("--layout", default="comparator_layout.png")
    arguments = parser.parse_args()

    comparator = arguments.comparator or Path(arguments.run).parent / "comparator"
    blocks = {name: Path(arguments.run).parent / name for name in ("cdac", "sampler")}
    plots = {"transfer": arguments.transfer, "spectrum": arguments.spectrum,
             "preamp": arguments.preamp, "layout": arguments.layout}
    try:
        run = Run(arguments.run, comparator, blocks)
        commit, source = write_datasheet(run, arguments.output, plots)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
    print(f"datasheet: {arguments.output} from run folder {arguments.run}, "
          f"{'commit ' + commit if commit else 'no commit'} ({source})")


if __name__ == "__main__":
    main()
