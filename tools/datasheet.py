#!/usr/bin/env python3
"""Tables of doc/datasheet.rst from one sign-off run folder of signoff/mestrack.toml."""

import argparse
import csv
import datetime
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from results_table import crossings, limit, specification, where_key

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CONFIGURATION = [ROOT / "signoff" / "mestrack.limits.toml", ROOT / "signoff" / "mestrack.toml"]
PENDING = ROOT / "signoff" / "pending"
STRESS_FIGURES = ("stress_margin_mv", "junction_forward_mv")

# a deck's figures are in run.log and its post script's in post.log, a command bench's in command.log
LOGS = ("run.log", "post.log", "command.log")
NOT_RUN, NOT_MEASURED = "not run", "not measured"

# model figures set against the transistor benches at the same corner
COMPARED = (
    ("SFDR at 8.125 MHz, noise off", "dBc", "model_sfdr_dbc", "fft", "sfdr_dbc"),
    ("SNDR at 8.125 MHz, noise off", "dB", "model_sndr_8mhz_db", "fft", "sndr_db"),
    ("Gain", "dB", "model_gain_db", "fft", "gain_db"),
    ("Settling error 10 ns into hold", "mV", "model_settle_error_mv", "step", "settle_error_mv"),
)


class DatasheetError(Exception):
    pass


@dataclass
class Figure:
    """A row's values at one corner, or why there are none."""

    values: list = field(default_factory=list)
    missing: str = ""
    samples: int = 0


@dataclass
class Run:
    folder: Path
    commit: str
    date: str
    verdict: str
    corners: list
    spec: dict
    values: dict
    status: dict
    pending: dict
    extracted_core: bool

    @property
    def name(self):
        return f"sign-off run of commit {self.commit} on {self.date}"


def number_text(value):
    return f"{value:.4g}"


def sentence(text):
    return text[:1].upper() + text[1:]


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's report ({error.strerror})")
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: the run's report is not valid JSON ({error})")
    if not isinstance(report, dict) or "verdict" not in report or not isinstance(report.get("checks"), dict):
        raise DatasheetError(f"{path}: the run's report holds no verdict or checks")
    return report, path


def read_values(folder):
    """values.csv as {row: {corner: [values]}}, with a plain error on any line that does not parse."""
    path = folder / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's values ({error.strerror})")
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
        raise DatasheetError(f"{path}: the header is not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(reader, start=2):
        try:
            value = float(line["value"])
            corner = where_key(line["where"])
            if not corner.split():
                raise ValueError("no corner")
        except (TypeError, ValueError, IndexError, AttributeError):
            raise DatasheetError(f"{path}: line {number} does not parse: {line}")
        if not math.isfinite(value) or not line["row"] or None in line:
            raise DatasheetError(f"{path}: line {number} does not parse: {line}")
        values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def read_status(folder, spec):
    """Status words of spec/table.md by row name, without signoff's 'on the schematic'."""
    path = folder / "spec" / "table.md"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the run's table ({error.strerror})")
    about = {row.get("about", name): name for name, row in spec.items()}
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) < 8:
            raise DatasheetError(f"{path}: line does not parse: {line}")
        status[about.get(cells[0], cells[0])] = cells[-1].replace(" on the schematic", "")
    return status


def read_pending(report):
    """Rows of the spec check that an open item of signoff/pending covers."""
    items = report["checks"].get("spec", {}).get("items", [])
    return {item["name"].split("/")[0]: item["pending"] for item in items if "pending" in item}


def corners_of_limits(paths):
    corners = []
    for path in paths:
        try:
            corners += [entry["name"] for entry in tomllib.loads(Path(path).read_text()).get("corner", [])]
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: cannot read the corners ({error})")
    if not corners:
        raise DatasheetError("the configuration defines no corner")
    return corners


def load(folder, commit, date=None, configuration=CONFIGURATION):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    report, report_path = read_report(folder)
    try:
        spec = specification(configuration)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read the configuration: {error}")
    if date is None:
        date = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc).date().isoformat()
    netlists = folder / "netlists"
    extracted = (netlists / "sampler.spice").is_file() and not (netlists / "sampler.schematic.spice").is_file()
    return Run(folder, commit, date, report["verdict"], corners_of_limits(configuration), spec, read_values(folder),
               read_status(folder, spec), read_pending(report), extracted)


