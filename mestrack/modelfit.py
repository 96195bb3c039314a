"""Parameters of the real-number model, fitted to the block simulations in benches/model and the step bench."""

import math
import os
import sys
from pathlib import Path

import numpy

from mestrack import post, raw

HOLD_READ_S = 10e-9
FULL_SCALE_V = 0.5
COMMON_MODE_WINDOW_V = 2e-3

# transfer bench
TRANSFER_SETTLING_HOLDS = 20
TRANSFER_ORDER = 5
SETTLED_READ_S = (11.7e-9, 12.2e-9)
# The model is compared with the transistors' SFDR at tt, where HD3 is about 4 uV. Elsewhere only its
# SNDR is judged, so the residual may reach a quarter of a 10-bit LSB of the 1 V range; at ss_cold the
# output is still moving at the end of the hold and the held values scatter by about 100 uV.
TRANSFER_RESIDUAL_LIMIT_V = 1e-6
TRANSFER_NOISE_LIMIT_V = 0.25 / 1024
TRANSFER_COVERAGE = 0.9
TRANSFER_KEPT = 0.75

# track bench
TRACK_STEP_V = (5e-3, 100e-3)
TRACK_BEFORE_S = (-1e-9, -0.05e-9)
TRACK_AFTER_S = (1.5e-9, 4e-9)
TRACK_BAND = (0.6, 0.1)
TRACK_RESIDUAL_LIMIT = 0.05
TRACK_PAIR_V = 15e-3
SAMPLE_DELAY_SPREAD_S = 5e-12

# step bench
LINE_WINDOW_S = (50e-9, 150e-9)
SLEW_BAND = (0.25, 0.6)
SLEW_MARGIN = 1.25
SLEW_SPAN = 0.1
TAIL_BAND = (2e-3, 3e-4)
TAIL_END_S = 12e-9
EXPONENTIAL_RESIDUAL_LIMIT = 0.2

# noise benches
GATE_WINDOW_V = 3e-3
NOISE_COMMON_WINDOW_V = 20e-3
SUMMING_WINDOW_V = 1e-3
NOISE_RANGE_V = (1e-6, 10e-3)
SPECTRUM_AGREEMENT = 0.03


class FitError(Exception):
    pass


def _finite(values, label):
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise FitError(f"{label}: empty or not finite")
    return values


# plain fits

def polynomial(levels, values, order=TRANSFER_ORDER, previous=None):
    """Least-squares polynomial of values against levels, lowest power first, with an optional
    term in the previous level. Returns (coefficients, memory, residuals)."""
    levels = _finite(levels, "levels")
    values = _finite(values, "held values")
    if levels.shape != values.shape:
        raise FitError(f"{levels.size} levels against {values.size} held values")
    columns = [levels ** power for power in range(order + 1)]
    if previous is not None:
        previous = _finite(previous, "previous levels")
        if previous.shape != levels.shape:
            raise FitError(f"{previous.size} previous levels against {levels.size} levels")
        columns.append(previous)
    if numpy.unique(numpy.round(levels, 9)).size < order + 2 or levels.size < len(columns) + 2:
        raise FitError(f"{levels.size} held values at {numpy.unique(levels).size} distinct levels cannot fix "
                       f"{len(columns)} coefficients with a residual")
    matrix = numpy.column_stack(columns)
    solution, _, rank, _ = numpy.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(columns):
        raise FitError("levels and previous levels are not independent enough for the fit")
    residuals = values - matrix @ solution
    memory = float(solution[-1]) if previous is not None else 0.0
    return [float(value) for value in solution[:order + 1]], memory, residuals


def exponential(time, error):
    """Time constant of error = e0 exp(-t / tau) from samples of one sign. Returns (tau, worst log residual)."""
    time = _finite(time, "time")
    error = _finite(error, "error")
    if time.size < 5:
        raise FitError(f"exponential fit has {time.size} points, fewer than 5")
    if not (numpy.all(error > 0) or numpy.all(error < 0)):
        raise FitError("exponential fit window changes sign")
    logarithm = numpy.log(numpy.abs(error))
    slope, intercept = numpy.polyfit(time, logarithm, 1)
    if not slope < 0:
        raise FitError(f"error grows in the exponential fit window (slope {slope:.3g} per second)")
    residual = float(numpy.max(numpy.abs(logarithm - (intercept + slope * time))))
    return -1 / slope, residual


