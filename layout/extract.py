import argparse
import os
import re
import shlex
import subprocess
import sys

import klayout.db as db

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MAGICRC = os.path.join(KIT, "libs.tech", "magic", "ihp-sg13g2.magicrc")

NWELL = (31, 0)
NBULAY = (32, 0)
RECOG_DIODE = (99, 31)

# the kit's isolbox model derives its p-well as (w - 2.1 um)(l - 2.1 um)
ISOLBOX_INSET = 2.1
TOLERANCE = 0.03

MAGIC_SCRIPT = """crashbackups stop
if {{[catch {{
drc off
gds read "{gds}"
if {{[cellname list exists "{cell}"] eq 0}} {{ error {{the cell was not read}} }}
load "{cell}"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o "{spice}"
}} problem]}} {{ puts "Error: $problem" }} else {{ puts "\\nSCRIPT FINISHED" }}
quit -noprompt
"""


class ExtractionError(Exception):
    pass


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer))).merged()


def isolated_wells(layout, cell):
    """Every isolated p-well (nBuLay inside a hole of the n-well) with the box of its isolbox ring."""
    dbu = layout.dbu
    nwell = region(layout, cell, NWELL)
    wells = region(layout, cell, NBULAY) & nwell.holes()
    rings = [polygon.bbox() for polygon in region(layout, cell, RECOG_DIODE).each()]
    found = []
    for polygon in wells.each():
        inside = polygon.bbox()
        around = [ring for ring in rings if ring.contains(inside.p1) and ring.contains(inside.p2)]
        if not around:
            raise ExtractionError(f"isolated p-well at {inside.to_dtype(dbu)} has no isolbox marker around it")
        box = min(around, key=lambda ring: ring.area())
        found.append({
            "l": box.width() * dbu,
            "w": box.height() * dbu,
            "area": polygon.area() * dbu * dbu,
            "box": box.to_dtype(dbu),
            "well": db.Region(polygon),
        })
    return found


def check_well(well):
    derived = (well["l"] - ISOLBOX_INSET) * (well["w"] - ISOLBOX_INSET)
    error = abs(derived - well["area"]) / well["area"]
    if error > TOLERANCE:
        raise ExtractionError(
            f"isolbox at {well['box']}: the kit derives {derived:.3f} um2 of p-well from l={well['l']:.3f} "
            f"w={well['w']:.3f}, the drawn p-well is {well['area']:.3f} um2 ({100 * error:.1f} %)")
    return derived


def ports_of(schematic, cell):
    with open(schematic) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            return [word for word in words[2:] if "=" not in word]
    raise ExtractionError(f"no subcircuit {cell} in {schematic}")


def flatten(gds, cell_name, flat):
    """Writes a flat copy of the cell without the kit's sub! texts, which Magic would join into one net."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ExtractionError(f"no cell {cell_name} in {gds}")
    cell.flatten(True)
    for index in layout.layer_indexes():
        shapes = cell.shapes(index)
        for shape in list(shapes.each(db.Shapes.STexts)):
            if shape.text_string.lower() == "sub!":
                shapes.erase(shape)
    for other in [c.cell_index() for c in layout.each_cell() if c.cell_index() != cell.cell_index()]:
        layout.delete_cell(other)
    layout.write(flat)
    return layout, cell


def run_magic(flat, cell, folder):
    spice = os.path.join(folder, "magic.spice")
    script = os.path.join(folder, "extract.tcl")
    with open(script, "w") as handle:
        handle.write(MAGIC_SCRIPT.format(gds=os.path.abspath(flat), cell=cell, spice="magic.spice"))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, os.path.abspath(script)]
    with open(os.path.join(folder, "extract.log.cmd"), "w") as handle:
        handle.write(" ".join(shlex.quote(word) for word in command) + "\n")
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    with open(os.path.join(folder, "extract.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if "SCRIPT FINISHED" not in result.stdout or not os.path.exists(spice):
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise ExtractionError("magic failed: " + " / ".join(tail))
    return spice, os.path.join(folder, cell + ".ext")


def read_ext(path):
    """Scale in um per unit, the substrate net, equivalent names, and each device's model, position and bulk net."""
    scale, substrate, aliases, devices = None, None, {}, []
    with open(path) as handle:
        for line in handle:
            words = shlex.split(line)
            if not words:
                continue
            if words[0] == "scale":
                scale = float(words[3]) * 0.01
            elif words[0] == "substrate":
                substrate = words[1]
            elif words[0] == "equiv":
                aliases[words[2]] = words[1]
            elif words[0] == "device":
                if len(words) < 8:
                    raise ExtractionError(f"unread device line in {path}: {line.strip()}")
                model = words[2]
                x, y = int(words[3]), int(words[4])
                parameters = [index for index, word in enumerate(words[7:], 7) if "=" not in word]
                bulk = words[parameters[0]] if parameters else None
                devices.append({"model": model, "x": x, "y": y, "bulk": bulk})
    if scale is None:
        raise ExtractionError(f"no scale line in {path}")
    return scale, substrate, aliases, devices


def well_nets(well, scale, devices, layout):
    """The bulk net of the NMOS devices drawn inside one isolated p-well."""
    dbu = layout.dbu
    nets = set()
    for device in devices:
        if not device["model"].startswith("sg13_lv_nmos"):
            continue
        point = db.Point(round(device["x"] * scale / dbu), round(device["y"] * scale / dbu))
        if well["well"].interacting(db.Region(db.Box(point, point + db.Vector(1, 1)))).count():
            nets.add(device["bulk"])
    if len(nets) != 1:
        raise ExtractionError(f"isolated p-well at {well['box']} holds NMOS bulks on {sorted(nets) or 'no net'}")
    return nets.pop()