def printed(paths, name):
    """The last 'name = number' that any of the logs printed, or None."""
    found = None
    for path in paths:
        if path.is_file():
            for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"), re.M):
                try:
                    found = float(match[1])
                except ValueError:
                    found = None
    return found if found is not None and math.isfinite(found) else None


def logs(folder):
    return [folder / name for name in LOGS]


def bench_figure(folder, bench, corner, name):
    """A figure printed by one run, as a Figure that says why it is missing."""
    run = Path(folder) / "spec" / bench / corner
    if not run.is_dir():
        return Figure(missing=NOT_RUN)
    value = printed(logs(run), name)
    return Figure([value]) if value is not None else Figure(missing=NOT_MEASURED)


def row_corners(run, row):
    return row.get("corners", run.corners)


def figures(run, name):
    """{corner: Figure} of a row, from values.csv or, where signoff gave the row no value, from the run logs."""
    row = run.spec[name]
    bench, quantity = row["figure"].split(".", 1)
    found = {}
    if "at" in row:
        # a row run at each supply and temperature crossing: one figure per crossing, named by its label
        for label, where, folder_name, _ in crossings(row):
            listed = run.values.get(name, {}).get(where)
            found[label] = Figure(list(listed)) if listed else bench_figure(run.folder, bench, folder_name, quantity)
        return found
    for corner in row_corners(run, row):
        listed = run.values.get(name, {}).get(corner)
        if listed:
            found[corner] = Figure(list(listed), samples=row.get("samples", 0))
        elif "samples" in row:
            folders = sorted((run.folder / "spec" / bench).glob(f"{corner}_sample_*"))
            values = [printed(logs(one), quantity) for one in folders]
            values = [value for value in values if value is not None]
            found[corner] = Figure(values, "" if values else NOT_MEASURED if folders else NOT_RUN, row["samples"])
        else:
            found[corner] = bench_figure(run.folder, bench, corner, quantity)
    return found


def extremes(found, corners):
    """(least, corner) and (greatest, corner) over the corners that have a figure, or None."""
    pairs = [(value, corner) for corner in corners if corner in found for value in found[corner].values]
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[0]), max(pairs, key=lambda pair: pair[0])


def missing_word(found):
    words = {figure.missing for figure in found.values() if figure.missing}
    return NOT_RUN if words == {NOT_RUN} else NOT_MEASURED


def supply_ramp_s(run, bench):
    """The supply ramp time that a ramp bench's deck sets (.param ramp=...), read from the deck that
    the run simulated at its first corner that has one, or None for a bench without a ramp."""
    from mestrack import netlist
    for corner in run.corners:
        deck = run.folder / "spec" / bench / corner / "run.sp"
        if not deck.is_file():
            continue
        for line in deck.read_text(errors="replace").splitlines():
            match = re.match(r"(?i)\s*\.param\b.*\bramp\s*=\s*(\S+)", line)
            if match:
                return netlist.number(match[1])
        return None
    return None


def ramp_remark(run, name):
    """'supply ramp of 1 us from 0 V' for a row of a ramp bench, or ''."""
    ramp = supply_ramp_s(run, run.spec[name]["figure"].split(".", 1)[0])
    return f"supply ramp of {number_text(ramp * 1e6)} us from 0 V" if ramp else ""


def summary(run, name):
    """Min, typ, max cells and the remark of a row."""
    row, found = run.spec[name], figures(run, name)
    corners = list(found) if "at" in row else row_corners(run, row)
    ends = extremes(found, corners)
    if ends is None:
        word = missing_word(found)
        return word, word, word, ""
    (low, low_corner), (high, high_corner) = ends
    remarks = [f"{figure.missing} at {corner}" for corner, figure in found.items() if figure.missing]
    remarks = [remark for remark in [ramp_remark(run, name)] if remark] + remarks
    if "samples" in row:
        figure = found.get("tt") or next(iter(found.values()))
        if "statistic" in row and len(figure.values) == 2:
            typ = number_text(sum(figure.values) / 2)
            remarks.insert(0, f"mean and {row['statistic']} of {row['samples']} samples")
        elif figure.values:
            typ = number_text(sum(figure.values) / len(figure.values))
            remarks.insert(0, f"mean and range of {len(figure.values)} of {row['samples']} samples")
        else:
            typ = figure.missing
        return number_text(low), typ, number_text(high), "; ".join(remarks)
    if "tt" not in corners:
        typ = "n/a"
        if "at" in row:
            remarks.insert(0, f"over {len(found)} crossings")
    elif found["tt"].values:
        typ = number_text(found["tt"].values[0])
    else:
        typ = found["tt"].missing
    return f"{number_text(low)} ({low_corner})", typ, f"{number_text(high)} ({high_corner})", "; ".join(remarks)


