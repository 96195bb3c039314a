import math

import numpy
import pytest

from mestrack.spectrum import SpectrumError, analyse

COUNT, CYCLES = 64, 13


def tone(cycles, amplitude=1.0, phase=0.3, count=COUNT, shift=0.0):
    index = numpy.arange(count) + shift
    return amplitude * numpy.sin(2 * math.pi * cycles * index / count + phase)


def test_spur_of_known_level():
    signal = tone(CYCLES) + tone(3 * CYCLES % COUNT, 10 ** (-65 / 20), phase=1.1)
    figures = analyse(signal, CYCLES)
    assert figures["sfdr_dbc"] == pytest.approx(65.0, abs=0.1)
    assert figures["sndr_db"] == pytest.approx(65.0, abs=0.1)


def test_gain_catches_a_factor_of_two():
    reference = tone(CYCLES)
    assert analyse(reference, CYCLES, reference)["gain_db"] == pytest.approx(0.0, abs=1e-9)
    assert analyse(0.5 * reference, CYCLES, reference)["gain_db"] == pytest.approx(-6.02, abs=0.01)
    assert analyse(2.0 * reference, CYCLES, reference)["gain_db"] == pytest.approx(+6.02, abs=0.01)


def test_swapped_sign_fails():
    reference = tone(CYCLES)
    with pytest.raises(SpectrumError, match="swapped"):
        analyse(-reference, CYCLES, reference)


def test_wrong_sampling_edge_fails():
    # the output read half a clock period late, as a rising-edge sample would be
    with pytest.raises(SpectrumError, match="swapped"):
        analyse(tone(CYCLES, shift=0.5), CYCLES, tone(CYCLES))


@pytest.mark.parametrize("low_bin, high_bin", [(5, 27), (27, 5)])
def test_worst_spur_in_either_order(low_bin, high_bin):
    signal = tone(CYCLES) + tone(low_bin, 10 ** (-70 / 20)) + tone(high_bin, 10 ** (-62 / 20))
    assert analyse(signal, CYCLES)["sfdr_dbc"] == pytest.approx(62.0, abs=0.1)


def test_spur_at_nyquist_counts_at_its_power():
    # a tone at fs/2 with amplitude a carries a squared, not a squared over 2: 57 dBc for a = 1e-3
    signal = tone(CYCLES) + 1e-3 * numpy.cos(math.pi * numpy.arange(COUNT))
    assert analyse(signal, CYCLES)["sfdr_dbc"] == pytest.approx(10 * math.log10(0.5 / 1e-6), abs=0.05)


@pytest.mark.parametrize("samples, cycles", [
    (numpy.full(COUNT, numpy.nan), CYCLES),
    (tone(CYCLES)[:5], CYCLES),
    (tone(CYCLES), 16),
    (numpy.zeros(COUNT), CYCLES),
    (numpy.array([]), CYCLES),
])
def test_missing_or_garbled_samples_fail(samples, cycles):
    with pytest.raises(SpectrumError):
        analyse(samples, cycles)


def test_reference_of_other_length_fails():
    with pytest.raises(SpectrumError, match="reference"):
        analyse(tone(CYCLES), CYCLES, tone(CYCLES)[:-1])
