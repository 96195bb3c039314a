import cmath
import math
import os

import numpy
import pytest

from mestrack import model, spectrum
from mestrack.model import ModelError
from mestrack.post import HOLD_READ_S, PERIOD_S

AMPLITUDE = 0.5
SHORT = dict(frequency_hz=8.125e6, points=64, cycles=13)
LONG = dict(frequency_hz=19.0625e6, points=128, cycles=61)

# noise values are set but stay off unless a test asks for noise
IDEAL = {
    "track_tau_s": 1e-15, "track_tau_linear_per_v": 0.0, "track_tau_square_per_v2": 0.0,
    "sample_delay_s": 0.0, "transfer": [0.0, 1.0, 0.0, 0.0, 0.0, 0.0],
    "hold_delay_s": 0.0, "slew_v_per_s": 1e12, "settle_tau_s": 1e-15,
    "droop_v_per_s": 0.0, "droop_per_s": 0.0,
    "noise_track_v": 1e-3, "noise_hold_v": 1e-3,
}


def ideal(**changes):
    parameters = {**IDEAL, "transfer": list(IDEAL["transfer"])}
    parameters.update(changes)
    return parameters


def with_transfer(*coefficients):
    return ideal(transfer=list(coefficients) + [0.0] * (6 - len(coefficients)))


def level_db(held, harmonic, cycles=SHORT["cycles"]):
    """Level of a harmonic, folded into the first Nyquist zone, against the fundamental."""
    count = held.size
    folded = harmonic * cycles % count
    folded = min(folded, count - folded)
    spectrum_bins = spectrum.bins(held)
    return 20 * math.log10(abs(spectrum_bins[folded]) / abs(spectrum_bins[cycles]))


def test_ideal_parameters_pass_the_input(tmp_path):
    figures = model.figures(ideal(), tmp_path, **SHORT)
    assert figures["gain_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["sfdr_dbc"] > 110


def test_every_transfer_coefficient_lands_on_its_power(tmp_path):
    coefficients = [0.003, 0.9, -0.02, 0.05, 0.07, -0.11]
    sampled, held = model.run(with_transfer(*coefficients), tmp_path, **SHORT)
    expected = sum(coefficient * sampled ** order for order, coefficient in enumerate(coefficients))
    assert numpy.max(numpy.abs(held - expected)) < 1e-6


@pytest.mark.parametrize("cubic", [0.01, 0.02])
def test_cubic_sets_the_third_harmonic(tmp_path, cubic):
    sampled, held = model.run(with_transfer(0.0, 1.0, 0.0, cubic), tmp_path, **SHORT)
    expected = 20 * math.log10(cubic * AMPLITUDE ** 2 / 4)
    assert level_db(held, 3) == pytest.approx(expected, abs=0.2)
    assert spectrum.analyse(held, SHORT["cycles"], sampled)["sfdr_dbc"] == pytest.approx(-expected, abs=0.2)


def test_swapped_sign_of_gain_is_caught(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="swapped"):
        model.figures(with_transfer(0.0, -1.0), tmp_path, **SHORT)


@pytest.mark.parametrize("timing", [{}, {"period_s": PERIOD_S, "hold_read_s": 6e-9}])
def test_slow_settling_falls_short_by_its_exponential(tmp_path, timing):
    delay, tau = 1e-9, 3e-9
    sampled, held = model.run(ideal(hold_delay_s=delay, settle_tau_s=tau, **timing), tmp_path, **SHORT)
    shortfall = math.exp(-(timing.get("hold_read_s", HOLD_READ_S) - delay) / tau)
    assert numpy.max(numpy.abs(held - sampled * (1 - shortfall))) < 1e-6


def test_slewing_output_matches_its_ramp(tmp_path):
    delay, tau, slew = 1e-9, 0.2e-9, 5e7
    sampled, held = model.run(ideal(hold_delay_s=delay, settle_tau_s=tau, slew_v_per_s=slew), tmp_path, **SHORT)

    # slew until the error is slew x tau, then exponential
    moving = HOLD_READ_S - delay
    linear_edge = slew * tau
    to_edge = (numpy.abs(sampled) - linear_edge) / slew
    slewing = to_edge >= moving
    expected = numpy.where(slewing, slew * moving,
                           numpy.abs(sampled) - linear_edge * numpy.exp(-(moving - to_edge) / tau))
    expected = numpy.sign(sampled) * expected
    assert 0 < numpy.count_nonzero(slewing) < sampled.size
    assert numpy.max(numpy.abs(held - expected)) < 1e-6


def test_track_bandwidth_is_a_first_order_lag(tmp_path):
    tau, delay = 3e-9, 0.5e-9
    figures = model.figures(ideal(track_tau_s=tau, sample_delay_s=delay, hold_delay_s=delay), tmp_path, **SHORT)

    # the lag of the track phase, with the memory of the previous sample that the next track phase starts from
    omega = 2 * math.pi * SHORT["frequency_hz"]
    track = PERIOD_S / 2 + delay
    memory = math.exp(-track / tau)
    lag = 1 / (1 + 1j * omega * tau)
    response = lag * (1 - memory * cmath.exp(-1j * omega * track)) / (1 - memory * cmath.exp(-1j * omega * PERIOD_S))
    response *= cmath.exp(1j * omega * delay)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(abs(response)), abs=0.002)
    assert figures["phase_deg"] == pytest.approx(math.degrees(cmath.phase(response)), abs=0.02)


