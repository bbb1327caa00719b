"""Reading a signoff report, its values table and run folders for the datasheet."""

import csv
import fnmatch
import json
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

VERDICTS = {"PASS", "OPEN", "PARTIAL", "FAIL", "ERROR"}

# unit of a row that names none, from the figure's suffix
SUFFIX_UNITS = {"mv": "mV", "uv": "uV", "db": "dB", "pct": "%", "us": "us", "ns": "ns", "ma": "mA", "deg": "deg"}

EXTRACTED = re.compile(r"^\* (\S+), extracted by (.+?)\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class ReportError(ValueError):
    pass


@dataclass
class Row:
    name: str
    figure: str
    about: str = ""
    unit: str = ""
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    statistic: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    def limit_text(self):
        unit = f" {self.unit}" if self.unit else ""
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}{unit}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}{unit}")
        text = " and ".join(parts) if parts else "reported"
        return f"{text} (stretch)" if self.stretch and parts else text


@dataclass
class Config:
    name: str
    rows: list
    benches: dict
    corners: list
    drawn: list


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


@dataclass
class Report:
    name: str
    verdict: str
    items: dict
    stretch: dict
    figures: dict
    checks: dict
    inputs: dict = field(default_factory=dict)

    @property
    def verdict_line(self):
        return f"SIGNOFF {self.verdict}"


def format_value(value, whole=False):
    """Three significant digits, or an integer where whole is set and the value is one."""
    if value == 0 or whole and value == round(value):
        return str(int(value))
    magnitude = abs(value)
    if magnitude >= 1000:
        return f"{value:,.0f}"
    digits = 2 - math.floor(math.log10(magnitude))
    if digits <= 0:
        return f"{value:.0f}"
    return f"{value:.{digits}f}"


def _read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None


def load_config(path, root=None):
    """Rows, benches, corners and drawn cells of a configuration, its included files first."""
    path = Path(path)
    root = Path(root) if root is not None else path.parent.parent
    data = _read_toml(path)
    parts = []
    include = data.get("include", [])
    for name in [include] if isinstance(include, str) else include:
        parts.append(_read_toml(root / name))
    parts.append(data)

    kind = next((part["kind"] for part in parts if "kind" in part), "")
    rows, benches, corners, drawn = [], {}, [], []
    for part in parts:
        for spec in part.get("spec", []):
            try:
                rows.append(Row(
                    name=spec["name"],
                    figure=spec["figure"],
                    about=spec.get("about", ""),
                    unit=spec.get("unit", ""),
                    minimum=spec.get("min"),
                    maximum=spec.get("max"),
                    stretch=bool(spec.get("stretch", False)),
                    statistic=spec.get("statistic", ""),
                ))
            except KeyError as error:
                raise ReportError(f"{path}: a [[spec]] has no {error.args[0]}") from None
        for bench in part.get("bench", []):
            benches[bench["name"]] = bench
        corners.extend(part.get("corner", []))
        for cell in part.get("cell", []):
            if cell.get("layout"):
                drawn.append(cell["name"])
        library = part.get("library", {})
        if kind == "analog" and library.get("layout"):
            drawn.extend(cell for cell in library.get("cells", []) if cell not in drawn)
    for row in rows:
        if not row.unit:
            suffix = row.figure.rsplit("_", 1)[-1].lower()
            row.unit = SUFFIX_UNITS.get(suffix, "")
    name = data.get("name", path.stem)
    return Config(name=name, rows=rows, benches=benches, corners=corners, drawn=drawn)


