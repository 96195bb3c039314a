"""The real-number model of mestrack in Icarus, and its coherent FFT figures."""

import argparse
import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy

from mestrack import spectrum
from mestrack.post import HOLD_READ_S, PERIOD_S

SOURCES = [Path(__file__).resolve().parent.parent / "model" / name for name in ("mestrack.sv", "testbench.sv")]
SAMPLES = "samples.txt"
SETTLING_HOLDS = 4

SCALARS = (
    "track_tau_s", "track_tau_linear_per_v", "track_tau_square_per_v2", "sample_delay_s",
    "hold_delay_s", "slew_v_per_s", "settle_tau_s", "droop_v_per_s", "droop_per_s",
    "noise_track_v", "noise_hold_v",
)
TRANSFER_TERMS = 6
NAMES = SCALARS + ("transfer",)

# bench timing, which a parameter set may also carry
TIMING = {"period_s": PERIOD_S, "hold_read_s": HOLD_READ_S}


class ModelError(Exception):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is {value!r}, not a number")
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is {value}, not finite")
    return float(value)


def checked(parameters):
    """The parameters as floats, or ModelError for a missing, unknown, non-finite or impossible one."""
    missing = [name for name in NAMES if name not in parameters]
    if missing:
        raise ModelError(f"missing model parameters: {', '.join(missing)}")
    unknown = sorted(set(parameters) - set(NAMES) - set(TIMING))
    if unknown:
        raise ModelError(f"unknown model parameters: {', '.join(unknown)}")
    values = {name: _number(name, parameters[name]) for name in SCALARS}
    for name, default in TIMING.items():
        values[name] = _number(name, parameters.get(name, default))
        if values[name] <= 0:
            raise ModelError(f"{name} is {values[name]:g}, must be positive")
    transfer = parameters["transfer"]
    if isinstance(transfer, (str, bytes)) or not hasattr(transfer, "__len__") or len(transfer) != TRANSFER_TERMS:
        raise ModelError(f"parameter transfer must hold {TRANSFER_TERMS} coefficients, c0 to c5, got {transfer!r}")
    for order, coefficient in enumerate(transfer):
        values[f"transfer{order}"] = _number(f"transfer[{order}]", coefficient)

    for name in ("track_tau_s", "settle_tau_s", "slew_v_per_s"):
        if values[name] <= 0:
            raise ModelError(f"parameter {name} is {values[name]:g}, must be positive")
    for name in ("noise_track_v", "noise_hold_v"):
        if values[name] < 0:
            raise ModelError(f"parameter {name} is {values[name]:g}, must not be negative")
    half = values["period_s"] / 2
    if not 0 <= values["sample_delay_s"] <= values["hold_delay_s"] < half:
        raise ModelError(f"needs 0 <= sample_delay_s ({values['sample_delay_s']:g}) <= hold_delay_s "
                         f"({values['hold_delay_s']:g}) < {half:g} s")
    if not values["hold_delay_s"] < values["hold_read_s"] < half:
        raise ModelError(f"hold_read_s of {values['hold_read_s']:g} s is not between hold_delay_s and {half:g} s")
    return values


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise ModelError(f"{name} is not on PATH")
    return path