def step_time_constant(time, value, start):
    """Time constant of a step that starts at start, with the initial and final values taken from lines
    fitted before and after it so that a slow drift does not bias the fraction that remains."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    before = (time >= start + TRACK_BEFORE_S[0]) & (time <= start + TRACK_BEFORE_S[1])
    after = (time >= start + TRACK_AFTER_S[0]) & (time <= start + TRACK_AFTER_S[1])
    if before.sum() < 3 or after.sum() < 5:
        raise FitError(f"step at {start * 1e9:.3f} ns has too few points before or after it")
    initial = numpy.polyval(numpy.polyfit(time[before] - start, value[before], 1), 0.0)
    slope, intercept = numpy.polyfit(time[after] - start, value[after], 1)
    final = intercept + slope * (time - start)
    height = intercept - initial
    if abs(height) < 1e-6:
        raise FitError(f"step at {start * 1e9:.3f} ns does not move the waveform")
    remaining = (final - value) / height
    window = (time > start) & (time < start + TRACK_AFTER_S[0])
    indices = numpy.nonzero(window)[0]
    below = indices[remaining[indices] < TRACK_BAND[1]]
    if below.size == 0:
        raise FitError(f"step at {start * 1e9:.3f} ns does not settle within {TRACK_AFTER_S[0] * 1e9:g} ns")
    indices = indices[indices < below[0]]
    indices = indices[remaining[indices] < TRACK_BAND[0]]
    if indices.size < 5:
        raise FitError(f"step at {start * 1e9:.3f} ns has {indices.size} points between {TRACK_BAND[0]:.0%} and "
                       f"{TRACK_BAND[1]:.0%} left")
    tau, residual = exponential(time[indices] - start, remaining[indices])
    if residual > TRACK_RESIDUAL_LIMIT * math.log(TRACK_BAND[0] / TRACK_BAND[1]):
        raise FitError(f"step at {start * 1e9:.3f} ns is not first order (log residual {residual:.3f})")
    return tau, (initial + intercept) / 2


def line(time, value, start, stop):
    """Slope and intercept of a straight line over start to stop."""
    time = _finite(time, "time")
    value = _finite(value, "waveform")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20 or time[inside][-1] - time[inside][0] < 0.9 * (stop - start):
        raise FitError(f"waveform does not cover {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    slope, intercept = numpy.polyfit(time[inside], value[inside], 1)
    return float(slope), float(intercept)


def slewing(time, output, target, tau):
    """Slew rate and start of a step response, with time from the clock edge. The slope is the mean
    from 25 % of the target to 60 %, or to where a first-order approach of time constant tau would
    take over, and the start is that line taken back to zero."""
    time = _finite(time, "time")
    output = _finite(output, "output")
    if not abs(target) > 0:
        raise FitError("step response has no target")
    fraction = output / target
    lower, upper = SLEW_BAND
    for _ in range(3):
        high = numpy.nonzero(fraction > upper)[0]
        if high.size == 0:
            raise FitError(f"step response never reaches {upper:.0%} of its target")
        low = numpy.nonzero(fraction[:high[0]] < lower)[0]
        if low.size == 0:
            raise FitError(f"step response starts above {lower:.0%} of its target")
        first, last = low[-1], high[0]
        crossing = [numpy.interp(level, fraction[index:index + 2], time[index:index + 2])
                    for level, index in ((lower, first), (upper, last - 1))]
        if not crossing[1] > crossing[0]:
            raise FitError("step response crossings are out of order")
        slew = (upper - lower) * abs(target) / (crossing[1] - crossing[0])
        handover = 1 - SLEW_MARGIN * slew * tau / abs(target)
        if handover >= upper:
            break
        upper = handover
        if upper < lower + SLEW_SPAN:
            return steepest(time, output, target)
    delay = crossing[0] - lower * abs(target) / slew
    return delay, slew


def steepest(time, output, target):
    """Start and slope of a step response that does not slew: its steepest slope, taken back to zero."""
    slope = numpy.gradient(output, time) * (1 if target > 0 else -1)
    index = int(numpy.argmax(slope))
    if not slope[index] > 0:
        raise FitError("step response never moves towards its target")
    delay = time[index] - abs(output[index]) / slope[index]
    print(f"settling: the step does not slew, so its steepest slope, {slope[index] * 1e-9:.3f} V/ns, stands for the slew rate")
    return float(delay), float(slope[index])


def settling_tail(time, error, target):
    """Time constant of the settled part of a step response: the last stretch in which the error falls
    from 0.2 % to 0.03 % of the target and stays below 0.2 % afterwards, past any overshoot."""
    time = _finite(time, "time")
    error = _finite(error, "error")
    upper, lower = (fraction * abs(target) for fraction in TAIL_BAND)
    size = numpy.abs(error)
    above = size >= upper
    later_above = numpy.flip(numpy.maximum.accumulate(numpy.flip(above)))
    candidates = numpy.nonzero((size < lower) & ~numpy.r_[later_above[1:], False])[0]
    if candidates.size == 0:
        raise FitError(f"step response does not settle below {TAIL_BAND[1]:.2%} of its target")
    end = candidates[0]
    starts = numpy.nonzero(above[:end])[0]
    if starts.size == 0:
        raise FitError("step response starts inside the settled band")
    window = slice(starts[-1] + 1, end)
    tau, residual = exponential(time[window], error[window])
    if residual > EXPONENTIAL_RESIDUAL_LIMIT:
        raise FitError(f"settling tail is not exponential (log residual {residual:.3f})")
    return tau


def droop_rates(slopes, targets):
    """Droop offset and proportional rate from the slopes of holds at targets of opposite sign."""
    slopes = _finite(slopes, "droop slopes")
    targets = _finite(targets, "held targets")
    if slopes.size != 2 or targets.size != 2:
        raise FitError(f"droop needs two holds, got {slopes.size} slopes and {targets.size} targets")
    if not targets[0] * targets[1] < 0 or abs(targets[0] - targets[1]) < FULL_SCALE_V:
        raise FitError(f"droop holds at {targets[0]:+.3f} V and {targets[1]:+.3f} V are not of opposite sign "
                       f"across half the range")
    proportional = (slopes[0] - slopes[1]) / (targets[0] - targets[1])
    return float(slopes[0] - proportional * targets[0]), float(proportional)


def figures(path, names):
    """name = value lines of a deck's result file."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read: {error.strerror}")
    found = {}
    for line_text in text.splitlines():
        if not line_text.strip():
            continue
        name, equals, value = line_text.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = None
        if not equals or number is None or not math.isfinite(number):
            raise FitError(f"{path}: garbled line '{line_text.strip()}'")
        found[name.strip()] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return found