def read_pending(path):
    """Keys and reasons of a pending list, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise ReportError(f"{path}:{number}: a key with no reason")
        entries.append((fields[0], fields[1].strip()))
    return entries


def pending_reason(entries, key):
    for pattern, reason in entries:
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    try:
        data = json.loads(path.read_text())
        verdict = data["verdict"]
        checks = data["checks"]
        figures = data.get("figures", {})
        name = data["name"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ReportError(f"{path}: not a signoff report ({error})") from None
    if verdict not in VERDICTS:
        raise ReportError(f"{path}: unknown verdict {verdict!r}")
    if not isinstance(checks, dict):
        raise ReportError(f"{path}: checks is not a table")

    items, stretch = {}, {}
    spec = checks.get("spec")
    if spec is not None:
        for item in spec.get("items", []):
            items[item["name"]] = item
        for note in spec.get("notes", []):
            found = re.match(r"stretch row (\w+), ([^:]+):", note)
            if found:
                stretch[found.group(1)] = found.group(2)
    return Report(name=name, verdict=verdict, items=items, stretch=stretch,
                  figures=figures, checks=checks, inputs=data.get("inputs", {}))


def read_values(path):
    """Every value of values.csv, by row name, in file order."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise ReportError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, 2):
            if not fields:
                continue
            if len(fields) != 5:
                raise ReportError(f"{path}:{number}: expected 5 fields, found {len(fields)}")
            try:
                value = float(fields[2])
            except ValueError:
                raise ReportError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
            if not math.isfinite(value):
                raise ReportError(f"{path}:{number}: value {fields[2]!r} is not finite")
            values.setdefault(fields[0], []).append(Value(fields[1], value, fields[3], fields[4]))
    if not values:
        raise ReportError(f"{path}: no values")
    return values


def worst(values, minimum=None, maximum=None):
    """The value nearest to failing its limit."""
    if not values:
        raise ReportError("no values to pick a worst from")
    if minimum is None and maximum is None:
        if len(values) == 1:
            return values[0]
        raise ReportError("several values and no limit to pick a worst by")

    def margin(entry):
        margins = []
        if minimum is not None:
            margins.append(entry.value - minimum)
        if maximum is not None:
            margins.append(maximum - entry.value)
        return min(margins)
    return min(values, key=margin)


def spread(values):
    """The lowest and the highest of several values, for a row with no limit to pick a worst by."""
    if len(values) < 2:
        raise ReportError("a spread needs two values or more")
    ordered = sorted(values, key=lambda entry: entry.value)
    return ordered[0], ordered[-1]


def run_folder(spec_folder, bench, where):
    return Path(spec_folder) / bench / re.sub(r"[ =]", "_", where)


def netlist_of(spec_folder, bench, drawn):
    """Drawn cells that a bench simulated extracted, and whether it held other blocks.

    Every run folder of the bench must agree, because a row takes its worst
    from any of them.
    """
    folders = sorted(p for p in (Path(spec_folder) / bench).glob("*") if (p / "cells.spice").is_file())
    if not folders:
        raise ReportError(f"{Path(spec_folder) / bench}: no run folder with cells.spice")
    seen = set()
    for folder in folders:
        extracted, others = {}, False
        for line in (folder / "cells.spice").read_text().splitlines():
            found = EXTRACTED.match(line)
            if found and found.group(1) in drawn:
                extracted[found.group(1)] = found.group(2)
                continue
            found = SUBCKT.match(line)
            if found and found.group(1) not in drawn:
                others = True
        seen.add((tuple(sorted(extracted.items())), others))
    if len(seen) != 1:
        raise ReportError(f"{Path(spec_folder) / bench}: run folders differ in what is extracted")
    extracted, others = seen.pop()
    return dict(extracted), others


def netlist_text(row, values, spec_folder, drawn):
    if row.figure.startswith("model."):
        return "model"
    if not values:
        return ""
    marked = sorted({value.netlist for value in values})
    extracted, others = netlist_of(spec_folder, row.bench, drawn)
    if not extracted:
        return ", ".join(marked)
    text = "extracted " + ", ".join(extracted)
    if others:
        text += ", other blocks schematic"
    if marked != ["layout"]:
        text += f" (report: {', '.join(marked)})"
    return text


