"""Flattening of a SPICE deck down to its sg13_lv transistors, with ngspice's hierarchical net names."""

import re
from dataclasses import dataclass
from pathlib import Path

KIT_DEVICES = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
GROUND = {"0", "gnd", "vss!", "gnd!"}
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class NetlistError(Exception):
    pass


@dataclass
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    length_um: float


def number(text):
    """A SPICE number such as 0.13u or 2meg; None for an expression."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().strip("'{}").lower())
    if not match:
        return None
    return float(match[1]) * SUFFIXES.get(match[2] or "", 1.0)


def logical_lines(path, seen=()):
    """The deck's lines with continuations joined, comments and control blocks dropped, includes read in."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise NetlistError(f"{path}: cannot read netlist: {error.strerror}")
    if not text.strip():
        raise NetlistError(f"{path}: netlist is empty")
    joined = []
    for raw in text.split("\n"):
        line = re.sub(r"\s(;|\$\s).*$", "", raw.rstrip())
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"{path}: continuation with nothing before it")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    control = False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif control:
            continue
        elif word in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("'\"")
            if "libs.tech" in target:
                continue
            other = Path(target) if Path(target).is_absolute() else path.parent / target
            if other.resolve() in seen:
                continue
            yield from logical_lines(other, (*seen, path.resolve()))
        elif word == ".lib":
            continue
        else:
            yield line


def parse(path):
    """Return (subcircuits, top): subcircuits maps a lower-case name to (ports, lines)."""
    subcircuits, stack, top = {}, [], []
    for line in logical_lines(path):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif head == ".ends":
            if not stack:
                raise NetlistError(f"{path}: .ends without .subckt")
            name, ports, body = stack.pop()
            subcircuits[name] = (ports, body)
        elif stack:
            stack[-1][2].append(line)
        else:
            top.append(line)
    if stack:
        raise NetlistError(f"{path}: .subckt {stack[-1][0]} is never closed")
    return subcircuits, top


def _instance(line):
    """(name, nodes, model, parameters) of an x or m line."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
    parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if not plain:
        raise NetlistError(f"instance without a model: '{line}'")
    return words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower(), parameters


def flatten(path):
    """Every sg13_lv transistor of the deck, with flat net names as ngspice writes them."""
    subcircuits, top = parse(path)
    devices = []

    def walk(lines, prefix, mapping, depth):
        if depth > 20:
            raise NetlistError(f"{path}: subcircuits nest too deeply")
        for line in lines:
            head = line[0].lower()
            if head not in "xm":
                continue
            name, nodes, model, parameters = _instance(line)
            net = lambda node: node if node in GROUND else mapping.get(node, prefix + node)
            if model in KIT_DEVICES:
                if len(nodes) != 4:
                    raise NetlistError(f"{path}: {prefix}{name} has {len(nodes)} terminals, a MOS needs 4")
                length = number(parameters.get("l", "0.13u")) or 0.13e-6
                devices.append(Device(prefix + name, KIT_DEVICES[model], *map(net, nodes), length * 1e6))
            elif head == "x" and model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(nodes):
                    raise NetlistError(f"{path}: {prefix}{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
                walk(body, f"{prefix}{name}.", {port: net(node) for port, node in zip(ports, nodes)}, depth + 1)

    walk(top, "", {}, 0)
    if not devices:
        raise NetlistError(f"{path}: netlist holds no sg13_lv transistor")
    return devices