def netlist_of(run, name):
    bench = run.spec[name]["figure"].split(".")[0]
    core = "extracted core" if run.extracted_core else "schematic"
    if bench != "model":
        return core
    if run.spec[name]["figure"].endswith("stress_margin_mv"):
        return f"{core}, model's block decks"
    return "model"


def status_of(run, name):
    words = run.status.get(name, "not in the run")
    if name in run.pending:
        words += ", open item"
    return words


def list_table(title, header, rows, widths=None):
    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(map(str, widths))}")
    lines.append("")
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell if str(cell) else ' '}")
    return lines


def characteristics(run):
    rows = []
    for name, row in run.spec.items():
        if row["figure"].split(".", 1)[1] in STRESS_FIGURES:
            continue
        low, typ, high, remark = summary(run, name)
        parameter = sentence(row.get("about", name)) + (f" ({remark})" if remark else "")
        rows.append([name, parameter, low, typ, high, row.get("unit", ""), limit(row), netlist_of(run, name), status_of(run, name)])
    header = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Specification's limit", "Netlist", "Status"]
    return list_table(f"Electrical characteristics, {run.name}", header, rows, [8, 26, 10, 8, 10, 5, 12, 9, 12])


def worst_case(run, name):
    """The device, terminal pair and time that the worst run of a stress or junction row names."""
    row = run.spec[name]
    bench, quantity = row["figure"].split(".", 1)
    label = "stress" if quantity == "stress_margin_mv" else "junction"
    cases = []
    for corner in row_corners(run, row):
        folders = sorted((run.folder / "spec" / bench).glob(f"{corner}_sample_*")) if "samples" in row else [run.folder / "spec" / bench / corner]
        for folder in folders:
            value = printed(logs(folder), quantity)
            if value is None:
                continue
            text = "".join(path.read_text(errors="replace") for path in logs(folder) if path.is_file())
            match = re.search(rf"^{label} worst: (.+)$", text, re.M)
            cases.append((value, folder.name, match[1].strip() if match else "no device named"))
    if not cases:
        return missing_word(figures(run, name))
    pick = min if quantity == "stress_margin_mv" else max
    value, where, words = pick(cases, key=lambda case: case[0])
    return f"{words}, at {where}"


def stress(run):
    rows = []
    for name, row in run.spec.items():
        if row["figure"].split(".", 1)[1] not in STRESS_FIGURES:
            continue
        low, typ, high, remark = summary(run, name)
        rows.append([name, sentence(row.get("about", name)) + (f" ({remark})" if remark else ""), low, typ, high, row.get("unit", ""),
                     limit(row), worst_case(run, name), netlist_of(run, name), status_of(run, name)])
    header = ["Row", "Parameter", "Min", "Typ", "Max", "Unit", "Specification's limit", "Worst case", "Netlist", "Status"]
    return list_table(f"Oxide stress and junction bias, {run.name}", header, rows, [8, 20, 9, 7, 9, 5, 9, 19, 7, 9])


def comparison(run):
    rows = []
    core = "extracted core" if run.extracted_core else "schematic"
    for corner in run.corners:
        for label, unit, model_name, bench, name in COMPARED:
            model = bench_figure(run.folder, "model", corner, model_name)
            transistors = bench_figure(run.folder, bench, corner, name)
            cells = [number_text(figure.values[0]) if figure.values else figure.missing for figure in (model, transistors)]
            if model.values and transistors.values:
                difference = number_text(model.values[0] - transistors.values[0])
            else:
                difference = "n/a"
            rows.append([corner, label, cells[0], cells[1], difference, unit])
    header = ["Corner", "Figure", "Model", f"Transistors, {core}", "Model less transistors", "Unit"]
    return list_table(f"Model against transistors, {run.name}", header, rows, [8, 30, 12, 16, 14, 6])


