import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent

# nets that the loop bench opens, per instance: net in mestrack -> net in loopcut
OPENED = {
    ("xamp", "sp"): "sp_amp",
    ("xamp", "sn"): "sn_amp",
    ("xamp", "cmc"): "cmc_amp",
}
EXTRA_PORTS = {"sp", "sp_amp", "sn", "sn_amp", "cmc", "cmc_amp"}


def subcircuit(text, name):
    """Ports and instances (name -> (nodes, cell, parameters)) of one .subckt in a deck's text."""
    lines = []
    for line in text.splitlines():
        line = re.sub(r"\s;.*$", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, instances, inside = None, {}, False
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line.lower()).split()
        if words[0] == ".subckt" and words[1] == name:
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif words[0].startswith(".ends") and inside:
            return ports, instances
        elif inside and not words[0].startswith("."):
            plain = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            if words[0] in instances:
                raise ValueError(f"{name}: instance {words[0]} appears twice")
            instances[words[0]] = (plain[:-1], plain[-1], parameters)
    raise ValueError(f"no complete .subckt {name}")


def differences(top_text, loop_text):
    ports, wiring = subcircuit(top_text, "mestrack")
    loop_ports, loop_wiring = subcircuit(loop_text, "loopcut")
    found = []
    if loop_ports[:len(ports)] != ports:
        found.append(f"ports {loop_ports[:len(ports)]} against {ports}")
    if set(loop_ports[len(ports):]) != EXTRA_PORTS or len(loop_ports) != len(ports) + len(EXTRA_PORTS):
        found.append(f"extra ports {loop_ports[len(ports):]} against {sorted(EXTRA_PORTS)}")
    for name in sorted(set(wiring) ^ set(loop_wiring)):
        found.append(f"instance {name} only in {'mestrack' if name in wiring else 'loopcut'}")
    opened = {}
    for name in sorted(set(wiring) & set(loop_wiring)):
        (nodes, cell, parameters), (loop_nodes, loop_cell, loop_parameters) = wiring[name], loop_wiring[name]
        if cell != loop_cell:
            found.append(f"{name}: cell {loop_cell} against {cell}")
        if parameters != loop_parameters:
            found.append(f"{name}: parameters {loop_parameters} against {parameters}")
        if len(nodes) != len(loop_nodes):
            found.append(f"{name}: {len(loop_nodes)} nets against {len(nodes)}")
            continue
        for net, loop_net in zip(nodes, loop_nodes):
            if net == loop_net:
                continue
            if OPENED.get((name, net)) == loop_net:
                opened[(name, net)] = loop_net
            else:
                found.append(f"{name}: net {loop_net} against {net}")
    for key in sorted(set(OPENED) - set(opened)):
        found.append(f"{key[0]}: net {key[1]} is not opened to {OPENED[key]}")
    return found


def test_loop_bench_copies_the_top_level_wiring():
    top = (ROOT / "spice" / "mestrack.sp").read_text()
    loop = (ROOT / "benches" / "loop.sp").read_text()
    assert differences(top, loop) == []


TOP = """\
.subckt mestrack vdd vss clk outp outn
xamp vdd vss sn sp outp outn cmc ota
xcmfb vdd vss outp outn cmc cmfb
xhold vdd vss sp sn outp outn clk holdsw
xwsp sp vss cparasitic c=8f
.ends
"""
LOOP = """\
.subckt loopcut vdd vss clk outp outn sp sp_amp sn sn_amp cmc cmc_amp
xamp vdd vss sn_amp sp_amp outp outn cmc_amp ota
xcmfb vdd vss outp outn cmc cmfb
xhold vdd vss sp sn outp outn clk holdsw
xwsp sp vss cparasitic c=8f
.ends
"""


def test_written_copy_matches():
    assert differences(TOP, LOOP) == []


@pytest.mark.parametrize("planted, message", [
    (("c=8f", "c=10f"), "parameters"),
    (("xhold vdd vss sp sn", "xhold vdd vss sn sp"), "net sn against sp"),
    (("cmfb vdd vss outp outn cmc cmfb", "cmfb vdd vss outp outn cmc_amp cmfb"), "net cmc_amp against cmc"),
    (("outn cmc_amp ota", "outn cmc ota"), "cmc is not opened"),
    (("clk holdsw", "clk holdsw2"), "cell holdsw2"),
    (("xwsp sp vss", "xwsn sp vss"), "instance xwsn only in loopcut"),
    (("xwsp sp vss cparasitic c=8f\n", ""), "instance xwsp only in mestrack"),
    (("sn sn_amp cmc cmc_amp", "sn sn_amp cmc cmc_amp extra"), "extra ports"),
    (("loopcut vdd vss clk", "loopcut vss vdd clk"), "ports"),
])
def test_planted_difference_fails(planted, message):
    old, new = planted
    assert old in LOOP
    found = differences(TOP, LOOP.replace(old, new, 1))
    assert any(message in line for line in found), found


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="loopcut"):
        differences(TOP, LOOP.replace(".ends", ""))