# waveforms

class Waves:
    def __init__(self, folder, vdd):
        self.path = Path(folder) / "waves.raw"
        try:
            self.names, self.data = raw.read(self.path)
        except raw.RawError as error:
            raise FitError(str(error))
        self.time = self.data[:, 0]
        if not numpy.all(numpy.diff(self.time) > 0):
            raise FitError(f"{self.path}: time does not increase")
        self.vdd = vdd

    def node(self, name):
        try:
            return raw.vector(self.names, self.data, name)
        except raw.RawError as error:
            raise FitError(f"{self.path}: {error}")

    def at(self, name, times):
        return numpy.interp(times, self.time, self.node(name))

    def crossings(self, name, falling=True):
        """Times at which a node passes half the supply, interpolated."""
        return post.crossings(self.time, self.node(name), self.vdd / 2, rising=not falling)

    def mean(self, name, start, stop, points=51):
        return float(numpy.mean(self.at(name, numpy.linspace(start, stop, points))))


# block simulations

def transfer(folder, vdd, at_read=False, residual_limit_v=TRANSFER_RESIDUAL_LIMIT_V):
    """Static transfer from the settled held output, or from the output at the 10 ns read with at_read."""
    waves = Waves(folder, vdd)
    edges = waves.crossings("clk")
    levels_all = waves.at("sourcep", edges) - waves.at("sourcen", edges)
    holds = numpy.arange(TRANSFER_SETTLING_HOLDS, edges.size)
    holds = holds[edges[holds] + SETTLED_READ_S[1] <= waves.time[-1]]
    if holds.size < TRANSFER_ORDER + 4:
        raise FitError(f"{waves.path}: {holds.size} holds after the settling periods, too few for the transfer")

    levels = levels_all[holds]
    previous = levels_all[holds - 1]
    track_start = waves.at("sourcep", edges[holds] - 12e-9) - waves.at("sourcen", edges[holds] - 12e-9)
    moved = numpy.max(numpy.abs(track_start - levels))
    if moved > 1e-6:
        raise FitError(f"{waves.path}: input moves by {moved * 1e3:.3f} mV within a track")
    if levels.min() > -TRANSFER_COVERAGE * FULL_SCALE_V or levels.max() < TRANSFER_COVERAGE * FULL_SCALE_V:
        raise FitError(f"{waves.path}: levels span {levels.min():+.3f} V to {levels.max():+.3f} V, "
                       f"not the full scale")

    settled, early, common = [], [], []
    for edge in edges[holds]:
        start, stop = edge + SETTLED_READ_S[0], edge + SETTLED_READ_S[1]
        settled.append(waves.mean("outp", start, stop) - waves.mean("outn", start, stop))
        early.append(float(waves.at("outp", edge + HOLD_READ_S) - waves.at("outn", edge + HOLD_READ_S)))
        common.append(float((waves.at("outp", edge + HOLD_READ_S) + waves.at("outn", edge + HOLD_READ_S)) / 2
                            - waves.at("xdut.vocm", edge + HOLD_READ_S)))

    # as in the step bench, a hold whose common mode is off vocm at the read gives no point
    inside = numpy.abs(numpy.array(common)) <= COMMON_MODE_WINDOW_V
    if inside.sum() < TRANSFER_ORDER + 4 or not inside.sum() >= TRANSFER_KEPT * inside.size:
        raise FitError(f"{waves.path}: output common mode is within {COMMON_MODE_WINDOW_V * 1e3:g} mV of vocm "
                       f"at the read in {inside.sum()} of {inside.size} holds")
    levels, previous = levels[inside], previous[inside]
    settled, early = numpy.array(settled)[inside], numpy.array(early)[inside]
    if levels.min() > -TRANSFER_COVERAGE * FULL_SCALE_V or levels.max() < TRANSFER_COVERAGE * FULL_SCALE_V:
        raise FitError(f"{waves.path}: the holds inside the common-mode window span {levels.min():+.3f} V to "
                       f"{levels.max():+.3f} V, not the full scale")
    worst_common = float(numpy.max(numpy.abs(numpy.array(common)[inside])))

    fits = {}
    for label, values in (("settled", settled), ("at 10 ns", early)):
        coefficients, memory, residuals = polynomial(levels, values, TRANSFER_ORDER, previous)
        rms = float(numpy.sqrt(numpy.mean(residuals ** 2)))
        print(f"transfer {label}: {levels.size} of {holds.size} holds, residual {rms * 1e6:.3f} uV rms, "
              f"{numpy.max(numpy.abs(residuals)) * 1e6:.3f} uV worst, memory of the previous sample {memory * 1e6:+.1f} ppm, "
              + " ".join(f"{value:+.6e}" for value in coefficients))
        fits[label] = coefficients, rms
    coefficients, rms = fits["at 10 ns" if at_read else "settled"]
    if rms > residual_limit_v:
        raise FitError(f"{waves.path}: transfer residual {rms * 1e6:.3f} uV rms, over {residual_limit_v * 1e6:g} uV")
    print(f"transfer: common mode within {worst_common * 1e3:.2f} mV of vocm")
    return {"transfer": coefficients}


