import math

import numpy
import pytest

from mestrack import modelfit, raw
from mestrack.modelfit import FitError

VDD = 1.2
COEFFICIENTS = [-2e-4, 0.999, 4e-4, -1.2e-3, -1.5e-3, 1.6e-3]


def held(levels, coefficients=COEFFICIENTS, previous=None, memory=0.0):
    values = numpy.polynomial.polynomial.polyval(levels, coefficients)
    if previous is not None:
        values = values + memory * previous
    return values


def chebyshev(count=24):
    levels = 0.5 * numpy.cos(numpy.pi * (2 * numpy.arange(count) + 1) / (2 * count))
    return levels[numpy.random.default_rng(3).permutation(count)]


def model_step(time, target, delay=0.8e-9, slew=2.6e8, tau=0.6e-9):
    """The model's own hold: zero until delay, then clamped slew into a first-order approach."""
    output = numpy.zeros_like(time)
    for index in range(1, time.size):
        step = time[index] - time[index - 1]
        if time[index] <= delay:
            continue
        rate = numpy.clip((target - output[index - 1]) / tau, -slew, slew)
        output[index] = output[index - 1] + rate * step
    return output


# polynomial

def test_polynomial_recovers_known_coefficients():
    levels = chebyshev()
    coefficients, memory, residuals = modelfit.polynomial(levels, held(levels))
    assert numpy.allclose(coefficients, COEFFICIENTS, rtol=0, atol=1e-9)
    assert memory == 0
    assert numpy.max(numpy.abs(residuals)) < 1e-12


def test_polynomial_separates_memory_of_previous_level():
    levels = chebyshev()
    previous = numpy.r_[0.0, levels[:-1]]
    values = held(levels, previous=previous, memory=-8.5e-5)
    coefficients, memory, _ = modelfit.polynomial(levels, values, previous=previous)
    assert memory == pytest.approx(-8.5e-5, abs=1e-9)
    assert numpy.allclose(coefficients, COEFFICIENTS, rtol=0, atol=1e-9)


@pytest.mark.parametrize("power", [1, 3])
def test_polynomial_follows_a_doubled_or_negated_coefficient(power):
    levels = chebyshev()
    for factor in (2, -1):
        changed = list(COEFFICIENTS)
        changed[power] *= factor
        coefficients, _, _ = modelfit.polynomial(levels, held(levels, changed))
        assert coefficients[power] == pytest.approx(factor * COEFFICIENTS[power], rel=1e-6)


def test_polynomial_refuses_too_few_or_bad_levels():
    levels = chebyshev(6)
    with pytest.raises(FitError):
        modelfit.polynomial(levels, held(levels))
    levels = chebyshev()
    values = held(levels)
    values[3] = numpy.nan
    with pytest.raises(FitError):
        modelfit.polynomial(levels, values)
    with pytest.raises(FitError):
        modelfit.polynomial(levels, values[:-1])


# exponentials

def test_step_time_constant_recovers_tau_and_factor_of_two():
    time = numpy.linspace(0, 10e-9, 20001)
    start = 3e-9
    for tau in (0.11e-9, 0.22e-9):
        value = 0.25 + 0.01 * (time > start) * (1 - numpy.exp(-(time - start) / tau)) + 2e-6 * time / 1e-9
        found, _ = modelfit.step_time_constant(time, value, start)
        assert found == pytest.approx(tau, rel=0.01)


def test_step_time_constant_works_for_a_falling_step():
    time = numpy.linspace(0, 10e-9, 20001)
    value = 0.25 - 0.01 * (time > 3e-9) * (1 - numpy.exp(-(time - 3e-9) / 0.11e-9))
    found, _ = modelfit.step_time_constant(time, value, 3e-9)
    assert found == pytest.approx(0.11e-9, rel=0.01)


def test_step_time_constant_refuses_a_flat_or_second_order_waveform():
    time = numpy.linspace(0, 10e-9, 20001)
    with pytest.raises(FitError):
        modelfit.step_time_constant(time, numpy.full_like(time, 0.25), 3e-9)
    after = numpy.clip(time - 3e-9, 0, None)
    ringing = 0.25 + 0.01 * (time > 3e-9) * (1 - numpy.exp(-after / 0.2e-9) * numpy.cos(after / 0.05e-9))
    with pytest.raises(FitError):
        modelfit.step_time_constant(time, ringing, 3e-9)


