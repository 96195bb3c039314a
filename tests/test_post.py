import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from mestrack import post, raw

ROOT = Path(__file__).parent.parent
VDD = 1.2
STEP_S = 0.1e-9


def clock(time, falls, rises):
    """Clock high, with ideal edges at the given fall and rise times."""
    level = numpy.full(time.shape, VDD)
    for fall, rise in zip(falls, rises):
        level[(time >= fall) & (time < rise)] = 0.0
    return level


def write_run(folder, time, nodes):
    names = ["time", *(f"v({name})" for name in nodes)]
    raw.write(folder / "waves.raw", names, numpy.column_stack([time, *nodes.values()]))
    return post.Run(folder, VDD)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_falling_edges_are_interpolated(tmp_path):
    time = numpy.arange(0, 100e-9, STEP_S)
    level = VDD * (0.5 + 0.5 * numpy.cos(2 * numpy.pi * time / 25e-9))
    run = write_run(tmp_path, time, {"clk": level})
    assert run.falling_edges() == pytest.approx([6.25e-9, 31.25e-9, 56.25e-9, 81.25e-9], abs=2e-12)


def hold_record(first_error, second_error):
    """Two stretched holds whose outputs sit at a known error from their fitted lines at 10 ns."""
    time = numpy.arange(0, 420e-9, STEP_S)
    falls, rises = [12.5e-9, 200e-9], [185e-9, 1.0]
    level = clock(time, falls, rises)
    output = numpy.zeros_like(time)
    for fall, final, error in zip(falls, (0.4, -0.4), (first_error, second_error)):
        inside = time >= fall
        line = final - 2e3 * (time - fall)
        settling = numpy.where(time - fall < 30e-9, error, 0.0)
        output[inside] = (line + settling)[inside]
    return time, level, output


