"""Oxide stress monitor: every sg13_lv transistor, every time point of a transient.

A pair of terminals is over stress when its voltage exceeds the corner's supply plus 30 mV. Gate to
bulk counts only while the device has no channel, which it has while the larger of Vgs and Vgd exceeds
the threshold at the corner and at that terminal's source-bulk voltage.
"""

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

from mestrack import gmid, raw
from mestrack.netlist import GROUND, NetlistError, flatten

ALLOWANCE_V = 0.030
BOOST_MARGIN_V = 0.050


@dataclass
class Worst:
    margin_v: float
    device: str
    pair: str
    volts: float
    time_s: float


class Thresholds:
    """Threshold against source-bulk voltage for each device type and swept length."""

    def __init__(self, rows):
        self.curves = {}
        for row in rows:
            self.curves.setdefault((row["device"], row["l_um"]), []).append((row["vsb"], row["vth"]))
        for key, points in self.curves.items():
            points.sort()
            self.curves[key] = (numpy.array([p[0] for p in points]), numpy.array([p[1] for p in points]))
        if not self.curves:
            raise ValueError("threshold table is empty")

    def __call__(self, kind, length_um, vsb):
        lengths = [length for device, length in self.curves if device == kind]
        if not lengths:
            raise ValueError(f"threshold table has no {kind}")
        nearest = min(lengths, key=lambda length: abs(numpy.log(length / length_um)))
        grid, values = self.curves[(kind, nearest)]
        return numpy.interp(numpy.clip(vsb, 0, None), grid, values)


def node_voltages(names, data):
    table = {}
    for index, name in enumerate(names[1:], start=1):
        if name.startswith("v(") and name.endswith(")"):
            table[name[2:-1]] = data[:, index]
        elif "(" not in name:
            table[name] = data[:, index]
    return table


def check(devices, names, data, vdd, thresholds):
    """Return (worst over all devices, worst over boosted-gate devices or None, worst junction forward bias)."""
    time = data[:, 0]
    nodes = node_voltages(names, data)
    zero = numpy.zeros_like(time)

    def voltage(net):
        if net in GROUND:
            return zero
        if net not in nodes:
            raise raw.RawError(f"no waveform for net {net}")
        return nodes[net]

    limit = vdd + ALLOWANCE_V
    worst, boosted, forward = None, None, Worst(float("inf"), "", "", 0.0, 0.0)
    for device in devices:
        d, g, s, b = (voltage(net) for net in (device.drain, device.gate, device.source, device.bulk))
        if device.kind == "nmos":
            on_source = (g - s) > thresholds("nmos", device.length_um, s - b)
            on_drain = (g - d) > thresholds("nmos", device.length_um, d - b)
            junction = {"bs": b - s, "bd": b - d}
        else:
            on_source = (s - g) > thresholds("pmos", device.length_um, b - s)
            on_drain = (d - g) > thresholds("pmos", device.length_um, b - d)
            junction = {"sb": s - b, "db": d - b}
        channel = on_source | on_drain
        pairs = {"gs": g - s, "gd": g - d, "ds": d - s, "gb": numpy.where(channel, 0.0, g - b)}
        own = None
        for pair, values in pairs.items():
            index = int(numpy.argmax(numpy.abs(values)))
            volts = float(values[index])
            candidate = Worst(limit - abs(volts), device.name, pair, volts, float(time[index]))
            if own is None or candidate.margin_v < own.margin_v:
                own = candidate
        if worst is None or own.margin_v < worst.margin_v:
            worst = own
        if float(numpy.max(g)) > vdd + BOOST_MARGIN_V and (boosted is None or own.margin_v < boosted.margin_v):
            boosted = own
        for pair, values in junction.items():
            index = int(numpy.argmax(values))
            if -float(values[index]) < forward.margin_v:
                forward = Worst(-float(values[index]), device.name, pair, float(values[index]), float(time[index]))
    return worst, boosted, forward


def describe(label, worst):
    return (f"{label} worst: {worst.device} {worst.pair} {worst.volts:+.4f} V at {worst.time_s * 1e9:.3f} ns")


def threshold_table(corner):
    return Path(__file__).resolve().parent.parent / "build" / "gmid" / f"{corner}_vth.csv"


def assess(netlist, waves, vdd, table):
    """Devices, time points and the worst stress, boost and junction cases of one transient."""
    thresholds = Thresholds(gmid.load(table, gmid.BODY_COLUMNS))
    devices = flatten(netlist)
    names, data = raw.read(waves)
    return devices, data, check(devices, names, data, vdd, thresholds)


def main(argv=None):
    parser = argparse.ArgumentParser(description="oxide stress over every sg13_lv device of a transient")
    parser.add_argument("--netlist", required=True, help="the deck as simulated, with its includes")
    parser.add_argument("--raw", required=True, help="ngspice raw file of the transient")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"), help="corner supply in volts")
    parser.add_argument("--thresholds", help="threshold table (default: build/gmid/CORNER_vth.csv)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    options = parser.parse_args(argv)
    if options.vdd is None:
        parser.error("--vdd or SIGNOFF_VDD is needed")
    table = options.thresholds or (options.corner and threshold_table(options.corner))
    if not table:
        parser.error("--thresholds or --corner (or SIGNOFF_CORNER) is needed")
    try:
        devices, data, (worst, boosted, forward) = assess(options.netlist, options.raw, float(options.vdd), table)
    except (NetlistError, raw.RawError, ValueError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 2
    print(f"stress_margin_mv = {worst.margin_v * 1e3:.3f}")
    print(describe("stress", worst))
    if boosted is not None:
        print(f"boost_margin_mv = {boosted.margin_v * 1e3:.3f}")
        print(describe("boost", boosted))
    else:
        print("boost: no device has a gate above the supply")
    print(f"junction_forward_mv = {forward.volts * 1e3:.3f}")
    print(describe("junction", forward))
    print(f"stress: {len(devices)} devices, {data.shape[0]} time points, limit {float(options.vdd) + ALLOWANCE_V:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