def track(folder, vdd):
    waves = Waves(folder, vdd)
    rises, falls = waves.crossings("clk", falling=False), waves.crossings("clk")
    source = waves.node("sourcep") - waves.node("sourcen")
    common = (waves.node("sourcep") + waves.node("sourcen")) / 2
    sides = (("sourcep", "xdut.xp", "xdut.sp"), ("sourcen", "xdut.xn", "xdut.sn"))

    levels, taus = [], []
    for rise in rises:
        after = falls[falls > rise]
        if after.size == 0 or after[0] - rise < 10e-9:
            continue
        start, stop = rise + 1e-9, after[0] - 0.5e-9
        before, later = numpy.interp([start, stop], waves.time, source)
        if not TRACK_STEP_V[0] < abs(later - before) < TRACK_STEP_V[1]:
            continue
        inside = (waves.time > start) & (waves.time < stop)
        midpoint = (before + later) / 2
        past = numpy.nonzero((source[inside] - midpoint) * numpy.sign(later - before) > 0)[0]
        step = waves.time[inside][past[0]]
        if stop - step < TRACK_AFTER_S[1]:
            raise FitError(f"{waves.path}: step at {step * 1e9:.2f} ns leaves too little of the track")
        for source_name, plate, summing in sides:
            tau, _ = step_time_constant(waves.time, waves.node(plate) - waves.node(summing), step)
            side = waves.mean(source_name, step - 1e-9, step + 1e-9) - float(numpy.interp(step, waves.time, common))
            levels.append(side)
            taus.append(tau)
    if len(taus) < 6:
        raise FitError(f"{waves.path}: {len(taus) // 2} track steps found, too few for the level dependence")

    levels, taus = numpy.array(levels), numpy.array(taus)
    coefficients = numpy.polyfit(levels, taus, 2)
    square, linear, constant = coefficients
    ratio = taus / numpy.polyval(coefficients, levels)

    # the up and down steps at one level differ by the lag of the boosted gate, so the parabola is
    # judged on their mean
    order = numpy.argsort(levels)
    groups, current = [], [order[0]]
    for index in order[1:]:
        if levels[index] - levels[current[0]] > TRACK_PAIR_V:
            groups.append(current)
            current = []
        current.append(index)
    groups.append(current)
    worst = max(abs(float(numpy.mean(ratio[group])) - 1) for group in groups)
    split = max(float(numpy.ptp(taus[group]) / numpy.mean(taus[group])) for group in groups)
    if worst > TRACK_RESIDUAL_LIMIT:
        raise FitError(f"{waves.path}: track time constants miss their parabola by {worst:.1%}")
    if not constant > 0:
        raise FitError(f"{waves.path}: track time constant at mid-scale is not positive")

    edges = falls[falls > rises[0]] if rises.size else falls
    delays = post.delays_after(edges, waves.crossings("xdut.p1e"), -0.1e-9, 2e-9)
    if len(delays) < 3:
        raise FitError(f"{waves.path}: p1e falls after only {len(delays)} clock edges")
    delays = numpy.array(delays)
    if numpy.ptp(delays) > SAMPLE_DELAY_SPREAD_S or not delays.min() > 0:
        raise FitError(f"{waves.path}: p1e falls {delays.min() * 1e12:.1f} to {delays.max() * 1e12:.1f} ps after clk")

    print(f"track: {taus.size} steps, tau {taus.min() * 1e12:.1f} to {taus.max() * 1e12:.1f} ps, parabola within {worst:.2%}, "
          f"up and down steps {split:.1%} apart at most, "
          f"p1e {delays.mean() * 1e12:.1f} ps after clk")
    return {"track_tau_s": float(constant), "track_tau_linear_per_v": float(linear / constant),
            "track_tau_square_per_v2": float(square / constant), "sample_delay_s": float(delays.mean())}


