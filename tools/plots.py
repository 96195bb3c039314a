#!/usr/bin/env python3
"""Figures of doc/datasheet.rst from one sign-off run folder of signoff/mestrack.toml."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from datasheet import DatasheetError, load, printed, replace_blocks
from mestrack import netlist, post, raw, spectrum, stress

SETTLING_SPAN_S = 12e-9
STRESS_SPAN_S = 1e-9
COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


def supply_of(folder):
    """The corner supply that the run's own deck sets."""
    deck = folder / "run.sp"
    try:
        match = re.search(r"(?im)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", deck.read_text(errors="replace"))
    except OSError as error:
        raise DatasheetError(f"{deck}: cannot read the deck ({error.strerror})")
    if not match:
        raise DatasheetError(f"{deck}: the deck sets no vdd")
    return float(match[1])


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    pyplot.close(figure)


def held_record(folder):
    path = folder / "fft_samples.txt"
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: cannot read the held samples ({error})")
    if table.shape[1] != 3:
        raise DatasheetError(f"{path}: expected the columns time_s input_v held_v")
    return table[:, 2]


def spectrum_plot(run, path):
    """Output spectrum at tt and at the corner of least SFDR, in dB below the fundamental."""
    sfdr = {}
    for corner in run.corners:
        value = printed([run.folder / "spec" / "fft" / corner / "post.log"], "sfdr_dbc")
        if value is not None:
            sfdr[corner] = value
    if "tt" not in sfdr:
        raise DatasheetError("the fft bench gave no SFDR at tt")
    worst = min(sfdr, key=sfdr.get)
    shown = ["tt"] + ([worst] if worst != "tt" else [])
    figure, axes = pyplot.subplots(len(shown), 1, figsize=(7, 2.4 * len(shown)), sharex=True, squeeze=False)
    for axis, corner in zip(axes[:, 0], shown):
        held = held_record(run.folder / "spec" / "fft" / corner)
        power = numpy.abs(spectrum.bins(held)[1:]) ** 2
        level = 10 * numpy.log10(numpy.maximum(power / power[post.FFT_CYCLES - 1], 1e-16))
        frequency = numpy.arange(1, level.size + 1) / held.size / post.PERIOD_S / 1e6
        axis.vlines(frequency, -170, level, colors=COLOURS.get(corner, "black"), linewidth=1.5)
        axis.axhline(-60, color="grey", linestyle="--", linewidth=0.8)
        axis.set_ylim(-170, 10)
        axis.set_ylabel("dBc")
        axis.set_title(f"{corner}, SFDR {sfdr[corner]:.1f} dBc, {held.size} points", fontsize=9)
        axis.grid(alpha=0.3)
    axes[-1, 0].set_xlabel("frequency (MHz)")
    save(figure, path)
    return f"fft bench at tt and at {worst}, the corner of least SFDR" if worst != "tt" else "fft bench at tt, also the corner of least SFDR"


def stretched_holds(run):
    edges = run.falling_edges()
    stretched = edges[:-1][numpy.diff(edges) > 150e-9]
    if run.time[-1] - edges[-1] > 150e-9:
        stretched = numpy.append(stretched, edges[-1])
    if stretched.size != 2:
        raise DatasheetError(f"{run.folder}: the step run holds {stretched.size} stretched holds, not two")
    return stretched


def settling_error(run, edge):
    """Differential output against the line fitted from 50 ns to 150 ns of the hold, over its first span."""
    output = run.node("outp") - run.node("outn")
    fitted = (run.time >= edge + 50e-9) & (run.time <= edge + 150e-9)
    slope, offset = numpy.polyfit(run.time[fitted] - edge, output[fitted], 1)
    early = (run.time >= edge) & (run.time <= edge + SETTLING_SPAN_S)
    since = run.time[early] - edge
    return since, output[early] - (offset + slope * since)


def settling_plot(run, path):
    figure, axis = pyplot.subplots(figsize=(7, 3.6))
    shown = []
    for corner in run.corners:
        folder = run.folder / "spec" / "step" / corner
        if not (folder / "waves.raw").is_file():
            continue
        try:
            waves = post.Run(folder, supply_of(folder))
        except raw.RawError as error:
            raise DatasheetError(str(error))
        for edge, style, label in zip(stretched_holds(waves), ("-", "--"), ("step in hold", "step in track")):
            since, error = settling_error(waves, edge)
            axis.semilogy(since * 1e9, numpy.maximum(numpy.abs(error) * 1e3, 1e-4), style,
                          color=COLOURS.get(corner, "black"), linewidth=1, label=f"{corner}, {label}")
        shown.append(corner)
        del waves
    if not shown:
        raise DatasheetError("no step run holds its waveforms")
    axis.axhline(0.5, color="black", linestyle=":", linewidth=1)
    axis.axvline(post.HOLD_READ_S * 1e9, color="grey", linewidth=0.8)
    axis.set_xlim(0, SETTLING_SPAN_S * 1e9)
    axis.set_ylim(1e-3, 1e3)
    axis.set_xlabel("time after the falling clock edge (ns)")
    axis.set_ylabel("|error| (mV)")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=6, ncol=2)
    save(figure, path)
    missing = [corner for corner in run.corners if corner not in shown]
    return "step bench at " + ", ".join(shown) + (f", no waveforms at {', '.join(missing)}" if missing else "")


