"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from ngspice DC sweeps at each corner.

Each row is one gate voltage of a 1 um wide, single-finger device with its source on the bulk and its
drain at half the corner's supply. Quantities are per micrometre of width.
"""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy

from mestrack import kit

LENGTHS_UM = (0.13, 0.2, 0.3, 0.5, 1.0, 2.0)
DEVICES = ("nmos", "pmos")
QUANTITIES = ("ids", "gm", "gds", "cgg", "vth", "vdss")
COLUMNS = ("device", "l_um", "vgs", "vds", "id_per_w", "gm_id", "gm_gds", "ft_hz", "vth", "vdsat")
BODY_COLUMNS = ("device", "l_um", "vsb", "vth")
STEP_V = 0.01


def instance(device, index):
    return f"n.x{device[0]}{index}.nsg13_lv_{device}"


def deck(corner):
    vdd = corner["vdd"]
    lines = [f"* gm/id sweep at {corner['name']}", *kit.model_lines(corner), f".temp {corner['temp']}",
             f"vgate gate 0 0", "egate gaten 0 gate 0 -1", f"vdrain drain 0 {vdd / 2}", f"vdrainp drainp 0 {-vdd / 2}"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        for device in DEVICES:
            drain, gate = ("drain", "gate") if device == "nmos" else ("drainp", "gaten")
            junction = 0.34 * 1.0
            lines.append(f"x{device[0]}{index} {drain} {gate} 0 0 sg13_lv_{device} w=1u l={length}u "
                         f"as={junction:.3f}p ad={junction:.3f}p ps=2.68u pd=2.68u")
            saves += [f"@{instance(device, index)}[{quantity}]" for quantity in QUANTITIES]
    lines += [".control", "save " + " ".join(saves), f"dc vgate 0 {vdd} {STEP_V}",
              "wrdata sweep.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body_deck(corner):
    """Threshold against source-bulk voltage: the bulk is swept away from the grounded source."""
    vdd = corner["vdd"]
    lines = [f"* threshold sweep at {corner['name']}", *kit.model_lines(corner), f".temp {corner['temp']}",
             "vbulk bulk 0 0", "ebulk bulkp 0 bulk 0 -1", f"vgate gate 0 {vdd / 2}", f"vgatep gatep 0 {-vdd / 2}",
             "vdrain drain 0 0.05", "vdrainp drainp 0 -0.05"]
    saves = []
    for index, length in enumerate(LENGTHS_UM):
        for device in DEVICES:
            drain, gate, bulk = ("drain", "gate", "bulk") if device == "nmos" else ("drainp", "gatep", "bulkp")
            lines.append(f"x{device[0]}{index} {drain} {gate} 0 {bulk} sg13_lv_{device} w=1u l={length}u "
                         f"as=0.34p ad=0.34p ps=2.68u pd=2.68u")
            saves.append(f"@{instance(device, index)}[vth]")
    lines += [".control", "save " + " ".join(saves), f"dc vbulk 0 {-vdd} {-STEP_V * 5}",
              "wrdata body.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def body_table(data):
    rows, column = [], 0
    if data.ndim != 2 or data.shape[1] != 2 * len(LENGTHS_UM) * len(DEVICES) or data.shape[0] < 3:
        raise ValueError(f"threshold sweep has shape {data.shape}")
    for length in LENGTHS_UM:
        for device in DEVICES:
            for vbulk, vth in data[:, 2 * column:2 * column + 2]:
                rows.append({"device": device, "l_um": length, "vsb": round(abs(vbulk), 4), "vth": abs(vth)})
            column += 1
    return rows


def table(corner, data):
    """Rows of the table from the columns that wrdata wrote (each vector follows its own sweep column)."""
    vdd = corner["vdd"]
    rows, width = [], len(QUANTITIES)
    per_device = len(LENGTHS_UM) * len(DEVICES)
    if data.ndim != 2 or data.shape[1] != 2 * width * per_device or data.shape[0] < 10:
        raise ValueError(f"sweep has shape {data.shape}, expected {2 * width * per_device} columns")
    column = 0
    for length in LENGTHS_UM:
        for device in DEVICES:
            values = {quantity: data[:, 2 * (column + offset) + 1] for offset, quantity in enumerate(QUANTITIES)}
            gates = data[:, 2 * column]
            column += width
            for point, vgs in enumerate(gates):
                current = abs(values["ids"][point])
                gm, gds, cgg = (abs(values[name][point]) for name in ("gm", "gds", "cgg"))
                if current <= 0 or gds <= 0 or cgg <= 0:
                    continue
                rows.append({
                    "device": device, "l_um": length, "vgs": round(abs(vgs), 4), "vds": vdd / 2,
                    "id_per_w": current, "gm_id": gm / current, "gm_gds": gm / gds,
                    "ft_hz": gm / (2 * math.pi * cgg), "vth": abs(values["vth"][point]), "vdsat": abs(values["vdss"][point]),
                })
    return rows


def build(name, out):
    corner = dict(kit.corners()[name], name=name)
    folder = Path(out) / f"run_{name}"
    kit.run(deck(corner), folder)
    path = folder / "sweep.txt"
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"gmid: cannot read {path}: {error}")
    try:
        rows = table(corner, data)
    except ValueError as error:
        raise SystemExit(f"gmid: {path}: {error}")
    target = Path(out) / f"{name}.csv"
    write(target, COLUMNS, rows)

    body_folder = Path(out) / f"run_{name}_body"
    kit.run(body_deck(corner), body_folder)
    try:
        body = body_table(numpy.loadtxt(body_folder / "body.txt", ndmin=2))
    except (OSError, ValueError) as error:
        raise SystemExit(f"gmid: cannot read {body_folder / 'body.txt'}: {error}")
    write(Path(out) / f"{name}_vth.csv", BODY_COLUMNS, body)
    return target


def write(target, columns, rows):
    with open(target, "w", newline="") as stream:
        writer = csv.DictWriter(stream, columns)
        writer.writeheader()
        writer.writerows({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()} for row in rows)


def load(path, columns=COLUMNS):
    """A table written by build, as a list of dicts of floats."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            reader = csv.DictReader(stream)
            if reader.fieldnames is None or tuple(reader.fieldnames) != columns:
                raise ValueError(f"header is {reader.fieldnames}, expected {','.join(columns)}")
            rows = [{key: (value if key == "device" else float(value)) for key, value in row.items()} for row in reader]
    except (OSError, ValueError, TypeError) as error:
        raise SystemExit(f"gmid: cannot read {path}: {error}")
    if not rows:
        raise SystemExit(f"gmid: {path} holds no rows")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="build gm/ID tables from ngspice sweeps")
    parser.add_argument("--corner", action="append", help="corner of the limits file (default: all)")
    parser.add_argument("--out", default=str(kit.ROOT / "build" / "gmid"))
    options = parser.parse_args(argv)
    names = options.corner or list(kit.corners())
    for name in names:
        if name not in kit.corners():
            raise SystemExit(f"gmid: unknown corner {name}")
        print(build(name, options.out))


if __name__ == "__main__":
    sys.exit(main())