def read_error(target, delay, slew, tau, read=HOLD_READ_S):
    """Error left at the read by the model's step: slewing from zero, then a single time constant."""
    moving = read - delay
    if moving <= 0:
        return abs(target)
    linear = slew * tau
    if abs(target) > linear:
        slewing_time = (abs(target) - linear) / slew
        if moving <= slewing_time:
            return abs(target) - slew * moving
        return linear * math.exp(-(moving - slewing_time) / tau)
    return abs(target) * math.exp(-moving / tau)


def read_time_constant(error, target, delay, slew, read=HOLD_READ_S):
    """The single time constant with which the model's step leaves `error` at the read. The error counts
    positive while the output is still short of its target; None where the read sees an overshoot."""
    if not all(math.isfinite(value) for value in (error, target, delay, slew)) or slew <= 0 or target == 0:
        raise FitError(f"read error {error!r} of a step to {target!r} V cannot be fitted")
    if error <= 0:
        return None
    if error >= read_error(target, delay, slew, read - delay):
        raise FitError(f"{error * 1e6:.3f} uV left at the read is more than the model's step can leave")
    low, high = 1e-15, read - delay
    for _ in range(200):
        middle = 0.5 * (low + high)
        if read_error(target, delay, slew, middle, read) < error:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def settling(folder, vdd):
    waves = Waves(folder, vdd)
    edges = waves.crossings("clk")
    gaps = numpy.diff(edges)
    stretched = list(edges[:-1][gaps > LINE_WINDOW_S[1]])
    if waves.time[-1] - edges[-1] > LINE_WINDOW_S[1]:
        stretched.append(edges[-1])
    if len(stretched) != 2:
        raise FitError(f"{waves.path}: step bench needs two stretched holds, found {len(stretched)}")

    output = waves.node("outp") - waves.node("outn")
    delays, slews, taus, tails, slopes, targets = [], [], [], [], [], []
    for edge in stretched:
        slope, intercept = line(waves.time - edge, output, *LINE_WINDOW_S)
        inside = (waves.time >= edge) & (waves.time <= edge + TAIL_END_S)
        time = waves.time[inside] - edge
        error = intercept + slope * time - output[inside]
        target = intercept + slope * HOLD_READ_S
        tail = settling_tail(time, error, target)
        delay, slew = slewing(time, output[inside], target, tail)

        # A slow doublet leaves microvolts at the read that the early tail does not, so the single time
        # constant is the one with which the model's step leaves the circuit's own error at the read.
        short = float(numpy.interp(HOLD_READ_S, time, error)) * (1 if target > 0 else -1)
        tau = read_time_constant(short, target, delay, slew)
        if tau is None:
            print(f"settling: the read sees an overshoot of {-short * 1e6:.3f} uV, so the early tail's time constant is kept")
            tau = tail
        delays.append(delay)
        slews.append(slew)
        taus.append(tau)
        tails.append(tail)
        slopes.append(slope)
        targets.append(target)
    offset, proportional = droop_rates(slopes, targets)

    # the slower figure of the two holds is kept, so the model does not settle better than the circuit
    print("settling: " + ", ".join(f"hold at {target:+.3f} V starts {delay * 1e9:.3f} ns, slews {slew * 1e-9:.3f} V/ns, "
                                    f"early tail {tail * 1e9:.3f} ns, {tau * 1e9:.4f} ns to the read, "
                                    f"droop {slope * 1e-3:+.4f} mV/us"
                                    for target, delay, slew, tail, tau, slope
                                    in zip(targets, delays, slews, tails, taus, slopes)))
    return {"hold_delay_s": max(delays), "slew_v_per_s": min(slews), "settle_tau_s": max(taus),
            "droop_v_per_s": offset, "droop_per_s": proportional}