UNWEIGHTED_HOLD_NOISE = "output noise in hold, unweighted (V rms, not a parameter)"


def model_parameters(run):
    table = {}
    for corner in run.corners:
        text = "".join(path.read_text(errors="replace") for path in logs(run.folder / "spec" / "model" / corner) if path.is_file())
        for key, block, value in re.findall(r"^parameter (\S+) from the (\S+) block: (.+)$", text, re.M):
            value = value.strip()
            if value.startswith("[") and value.endswith("]"):
                # a list parameter, such as the transfer's coefficients c0 to c5, is a row for each term
                terms = [term.strip() for term in value[1:-1].split(",")]
                pairs = [(f"{key}{index}", term) for index, term in enumerate(terms)]
            else:
                pairs = [(key, value)]
            for name, term in pairs:
                try:
                    term = number_text(float(term))
                except ValueError:
                    raise DatasheetError(f"model parameter {name} at {corner} does not parse: {term!r}")
                table.setdefault((name, block), {})[corner] = term
        # the hold noise deck also prints the output noise before the next stage's weighting, which a
        # next stage that samples at its full bandwidth sees; it is a row of the table but not a parameter
        for value in re.findall(r"^noise_hold: (\S+) uV rms at the outputs", text, re.M):
            try:
                term = number_text(float(value) * 1e-6)
            except ValueError:
                raise DatasheetError(f"unweighted hold noise at {corner} does not parse: {value!r}")
            table.setdefault((UNWEIGHTED_HOLD_NOISE, "noise_hold"), {})[corner] = term
    header = ["Parameter", "Block deck", *run.corners]
    if not table:
        return list_table(f"Model parameters, {run.name}", header, [["no parameter", NOT_RUN, *[NOT_RUN] * len(run.corners)]])
    rows = []
    for (key, block), values in table.items():
        missing = [NOT_RUN if not (run.folder / "spec" / "model" / corner).is_dir() else NOT_MEASURED for corner in run.corners]
        rows.append([key.replace("_", r"\_"), block, *[values.get(corner, word) for corner, word in zip(run.corners, missing)]])
    return list_table(f"Model parameters, {run.name}", header, rows)


def layout(run):
    """Size of the drawn core from the run's own flattened GDS, wiring capacitance from its extracted netlist."""
    gds = run.folder / "cells" / "sampler" / "flat.gds"
    netlist = run.folder / "netlists" / "sampler.spice"
    rows = []
    if gds.is_file():
        import klayout.db

        drawing = klayout.db.Layout()
        drawing.read(str(gds))
        box = drawing.top_cell().dbbox()
        rows.append(["Size", f"{box.width():.1f} um by {box.height():.1f} um, {box.area():,.0f} um2"])
    else:
        rows.append(["Size", f"{NOT_RUN}, the run holds no drawn core"])
    if netlist.is_file():
        total = 0.0
        for line in netlist.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) == 4 and words[0][0] in "cC":
                match = re.fullmatch(r"([-+0-9.eE]+)([fp]?)", words[3])
                if not match:
                    raise DatasheetError(f"{netlist}: capacitor line does not parse: {line}")
                total += float(match[1]) * {"f": 1.0, "p": 1e3, "": 1e15}[match[2]]
        rows.append(["Wiring capacitance in the extracted netlist", f"{total:.1f} fF"])
    else:
        rows.append(["Wiring capacitance in the extracted netlist", NOT_RUN])
    return list_table(f"Drawn core, {run.name}", ["Quantity", "Value"], rows, [40, 60])


# clock phases against the clk pin, read from the fft bench's waves at each corner
PHASE_EDGES = (
    ("p1e falls", "xdut.p1e", False, False),
    ("p1 falls", "xdut.p1", False, False),
    ("p2 rises", "xdut.p2", True, False),
    ("p2 falls", "xdut.p2", False, True),
    ("p1e rises", "xdut.p1e", True, True),
    ("p1 rises", "xdut.p1", True, True),
)