def read_samples(path, points):
    """Input at each sampling edge and the held output read after it, from the testbench's file."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: the testbench wrote no samples")
    rows = []
    for number, line in enumerate(path.read_text().splitlines()):
        fields = line.split()
        try:
            if len(fields) != 3 or int(fields[0]) != number:
                raise ValueError
            row = (float(fields[1]), float(fields[2]))
        except ValueError:
            raise ModelError(f"{path}: line {number + 1} is not 'index input held' for sample {number}: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path}: line {number + 1} holds a non-finite value: {line!r}")
        rows.append(row)
    if len(rows) != points:
        raise ModelError(f"{path}: {len(rows)} samples, expected {points}")
    data = numpy.array(rows)
    return data[:, 0], data[:, 1]


def _coherent(frequency_hz, points, cycles, period_s):
    if isinstance(points, bool) or not isinstance(points, int) or points < 8:
        raise ModelError(f"points is {points!r}, needs an integer of at least 8")
    if isinstance(cycles, bool) or not isinstance(cycles, int) or not 0 < cycles < points / 2:
        raise ModelError(f"cycles is {cycles!r}, needs an integer between 0 and {points / 2:g}")
    frequency_hz = _number("frequency_hz", frequency_hz)
    if abs(frequency_hz * period_s * points - cycles) > 1e-9 * cycles:
        raise ModelError(f"{frequency_hz:g} Hz is not {cycles} cycles in {points} samples at {1 / period_s:g} S/s")
    return frequency_hz


def edges(points, period_s=PERIOD_S):
    """Times of the falling clock edges of the recorded holds."""
    return period_s / 2 + (SETTLING_HOLDS + numpy.arange(points)) * period_s


def run(parameters, folder, frequency_hz, points, cycles, amplitude_v=0.5, noise=False, seed=1):
    """Compile and run the model in folder. Returns the input at the sampling edges and the held outputs."""
    values = checked(parameters)
    frequency_hz = _coherent(frequency_hz, points, cycles, values["period_s"])
    amplitude_v = _number("amplitude_v", amplitude_v)
    if isinstance(seed, bool) or not isinstance(seed, int) or not -2**31 <= seed < 2**31:
        raise ModelError(f"seed is {seed!r}, needs a 32-bit integer")
    values.update(frequency_hz=frequency_hz, amplitude_v=amplitude_v)
    return _simulate(values, folder, points, noise, seed)


def step_error(parameters, folder, level_v=0.5):
    """Shortfall of the output at the read against its held target, for a constant input, so that every
    hold is a full step from the reset output. Noise stays off. Returns (shortfall, target) in volts."""
    values = checked(parameters)
    level_v = _number("level_v", level_v)
    values.update(frequency_hz=0.0, amplitude_v=0.0, offset_v=level_v)
    _, held = _simulate(values, folder, 2, False, 1)
    target = sum(values[f"transfer{order}"] * level_v ** order for order in range(TRANSFER_TERMS))
    target += (values["droop_v_per_s"] + values["droop_per_s"] * target) * (values["hold_read_s"] - values["sample_delay_s"])
    return float(target - held[-1]), float(target)


def _simulate(values, folder, points, noise, seed):
    iverilog, vvp = _tool("iverilog"), _tool("vvp")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    overrides = [f"-Ptestbench.{name}={value:.17e}" for name, value in values.items()]
    overrides += [f"-Ptestbench.settling_holds={SETTLING_HOLDS}", f"-Ptestbench.points={points}", f"-Ptestbench.noise_on={int(bool(noise))}",
                  f"-Ptestbench.seed={seed}"]

    binary = folder / "model.vvp"
    samples = folder / SAMPLES
    for stale in (binary, samples):
        stale.unlink(missing_ok=True)
    compiled = subprocess.run([iverilog, "-g2012", "-s", "testbench", "-o", str(binary), *overrides,
                               *map(str, SOURCES)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed ({compiled.returncode}): {compiled.stderr.strip() or compiled.stdout.strip()}")

    # vvp exits with 0 after $error, so its log is searched as well
    simulated = subprocess.run([vvp, "-n", str(binary.name)], cwd=folder, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    (folder / "model.log").write_text(log)
    if simulated.returncode != 0 or any(word in log for word in ("FATAL", "ERROR", "Error")):
        raise ModelError(f"vvp failed ({simulated.returncode}): {log.strip()}")
    return read_samples(samples, points)


def figures(parameters, folder, frequency_hz, points, cycles, noise=False, seed=1, amplitude_v=0.5):
    """Coherent FFT figures of the held record against the sampled input (spectrum.analyse)."""
    sampled, held = run(parameters, folder, frequency_hz, points, cycles, amplitude_v, noise, seed)
    return spectrum.analyse(held, cycles, sampled)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mestrack.model")
    parser.add_argument("parameters", help="JSON file of model parameters")
    parser.add_argument("folder", help="run folder")
    parser.add_argument("--frequency", type=float, required=True, help="input frequency in Hz")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--amplitude", type=float, default=0.5, help="differential amplitude in V")
    parser.add_argument("--noise", action="store_true", help="add the noise estimated from .noise")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        parameters = json.loads(Path(arguments.parameters).read_text())
        if not isinstance(parameters, dict):
            raise ModelError(f"{arguments.parameters} does not hold a JSON object")
        result = figures(parameters, arguments.folder, arguments.frequency, arguments.points, arguments.cycles,
                         arguments.noise, arguments.seed, arguments.amplitude)
    except (OSError, json.JSONDecodeError, ModelError, spectrum.SpectrumError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    if arguments.noise:
        print("model noise: an estimate from .noise of the track and hold phases")
    print(f"model_sfdr_dbc = {result['sfdr_dbc']:.3f}")
    print(f"model_sndr_db = {result['sndr_db']:.3f}")
    print(f"model_gain_db = {result['gain_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
