"""Command bench of the real-number model, run by signoff once for each corner."""

import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from mestrack import kit, model, modelfit, post, spectrum, stress

ROOT = Path(__file__).resolve().parent.parent

BLOCKS = {
    "transfer": "benches/model/transfer.sp",
    "track": "benches/model/track.sp",
    "settling": "benches/step.sp",
    "noise_track": "benches/model/noise_track.sp",
    "noise_hold": "benches/model/noise_hold.sp",
}
TRANSISTOR_FFT = "benches/fft.sp"
AGREEMENT_CORNERS = ("tt",)
WORKERS = 3

FFT_POINTS, FFT_CYCLES = post.FFT_POINTS, post.FFT_CYCLES
SNDR_POINTS, SNDR_CYCLES = 128, 61
SAMPLE_RATE_HZ = 1 / post.PERIOD_S
NOISE_SEED = 1
FULL_SCALE_V = 0.5


class BenchError(Exception):
    pass


# boosted gates, named as in the schematic, and the input and plate nets of each main switch
BOOSTED_GATES = {"xdut.xsampler.xswitchp.gate": ("inp", "xp"), "xdut.xsampler.xswitchn.gate": ("inn", "xn")}


def boosted_gates(netlist):
    """The extracted sampler's net for each boosted gate; the schematic names where the sampler is not flat."""
    text = Path(netlist).read_text(errors="replace")
    body = re.search(r"(?ims)^\.subckt\s+sampler\b(.*?)^\.ends", text)
    if body is None:
        raise BenchError(f"{netlist}: no sampler subcircuit")
    if re.search(r"(?im)^x\S*\s.*\bbootswitch\s*$", body[1]):
        return {}
    names = {}
    for schematic, ends in BOOSTED_GATES.items():
        gates = set()
        for line in body[1].splitlines():
            fields = line.split()
            if len(fields) > 5 and fields[5] == "sg13_lv_nmos" and {fields[1], fields[3]} == set(ends):
                gates.add(fields[2])
        if len(gates) != 1:
            raise BenchError(f"{netlist}: the main switch between {ends[0]} and {ends[1]} has gates {sorted(gates)}")
        names[schematic] = "xdut.xsampler." + gates.pop()
    return names


def compose(deck, header, netlist, title):
    """The deck behind the corner's header and the cells' netlist, with its own cell copies dropped and
    the boosted gates renamed to the extracted nets."""
    lines = Path(deck).read_text().splitlines()
    renames = boosted_gates(netlist)
    body = []
    for line in lines[1:]:
        for schematic, extracted in renames.items():
            line = line.replace(schematic, extracted)
        match = re.match(r"(?i)\s*\.inc(?:lude)?\s+(\S+)", line)
        if match:
            target = match[1].strip("'\"")
            if target.startswith("spice/") and target != "spice/mestrack.sp":
                continue
            line = f".include {ROOT / target}"
        body.append(line)
    return "\n".join([f"* {title}", f".include {header}", f".include {netlist}", *body, ".end"]) + "\n"


def simulate(name, deck, folder, header, netlist, corner):
    """Run one deck in its own folder; a failed or aborted run raises."""
    folder = kit.spiceinit(Path(folder) / name)
    run = folder / "run.sp"
    run.write_text(compose(ROOT / deck, header, netlist, f"model block {name} at {corner}"))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, env=environment, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation(s) aborted" in text or "Error:" in text:
        raise BenchError(f"{name}: ngspice failed, see {folder / 'run.log'}")
    return folder


def stress_of(folder, vdd, corner):
    """Worst stress of a block's transient, read from its waves; the waves are deleted afterwards."""
    waves = folder / "waves.raw"
    if not waves.is_file():
        return None
    _, _, (worst, _, forward) = stress.assess(folder / "run.sp", waves, vdd, stress.threshold_table(corner))
    return worst, forward


def block(name, folder, header, netlist, corner, vdd):
    run = simulate(name, BLOCKS[name], folder, header, netlist, corner)
    parameters = modelfit.FITS[name](run, vdd)
    worst = stress_of(run, vdd, corner)
    (run / "waves.raw").unlink(missing_ok=True)
    return parameters, worst