def test_square_term_of_track_tau_gives_its_third_harmonic(tmp_path):
    tau, square = 0.5e-9, 8.0
    sampled, held = model.run(ideal(track_tau_s=tau, track_tau_square_per_v2=square), tmp_path, **SHORT)

    # each side sees u = v/2, so the differential lag error holds tau square v^2 v' / 4
    omega = 2 * math.pi * SHORT["frequency_hz"]
    expected = 20 * math.log10(tau * square * AMPLITUDE ** 2 * omega / 16)
    assert level_db(held, 3) == pytest.approx(expected, abs=0.3)


def source(times):
    return AMPLITUDE * numpy.sin(2 * math.pi * SHORT["frequency_hz"] * times)


def test_nonlinear_track_matches_a_direct_integration(tmp_path):
    tau, linear, square = 0.5e-9, 0.8, 3.0
    parameters = ideal(track_tau_s=tau, track_tau_linear_per_v=linear, track_tau_square_per_v2=square)
    sampled, held = model.run(parameters, tmp_path, **SHORT)

    # runge-kutta over each track phase, each side at its own level; the previous sample is forgotten after 25 tau
    def side(sign, step=5e-12):
        time = model.edges(SHORT["points"]) - PERIOD_S / 2
        state = sign * source(time) / 2

        def slope(at, value):
            level = sign * source(at) / 2
            return (level - value) / (tau * (1 + linear * level + square * level ** 2))

        for _ in range(round(PERIOD_S / 2 / step)):
            k1 = slope(time, state)
            k2 = slope(time + step / 2, state + step / 2 * k1)
            k3 = slope(time + step / 2, state + step / 2 * k2)
            k4 = slope(time + step, state + step * k3)
            state = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
            time = time + step
        return state

    assert numpy.max(numpy.abs(held - (side(1) - side(-1)))) < 1e-6


def test_droop_moves_the_read_from_the_sampling_instant(tmp_path):
    offset_rate, proportional_rate, delay = 2e5, -1e6, 2e-9
    parameters = ideal(droop_v_per_s=offset_rate, droop_per_s=proportional_rate, sample_delay_s=delay,
                       hold_delay_s=delay)
    sampled, held = model.run(parameters, tmp_path, **SHORT)
    assert numpy.max(numpy.abs(sampled - source(model.edges(SHORT["points"])))) < 1e-9

    frozen = source(model.edges(SHORT["points"]) + delay)
    expected = frozen + (offset_rate + proportional_rate * frozen) * (HOLD_READ_S - delay)
    assert numpy.max(numpy.abs(held - expected)) < 1e-6


def test_noise_repeats_with_its_seed(tmp_path):
    first = model.run(ideal(), tmp_path, **SHORT, noise=True, seed=7)
    again = model.run(ideal(), tmp_path, **SHORT, noise=True, seed=7)
    other = model.run(ideal(), tmp_path, **SHORT, noise=True, seed=8)
    assert numpy.array_equal(first[1], again[1])
    assert not numpy.allclose(first[1], other[1], rtol=0, atol=1e-5)


