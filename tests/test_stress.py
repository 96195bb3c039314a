import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from mestrack import raw
from mestrack.netlist import flatten

CASES = Path(__file__).parent / "cases" / "stress"
ROOT = Path(__file__).parent.parent
VDD = 1.2


def waves(tmp_path, nodes, time=None):
    time = numpy.linspace(0, 10e-9, 1001) if time is None else time
    names = ["time", *(f"v({name})" for name in nodes)]
    columns = [time, *(numpy.broadcast_to(numpy.asarray(value, dtype=float), time.shape) for value in nodes.values())]
    path = tmp_path / "waves.raw"
    raw.write(path, names, numpy.column_stack(columns))
    return path


def monitor(netlist, raw_path, vdd=VDD):
    done = subprocess.run([sys.executable, "-m", "mestrack.stress", "--netlist", str(netlist), "--raw", str(raw_path),
                           "--vdd", str(vdd), "--thresholds", str(CASES / "vth_flat.csv")],
                          cwd=ROOT, capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done, figures


def pulse(height):
    time = numpy.linspace(0, 10e-9, 1001)
    drain = numpy.where((time >= 4e-9) & (time < 5e-9), height, 0.0)
    return time, drain


@pytest.mark.parametrize("offset_mv, passes", [(+2.0, False), (-2.0, True)])
def test_one_nanosecond_pulse_against_the_limit(tmp_path, offset_mv, passes):
    time, drain = pulse(VDD + 0.030 + offset_mv / 1e3)
    path = waves(tmp_path, {"d": drain, "g": 0.05, "s": 0.0, "b": 0.0}, time)
    done, figures = monitor(CASES / "one_nmos.sp", path)
    assert done.returncode == 0, done.stderr
    assert figures["stress_margin_mv"] == pytest.approx(-offset_mv, abs=1e-3)
    assert (figures["stress_margin_mv"] >= 0) == passes
    assert "xm1 ds" in done.stdout


def test_swapped_drain_and_gate_moves_the_answer(tmp_path):
    # by hand: d 1.0, g 0.0, s 0.5, b 1.1 (vth 0.45)
    # as drawn the gate is low, so there is no channel and gb is -1.1 V: margin 130 mV
    # swapped, the gate is at 1.0 V with vgs 0.5 V, a channel, so gb is out and gd is 1.0 V: margin 230 mV
    path = waves(tmp_path, {"d": 1.0, "g": 0.0, "s": 0.5, "b": 1.1})
    done, figures = monitor(CASES / "one_nmos.sp", path)
    assert figures["stress_margin_mv"] == pytest.approx(130.0, abs=1e-3)
    assert "xm1 gb -1.1000 V" in done.stdout
    done, figures = monitor(CASES / "one_nmos_swapped.sp", path)
    assert figures["stress_margin_mv"] == pytest.approx(230.0, abs=1e-3)
    assert "xm1 gd +1.0000 V" in done.stdout


def test_gate_bulk_counts_only_without_channel(tmp_path):
    # gate 1.25 V over a bulk at 0 with source and drain at 1.0 V: vgs 0.25 V, so no channel
    path = waves(tmp_path, {"d": 1.0, "g": 1.25, "s": 1.0, "b": 0.0})
    _, figures = monitor(CASES / "one_nmos.sp", path)
    assert figures["stress_margin_mv"] == pytest.approx(-20.0, abs=1e-3)
    # with source and drain at 0.5 V the channel is on and gb is not a stress
    path = waves(tmp_path, {"d": 0.5, "g": 1.25, "s": 0.5, "b": 0.0})
    _, figures = monitor(CASES / "one_nmos.sp", path)
    assert figures["stress_margin_mv"] == pytest.approx(480.0, abs=1e-3)


@pytest.mark.parametrize("first, second, worst", [(1.0, 1.15, "xtop.xsecond.xm"), (1.15, 1.0, "xtop.xfirst.xm")])
def test_worst_of_two_devices_in_either_order(tmp_path, first, second, worst):
    path = waves(tmp_path, {"d1": first, "xtop.inner": second, "d2": second, "g": 0.1})
    done, figures = monitor(CASES / "two_nested.sp", path)
    assert figures["stress_margin_mv"] == pytest.approx(80.0, abs=1e-3)
    assert f"stress worst: {worst} ds +1.1500 V" in done.stdout


def test_flat_names_follow_the_hierarchy():
    devices = flatten(CASES / "two_nested.sp")
    assert [(device.name, device.drain, device.gate) for device in devices] == [
        ("xtop.xfirst.xm", "d1", "g"), ("xtop.xsecond.xm", "xtop.inner", "g")]


def test_missing_waveform_file_fails(tmp_path):
    done, figures = monitor(CASES / "one_nmos.sp", tmp_path / "absent.raw")
    assert done.returncode != 0 and not figures
    assert "absent.raw" in done.stderr


def test_truncated_waveform_file_fails(tmp_path):
    path = waves(tmp_path, {"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})
    path.write_bytes(path.read_bytes()[:-100])
    done, figures = monitor(CASES / "one_nmos.sp", path)
    assert done.returncode != 0 and not figures
    assert "waves.raw" in done.stderr


def test_waveform_without_a_device_net_fails(tmp_path):
    path = waves(tmp_path, {"d": 1.0, "g": 0.0, "s": 0.0})
    done, figures = monitor(CASES / "one_nmos.sp", path)
    assert done.returncode != 0 and not figures
    assert "net b" in done.stderr


@pytest.mark.parametrize("netlist", ["garbled.sp", "absent.sp"])
def test_missing_or_garbled_netlist_fails(tmp_path, netlist):
    path = waves(tmp_path, {"d": 1.0, "g": 0.0, "s": 0.0, "b": 0.0})
    done, figures = monitor(CASES / netlist, path)
    assert done.returncode != 0 and not figures
    assert netlist in done.stderr
