"""Figures of the transient benches, read from the raw file that each deck writes in its run folder.

Run as `python3 -m mestrack.post BENCH` from a bench's post line; it also runs the stress monitor.
"""

import os
import re
import sys
from pathlib import Path

import numpy

from mestrack import raw, spectrum, stress

PERIOD_S = 25e-9
HOLD_READ_S = 10e-9
FFT_POINTS, FFT_CYCLES = 64, 13
FFT_SETTLING_HOLDS = 20
COMMON_MODE_WINDOW_V = 2e-3
RAMP_CONSTANT_FROM_S = 1.2e-6


class BenchError(Exception):
    pass


def crossings(time, values, level, rising=False):
    """Times at which a waveform passes a level in one direction, interpolated."""
    offset = (values - level) * (-1 if rising else 1)
    index = numpy.nonzero((offset[:-1] > 0) & (offset[1:] <= 0))[0]
    fraction = offset[index] / (offset[index] - offset[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def delays_after(starts, edges, earliest, latest):
    """Delay of the first edge within (start + earliest, start + latest) after each start that has one."""
    delays = []
    for start in starts:
        later = edges[(edges > start + earliest) & (edges < start + latest)]
        if later.size:
            delays.append(later[0] - start)
    return delays


class Run:
    def __init__(self, folder, vdd):
        self.folder = Path(folder)
        self.vdd = vdd
        self.names, self.data = raw.read(self.folder / "waves.raw")
        self.time = self.data[:, 0]

    def node(self, name):
        return raw.vector(self.names, self.data, name)

    def at(self, name, times):
        return numpy.interp(times, self.time, self.node(name))

    def differential(self, positive, negative, times):
        return self.at(positive, times) - self.at(negative, times)

    def falling_edges(self, name="clk"):
        """Times at which the clock pin falls through half the supply, interpolated."""
        return crossings(self.time, self.node(name), self.vdd / 2)

    def supply_power_w(self, start, stop, source="vdd"):
        current = raw.vector(self.names, self.data, f"i({source})")
        inside = (self.time >= start) & (self.time <= stop)
        if inside.sum() < 10:
            raise BenchError(f"power window {start:.3g} s to {stop:.3g} s holds too few points")
        average = numpy.trapezoid(current[inside], self.time[inside]) / (self.time[inside][-1] - self.time[inside][0])
        return -average * self.vdd


OUTPUT_STACK = ("xsrcp", "xdrvp", "xsrcn", "xdrvn")


def fft_window(common, earliest=FFT_SETTLING_HOLDS):
    """First sample, after the settling holds, from which the common mode stays within the window for a whole record."""
    if common.size < earliest + FFT_POINTS:
        raise BenchError(f"record holds {common.size} samples, fewer than {earliest} settling holds and {FFT_POINTS} points")
    inside = numpy.abs(common) < COMMON_MODE_WINDOW_V
    for first in range(earliest, common.size - FFT_POINTS + 1):
        if inside[first:first + FFT_POINTS].all():
            return first
    worst = numpy.max(numpy.abs(common[-FFT_POINTS:])) if common.size >= FFT_POINTS else float("nan")
    raise BenchError(f"output common mode never stays within {COMMON_MODE_WINDOW_V * 1e3:g} mV of vocm for "
                     f"{FFT_POINTS} samples (last {FFT_POINTS}: up to {worst * 1e3:.2f} mV)")


def headroom(run, reads):
    """Vds less Vdsat of the OTA output stack at the highest and lowest held outp."""
    output = run.at("outp", reads)
    for label, index in (("high", int(numpy.argmax(output))), ("low", int(numpy.argmin(output)))):
        parts = []
        for device in OUTPUT_STACK:
            kind = "pmos" if device.startswith("xsrc") else "nmos"
            base = f"@n.xdut.xamp.{device}.nsg13_lv_{kind}"
            try:
                vds = run.at(f"{base}[vds]", reads[index])
                vdsat = run.at(f"{base}[vdss]", reads[index])
            except raw.RawError:
                parts.append(f"{device} not saved")
                continue
            parts.append(f"{device} {(abs(vds) - abs(vdsat)) * 1e3:+.0f}")
        print(f"headroom at outp {label} ({output[index]:.3f} V), Vds less Vdsat in mV: {', '.join(parts)}")


def fft_figures(run):
    """Figures of the coherent record, which is also written to fft_samples.txt in the run folder."""
    edges = run.falling_edges()
    reads = edges + HOLD_READ_S
    reads = reads[reads < run.time[-1]]
    common = (run.at("outp", reads) + run.at("outn", reads)) / 2 - run.at("xdut.vocm", reads)
    first = fft_window(common)
    window = slice(first, first + FFT_POINTS)
    held = run.differential("outp", "outn", reads[window])
    sampled = run.differential("inp", "inn", edges[window])
    figures = spectrum.analyse(held, FFT_CYCLES, sampled)
    figures["power_mw"] = run.supply_power_w(edges[first] - PERIOD_S, edges[first + FFT_POINTS - 1]) * 1e3
    figures["first"], figures["opens_s"] = first, edges[first]
    figures["worst_common_v"] = numpy.max(numpy.abs(common[window]))
    figures["reads"] = reads[window]
    numpy.savetxt(run.folder / "fft_samples.txt", numpy.column_stack([reads[window], sampled, held]),
                  header="time_s input_v held_v")
    return figures


def fft(run):
    figures = fft_figures(run)
    print(f"fft: window opens at sample {figures['first']} ({figures['opens_s'] * 1e9:.1f} ns), "
          f"common mode within {figures['worst_common_v'] * 1e3:.2f} mV over it")
    headroom(run, figures["reads"])
    print(f"sfdr_dbc = {figures['sfdr_dbc']:.3f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"gain_db = {figures['gain_db']:.4f}")
    print(f"power_mw = {figures['power_mw']:.4f}")


def _line_error(run, edge, label):
    """Error at 10 ns of a hold against a line fitted from 50 ns to 150 ns of it and extrapolated back."""
    inside = (run.time >= edge + 50e-9) & (run.time <= edge + 150e-9)
    if inside.sum() < 20:
        raise BenchError(f"{label}: hold from {edge * 1e9:.1f} ns is not stretched to 150 ns")
    output = run.node("outp")[inside] - run.node("outn")[inside]
    slope, offset = numpy.polyfit(run.time[inside] - edge, output, 1)
    final = offset + slope * HOLD_READ_S
    actual = float(run.differential("outp", "outn", edge + HOLD_READ_S))
    print(f"step {label}: hold from {edge * 1e9:.2f} ns, output {actual * 1e3:+.3f} mV at 10 ns, line {final * 1e3:+.3f} mV, "
          f"slope {slope * 1e-3:+.3f} mV/us")
    return actual - final


def _held_common(run, edge, label):
    """Output common mode against vocm at the 10 ns read of a hold."""
    read = edge + HOLD_READ_S
    common = float((run.at("outp", read) + run.at("outn", read)) / 2 - run.at("xdut.vocm", read))
    print(f"step {label}: output common mode {common * 1e3:+.3f} mV from vocm at 10 ns")
    return common


def step(run):
    edges = run.falling_edges()
    gaps = numpy.diff(edges)
    stretched = edges[:-1][gaps > 150e-9]
    if run.time[-1] - edges[-1] > 150e-9:
        stretched = numpy.append(stretched, edges[-1])
    if stretched.size != 2:
        raise BenchError(f"step bench needs two stretched holds, found {stretched.size}")
    labels = ("after hold edge", "after track edge")
    errors = [_line_error(run, edge, label) for edge, label in zip(stretched, labels)]
    commons = [_held_common(run, edge, label) for edge, label in zip(stretched, labels)]
    for common, label in zip(commons, labels):
        if abs(common) > COMMON_MODE_WINDOW_V:
            raise BenchError(f"{label}: output common mode is {common * 1e3:+.2f} mV from vocm at the 10 ns read, "
                             f"outside {COMMON_MODE_WINDOW_V * 1e3:g} mV")
    print(f"settle_error_mv = {max(abs(error) for error in errors) * 1e3:.4f}")


def droop(run):
    edges = run.falling_edges()
    gaps = numpy.diff(edges)
    stopped = edges[:-1][gaps > 200e-9]
    if stopped.size != 1:
        raise BenchError(f"droop bench needs one stopped clock of more than 200 ns, found {stopped.size}")
    start, stop = stopped[0] + HOLD_READ_S, stopped[0] + 210e-9
    first, last = run.differential("outp", "outn", numpy.array([start, stop]))
    print(f"droop: held {first * 1e3:+.3f} mV at 10 ns, {last * 1e3:+.3f} mV at 210 ns")
    print(f"droop_mv = {abs(last - first) * 1e3:.4f}")


def charged_nodes(text):
    """Every .ic assignment of a deck that is not a literal zero."""
    charged = []
    for line in text.splitlines():
        if re.match(r"(?i)\s*\.ic\b", line):
            for node, value in re.findall(r"(?i)(v\([^)]*\))\s*=\s*(\S+)", line):
                try:
                    zero = float(value) == 0
                except ValueError:
                    zero = False
                if not zero:
                    charged.append(f"{node}={value}")
    return charged


def refuse_charged(deck):
    """The start-up benches begin with no node charged by an .ic."""
    if charged := charged_nodes(deck.read_text()):
        raise BenchError(f"{deck.name} starts from charged nodes: {', '.join(charged)}")


def held_and_common(run, reads):
    """Differential held samples at the reads, and their common mode against vdd/2."""
    held = run.differential("outp", "outn", reads)
    common = (run.at("outp", reads) + run.at("outn", reads)) / 2 - run.vdd / 2
    return held, common


def rampup(run, deck, expected=0.4):
    """started is 1 when every held sample after the ramp lies within 4 mV of the constant input."""
    refuse_charged(deck)
    edges = run.falling_edges()
    start = RAMP_CONSTANT_FROM_S
    reads = edges[(edges > start) & (edges + HOLD_READ_S < run.time[-1])] + HOLD_READ_S
    if reads.size < 4:
        raise BenchError(f"only {reads.size} held samples after {start * 1e9:.0f} ns")
    held, common = held_and_common(run, reads)
    worst_sample = numpy.max(numpy.abs(held - expected))
    worst_common = numpy.max(numpy.abs(common))
    print(f"rampup: {reads.size} held samples, worst {worst_sample * 1e3:.2f} mV from {expected:g} V, "
          f"common mode within {worst_common * 1e3:.2f} mV of vdd/2")
    print(f"started = {int(worst_sample < 4e-3 and worst_common < 20e-3)}")


def clockstart(run, deck):
    """Held samples of the last 200 ns after the clock starts from a stop; the bench's row is stress."""
    refuse_charged(deck)
    edges = run.falling_edges()
    end = run.time[-1]
    reads = edges[(edges > end - 210e-9) & (edges + HOLD_READ_S < end)] + HOLD_READ_S
    if edges.size < 20 or reads.size < 4:
        raise BenchError(f"the clock gives {edges.size} holds, {reads.size} of them in the last 200 ns")
    held, common = held_and_common(run, reads)
    print(f"clockstart: first hold at {edges[0] * 1e9:.1f} ns, {edges.size} holds; the last {reads.size} "
          f"held samples within {numpy.max(numpy.abs(held - 0.4)) * 1e3:.2f} mV of 0.4 V, "
          f"common mode within {numpy.max(numpy.abs(common)) * 1e3:.2f} mV of vdd/2")


def offset(run):
    edges = run.falling_edges()
    reads = edges[edges + HOLD_READ_S < run.time[-1]][-4:] + HOLD_READ_S
    held = run.differential("outp", "outn", reads)
    print(f"offset: last held samples {', '.join(f'{value * 1e3:+.3f}' for value in held)} mV")
    print(f"offset_mv = {held[-1] * 1e3:.4f}")


BENCHES = {"fft": fft, "step": step, "droop": droop, "rampup": rampup, "rampup_zero": rampup, "offset": offset,
           "clockstart_ramp": clockstart, "clockstart_hold": clockstart, "clockstart_track": clockstart}
RAMPUP_INPUTS = {"rampup": 0.4, "rampup_zero": 0.0}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m mestrack.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder, vdd = os.environ.get("SIGNOFF_DIR"), os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    deck = Path(folder) / "run.sp"
    try:
        run = Run(folder, float(vdd))
        if argv[0] in RAMPUP_INPUTS:
            rampup(run, deck, RAMPUP_INPUTS[argv[0]])
        elif BENCHES[argv[0]] is clockstart:
            clockstart(run, deck)
        else:
            BENCHES[argv[0]](run)
    except (raw.RawError, OSError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    except (BenchError, spectrum.SpectrumError) as error:
        # the figure is left out, so the row reads as missed, and stress is still judged
        print(f"post {argv[0]}: no figure, {error}")
    return stress.main(["--netlist", str(deck), "--raw", str(Path(folder) / "waves.raw"), "--vdd", vdd])


if __name__ == "__main__":
    sys.exit(main())
