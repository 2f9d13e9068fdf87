import cmath
import math

import numpy
import pytest

from model import channel, noise, response
from test_model_channel import factors as channel_factors

F_CHOP = channel.CHOPPING_HZ
# a deadband wide enough that the window's mean, 0.7165, is far from 1
WIDE_AFTER_PH1 = 2.3e-6
WIDE_AFTER_PH2 = 0.4e-6


def factors(t_d1=0.0, t_d2=0.0):
    return channel_factors(deadband_after_ph1_s=t_d1, deadband_after_ph2_s=t_d2)


def spectrum(density):
    """A spectrum from 0.01 Hz to 1 GHz, from a function of frequency."""
    frequencies = numpy.logspace(-2, 9, 221)
    return channel.Spectrum(frequencies, density(frequencies))


def flat(level):
    return spectrum(lambda f: numpy.full(f.shape, level))


def flicker(level_at_1hz):
    return spectrum(lambda f: level_at_1hz / f)


def flat_response(gain=2.0):
    return numpy.array([0.01, 1e9]), numpy.array([gain + 0j, gain + 0j])


def window_line(n, t_d1, t_d2):
    """w_n of a window that is 0 for t_d1 after ph1 rises and t_d2 after ph2 rises."""
    if n == 0:
        return 1 - (t_d1 + t_d2) * F_CHOP
    first, second = (cmath.exp(-2j * math.pi * n * t * F_CHOP) for t in (t_d1, t_d2))
    return (first - (-1) ** n + (-1) ** n * second - 1) / (2j * math.pi * n)


def test_a_one_pole_filter_shapes_the_front_end_and_the_preamplifier():
    f_pole = 1e3
    sampled = numpy.logspace(-2, 9, 441)
    filter_response = (sampled, response.single_pole(sampled, f_pole, 2.0))
    f = noise.log_grid(10.0, 10e3, 200)
    chosen = factors()
    parts = channel.output_noise_psd(f, chosen, flat(1e-16), flat(4e-16), flat(9e-16),
                                     filter_response)
    shape = 1 / (1 + (f / f_pole) ** 2)
    whole = (channel.preamp_gain(chosen) * channel.filter_gain(chosen)) ** 2
    after = channel.filter_gain(chosen) ** 2
    assert parts["frontend"] == pytest.approx(1e-16 * whole * shape, rel=2e-3, abs=0)
    # a plain square's lines hold all of the power but the tail beyond 2000 harmonics
    assert parts["preamp"] == pytest.approx(4e-16 * after * shape, rel=2e-3, abs=0)
    assert parts["filter"] == pytest.approx(numpy.full(f.shape, 9e-16), rel=1e-9, abs=0)
    # the band's rms through one pole: S f_pole (atan(f_high / f_pole) - atan(f_low / f_pole))
    band = f_pole * (math.atan(10e3 / f_pole) - math.atan(10.0 / f_pole))
    assert noise.band_rms(f, parts["frontend"], 10.0, 10e3) == pytest.approx(
        math.sqrt(1e-16 * whole * band), rel=1e-3, abs=0)
    assert noise.band_rms(f, parts["preamp"], 10.0, 10e3) == pytest.approx(
        math.sqrt(4e-16 * after * band), rel=1e-3, abs=0)
    # 1461 Hz of noise bandwidth, against 9990 Hz with no pole
    assert band == pytest.approx(1461.1, rel=1e-4)


@pytest.mark.parametrize("t_d1, t_d2", [(WIDE_AFTER_PH1, WIDE_AFTER_PH2),
                                        (WIDE_AFTER_PH2, WIDE_AFTER_PH1)])
def test_white_front_end_noise_through_a_window_with_unequal_widths(t_d1, t_d2):
    harmonics = 40
    chosen = factors(t_d1, t_d2)
    f = numpy.array([10.0, 1e3, 30e3])
    parts = channel.output_noise_psd(f, chosen, flat(1e-16), flat(4e-16), flat(9e-16),
                                     flat_response(), harmonics=harmonics)
    w_0 = window_line(0, t_d1, t_d2)
    assert w_0 == pytest.approx(0.7165, abs=1e-12)
    lines = sum(abs(window_line(n, t_d1, t_d2)) ** 2 for n in range(-harmonics, harmonics + 1))
    whole = (channel.preamp_gain(chosen) * channel.filter_gain(chosen)) ** 2
    expected = 1e-16 * whole * lines / w_0 ** 2
    assert parts["frontend"] == pytest.approx(numpy.full(f.shape, expected), rel=1e-9, abs=0)
    # the lines hold nearly the window's mean square, w_0, so the noise rises by about 1/w_0
    assert lines / w_0 ** 2 == pytest.approx(1 / w_0, rel=0.01)


@pytest.mark.parametrize("t_d1, t_d2", [(WIDE_AFTER_PH1, WIDE_AFTER_PH2),
                                        (WIDE_AFTER_PH2, WIDE_AFTER_PH1)])
def test_flicker_at_baseband_is_divided_by_the_window_mean(t_d1, t_d2):
    chosen = factors(t_d1, t_d2)
    f = numpy.array([1.0, 2.0])
    parts = channel.output_noise_psd(f, chosen, flicker(1e-12), flicker(1e-12), flat(9e-16),
                                     flat_response())
    w_0 = 1 - (t_d1 + t_d2) * F_CHOP
    # the front end's flicker passes with the signal, whose gain already holds w_0
    whole = (channel.preamp_gain(chosen) * channel.filter_gain(chosen)) ** 2
    assert parts["frontend"] == pytest.approx(1e-12 / f * whole, rel=1e-3, abs=0)
    # the preamplifier's reaches baseband through m_0 = (t_d2 - t_d1) f_chop, the widths' difference
    m_0 = (t_d2 - t_d1) * F_CHOP
    assert abs(m_0) == pytest.approx(0.1995, abs=1e-12)
    after = channel.filter_gain(chosen) ** 2
    assert parts["preamp"] == pytest.approx(1e-12 / f * after * (m_0 / w_0) ** 2, rel=1e-3, abs=0)


def test_white_preamplifier_noise_rises_by_one_over_the_window_mean():
    chosen = factors(WIDE_AFTER_PH1, WIDE_AFTER_PH2)
    f = numpy.array([10.0, 5e3])
    parts = channel.output_noise_psd(f, chosen, flat(1e-16), flat(4e-16), flat(9e-16),
                                     flat_response())
    w_0 = 1 - (WIDE_AFTER_PH1 + WIDE_AFTER_PH2) * F_CHOP
    after = channel.filter_gain(chosen) ** 2
    # sum |m_n / w_0|^2 tends to w_0 / w_0^2, less what lies beyond 2000 harmonics
    assert parts["preamp"] == pytest.approx(4e-16 * after / w_0, rel=2e-3, abs=0)


def test_the_filter_shape_is_taken_against_its_lowest_sample():
    # a gain of 5 at the lowest sample, against 2 in the band: the shape is 4/25 there
    sampled = numpy.array([0.01, 1.0, 1e9])
    filter_response = (sampled, numpy.array([5.0 + 0j, 2.0 + 0j, 2.0 + 0j]))
    f = numpy.array([10.0, 1e3])
    chosen = factors()
    parts = channel.output_noise_psd(f, chosen, flat(1e-16), flat(4e-16), flat(9e-16),
                                     filter_response)
    whole = (channel.preamp_gain(chosen) * channel.filter_gain(chosen)) ** 2
    assert parts["frontend"] == pytest.approx(numpy.full(f.shape, 1e-16 * whole * 4 / 25), rel=1e-9,
                                              abs=0)