def probe_flat(layout, cell, wells, flat):
    """Adds a text on each n-well ring, so that Magic reports the ring's net as an equivalent name."""
    names = []
    nwell = layout.layer(*NWELL)
    for index, well in enumerate(wells):
        box = db.Box(well["box"].to_itype(layout.dbu))
        point = db.Point(box.left + 100, (box.bottom + box.top) // 2)
        name = f"isolbox_ring_{index}"
        cell.shapes(nwell).insert(db.Text(name, db.Trans(point)))
        names.append(name)
    layout.write(flat)
    return names


def read_magic_spice(path):
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    body = []
    for line in text.splitlines():
        stripped = line.split("$")[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        word = stripped.split()[0].lower()
        if word in (".subckt", ".ends", ".end"):
            continue
        if word[0] not in "xcmrd":
            raise ExtractionError(f"unread line in {path}: {line.strip()}")
        body.append(stripped)
    return body


def plain_names(lines, boxes, ports):
    """Renames Magic's generated nets (a_12_34#) to plain words that every reader of a netlist accepts."""
    nets = nets_of(lines + boxes)
    used = set(nets)
    renamed = {}
    for net in sorted(nets):
        if re.fullmatch(r"\w+", net):
            continue
        if net in ports:
            raise ExtractionError(f"port {net} is not a plain name")
        base = re.sub(r"\W", "_", net).strip("_") or "net"
        name, count = base, 1
        while name in used:
            count += 1
            name = f"{base}_{count}"
        used.add(name)
        renamed[net] = name
    def rename(line):
        return " ".join(renamed.get(word, word) for word in line.split())
    return [rename(line) for line in lines], [rename(line) for line in boxes]


def fixed_order(lines):
    """Magic writes the same capacitors in a different order and with their nodes swapped from run to run,
    and ngspice's results move with the order of its matrix. Devices keep Magic's names in the order of
    their numbers; capacitors take their nodes in name order, sorted, and are numbered again."""
    def number(name):
        digits = re.sub(r"\D", "", name)
        return int(digits) if digits else -1
    devices, capacitors = [], []
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c":
            capacitors.append((*sorted(words[1:3]), *words[3:]))
        else:
            devices.append(line)
    devices.sort(key=lambda line: (line[0].lower(), number(line.split()[0]), line))
    capacitors.sort()
    return devices + [f"C{index} {' '.join(words)}" for index, words in enumerate(capacitors)]


def nets_of(lines):
    nets = set()
    for line in lines:
        words = line.split()
        if words[0][0].lower() == "c":
            nets.update(words[1:3])
            continue
        terminals = []
        for word in words[1:]:
            if "=" in word:
                break
            terminals.append(word)
        nets.update(terminals[:-1])
    return nets


def extract(gds, schematic, cell, output, folder):
    # an old netlist must not outlive a failed extraction
    if os.path.exists(output):
        os.remove(output)
    os.makedirs(folder, exist_ok=True)
    if not os.path.exists(gds):
        raise ExtractionError(f"no layout {gds}")
    ports = ports_of(schematic, cell)

    flat = os.path.join(folder, "flat.gds")
    layout, top = flatten(gds, cell, flat)
    wells = isolated_wells(layout, top)
    for well in wells:
        check_well(well)
    probes = probe_flat(layout, top, wells, flat)

    spice, ext = run_magic(flat, cell, folder)
    scale, substrate, aliases, devices = read_ext(ext)
    lines = read_magic_spice(spice)

    boxes = []
    for index, (well, probe) in enumerate(zip(wells, probes)):
        pwell = well_nets(well, scale, devices, layout)
        nwell = aliases.get(probe)
        if nwell is None:
            raise ExtractionError(f"magic reports no net for the n-well ring at {well['box']}")
        if substrate is None:
            raise ExtractionError("magic reports no substrate net")
        boxes.append(f"xisolbox{index + 1} {pwell} {nwell} {substrate} isolbox "
                     f"l={well['l']:.3f}u w={well['w']:.3f}u")

    lines, boxes = plain_names(lines, boxes, ports)
    lines = fixed_order(lines)
    used = nets_of(lines + boxes) | {substrate}
    missing = [port for port in ports if port not in used]
    if missing:
        raise ExtractionError(f"ports {' '.join(missing)} are on no extracted net (labels missing on metal?)")

    with open(output, "w") as handle:
        handle.write(f"* {cell} extracted from {os.path.basename(gds)}, capacitance only\n")
        handle.write(f".subckt {cell} {' '.join(ports)}\n")
        for line in lines + boxes:
            handle.write(line + "\n")
        handle.write(f".ends {cell}\n")
    return wells


def main(argv=None):
    parser = argparse.ArgumentParser(description="extracts a drawn cell with its isolated p-wells")
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("cell")
    parser.add_argument("output")
    parser.add_argument("--work", help="folder for Magic's files (default: beside the output)")
    arguments = parser.parse_args(argv)
    folder = arguments.work or os.path.join(os.path.dirname(os.path.abspath(arguments.output)), arguments.cell)
    try:
        wells = extract(arguments.gds, arguments.schematic, arguments.cell, arguments.output, folder)
    except (ExtractionError, OSError) as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1
    for well in wells:
        print(f"isolbox l={well['l']:.3f}u w={well['w']:.3f}u p-well {well['area']:.3f} um2 at {well['box']}")
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