@pytest.mark.parametrize("first, second", [(-3e-3, 0.1e-3), (0.1e-3, -3e-3)])
def test_settling_error_is_the_larger_magnitude(tmp_path, capsys, first, second):
    time, level, output = hold_record(first, second)
    run = write_run(tmp_path, time, {"clk": level, "outp": output / 2 + 0.6, "outn": -output / 2 + 0.6,
                                     "xdut.vocm": 0.6 + 0 * time})
    post.step(run)
    assert figures(capsys.readouterr().out)["settle_error_mv"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("hold", [0, 1])
@pytest.mark.parametrize("shift, passes", [(1.9e-3, True), (2.1e-3, False), (-1.9e-3, True), (-2.1e-3, False)])
def test_step_needs_the_held_common_mode_at_vocm(tmp_path, capsys, hold, shift, passes):
    time, level, output = hold_record(-3e-3, 0.1e-3)
    read = (12.5e-9, 200e-9)[hold] + 10e-9
    common = 0.6 + numpy.where(numpy.abs(time - read) < 5e-9, shift, 0.0)
    run = write_run(tmp_path, time, {"clk": level, "outp": common + output / 2, "outn": common - output / 2,
                                     "xdut.vocm": 0.6 + 0 * time})
    if passes:
        post.step(run)
        assert figures(capsys.readouterr().out)["settle_error_mv"] == pytest.approx(3.0, abs=0.01)
    else:
        with pytest.raises(post.BenchError, match=("after hold edge", "after track edge")[hold]):
            post.step(run)


def test_step_without_vocm_fails(tmp_path):
    time, level, output = hold_record(-3e-3, 0.1e-3)
    run = write_run(tmp_path, time, {"clk": level, "outp": output / 2 + 0.6, "outn": -output / 2 + 0.6})
    with pytest.raises(raw.RawError, match="vocm"):
        post.step(run)


def test_step_without_stretched_holds_fails(tmp_path):
    time = numpy.arange(0, 200e-9, STEP_S)
    level = VDD * (numpy.mod(time, 25e-9) < 12.5e-9)
    run = write_run(tmp_path, time, {"clk": level, "outp": 0.6 + 0 * time, "outn": 0.6 + 0 * time})
    with pytest.raises(post.BenchError, match="stretched"):
        post.step(run)


@pytest.mark.parametrize("drift", [+5e-3, -5e-3])
def test_droop_is_a_magnitude(tmp_path, capsys, drift):
    time = numpy.arange(0, 300e-9, STEP_S)
    level = clock(time, [20e-9, 280e-9], [260e-9, 1.0])
    held = 0.4 + drift * numpy.clip((time - 30e-9) / 200e-9, 0, None)
    run = write_run(tmp_path, time, {"clk": level, "outp": 0.6 + held / 2, "outn": 0.6 - held / 2})
    post.droop(run)
    assert figures(capsys.readouterr().out)["droop_mv"] == pytest.approx(5.0, abs=0.01)


def test_fft_window_waits_for_the_common_mode():
    common = numpy.concatenate([numpy.full(6, 5e-3), numpy.full(70, 1e-3)])
    assert post.fft_window(common, earliest=0) == 6
    with pytest.raises(post.BenchError, match="never stays"):
        post.fft_window(numpy.concatenate([numpy.full(6, 1e-3), numpy.full(70, 2.5e-3)]), earliest=0)


def test_fft_window_skips_the_settling_holds():
    common = numpy.full(86, 1e-3)
    common[0] = 20e-3
    assert post.fft_window(common) == 20
    common[21] = 3e-3
    assert post.fft_window(common) == 22


def test_fft_window_refuses_a_short_record():
    with pytest.raises(post.BenchError, match="fewer than 20 settling holds"):
        post.fft_window(numpy.full(83, 1e-3))


@pytest.mark.parametrize("line, charged", [
    (".ic v(xdut.cmc)=0 v(xdut.xcmfb.topp)=0.0", []),
    (".ic v(xdut.cmc)=0.38", ["v(xdut.cmc)=0.38"]),
    (".IC V(xdut.xcmfb.topp)={vdd/2}", ["V(xdut.xcmfb.topp)={vdd/2}"]),
])
def test_rampup_refuses_charged_nodes(line, charged):
    assert post.charged_nodes(f"* deck\n{line}\n.end\n") == charged


def ramp_started(folder, capsys, held, expected, common=0.0):
    """started as the rampup post script prints it for clocked periods to 1.425 us whose outputs hold
    a fixed differential level about vdd/2."""
    time = numpy.arange(0, 1.425e-6, STEP_S)
    falls = numpy.arange(12.5e-9, 1.425e-6, 25e-9)
    middle = VDD / 2 + common
    run = write_run(folder, time, {"clk": clock(time, falls, falls + 12.5e-9),
                                   "outp": numpy.full(time.shape, middle + held / 2),
                                   "outn": numpy.full(time.shape, middle - held / 2)})
    deck = folder / "run.sp"
    deck.write_text("* deck\n.end\n")
    post.rampup(run, deck, expected)
    return figures(capsys.readouterr().out)["started"]


@pytest.mark.parametrize("bench, held, started", [
    ("rampup", 0.4, 1), ("rampup", 0.0, 0), ("rampup_zero", 0.0, 1), ("rampup_zero", 0.4, 0),
    ("rampup_zero", -5e-3, 0), ("rampup_zero", 3e-3, 1),
])
def test_started_follows_each_bench_input(tmp_path, capsys, bench, held, started):
    assert ramp_started(tmp_path, capsys, held, post.RAMPUP_INPUTS[bench]) == started


@pytest.mark.parametrize("common, started", [(19e-3, 1), (-21e-3, 0), (21e-3, 0)])
def test_started_needs_the_common_mode_at_half_supply(tmp_path, capsys, common, started):
    assert ramp_started(tmp_path, capsys, 0.0, 0.0, common) == started


def clock_start_run(folder, start, stop, held):
    """A clock held high until start and running at 40 MHz from there to stop, with the outputs at a
    fixed differential level about vdd/2."""
    time = numpy.arange(0, stop, STEP_S)
    falls = numpy.arange(start, stop, 25e-9)
    run = write_run(folder, time, {"clk": clock(time, falls, falls + 12.5e-9),
                                   "outp": numpy.full(time.shape, VDD / 2 + held / 2),
                                   "outn": numpy.full(time.shape, VDD / 2 - held / 2)})
    deck = folder / "run.sp"
    deck.write_text("* deck\n.end\n")
    return run, deck


def test_clock_start_reads_the_last_holds(tmp_path, capsys):
    run, deck = clock_start_run(tmp_path, 50e-9, 1.05e-6, 0.403)
    post.clockstart(run, deck)
    printed = capsys.readouterr().out
    assert "first hold at 50.0 ns, 40 holds" in printed
    assert "the last 8 held samples within 3.00 mV of 0.4 V" in printed


def test_clock_start_needs_a_running_clock(tmp_path):
    run, deck = clock_start_run(tmp_path, 900e-9, 1.05e-6, 0.4)
    with pytest.raises(post.BenchError, match="the clock gives 6 holds"):
        post.clockstart(run, deck)


def test_clock_start_refuses_charged_nodes(tmp_path):
    run, deck = clock_start_run(tmp_path, 50e-9, 1.05e-6, 0.4)
    deck.write_text("* deck\n.ic v(xdut.xcmfb.sense)=0.3\n.end\n")
    with pytest.raises(post.BenchError, match="starts from charged nodes"):
        post.clockstart(run, deck)


def test_missing_waveform_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "mestrack.post", "step"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "waves.raw" in done.stderr


def test_crossings_and_delays_find_known_edges_in_both_directions():
    time = numpy.linspace(0, 10e-9, 10001)
    values = numpy.interp(time, [0, 2e-9, 3e-9, 6e-9, 7e-9, 10e-9], [0, 0, 1.2, 1.2, 0, 0])
    rising = post.crossings(time, values, 0.6, rising=True)
    falling = post.crossings(time, values, 0.6)
    assert rising == pytest.approx([2.5e-9], abs=1e-13)
    assert falling == pytest.approx([6.5e-9], abs=1e-13)
    assert post.delays_after([2e-9, 6e-9, 9e-9], numpy.r_[rising, falling], -0.1e-9, 1e-9) == pytest.approx([0.5e-9, 0.5e-9])
    assert post.delays_after([2e-9], falling, -0.1e-9, 1e-9) == []