def noise_track(folder, vdd=None):
    folder = Path(folder)
    state = figures(folder / "state.txt", ("gate_error_p_v", "gate_error_n_v", "common_error_v"))
    for name in ("gate_error_p_v", "gate_error_n_v"):
        if abs(state[name]) > GATE_WINDOW_V:
            raise FitError(f"{folder}: boosted gate is {state[name] * 1e3:+.2f} mV from its transient value in .op")
    if abs(state["common_error_v"]) > NOISE_COMMON_WINDOW_V:
        raise FitError(f"{folder}: output common mode is {state['common_error_v'] * 1e3:+.1f} mV from vocm in .op")
    return {"noise_track_v": _noise(folder, "noise_track_v")}


def noise_hold(folder, vdd=None):
    folder = Path(folder)
    state = figures(folder / "state.txt", ("summing_error_p_v", "summing_error_n_v", "common_error_v"))
    for name in ("summing_error_p_v", "summing_error_n_v"):
        if abs(state[name]) > SUMMING_WINDOW_V:
            raise FitError(f"{folder}: summing node is {state[name] * 1e3:+.3f} mV from its transient value in .op")
    if abs(state["common_error_v"]) > NOISE_COMMON_WINDOW_V:
        raise FitError(f"{folder}: output common mode is {state['common_error_v'] * 1e3:+.1f} mV from vocm in .op")

    output = _noise(folder, "noise_output_v")
    frequency, density = table(folder / "noise_spectrum.txt")
    load_frequency, gain = table(folder / "load_transfer.txt")
    if frequency.shape != load_frequency.shape or not numpy.allclose(frequency, load_frequency, rtol=1e-6, atol=0):
        raise FitError(f"{folder}: noise spectrum and load transfer are not on one frequency grid")
    whole = sampled_noise(frequency, density, numpy.ones_like(density))
    if abs(whole / output - 1) > SPECTRUM_AGREEMENT:
        raise FitError(f"{folder}: spectrum integrates to {whole * 1e6:.1f} uV against {output * 1e6:.1f} uV from ngspice")
    sampled = sampled_noise(frequency, density, gain)
    if not sampled <= output * (1 + SPECTRUM_AGREEMENT):
        raise FitError(f"{folder}: weighted noise {sampled * 1e6:.1f} uV exceeds the output noise {output * 1e6:.1f} uV")
    print(f"noise_hold: {output * 1e6:.1f} uV rms at the outputs, {sampled * 1e6:.1f} uV through the next stage's switches")
    return {"noise_hold_v": sampled}