def test_noise_sets_the_sndr(tmp_path):
    gain, track_noise, hold_noise = 0.5, 2e-3, 0.5e-3
    parameters = with_transfer(0.0, gain)
    parameters.update(noise_track_v=track_noise, noise_hold_v=hold_noise)
    figures = model.figures(parameters, tmp_path, **LONG, noise=True, seed=1)

    # the estimate itself scatters by about 0.5 dB rms over 128 points
    signal = (gain * AMPLITUDE) ** 2 / 2
    expected = 10 * math.log10(signal / ((track_noise * gain) ** 2 + hold_noise ** 2))
    assert figures["sndr_db"] == pytest.approx(expected, abs=1.0)


def test_missing_parameter_fails(tmp_path):
    parameters = ideal()
    del parameters["settle_tau_s"]
    with pytest.raises(ModelError, match="settle_tau_s"):
        model.run(parameters, tmp_path, **SHORT)


def test_unknown_parameter_fails(tmp_path):
    with pytest.raises(ModelError, match="settle_tau"):
        model.run(ideal(settle_tau=1e-9), tmp_path, **SHORT)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1e-9", None])
def test_non_finite_parameter_fails(tmp_path, value):
    with pytest.raises(ModelError, match="slew_v_per_s"):
        model.run(ideal(slew_v_per_s=value), tmp_path, **SHORT)


def test_non_finite_transfer_coefficient_fails(tmp_path):
    with pytest.raises(ModelError, match=r"transfer\[3\]"):
        model.run(with_transfer(0.0, 1.0, 0.0, math.nan), tmp_path, **SHORT)


def test_incoherent_record_fails(tmp_path):
    with pytest.raises(ModelError, match="not 13 cycles"):
        model.run(ideal(), tmp_path, frequency_hz=8.0e6, points=64, cycles=13)


def test_fatal_error_in_the_model_fails(tmp_path):
    # the track time constant turns negative within the input range
    with pytest.raises(ModelError, match="not positive"):
        model.run(ideal(track_tau_square_per_v2=-20.0), tmp_path, **SHORT)


def test_compile_error_fails(tmp_path, monkeypatch):
    broken = tmp_path / "broken.sv"
    broken.write_text("module mestrack_model(\n")
    monkeypatch.setattr(model, "SOURCES", [broken, model.SOURCES[1]])
    with pytest.raises(ModelError, match="iverilog failed"):
        model.run(ideal(), tmp_path / "run", **SHORT)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(ModelError, match="iverilog is not on PATH"):
        model.run(ideal(), tmp_path, **SHORT)


@pytest.mark.parametrize("text, message", [
    ("0 0.1 0.1\n1 0.2\n", "line 2"),
    ("0 0.1 0.1\n1 0.2 volts\n", "line 2"),
    ("0 0.1 0.1\n2 0.2 0.2\n", "line 2"),
    ("0 0.1 0.1\n1 0.2 nan\n", "non-finite"),
    ("0 0.1 0.1\n", "1 samples, expected 2"),
    ("", "0 samples, expected 2"),
])
def test_garbled_samples_fail(tmp_path, text, message):
    path = tmp_path / "samples.txt"
    path.write_text(text)
    with pytest.raises(ModelError, match=message):
        model.read_samples(path, 2)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(ModelError, match="no samples"):
        model.read_samples(tmp_path / "samples.txt", 2)


def test_garbled_output_of_a_run_fails(tmp_path, monkeypatch):
    # a stand-in vvp that exits cleanly after writing a broken file
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\nprintf '0 0.1 0.1\\n1 0.2 0.x2\\n' > samples.txt\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(ModelError, match="line 2"):
        model.run(ideal(), tmp_path / "run", **SHORT)


@pytest.mark.parametrize("level", [0.5, -0.5, 0.1])
def test_step_error_matches_the_settling_formula(tmp_path, level):
    delay, tau = 1e-9, 1.5e-9
    shortfall, target = model.step_error(ideal(hold_delay_s=delay, settle_tau_s=tau), tmp_path, level)
    assert target == pytest.approx(level, abs=1e-12)
    assert shortfall == pytest.approx(level * math.exp(-(HOLD_READ_S - delay) / tau), rel=1e-3, abs=1e-9)


def test_step_error_of_a_slewing_step_follows_its_ramp(tmp_path):
    delay, tau, slew = 1e-9, 0.2e-9, 5e7
    shortfall, _ = model.step_error(ideal(hold_delay_s=delay, settle_tau_s=tau, slew_v_per_s=slew), tmp_path, 0.5)
    assert shortfall == pytest.approx(0.5 - slew * (HOLD_READ_S - delay), abs=1e-6)