def test_slewing_and_tail_recover_model_step():
    time = numpy.linspace(0, 12e-9, 12001)
    for delay, slew, tau in ((0.8e-9, 2.6e8, 0.6e-9), (1.6e-9, 1.3e8, 0.3e-9), (0.8e-9, 2.0e8, 0.9e-9)):
        for target in (0.5, -0.5):
            output = model_step(time, target, delay, slew, tau)
            found_tau = modelfit.settling_tail(time, target - output, target)
            assert found_tau == pytest.approx(tau, rel=0.02)
            found_delay, found_slew = modelfit.slewing(time, output, target, found_tau)
            assert found_delay == pytest.approx(delay, abs=5e-12)
            assert found_slew == pytest.approx(slew, rel=0.01)


@pytest.mark.parametrize("target", [0.5, -0.5])
def test_slewing_of_a_response_without_slewing_is_its_steepest_slope(target):
    time = numpy.linspace(0, 12e-9, 12001)
    delay, tau = 0.8e-9, 1.2e-9
    output = model_step(time, target, delay, 1e12, tau)
    found_delay, found_slew = modelfit.slewing(time, output, target, tau)
    assert found_delay == pytest.approx(delay, abs=5e-12)
    assert found_slew == pytest.approx(abs(target) / tau, rel=0.01)


def test_slewing_refuses_a_response_that_never_moves():
    time = numpy.linspace(0, 12e-9, 12001)
    with pytest.raises(FitError):
        modelfit.steepest(time, numpy.zeros_like(time), 0.5)


def test_settling_tail_skips_overshoot():
    time = numpy.linspace(0, 12e-9, 12001)
    error = 0.1 * numpy.exp(-time / 0.3e-9) * numpy.cos(time / 0.25e-9) * (time < 3e-9)
    error += -3e-3 * numpy.exp(-(time - 3e-9) / 0.6e-9) * (time >= 3e-9)
    assert modelfit.settling_tail(time, error, 0.5) == pytest.approx(0.6e-9, rel=0.02)


def test_settling_tail_refuses_unsettled_response():
    time = numpy.linspace(0, 12e-9, 12001)
    with pytest.raises(FitError):
        modelfit.settling_tail(time, 0.01 * numpy.exp(-time / 5e-9), 0.5)


# droop

def test_droop_rates_recover_offset_and_proportional_part_in_both_orders():
    targets = numpy.array([0.499, -0.4997])
    slopes = -1.7 + -0.87 * targets
    for order in (slice(None), slice(None, None, -1)):
        offset, proportional = modelfit.droop_rates(slopes[order], targets[order])
        assert offset == pytest.approx(-1.7, rel=1e-9)
        assert proportional == pytest.approx(-0.87, rel=1e-9)
    offset, proportional = modelfit.droop_rates(2 * slopes, targets)
    assert offset == pytest.approx(-3.4) and proportional == pytest.approx(-1.74)


def test_droop_rates_refuse_targets_of_one_sign():
    with pytest.raises(FitError):
        modelfit.droop_rates([1.0, 2.0], [0.5, 0.4])


# block simulations from synthetic waveform files

def write_step_bench(folder, slower_first, delays=(0.8e-9, 1.0e-9), slews=(2.6e8, 2.0e8), taus=(0.6e-9, 0.9e-9)):
    """Two stretched holds after full-scale edges of opposite sign; the second set of values is the slower one."""
    order = (1, 0) if slower_first else (0, 1)
    period, stretch = 25e-9, 160e-9
    edges = [12.5 * period, 12.5 * period + stretch + period / 2]
    time = numpy.arange(0, edges[1] + stretch, 25e-12)
    clk = numpy.full_like(time, VDD)
    output = numpy.zeros_like(time)
    for number in range(12):
        low = (time >= (number + 0.5) * period) & (time < (number + 1) * period)
        clk[low] = 0
    for number, (edge, target) in enumerate(zip(edges, (0.499, -0.4997))):
        pick = order[number]
        hold = (time >= edge) & (time < edge + stretch)
        clk[hold] = 0
        local = time[hold] - edge
        output[hold] = model_step(local, target, delays[pick], slews[pick], taus[pick]) + (-1.7 - 0.87 * target) * local
    names = ["time", "v(clk)", "v(outp)", "v(outn)"]
    data = numpy.column_stack([time, clk, VDD / 2 + output / 2, VDD / 2 - output / 2])
    raw.write(folder / "waves.raw", names, data)