def phase_delays(time, nodes, vdd):
    """Median delay of each phase edge after the clk edge that starts it, in seconds."""
    from mestrack import post

    clock = {rising: post.crossings(time, nodes["clk"], vdd / 2, rising) for rising in (False, True)}
    delays = {}
    for label, name, rising, after_rise in PHASE_EDGES:
        edges = post.crossings(time, nodes[name], vdd / 2, rising)
        found = post.delays_after(clock[after_rise], edges, -0.2e-9, 5e-9)
        if len(found) < 4:
            raise DatasheetError(f"{label}: only {len(found)} edges follow a clk edge")
        delays[label] = float(numpy.median(found))
    return delays


def phases(run):
    from mestrack import raw

    rows = [[label] for label, *_ in PHASE_EDGES]
    for corner in run.corners:
        waves = run.folder / "spec" / "fft" / corner / "waves.raw"
        if not waves.is_file():
            for row in rows:
                row.append(NOT_RUN)
            continue
        try:
            names, data = raw.read(waves)
            nodes = {name: raw.vector(names, data, name) for name in ("clk", "xdut.p1e", "xdut.p1", "xdut.p2")}
        except raw.RawError as error:
            raise DatasheetError(f"{waves}: {error}")
        vdd = float(numpy.max(nodes["clk"]))
        delays = phase_delays(data[:, 0], nodes, vdd)
        for row, (label, *_) in zip(rows, PHASE_EDGES):
            row.append(f"{delays[label] * 1e12:.0f}")
    return list_table(f"Phase edges after the clk edge that starts them (ps), fft bench, {run.name}",
                      ["Edge", *run.corners], rows)


def open_items(path=PENDING):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read the open items ({error.strerror})")
    rows = []
    for line in lines:
        if not line.strip():
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: row without a reason: {line}")
        rows.append([key.replace("*", r"\*"), sentence(reason.strip()).replace("*", r"\*")])
    return list_table("Open items", ["Item", "State"], rows, [22, 78])


def summary_text(run):
    core = ("the sampler simulated from its extracted layout and the other blocks from their schematics"
            if run.extracted_core else "every block simulated from its schematic")
    return [f"The figures below come from the {run.name}, with {core}. Its verdict was SIGNOFF {run.verdict}."]


BLOCKS = {
    "run": summary_text,
    "characteristics": characteristics,
    "stress": stress,
    "comparison": comparison,
    "model_parameters": model_parameters,
    "layout": layout,
    "phases": phases,
    "open_items": lambda run: open_items(),
}


def generate(run, names=BLOCKS):
    return {name: "\n".join(BLOCKS[name](run)) for name in names}


def replace_blocks(text, blocks, tool, source):
    """Rewrite each named block between its begin and end comments; every name must be present once."""
    for name, body in blocks.items():
        pattern = re.compile(rf"^\.\. begin generated {re.escape(name)}\b.*?^\.\. end generated {re.escape(name)}$", re.M | re.S)
        if len(pattern.findall(text)) != 1:
            raise DatasheetError(f"the document needs exactly one block '.. begin generated {name}' ... '.. end generated {name}'")
        begin = f".. begin generated {name}, written by {tool} from the {source}, edit the generator and not this block"
        text = pattern.sub(lambda match: f"{begin}\n\n{body}\n\n.. end generated {name}", text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="tables of the datasheet from a sign-off run folder")
    parser.add_argument("folder", help="the run folder of signoff/mestrack.toml, for example build/signoff/mestrack")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--date", help="the run's date (default: the date of its report.json)")
    parser.add_argument("--write", metavar="FILE", help="rewrite the generated blocks of this document in place")
    options = parser.parse_args(argv)
    try:
        run = load(options.folder, options.commit, options.date)
        blocks = generate(run)
        if options.write:
            path = Path(options.write)
            path.write_text(replace_blocks(path.read_text(), blocks, "tools/datasheet.py", run.name))
        else:
            for name, body in blocks.items():
                print(f".. begin generated {name}\n\n{body}\n\n.. end generated {name}\n")
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
