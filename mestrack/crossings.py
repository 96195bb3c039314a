"""Each block's shortest deck at the crossings of the specification's supply, temperature and process ranges.

Run outside CI with `make crossings`. Every transient goes through the stress monitor, with thresholds
swept at the crossing itself.
"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from mestrack import gmid, kit, raw

ROOT = kit.ROOT
OUT = ROOT / "build" / "crossings"
JUNCTION_LIMIT_MV = 300

# ss is taken slow and cold (1.08 V, -40 C). The two ff corners that are not passives crossings keep
# the bcs passives of ff_hot, so only supply and temperature move.
CORNERS = {
    "ss_bcs": {"process": "ss", "vdd": 1.08, "temp": -40, "res": "bcs", "cap": "bcs"},
    "ff_wcs": {"process": "ff", "vdd": 1.32, "temp": 125, "res": "wcs", "cap": "wcs"},
    "ff_cold": {"process": "ff", "vdd": 1.32, "temp": -40, "res": "bcs", "cap": "bcs"},
    "ff_low": {"process": "ff", "vdd": 1.08, "temp": 125, "res": "bcs", "cap": "bcs"},
}


@dataclass
class Block:
    deck: str
    limits: dict = field(default_factory=dict)
    transient: bool = True
    shown: tuple = ()


# limits are (low, high) on figures that the deck prints or that tracking() works out
BLOCKS = {
    "clkgen": Block("benches/blocks/clkgen_timing.sp", {
        "p1_delay_ps": (150, 400), "p1e_lead_ps": (100, None), "gap12_ps": (100, None),
        "p2_delay_ps": (None, 800), "gap21_ps": (0, None)}),
    "sampler": Block("benches/blocks/sampler_step.sp", {"tracking_error_mv": (None, 0.5)}),
    "holdsw": Block("benches/blocks/holdsw_switching.sp"),
    "holdsw_ron": Block("benches/blocks/holdsw_ron.sp", transient=False,
                        shown=("bottom_p_ohm", "flip_max_ohm", "reset_max_ohm")),
    "ota": Block("benches/blocks/ota_step.sp", shown=("err_mv",)),
    "cmfb": Block("benches/blocks/cmfb_startup.sp", {"started": (1, None)}, shown=("ocm_end", "vocm_end")),
    "bias": Block("benches/blocks/bias_op.sp", transient=False),
}

# ends of the two tracks of the sampler deck, just before p1e falls
SAMPLER_READS_S = (49.9e-9, 74.9e-9)


class CrossingError(Exception):
    pass


def corner(name):
    return dict(CORNERS[name], name=name)


def thresholds(name):
    """Threshold table of the stress monitor, swept at the crossing."""
    target = OUT / "gmid" / f"{name}_vth.csv"
    folder = OUT / "gmid" / f"run_{name}_body"
    kit.run(gmid.body_deck(corner(name)), folder)
    rows = gmid.body_table(numpy.loadtxt(folder / "body.txt", ndmin=2))
    gmid.write(target, gmid.BODY_COLUMNS, rows)
    return target


def deck_text(block, name):
    settings = corner(name)
    source = (ROOT / BLOCKS[block].deck).read_text().splitlines()
    body = [re.sub(r"^\.include\s+(spice|benches)/", rf".include {ROOT}/\1/", line, flags=re.I) for line in source[1:]]
    lines = [f"* {block} at {name}", *kit.model_lines(settings), f".temp {settings['temp']}",
             f".param vdd={settings['vdd']}", *body]
    # a second control block writes the last plot, so decks that keep no raw file are checked too
    lines += [".control", "write crossing.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def figures(text):
    """Every `name = number` line that ngspice printed; the last one of a name wins."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"\s*([a-z][a-z0-9_]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)(\s|$)", line, re.I)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def tracking(folder):
    """Largest difference between the sampled plates and the input just before each track ends."""
    names, data = raw.read(folder / "crossing.raw")
    time = data[:, 0]

    def at(node):
        return numpy.interp(SAMPLER_READS_S, time, raw.vector(names, data, f"v({node})"))

    error = (at("xp") - at("xn")) - (at("inp") - at("inn"))
    return float(numpy.max(numpy.abs(error))) * 1e3


def stress(folder, name, table):
    done = subprocess.run([sys.executable, "-m", "mestrack.stress", "--netlist", str(folder / "run.sp"),
                           "--raw", str(folder / "crossing.raw"), "--vdd", str(CORNERS[name]["vdd"]),
                           "--thresholds", str(table)], cwd=ROOT, capture_output=True, text=True)
    (folder / "stress.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise CrossingError(f"stress monitor failed: {done.stderr.strip()}")
    return done.stdout


def judge(value, limit):
    low, high = limit
    return (low is None or value >= low) and (high is None or value <= high)


def run(block, name, table):
    """Return (figures, misses, stress lines) of one block at one crossing."""
    folder = OUT / f"{block}_{name}"
    kit.spiceinit(folder)
    deck = folder / "run.sp"
    deck.write_text(deck_text(block, name))
    environment = {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, **environment})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode != 0 or "simulation(s) aborted" in log:
        raise CrossingError(f"ngspice failed, see {folder / 'run.log'}")
    found = figures(log)
    details = []
    if block == "sampler":
        found["tracking_error_mv"] = tracking(folder)
    if BLOCKS[block].transient:
        text = stress(folder, name, table)
        found.update(figures(text))
        details = [line for line in text.splitlines() if " worst: " in line]
        for key in ("stress_margin_mv", "junction_forward_mv"):
            if key not in found:
                raise CrossingError(f"stress monitor printed no {key}")
    misses = [key for key, limit in BLOCKS[block].limits.items() if key not in found or not judge(found[key], limit)]
    if BLOCKS[block].transient:
        if found["stress_margin_mv"] < 0:
            misses.append("stress_margin_mv")
        if found["junction_forward_mv"] > JUNCTION_LIMIT_MV:
            misses.append("junction_forward_mv")
    return found, misses, details


def report(block, name, table):
    try:
        found, misses, details = run(block, name, table)
    except (CrossingError, raw.RawError, RuntimeError, OSError) as error:
        return f"{block} {name}: FAIL, {error}", False
    keys = [*BLOCKS[block].limits, *BLOCKS[block].shown, "stress_margin_mv", "boost_margin_mv", "junction_forward_mv"]
    shown = ", ".join(f"{key} {found[key]:.4g}" for key in keys if key in found)
    verdict = "FAIL, missed " + ", ".join(misses) if misses else "pass"
    return "\n".join([f"{block} {name}: {verdict}", f"  {shown}", *(f"  {line}" for line in details)]), not misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="block decks at the crossings of the specification's ranges")
    parser.add_argument("--blocks", nargs="+", choices=BLOCKS, default=list(BLOCKS))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    tables = {name: thresholds(name) for name in options.corners}
    cases = [(block, name, tables[name]) for block in options.blocks for name in options.corners]
    with ThreadPoolExecutor(options.jobs) as pool:
        results = list(pool.map(lambda case: report(*case), cases))
    text = "\n".join(line for line, _ in results) + "\n"
    (OUT / "summary.txt").write_text(text)
    sys.stdout.write(text)
    failed = sum(not passed for _, passed in results)
    print(f"crossings: {len(results) - failed} of {len(results)} runs pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
