import numpy
import pytest

from mestrack import crossings, raw


def test_figures_reads_ngspice_prints():
    text = "p1e_lead_ps = 1.414000e+02\ntclkfall            =  3.950e-08 targ=  3.9e-08\nv(vbn) = 0.5\nstarted = 1\n"
    assert crossings.figures(text) == {"p1e_lead_ps": 141.4, "tclkfall": 3.95e-08, "started": 1.0}


@pytest.mark.parametrize("value, limit, passes", [
    (99.0, (100, None), False), (101.0, (100, None), True),
    (801.0, (None, 800), False), (799.0, (None, 800), True),
    (140.0, (150, 400), False), (410.0, (150, 400), False), (200.0, (150, 400), True),
])
def test_judge_keeps_each_bound(value, limit, passes):
    assert crossings.judge(value, limit) is passes


def sampler_waves(folder, error_first, error_second):
    time = numpy.linspace(0, 80e-9, 8001)
    source = numpy.where(time < 37e-9, -0.5, 0.5)
    error = numpy.where(time < 60e-9, error_first, error_second)
    nodes = {"inp": 0.6 + source / 2, "inn": 0.6 - source / 2, "xp": 0.6 + (source + error) / 2,
             "xn": 0.6 - (source + error) / 2}
    raw.write(folder / "crossing.raw", ["time", *(f"v({name})" for name in nodes)],
              numpy.column_stack([time, *nodes.values()]))


@pytest.mark.parametrize("first, second", [(-0.8e-3, 0.3e-3), (0.3e-3, -0.8e-3)])
def test_tracking_is_the_larger_magnitude(tmp_path, first, second):
    sampler_waves(tmp_path, first, second)
    assert crossings.tracking(tmp_path) == pytest.approx(0.8, abs=1e-6)


def test_tracking_without_waves_fails(tmp_path):
    with pytest.raises(raw.RawError):
        crossings.tracking(tmp_path)


def test_tracking_without_a_plate_fails(tmp_path):
    time = numpy.linspace(0, 80e-9, 11)
    raw.write(tmp_path / "crossing.raw", ["time", "v(inp)", "v(inn)", "v(xp)"], numpy.column_stack([time] * 4))
    with pytest.raises(raw.RawError, match="xn"):
        crossings.tracking(tmp_path)