def least_stress(run):
    """(margin, bench, folder, device, pair, time) of the least-margin transient that kept its waveforms."""
    cases = []
    for folder in sorted((run.folder / "spec").glob("*/*")):
        log = folder / "post.log"
        margin = printed([log], "stress_margin_mv")
        if margin is None or not (folder / "waves.raw").is_file():
            continue
        match = re.search(r"^stress worst: (\S+) (g[sdb]|ds) ([-+0-9.eE]+) V at ([0-9.eE+-]+) ns", log.read_text(errors="replace"), re.M)
        if not match:
            raise DatasheetError(f"{log}: stress margin printed without its worst device")
        cases.append((margin, folder.parent.name, folder, match[1], match[2], float(match[4]) * 1e-9))
    if not cases:
        raise DatasheetError("no transient of the run printed a stress margin beside its waveforms")
    return min(cases, key=lambda case: case[0])


def stress_plot(run, path):
    margin, bench, folder, name, pair, moment = least_stress(run)
    vdd = supply_of(folder)
    devices = {device.name: device for device in netlist.flatten(folder / "run.sp")}
    if name not in devices:
        raise DatasheetError(f"{folder / 'run.sp'}: no device {name}")
    device = devices[name]
    try:
        names, data = raw.read(folder / "waves.raw")
    except raw.RawError as error:
        raise DatasheetError(str(error))
    time = data[:, 0]
    inside = (time >= moment - STRESS_SPAN_S) & (time <= moment + STRESS_SPAN_S)

    def voltage(net):
        if net in netlist.GROUND:
            return numpy.zeros(inside.sum())
        return raw.vector(names, data, net)[inside]

    terminals = {"d": device.drain, "g": device.gate, "s": device.source, "b": device.bulk}
    levels = {key: voltage(net) for key, net in terminals.items()}
    del data
    since = (time[inside] - moment) * 1e9
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 4.2), sharex=True)
    limit = vdd + stress.ALLOWANCE_V
    for key, net in terminals.items():
        top.plot(since, levels[key], linewidth=1, label=f"{key} ({net})")
    top.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(fontsize=6, loc="best")
    top.grid(alpha=0.3)
    across = numpy.abs(levels[pair[0]] - levels[pair[1]])
    bottom.plot(since, across, color="black", linewidth=1)
    bottom.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    bottom.set_ylim(limit - 0.15, limit + 0.05)
    bottom.set_ylabel(f"|V{pair}| (V)")
    bottom.set_xlabel(f"time from {moment * 1e9:.3f} ns (ns)")
    bottom.grid(alpha=0.3)
    save(figure, path)
    corner = folder.name
    return (f"{bench} bench at {corner}, {name} {pair} at {moment * 1e9:.3f} ns, "
            f"{margin:.3g} mV below the limit of {vdd + stress.ALLOWANCE_V:.3f} V")


def layout_plot(run, path):
    """The drawn core as the run simulated it, from the flattened GDS that signoff extracted."""
    from layout import picture

    gds = run.folder / "cells" / "sampler" / "flat.gds"
    if not gds.is_file():
        raise DatasheetError(f"{gds}: the run holds no drawn core")
    picture.render(str(gds), str(path))
    return "drawn layers of the flattened GDS that the run extracted"


def figure_block(image, source, width="90%"):
    return "\n".join([f".. figure:: {image}", f"   :width: {width}", "", f"   {source}"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the datasheet from a sign-off run folder")
    parser.add_argument("folder", help="the run folder of signoff/mestrack.toml, for example build/signoff/mestrack")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    parser.add_argument("--date", help="the run's date (default: the date of its report.json)")
    parser.add_argument("--images", default=str(ROOT / "doc" / "images"), help="folder for the PNG files")
    parser.add_argument("--write", metavar="FILE", help="rewrite the figure blocks of this document in place")
    options = parser.parse_args(argv)
    images = Path(options.images)
    try:
        run = load(options.folder, options.commit, options.date)
        images.mkdir(parents=True, exist_ok=True)
        core = "extracted core" if run.extracted_core else "schematic"
        made = {}
        for name, plot, words in (
            ("spectrum", spectrum_plot, "Output spectrum, 64 coherent held samples of a 1.0 Vpp differential sine at 8.125 MHz"),
            ("settling", settling_plot, "Differential output error against its final value over the first 12 ns of each "
                                        "measured hold, with the 0.5 mV limit dotted and the 10 ns read marked"),
            ("stress", stress_plot, "Terminal voltages of the device with the least stress margin of the run, and the "
                                    "pair that the stress monitor names against the corner's supply plus 30 mV (dashed)"),
            ("layout", layout_plot, "The sampler, drawn core of mestrack, with the Cs array in the middle and a "
                                    "bootstrapped switch with its Cb on each side"),
        ):
            source = plot(run, images / f"{name}.png")
            simulated = "" if name == "layout" else f", {core}"
            caption = f"{words}. Generated by tools/plots.py from the {run.name}, {source}{simulated}."
            made[f"figure_{name}"] = figure_block(f"images/{name}.png", caption)
            print(f"{images / (name + '.png')}: {source}")
        if options.write:
            path = Path(options.write)
            path.write_text(replace_blocks(path.read_text(), made, "tools/plots.py", run.name))
    except (DatasheetError, netlist.NetlistError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
