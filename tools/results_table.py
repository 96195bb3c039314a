#!/usr/bin/env python3
"""Print the README's results table from a sign-off run's spec/values.csv and spec/table.md, and from
the runs' own logs for rows that have a value at some corners only."""

import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def specification(paths):
    rows = {}
    for path in paths:
        for row in tomllib.loads(Path(path).read_text()).get("spec", []):
            rows[row["name"]] = row
    return rows


def limit(row):
    parts = [f"at least {row['min']:g}" if "min" in row else "", f"at most {row['max']:g}" if "max" in row else ""]
    text = ", ".join(part for part in parts if part)
    return text + (" (stretch)" if row.get("stretch") else "")


def crossings(row):
    """(label, where, run folder name, settings) of each supply and temperature crossing that a row's
    'at' sets, at each of its corners, with where and the folder in the words signoff writes them."""
    at = row.get("at", {})
    cases = [{}]
    for key in sorted(at):
        values = at[key] if isinstance(at[key], list) else [at[key]]
        cases = [{**case, key: value} for case in cases for value in values]
    found = []
    for corner in row.get("corners", CORNERS):
        for case in cases:
            where = " ".join([corner] + [f"{key}={value:g}" for key, value in case.items()])
            folder = "_".join([corner] + [f"{key}_{value:g}" for key, value in case.items()])
            words = [f"{corner} devices"] + [f"{case[key]:g} {unit}" for key, unit in (("vdd", "V"), ("temp", "C")) if key in case]
            found.append((", ".join(words), where, folder, case))
    return found


def where_key(where):
    """A corner name, or the whole 'corner key=value ...' of a run at a crossing that a row's 'at' sets."""
    words = where.replace(",", " ").split()
    if not words:
        return where
    return " ".join(words) if any("=" in word for word in words[1:]) else words[0]


def printed(folder, row, corner):
    """The figure that a run printed, for rows that signoff left without a value at some corner."""
    bench, name = row.get("figure", ".").split(".", 1)
    if "samples" in row:
        return sampled(folder / "spec" / bench, corner, name, row["samples"])
    run = folder / "spec" / bench / corner
    if not run.is_dir():
        return ""
    found = ""
    for log in ("run.log", "post.log", "command.log"):
        path = run / log
        if path.is_file():
            for match in re.finditer(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace"), re.M):
                found = f"{float(match[1]):.4g}"
    return found or "no figure"


def sampled(folder, corner, name, count):
    """How many mismatch runs printed the figure, and its range over them."""
    values = []
    for run in sorted(folder.glob(f"{corner}_sample_*")):
        for log in ("run.log", "post.log", "command.log"):
            path = run / log
            if path.is_file():
                found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace"), re.M)
                if found:
                    values.append(float(found[-1]))
    if not values:
        return "no figure"
    return f"{min(values):.4g} to {max(values):.4g} in {len(values)} of {count} samples"


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else "build/signoff/mestrack")
    values, table = folder / "spec" / "values.csv", folder / "spec" / "table.md"
    try:
        rows = list(csv.DictReader(values.open()))
        spec = specification(["signoff/mestrack.limits.toml", "signoff/mestrack.toml"])
        about = {row.get("about", ""): name for name, row in spec.items()}
        status = {}
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            status[about.get(cells[0], cells[0])] = cells[-1]
    except (OSError, csv.Error, IndexError, tomllib.TOMLDecodeError) as error:
        raise SystemExit(f"results_table: cannot read {folder}: {error}")
    figures, units, order = {}, {}, []
    for row in rows:
        name, where = row["row"], row["where"]
        corner = where_key(where)
        if name not in figures:
            order.append(name)
        units[name] = row["unit"]
        figures.setdefault(name, {}).setdefault(corner, []).append(float(row["value"]))
    print("| Row | Limit | " + " | ".join(CORNERS) + " | Unit | Status |")
    print("|---|---|" + "---|" * len(CORNERS) + "---|---|")
    order += [name for name in spec if name not in order]
    for name in [name for name in order if "at" not in spec.get(name, {})]:
        cells = []
        for corner in CORNERS:
            found = figures.get(name, {}).get(corner)
            if not found and name not in figures and corner in spec.get(name, {}).get("corners", CORNERS):
                cells.append(printed(folder, spec.get(name, {}), corner))
            elif not found:
                cells.append("")
            elif len(found) == 1:
                cells.append(f"{found[0]:.4g}")
            elif "statistic" in spec.get(name, {}):
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({spec[name]['statistic']})")
            else:
                cells.append(f"{min(found):.4g} to {max(found):.4g} ({len(found)} samples)")
        unit = units.get(name, spec.get(name, {}).get("unit", ""))
        print(f"| {name} | {limit(spec.get(name, {}))} | " + " | ".join(cells) + f" | {unit} | {status.get(name, '')} |")
    crossed = [name for name in order if "at" in spec.get(name, {})]
    if crossed:
        print()
        print("| Row | Devices and passives of | Supply | Temperature | Figure | Limit | Unit | Status |")
        print("|---|---|---|---|---|---|---|---|")
    for name in crossed:
        row = spec[name]
        for label, where, folder_name, case in crossings(row):
            found = figures.get(name, {}).get(where)
            cell = f"{found[0]:.4g}" if found else printed(folder, {"figure": row["figure"]}, folder_name)
            supply = f"{case['vdd']:g} V" if "vdd" in case else ""
            temperature = f"{case['temp']:g} C" if "temp" in case else ""
            print(f"| {name} | {where.split()[0]} | {supply} | {temperature} | {cell} | {limit(row)} | {row.get('unit', '')} | "
                  f"{status.get(name, '')} |")


if __name__ == "__main__":
    main(sys.argv)