@pytest.mark.parametrize("slower_first", [False, True])
def test_settling_takes_the_slower_hold_in_either_order(tmp_path, slower_first):
    write_step_bench(tmp_path, slower_first)
    found = modelfit.settling(tmp_path, VDD)
    assert found["hold_delay_s"] == pytest.approx(1.0e-9, abs=30e-12)
    assert found["slew_v_per_s"] == pytest.approx(2.0e8, rel=0.02)
    assert found["settle_tau_s"] == pytest.approx(0.9e-9, rel=0.03)
    assert found["droop_v_per_s"] == pytest.approx(-1.7, rel=0.01)
    assert found["droop_per_s"] == pytest.approx(-0.87, rel=0.02)


def test_settling_fails_on_missing_truncated_or_garbled_waves(tmp_path):
    with pytest.raises(FitError):
        modelfit.settling(tmp_path, VDD)
    write_step_bench(tmp_path, False)
    blob = (tmp_path / "waves.raw").read_bytes()
    (tmp_path / "waves.raw").write_bytes(blob[:len(blob) // 2])
    with pytest.raises(FitError):
        modelfit.settling(tmp_path, VDD)
    (tmp_path / "waves.raw").write_bytes(blob.replace(b"No. Points:", b"No. Pts:"))
    with pytest.raises(FitError):
        modelfit.settling(tmp_path, VDD)


def test_settling_fails_on_a_single_stretched_hold(tmp_path):
    write_step_bench(tmp_path, False)
    names, data = raw.read(tmp_path / "waves.raw")
    keep = data[:, 0] < 12.5 * 25e-9 + 200e-9
    raw.write(tmp_path / "waves.raw", names, data[keep])
    with pytest.raises(FitError):
        modelfit.settling(tmp_path, VDD)


def write_transfer_bench(folder, coefficients=COEFFICIENTS, memory=0.0, count=24):
    period = 25e-9
    plain = modelfit.TRANSFER_SETTLING_HOLDS
    levels = numpy.r_[numpy.zeros(plain), chebyshev(count)]
    time = numpy.arange(0, (plain + count) * period, 50e-12)
    number = numpy.floor(time / period).astype(int)
    phase = time - number * period
    clk = numpy.where(phase < period / 2, VDD, 0.0)
    # a new level 3 ns into each hold, so hold k reads level k
    index = numpy.clip(number + (phase >= period / 2 + 3e-9), 0, levels.size - 1)
    source = levels[index]
    held_values = held(levels, coefficients, numpy.r_[0.0, levels[:-1]], memory)
    output = numpy.where(phase >= period / 2, held_values[number.clip(0, levels.size - 1)], 0.0)
    names = ["time", "v(clk)", "v(sourcep)", "v(sourcen)", "v(outp)", "v(outn)", "v(xdut.vocm)"]
    data = numpy.column_stack([time, clk, VDD / 2 + source / 2, VDD / 2 - source / 2, VDD / 2 + output / 2,
                               VDD / 2 - output / 2, numpy.full_like(time, VDD / 2)])
    raw.write(folder / "waves.raw", names, data)


def test_transfer_recovers_polynomial_and_follows_changes(tmp_path):
    write_transfer_bench(tmp_path, memory=-8.5e-5)
    found = modelfit.transfer(tmp_path, VDD)["transfer"]
    assert numpy.allclose(found, COEFFICIENTS, rtol=0, atol=1e-8)
    changed = list(COEFFICIENTS)
    changed[3] *= -2
    write_transfer_bench(tmp_path, changed)
    assert modelfit.transfer(tmp_path, VDD)["transfer"][3] == pytest.approx(changed[3], rel=1e-4)


def test_transfer_refuses_noisy_held_values(tmp_path):
    write_transfer_bench(tmp_path)
    names, data = raw.read(tmp_path / "waves.raw")
    data[:, 4] += 2e-6 * numpy.sin(data[:, 0] / 7e-9) * (data[:, 0] > 300e-9)
    raw.write(tmp_path / "waves.raw", names, data)
    with pytest.raises(FitError):
        modelfit.transfer(tmp_path, VDD)


def test_transfer_refuses_a_short_run(tmp_path):
    write_transfer_bench(tmp_path, count=4)
    with pytest.raises(FitError):
        modelfit.transfer(tmp_path, VDD)


# noise result files

def write_noise(folder, state, figure):
    (folder / "state.txt").write_text("".join(f"{name} = {value}\n" for name, value in state.items()))
    if figure is not None:
        (folder / "noise.txt").write_text(figure)


def hold_spectrum(density=2e-14 ** 0.5, pole=1e9, filter_pole=1.6e9):
    frequency = numpy.logspace(3, 11, 161)
    spectrum = density / numpy.sqrt(1 + (frequency / pole) ** 2)
    gain = 1 / numpy.sqrt(1 + (frequency / filter_pole) ** 2)
    whole = density * math.sqrt(pole * math.pi / 2)
    weighted = density * math.sqrt(math.pi / 2 * pole * filter_pole / (pole + filter_pole))
    return frequency, spectrum, gain, whole, weighted


def write_hold(folder, state=None, output=None, **spectrum):
    frequency, density, gain, whole, weighted = hold_spectrum(**spectrum)
    write_noise(folder, state or HOLD_STATE, f"noise_output_v = {output or whole:.6e}\n")
    numpy.savetxt(folder / "noise_spectrum.txt", numpy.column_stack([frequency, density]))
    numpy.savetxt(folder / "load_transfer.txt", numpy.column_stack([frequency, gain]))
    return whole, weighted


TRACK_STATE = {"gate_error_p_v": 3e-6, "gate_error_n_v": -3e-6, "common_error_v": -9e-4}
HOLD_STATE = {"summing_error_p_v": 1e-9, "summing_error_n_v": -1e-9, "common_error_v": -9e-4}


def test_noise_track_reads_the_figure(tmp_path):
    write_noise(tmp_path, TRACK_STATE, "noise_track_v = 9.13E-05\nnoise_track_above_1mhz_v = 9.1E-05\n")
    assert modelfit.noise_track(tmp_path) == {"noise_track_v": pytest.approx(9.13e-5)}


def test_noise_hold_weights_the_spectrum_by_the_next_stage(tmp_path):
    for filter_pole in (1.6e9, 3.2e9):
        whole, weighted = write_hold(tmp_path, filter_pole=filter_pole)
        found = modelfit.noise_hold(tmp_path)["noise_hold_v"]
        assert found == pytest.approx(weighted, rel=0.01)
        assert found < 0.9 * whole


def test_sampled_noise_follows_density_and_gain():
    frequency, density, gain, whole, weighted = hold_spectrum()
    assert modelfit.sampled_noise(frequency, density, numpy.ones_like(gain)) == pytest.approx(whole, rel=0.01)
    assert modelfit.sampled_noise(frequency, 2 * density, gain) == pytest.approx(2 * weighted, rel=0.01)
    with pytest.raises(FitError):
        modelfit.sampled_noise(frequency, -density, gain)


def test_noise_hold_fails_on_disagreeing_or_broken_files(tmp_path):
    whole, _ = write_hold(tmp_path)
    (tmp_path / "noise.txt").write_text(f"noise_output_v = {2 * whole:.6e}\n")
    with pytest.raises(FitError):
        modelfit.noise_hold(tmp_path)
    write_hold(tmp_path)
    lines = (tmp_path / "load_transfer.txt").read_text().splitlines()
    (tmp_path / "load_transfer.txt").write_text("\n".join(lines[:-5]) + "\n")
    with pytest.raises(FitError):
        modelfit.noise_hold(tmp_path)
    (tmp_path / "load_transfer.txt").write_text("\n".join(lines[:10] + ["1e5 garbled"] + lines[11:]) + "\n")
    with pytest.raises(FitError):
        modelfit.noise_hold(tmp_path)
    (tmp_path / "load_transfer.txt").unlink()
    with pytest.raises(FitError):
        modelfit.noise_hold(tmp_path)


@pytest.mark.parametrize("figure", [None, "", "noise_track_v = \n", "noise_track_v = nan\n", "noise_track_v 9e-5\n",
                                    "noise_track_v = -9e-5\n", "noise_hold_v = 9e-5\n"])
def test_noise_fails_on_missing_or_garbled_figure(tmp_path, figure):
    write_noise(tmp_path, TRACK_STATE, figure)
    with pytest.raises(FitError):
        modelfit.noise_track(tmp_path)


@pytest.mark.parametrize("name, value", [("gate_error_p_v", 5e-3), ("gate_error_n_v", -5e-3), ("common_error_v", 0.03)])
def test_noise_fails_when_the_tied_state_is_off(tmp_path, name, value):
    write_noise(tmp_path, dict(TRACK_STATE, **{name: value}), "noise_track_v = 9.13E-05\n")
    with pytest.raises(FitError):
        modelfit.noise_track(tmp_path)


@pytest.mark.parametrize("name, value", [("summing_error_p_v", 2e-3), ("summing_error_n_v", -2e-3), ("common_error_v", -0.03)])
def test_noise_hold_fails_when_the_tied_state_is_off(tmp_path, name, value):
    write_hold(tmp_path, dict(HOLD_STATE, **{name: value}))
    with pytest.raises(FitError):
        modelfit.noise_hold(tmp_path)


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert modelfit.main(["track", str(tmp_path), "1.2"]) == 1
    assert modelfit.main(["noise_hold", str(tmp_path)]) == 1
    assert modelfit.main(["transfer", str(tmp_path)]) == 1
    assert modelfit.main(["unknown", str(tmp_path)]) == 2


def test_command_line_holds_transfer_off_tt_to_the_noise_limit(tmp_path, capsys):
    write_transfer_bench(tmp_path)
    names, data = raw.read(tmp_path / "waves.raw")
    data[:, 4] += 2e-6 * numpy.sin(data[:, 0] / 7e-9) * (data[:, 0] > 300e-9)
    raw.write(tmp_path / "waves.raw", names, data)
    assert modelfit.main(["transfer", str(tmp_path), "1.2", "tt"]) == 1
    assert modelfit.main(["transfer", str(tmp_path), "1.2", "ss_hot"]) == 0


def write_track_bench(folder, tau=105e-12, linear=0.05, square=0.04, split=0.03, centre=1.0):
    """Ten tracks with a 20 mV differential step 7.5 ns in, each level stepped up and then down; a rising
    side is slower by split, and the mean follows the parabola."""
    period, common, summing = 25e-9, VDD / 2, 0.35
    levels = [-0.24, -0.12, 0.0, 0.12, 0.24]
    sequence = [(level, +1) for level in levels] + [(level, -1) for level in levels]
    time = numpy.arange(0, 10.5 * period + 1e-9, 2e-12)
    number = numpy.floor(time / period).astype(int)
    phase = time - number * period
    clk = numpy.where(phase < period / 2, VDD, 0.0)
    p1e = numpy.where((phase < 0.1e-9) | (phase >= period / 2 + 150e-12), 0.0, VDD)
    columns = {"sourcep": numpy.full_like(time, common), "sourcen": numpy.full_like(time, common),
               "xp": numpy.full_like(time, summing), "xn": numpy.full_like(time, summing)}
    for track, (level, direction) in enumerate(sequence, start=1):
        inside = (time >= (track - 0.5) * period + 3e-9) & (time < (track + 0.5) * period + 3e-9)
        start = track * period + 7.5e-9
        after = numpy.clip(time[inside] - start, 0, None)
        for side, sign in (("p", 1), ("n", -1)):
            move = sign * direction * 10e-3
            u = sign * level + move / 2
            constant = tau * (1 + linear * u + square * u * u) * (1 + split / 2 * (1 if move > 0 else -1))
            constant *= centre if level == 0 else 1
            columns["source" + side][inside] = common + sign * level + move * (time[inside] >= start)
            columns["x" + side][inside] = summing + sign * level + move * (1 - numpy.exp(-after / constant))
    names = ["time", "v(clk)", "v(xdut.p1e)", "v(sourcep)", "v(sourcen)", "v(xdut.xp)", "v(xdut.sp)",
             "v(xdut.xn)", "v(xdut.sn)"]
    data = numpy.column_stack([time, clk, p1e, columns["sourcep"], columns["sourcen"], columns["xp"],
                               numpy.full_like(time, summing), columns["xn"], numpy.full_like(time, summing)])
    raw.write(folder / "waves.raw", names, data)


def test_track_recovers_time_constant_parabola_and_delay(tmp_path):
    write_track_bench(tmp_path)
    found = modelfit.track(tmp_path, VDD)
    assert found["track_tau_s"] == pytest.approx(105e-12, rel=0.01)
    assert found["track_tau_linear_per_v"] == pytest.approx(0.05, abs=0.01)
    assert found["track_tau_square_per_v2"] == pytest.approx(0.04, abs=0.04)
    assert found["sample_delay_s"] == pytest.approx(150e-12, abs=3e-12)


@pytest.mark.parametrize("change", [{"tau": 210e-12}, {"linear": -0.05}, {"linear": 0.5}])
def test_track_follows_a_doubled_time_constant_or_a_changed_slope(tmp_path, change):
    write_track_bench(tmp_path, **change)
    found = modelfit.track(tmp_path, VDD)
    expected = {"tau": 105e-12, "linear": 0.05, **change}
    assert found["track_tau_s"] == pytest.approx(expected["tau"], rel=0.01)
    assert found["track_tau_linear_per_v"] == pytest.approx(expected["linear"], abs=0.01)


def test_track_refuses_time_constants_off_any_parabola(tmp_path):
    write_track_bench(tmp_path, centre=1.3)
    with pytest.raises(FitError):
        modelfit.track(tmp_path, VDD)


def test_block_fits_take_the_transfer_limit_from_the_corner(tmp_path, monkeypatch):
    write_transfer_bench(tmp_path)
    names, data = raw.read(tmp_path / "waves.raw")
    data[:, 4] += 2e-6 * numpy.sin(data[:, 0] / 7e-9) * (data[:, 0] > 300e-9)
    raw.write(tmp_path / "waves.raw", names, data)
    for corner, passes in (("tt", False), ("ss_hot", True)):
        monkeypatch.setenv("SIGNOFF_CORNER", corner)
        if passes:
            assert len(modelfit.FITS["transfer"](tmp_path, VDD)["transfer"]) == 6
        else:
            with pytest.raises(FitError):
                modelfit.FITS["transfer"](tmp_path, VDD)
    monkeypatch.delenv("SIGNOFF_CORNER")
    with pytest.raises(FitError):
        modelfit.FITS["transfer"](tmp_path, VDD)


# time constant at the read

@pytest.mark.parametrize("target", [0.5, -0.5, 0.05])
def test_read_time_constant_recovers_the_model_step(target):
    delay, slew = 0.8e-9, 2.6e8
    for tau in (0.6e-9, 0.77e-9, 1.2e-9):
        error = modelfit.read_error(target, delay, slew, tau)
        assert modelfit.read_time_constant(error, target, delay, slew) == pytest.approx(tau, rel=1e-6)


def test_read_time_constant_follows_a_doubled_error():
    delay, slew, tau = 0.8e-9, 2.6e8, 0.77e-9
    error = modelfit.read_error(0.5, delay, slew, tau)
    doubled = modelfit.read_time_constant(2 * error, 0.5, delay, slew)
    assert doubled > tau
    assert modelfit.read_error(0.5, delay, slew, doubled) == pytest.approx(2 * error, rel=1e-6)


def test_read_time_constant_of_a_slow_doublet_exceeds_the_early_tail():
    time = numpy.linspace(0, 12e-9, 12001)
    target, delay, slew, tail = 0.5, 0.8e-9, 2.6e8, 0.6e-9
    output = model_step(time, target, delay, slew, tail) - 4e-3 * target * numpy.exp(-time / 1.5e-9)
    short = float(numpy.interp(modelfit.HOLD_READ_S, time, target - output))
    tau = modelfit.read_time_constant(short, target, delay, slew)
    assert tau > 1.2 * tail
    assert modelfit.read_error(target, delay, slew, tau) == pytest.approx(short, rel=1e-6)


def test_read_time_constant_returns_none_for_an_overshoot_and_fails_on_bad_input():
    assert modelfit.read_time_constant(-2e-6, 0.5, 0.8e-9, 2.6e8) is None
    with pytest.raises(FitError):
        modelfit.read_time_constant(0.6, 0.5, 0.8e-9, 2.6e8)
    with pytest.raises(FitError):
        modelfit.read_time_constant(float("nan"), 0.5, 0.8e-9, 2.6e8)
    with pytest.raises(FitError):
        modelfit.read_time_constant(1e-6, 0.5, 0.8e-9, 0.0)