def transistor_fft(folder, header, netlist, corner, vdd):
    run = simulate("fft", TRANSISTOR_FFT, folder, header, netlist, corner)
    figures = post.fft_figures(post.Run(run, vdd))
    worst = stress_of(run, vdd, corner)
    (run / "waves.raw").unlink(missing_ok=True)
    return figures, worst


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, vdd = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model bench: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 2

    # block simulations, the transistor fft beside them where the model is compared
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        compared = pool.submit(transistor_fft, folder, header, netlist, corner, vdd) if corner in AGREEMENT_CORNERS else None
        jobs = {name: pool.submit(block, name, folder, header, netlist, corner, vdd) for name in BLOCKS}
        if compared:
            jobs["fft"] = compared

    # every failure is named once all runs have ended, so that the last lines say why the bench failed
    failures = [f"{name}: {job.exception()}" for name, job in jobs.items() if job.exception() is not None]
    if failures:
        for failure in failures:
            print(f"model bench: {failure}", file=sys.stderr)
        return 1
    results = {name: job.result() for name, job in jobs.items() if name in BLOCKS}
    transistors = compared.result() if compared else None

    # parameters
    parameters = {}
    worst = []
    for name, (fitted, stressed) in results.items():
        for key, value in fitted.items():
            print(f"parameter {key} from the {name} block: {value}")
        parameters.update(fitted)
        if stressed:
            worst.append((name, *stressed))
    parameters.update(period_s=post.PERIOD_S, hold_read_s=post.HOLD_READ_S)
    (folder / "parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

    # model runs
    try:
        quiet = model.figures(parameters, folder / "model_fft", FFT_CYCLES / FFT_POINTS * SAMPLE_RATE_HZ,
                              FFT_POINTS, FFT_CYCLES, noise=False, seed=NOISE_SEED)
        noisy = model.figures(parameters, folder / "model_sndr", SNDR_CYCLES / SNDR_POINTS * SAMPLE_RATE_HZ,
                              SNDR_POINTS, SNDR_CYCLES, noise=True, seed=NOISE_SEED)
        steps = [model.step_error(parameters, folder / "model_step" / name, level)
                 for name, level in (("rising", FULL_SCALE_V), ("falling", -FULL_SCALE_V))]
    except (model.ModelError, spectrum.SpectrumError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    print(f"model_sfdr_dbc = {quiet['sfdr_dbc']:.3f}")
    print(f"model_gain_db = {quiet['gain_db']:.4f}")
    print(f"model_sndr_8mhz_db = {quiet['sndr_db']:.3f}")
    print("sndr_db below is the model's at 19.0625 MHz, 128 points, with the kT/C noise estimated from .noise")
    print(f"sndr_db = {noisy['sndr_db']:.3f}")
    print(f"model_sfdr_19mhz_dbc = {noisy['sfdr_dbc']:.3f}")
    print(f"model_settle_error_mv = {max(abs(shortfall) for shortfall, _ in steps) * 1e3:.5f}")

    # agreement with the transistors
    if transistors:
        figures, stressed = transistors
        if stressed:
            worst.append(("fft", *stressed))
        print(f"transistor_sfdr_dbc = {figures['sfdr_dbc']:.3f}")
        print(f"sfdr_delta_db = {abs(quiet['sfdr_dbc'] - figures['sfdr_dbc']):.3f}")

    # stress over the transistor transients
    if not worst:
        print("model bench: no transient gave a stress figure", file=sys.stderr)
        return 1
    name, least, forward = min(worst, key=lambda item: item[1].margin_v)
    print(f"stress worst: {least.device} {least.pair} {least.volts:+.4f} V at {least.time_s * 1e9:.3f} ns in the {name} block")
    print(f"stress_margin_mv = {least.margin_v * 1e3:.3f}")
    junction = max((item[2] for item in worst), key=lambda case: case.volts)
    print(f"model_junction_forward_mv = {junction.volts * 1e3:.3f}")
    if not all(math.isfinite(value) for value in (least.margin_v, junction.volts)):
        print("model bench: a stress figure is not finite", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