def table(path):
    """Two columns of an ngspice wrdata file: the frequency and a real vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FitError(f"{path}: cannot read: {error.strerror}")
    rows = []
    for line_text in text.splitlines():
        words = line_text.split()
        if not words:
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise FitError(f"{path}: garbled line '{line_text.strip()}'")
        if len(numbers) != 2:
            raise FitError(f"{path}: line '{line_text.strip()}' does not hold two columns")
        rows.append(numbers)
    if len(rows) < 20:
        raise FitError(f"{path}: {len(rows)} rows, too short for a spectrum")
    data = _finite(rows, str(path))
    if not numpy.all(numpy.diff(data[:, 0]) > 0) or not data[0, 0] > 0:
        raise FitError(f"{path}: frequencies are not positive and rising")
    return data[:, 0], data[:, 1]


def sampled_noise(frequency, density, gain):
    """rms of a noise density in V per root hertz, weighted by the gain of a filter."""
    frequency = _finite(frequency, "frequency")
    density = _finite(density, "noise density")
    gain = _finite(gain, "filter gain")
    if numpy.any(density < 0):
        raise FitError("noise density is negative")
    return float(math.sqrt(numpy.trapezoid((density * gain) ** 2, frequency)))


def _noise(folder, name):
    value = figures(folder / "noise.txt", (name,))[name]
    if not NOISE_RANGE_V[0] < value < NOISE_RANGE_V[1]:
        raise FitError(f"{folder}: {name} of {value:.3g} V rms is outside {NOISE_RANGE_V[0]:g} to {NOISE_RANGE_V[1]:g} V")
    return value


def transfer_block(folder, vdd):
    """transfer with the residual limit of the corner that signoff names, tt when none is named."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    limit = TRANSFER_RESIDUAL_LIMIT_V if corner == "tt" else TRANSFER_NOISE_LIMIT_V
    return transfer(folder, vdd, residual_limit_v=limit)


FITS = {"transfer": transfer_block, "track": track, "settling": settling, "noise_track": noise_track,
        "noise_hold": noise_hold}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = (f"usage: python3 -m mestrack.modelfit {{{','.join(FITS)}}} FOLDER [VDD] [CORNER]\n"
             "a transfer away from tt is held to the noise limit of its residual")
    if len(argv) < 2 or argv[0] not in FITS or len(argv) > (2 if argv[0].startswith("noise") else 4):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[0].startswith("noise"):
            parameters = FITS[argv[0]](argv[1])
        elif argv[0] == "transfer":
            corner = argv[3] if len(argv) > 3 else "tt"
            limit = TRANSFER_RESIDUAL_LIMIT_V if corner == "tt" else TRANSFER_NOISE_LIMIT_V
            parameters = transfer(argv[1], float(argv[2]), residual_limit_v=limit)
        else:
            parameters = FITS[argv[0]](argv[1], float(argv[2]))
    except (FitError, IndexError, ValueError) as error:
        print(f"modelfit {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in parameters.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