def status_text(row, run, pending):
    if row.name in run.items:
        item = run.items[row.name]
        if item["status"] == "pass":
            return "met"
        key = f"{run.name}:spec:{row.name}"
        reason = pending_reason(pending, key) or item.get("pending")
        if reason:
            return f"open: {reason}"
        return f"**failed**: {item.get('text', '')}"
    if row.name in run.stretch:
        phrase = run.stretch[row.name].split(" on the ")[0]
        return "reported" if phrase == "measured" else f"{phrase} (stretch)"
    raise ReportError(f"{run.name}: the report has no status for row {row.name}")


def result_rows(config, run, values, spec_folder, pending, levels=None):
    """Datasheet rows of a run.

    levels gives, for each bench that simulates no corner, its netlist level
    and the text of its corner column; such a bench missing from it fails.
    """
    rows = []
    levels = levels or {}
    for row in config.rows:
        logic = "no_corners" in config.benches.get(row.bench, {})
        if logic and row.bench not in levels:
            raise ReportError(f"{config.name}: bench {row.bench} simulates no corner, and no netlist level is given for it")
        entries = values.get(row.name, [])
        value, where = "not measured", ""
        if entries and row.minimum is None and row.maximum is None and len(entries) > 1:
            low, high = spread(entries)
            figure = run.figures.get(f"spec.{row.name}")
            if figure is not None and not any(math.isclose(entry.value, figure, rel_tol=1e-6, abs_tol=1e-12)
                                              for entry in entries):
                raise ReportError(f"{run.name}: report.json gives {figure} for {row.name}, not among values.csv")
            whole = row.unit in ('', 'flag')
            value = f"{format_value(low.value, whole=whole)} to {format_value(high.value, whole=whole)} {row.unit}".strip()
            where = f"{low.where} to {high.where} ({len(entries)} values)"
        elif entries:
            chosen = worst(entries, row.minimum, row.maximum)
            figure = run.figures.get(f"spec.{row.name}")
            if figure is not None and not math.isclose(chosen.value, figure, rel_tol=1e-6, abs_tol=1e-12):
                raise ReportError(f"{run.name}: values.csv gives {chosen.value} for {row.name}, report.json {figure}")
            value = f"{format_value(chosen.value, whole=row.unit in ('', 'flag'))} {row.unit}".strip()
            where = chosen.where if len(entries) == 1 else f"{chosen.where} (worst of {len(entries)})"
        if logic:
            netlist, corner_text = levels[row.bench]
            where = corner_text if entries else ""
        else:
            netlist = netlist_text(row, entries, spec_folder, config.drawn)
        rows.append([row.about or row.name, row.limit_text(), value, where, netlist,
                     status_text(row, run, pending), f"{config.name}, {row.bench}"])
    return rows


def read_columns(path, names):
    """A text table of len(names) numeric columns under one header line that starts with #.

    The header names the columns, and may end in a description after a comma,
    as the model bench writes it: "# frequency_hz power_dbfs, model, -6 dBFS sine".
    """
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines or not lines[0].startswith("#"):
        raise ReportError(f"{path}: no header line starting with #")
    header = lines[0].lstrip("#").split(",")[0].split()
    if header != list(names):
        raise ReportError(f"{path}: header {header}, expected {list(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.replace(",", " ").split()
        if len(fields) != len(names):
            raise ReportError(f"{path}:{number}: expected {len(names)} columns, found {len(fields)}")
        try:
            rows.append([float(f) for f in fields])
        except ValueError:
            raise ReportError(f"{path}:{number}: not numbers") from None
    if len(rows) < 2:
        raise ReportError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ReportError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ReportError(f"{path}: first column does not rise")
    return {name: data[:, index] for index, name in enumerate(names)}


def read_log_figures(path):
    """Figures printed as 'name = number' in a command log."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    figures = {}
    for line in path.read_text().splitlines():
        found = FIGURE_LINE.match(line)
        if not found:
            continue
        try:
            figures[found.group(1)] = float(found.group(2))
        except ValueError:
            raise ReportError(f"{path}: {found.group(1)} = {found.group(2)!r} is not a number") from None
    return figures
