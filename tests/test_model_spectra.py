import cmath
import math
import pathlib

import numpy as np
import pytest

from model import noise, residue, response, window

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "model"
F_CHOP = 105e3
PERIOD = 1 / F_CHOP
T_D1 = 130e-9
T_D2 = 100e-9
ZETA_3 = 1.2020569031595942
BOLTZMANN = 1.380649e-23


def blank_coefficient(n, t_d):
    """Lines of a pulse of width t_d starting at t = 0, written from the sinc form."""
    x = n * t_d * F_CHOP
    return t_d * F_CHOP * np.sinc(x) * np.exp(-1j * np.pi * x)


def sampled_coefficients(waveform, harmonics, samples=2 ** 20):
    """Fourier lines of a waveform given on [0, T), by the midpoint rule."""
    t = (np.arange(samples) + 0.5) * PERIOD / samples
    spectrum = np.fft.fft(waveform(t)) / samples
    n = np.arange(-harmonics, harmonics + 1)
    return spectrum[n] * np.exp(-1j * np.pi * n / samples)


def pass_window(t, t_d1, t_d2):
    phase = t % PERIOD
    blanked = (phase < t_d1) | ((phase >= PERIOD / 2) & (phase < PERIOD / 2 + t_d2))
    return np.where(blanked, 0.0, 1.0)


def chop_sign(t):
    return np.where(t % PERIOD < PERIOD / 2, 1.0, -1.0)


# window

def test_harmonic_numbers_run_from_minus_to_plus():
    assert list(window.harmonic_numbers(3)) == [-3, -2, -1, 0, 1, 2, 3]
    assert list(window.harmonic_numbers(0)) == [0]


@pytest.mark.parametrize("t_d1, t_d2", [(T_D1, T_D2), (T_D2, T_D1)])
def test_window_mean_is_the_pass_fraction(t_d1, t_d2):
    w = window.window_coefficients(F_CHOP, t_d1, t_d2, 4)
    assert w[4] == pytest.approx(1 - (T_D1 + T_D2) * F_CHOP, abs=1e-15)
    assert w[4].real == pytest.approx(0.97585, abs=1e-12)


@pytest.mark.parametrize("t_d1, t_d2", [(T_D1, T_D2), (T_D2, T_D1), (2.3e-6, 0.4e-6)])
def test_both_waveforms_match_a_sampled_integration(t_d1, t_d2):
    harmonics = 7
    w = window.window_coefficients(F_CHOP, t_d1, t_d2, harmonics)
    m = window.demodulation_coefficients(F_CHOP, t_d1, t_d2, harmonics)
    w_sampled = sampled_coefficients(lambda t: pass_window(t, t_d1, t_d2), harmonics)
    m_sampled = sampled_coefficients(lambda t: chop_sign(t) * pass_window(t, t_d1, t_d2), harmonics)
    assert np.max(np.abs(w - w_sampled)) < 3e-6
    assert np.max(np.abs(m - m_sampled)) < 3e-6


def test_equal_widths_give_even_lines_of_sinc_form_and_no_odd_lines():
    t_d = 130e-9
    w = window.window_coefficients(F_CHOP, t_d, t_d, 40)
    for n in (2, 4, 10, 40):
        expected = 2 * t_d * F_CHOP * abs(np.sinc(n * t_d * F_CHOP))
        assert abs(w[40 + n]) == pytest.approx(expected, rel=1e-9, abs=0)
        assert abs(w[40 - n]) == pytest.approx(expected, rel=1e-9, abs=0)
    assert abs(w[42]) == pytest.approx(0.027267, rel=1e-4, abs=0)
    assert np.max(np.abs(w[40 + 1::2])) < 1e-15
    assert np.max(np.abs(w[40 - 1::-2])) < 1e-15


def test_a_half_duty_window_has_the_square_wave_lines():
    # blanking a quarter period after each edge leaves a 2 f_chop square of duty one half
    w = window.window_coefficients(F_CHOP, PERIOD / 4, PERIOD / 4, 6)
    assert w[6] == pytest.approx(0.5, abs=1e-15)
    assert abs(w[6 + 2]) == pytest.approx(1 / math.pi, rel=1e-12, abs=0)
    assert abs(w[6 + 4]) < 1e-15
    assert abs(w[6 + 6]) == pytest.approx(1 / (3 * math.pi), rel=1e-12, abs=0)


def test_odd_window_lines_come_from_the_width_difference():
    w = window.window_coefficients(F_CHOP, T_D1, T_D2, 5)
    swapped = window.window_coefficients(F_CHOP, T_D2, T_D1, 5)
    for n in (1, 3, 5, -1, -3):
        expected = blank_coefficient(n, T_D2) - blank_coefficient(n, T_D1)
        assert abs(w[5 + n] - expected) < 1e-15
        assert abs(swapped[5 + n] + w[5 + n]) < 1e-15
    # about -(t_d1 - t_d2) f_chop, so negative when the ph1 width is the longer
    assert w[6].real == pytest.approx(-(T_D1 - T_D2) * F_CHOP, rel=5e-3, abs=0)
    assert swapped[6].real == pytest.approx((T_D1 - T_D2) * F_CHOP, rel=5e-3, abs=0)


def test_demodulation_lines_of_a_plain_square():
    m = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 5)
    assert abs(m[5 + 1] - 2 / (1j * math.pi)) < 1e-9
    assert abs(m[5 - 1] - 2 / (-1j * math.pi)) < 1e-9
    assert abs(m[5 + 3] - 2 / (3j * math.pi)) < 1e-9
    assert np.max(np.abs(m[5::2])) < 1e-15


def test_demodulation_has_even_lines_only_from_the_width_difference():
    equal = window.demodulation_coefficients(F_CHOP, T_D1, T_D1, 40)
    assert np.max(np.abs(equal[::2])) < 1e-15
    m = window.demodulation_coefficients(F_CHOP, T_D1, T_D2, 40)
    swapped = window.demodulation_coefficients(F_CHOP, T_D2, T_D1, 40)
    assert m[40] == pytest.approx(-(T_D1 - T_D2) * F_CHOP, abs=1e-15)
    assert swapped[40] == pytest.approx((T_D1 - T_D2) * F_CHOP, abs=1e-15)
    for n in (2, 20, -20):
        expected = blank_coefficient(n, T_D2) - blank_coefficient(n, T_D1)
        assert abs(m[40 + n] - expected) < 1e-15
        assert abs(swapped[40 + n] + m[40 + n]) < 1e-15


def test_parseval_tends_to_the_pass_fraction():
    limit = 1 - (T_D1 + T_D2) * F_CHOP
    deficits = []
    for harmonics in (100, 1000, 10000):
        m = window.demodulation_coefficients(F_CHOP, T_D1, T_D2, harmonics)
        w = window.window_coefficients(F_CHOP, T_D1, T_D2, harmonics)
        deficits.append(limit - np.sum(np.abs(m) ** 2))
        assert np.sum(np.abs(w) ** 2) < limit
        assert np.sum(np.abs(w) ** 2) == pytest.approx(limit, abs=deficits[-1] * 1.2 + 1e-12)
    assert all(deficit > 0 for deficit in deficits)
    assert deficits[2] < 1e-4
    assert deficits[0] / deficits[1] == pytest.approx(10, rel=0.2, abs=0)
    assert deficits[1] / deficits[2] == pytest.approx(10, rel=0.2, abs=0)


@pytest.mark.parametrize("f_chop, t_d1, t_d2, harmonics", [
    (F_CHOP, -1e-9, T_D2, 5),
    (F_CHOP, T_D1, -1e-9, 5),
    (F_CHOP, PERIOD / 2, T_D2, 5),
    (F_CHOP, T_D1, PERIOD / 2, 5),
    (0.0, T_D1, T_D2, 5),
    (-F_CHOP, T_D1, T_D2, 5),
    (math.nan, T_D1, T_D2, 5),
    (F_CHOP, math.inf, T_D2, 5),
    (F_CHOP, T_D1, T_D2, -1),
    (F_CHOP, T_D1, T_D2, 2.5),
])
def test_window_refuses_bad_timing(f_chop, t_d1, t_d2, harmonics):
    with pytest.raises(ValueError):
        window.window_coefficients(f_chop, t_d1, t_d2, harmonics)
    with pytest.raises(ValueError):
        window.demodulation_coefficients(f_chop, t_d1, t_d2, harmonics)


# noise files

def test_reads_the_resistor_noise_of_an_rc_run():
    frequencies, psd = noise.read_noise_spectrum(CASES / "rc_noise.txt")
    assert frequencies.size == 11
    assert frequencies[0] == 10.0 and frequencies[-1] == 1e6
    assert psd[0] == pytest.approx(1.28748047e-08 ** 2, rel=1e-12, abs=0)
    assert psd[0] == pytest.approx(4 * BOLTZMANN * 300.15 * 10e3, rel=1e-5, abs=0)
    f_pole = 1 / (2 * math.pi * 10e3 * 1e-9)
    assert psd[8] == pytest.approx(psd[0] / (1 + (1e5 / f_pole) ** 2), rel=1e-4, abs=0)


def test_reads_the_first_of_two_noise_vectors():
    frequencies, psd = noise.read_noise_spectrum(CASES / "rc_noise_two_vectors.txt")
    single_f, single_psd = noise.read_noise_spectrum(CASES / "rc_noise.txt")
    assert np.array_equal(frequencies, single_f)
    assert np.array_equal(psd, single_psd)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_falling.txt", "noise_empty.txt",
                                  "missing.txt", "rc_ac.txt", "rc_ac_two_vectors.txt"])
def test_noise_reader_refuses_bad_cases(name):
    with pytest.raises(ValueError):
        noise.read_noise_spectrum(CASES / name)


@pytest.mark.parametrize("text", [
    "frequency onoise_spectrum\n",
    "\n\n",
    " 1.0e+01 1.0e-08\n",
    " 1.0e+01 1.0e-08\n 2.0e+01 1.0e-08 2.0e+01\n",
    " 1.0e+01 1.0e-08 1.0e+01 1.0e-08\n 2.0e+01 1.0e-08 3.0e+01 1.0e-08\n",
    " 1.0e+01 1.0e-08\n 1.0e+01 1.0e-08\n",
    " 1.0e+01 1.0e-08\n 2.0e+01 nan\n",
    " 1.0e+01 1.0e-08\n 2.0e+01 -1.0e-08\n",
    " -1.0e+01 1.0e-08\n 2.0e+01 1.0e-08\n",
])
def test_noise_reader_refuses_garbled_text(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        noise.read_noise_spectrum(path)


# spectra

def test_psd_at_interpolates_and_extends_a_power_law():
    grid = noise.log_grid(10, 1e6, 5)
    k = 3e-12
    psd = k / grid
    f = np.array([0.01, 1.0, 37.0, 4.2e3, 1e6, 1e9])
    assert noise.psd_at(grid, psd, f) == pytest.approx(k / f, rel=1e-9, abs=0)


def test_psd_at_extends_each_end_with_its_own_decade():
    grid = noise.log_grid(1, 1e6, 10)
    white = 1e-16
    psd = white + 1e-12 / grid
    first_slope = math.log10(psd_value(1e-12, white, 10) / psd_value(1e-12, white, 1))
    below = noise.psd_at(grid, psd, 0.01)
    assert below == pytest.approx(psd[0] * 0.01 ** first_slope, rel=1e-9, abs=0)
    frequencies, rc = noise.read_noise_spectrum(CASES / "rc_noise.txt")
    last_slope = math.log10(rc[-1] / rc[-3])
    assert last_slope == pytest.approx(-2, abs=0.02)
    assert noise.psd_at(frequencies, rc, 1e8) == pytest.approx(rc[-1] * 100 ** last_slope, rel=1e-9, abs=0)


def psd_value(k, white, f):
    return white + k / f


@pytest.mark.parametrize("f", [0.0, -10.0, math.nan])
def test_psd_at_refuses_zero_negative_and_nan(f):
    grid = noise.log_grid(1, 1e3, 5)
    with pytest.raises(ValueError):
        noise.psd_at(grid, 1 / grid, np.array([10.0, f]))


def test_psd_at_refuses_bad_spectra():
    grid = noise.log_grid(1, 1e3, 5)
    with pytest.raises(ValueError):
        noise.psd_at(grid[::-1], 1 / grid, 10.0)
    with pytest.raises(ValueError):
        noise.psd_at(grid, 1 / grid[1:], 10.0)
    with pytest.raises(ValueError):
        noise.psd_at(grid, 0 * grid, 10.0)
    with pytest.raises(ValueError):
        noise.psd_at(grid[:1], grid[:1], 10.0)


def test_white_noise_through_a_plain_square_stays_white():
    white = 2e-16
    grid = np.array([1.0, 1e10])
    coefficients = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 201)
    f = np.array([0.0, 10.0, 1e3, 1e4, 5e4, F_CHOP, 3e5])
    folded = noise.folded_psd(grid, [white, white], coefficients, F_CHOP, f)
    assert folded == pytest.approx(white * np.sum(np.abs(coefficients) ** 2), rel=1e-12, abs=0)
    assert folded == pytest.approx(white, rel=0.01, abs=0)
    assert np.all(folded < white)


def test_white_noise_through_the_window_loses_the_blanked_fraction():
    white = 2e-16
    grid = np.array([1.0, 1e10])
    coefficients = window.demodulation_coefficients(F_CHOP, T_D1, T_D2, 2001)
    folded = noise.folded_psd(grid, [white, white], coefficients, F_CHOP, np.array([10.0, 1e4]))
    assert folded == pytest.approx(white * (1 - (T_D1 + T_D2) * F_CHOP), rel=2e-3, abs=0)


def test_front_end_flicker_passes_with_the_window_mean():
    # the folded terms add at most 2.5e-4 of the density at 10 kHz and 2.5e-7 at 10 Hz
    k = 1e-12
    grid = np.array([0.1, 1e10])
    coefficients = window.window_coefficients(F_CHOP, T_D1, T_D1, 2000)
    f = np.array([10.0, 100.0, 1e3, 1e4])
    folded = noise.folded_psd(grid, k / grid, coefficients, F_CHOP, f)
    ratio = folded / (abs(coefficients[2000]) ** 2 * k / f)
    assert np.all(ratio >= 1)
    assert np.all(ratio - 1 < np.array([1e-6, 1e-5, 1e-4, 5e-4]))
    assert folded[0] / (k / f[0]) == pytest.approx((1 - 2 * T_D1 * F_CHOP) ** 2, rel=1e-5, abs=0)


def test_preamplifier_flicker_moves_to_the_chopping_frequency():
    # a plain square folds K/f from the odd lines, sum of (4 / pi^2 n^2) K / (n f_chop) both sides
    white = 1e-16
    k = 1e-12
    grid = noise.log_grid(0.1, 1e10, 20)
    psd = white + k / grid
    f = np.array([10.0, 100.0, 1e3, 1e4])
    square = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 2001)
    folded = noise.folded_psd(grid, psd, square, F_CHOP, f)
    expected = white + 7 * ZETA_3 / math.pi ** 2 * k / F_CHOP
    assert folded == pytest.approx(expected, rel=1e-3, abs=0)
    assert folded[-1] / folded[0] - 1 < 1e-3
    chopped = window.demodulation_coefficients(F_CHOP, T_D1, T_D1, 2001)
    folded = noise.folded_psd(grid, psd, chopped, F_CHOP, f)
    expected = (1 - 2 * T_D1 * F_CHOP) * white + 7 * ZETA_3 / math.pi ** 2 * k / F_CHOP
    assert folded == pytest.approx(expected, rel=1e-3, abs=0)
    assert folded[0] < 1.1e-3 * noise.psd_at(grid, psd, 10.0)


def test_a_line_on_a_harmonic_uses_the_floor():
    grid = np.array([1.0, 1e9])
    k = 1e-12
    coefficients = np.array([0.0, 1.0, 0.0])
    folded = noise.folded_psd(grid, k / grid, coefficients, F_CHOP, np.array([0.0, 0.5, 2.0]))
    assert folded == pytest.approx([k, k, k / 2], rel=1e-9, abs=0)
    shifted = np.array([0.0, 0.0, 1.0])
    assert noise.folded_psd(grid, k / grid, shifted, F_CHOP, F_CHOP) == pytest.approx(k, rel=1e-9, abs=0)


def test_folded_psd_refuses_bad_input():
    grid = np.array([1.0, 1e9])
    psd = np.array([1e-16, 1e-16])
    good = np.array([0.5, 0.0, 0.5])
    with pytest.raises(ValueError):
        noise.folded_psd(grid, psd, good, F_CHOP, -1.0)
    with pytest.raises(ValueError):
        noise.folded_psd(grid, psd, good, F_CHOP, np.array([]))
    with pytest.raises(ValueError):
        noise.folded_psd(grid, psd, good[:2], F_CHOP, 10.0)
    with pytest.raises(ValueError):
        noise.folded_psd(grid, psd, good, 0.0, 10.0)
    with pytest.raises(ValueError):
        noise.folded_psd(grid, psd, np.array([0.5, math.nan, 0.5]), F_CHOP, 10.0)


def test_band_rms_of_a_flat_spectrum():
    grid = noise.log_grid(3, 3e5, 10)
    density = 5e-17
    rms = noise.band_rms(grid, np.full(grid.shape, density), 10, 1e4)
    assert rms == pytest.approx(math.sqrt(density * (1e4 - 10)), rel=5e-3, abs=0)
    assert rms == pytest.approx(7.0675e-7, rel=1e-4, abs=0)


def test_band_rms_of_flicker():
    grid = noise.log_grid(3, 3e5, 10)
    k = 1e-12
    rms = noise.band_rms(grid, k / grid, 10, 1e4)
    assert rms == pytest.approx(math.sqrt(k * math.log(1e3)), rel=0.01, abs=0)


def test_band_rms_uses_only_the_band():
    grid = noise.log_grid(1, 1e6, 10)
    psd = np.where(grid < 100, 1e-14, 1e-16)
    low = noise.band_rms(grid, psd, 1, 50)
    high = noise.band_rms(grid, psd, 1e3, 1e5)
    assert low == pytest.approx(math.sqrt(1e-14 * 49), rel=1e-9, abs=0)
    assert high == pytest.approx(math.sqrt(1e-16 * 99e3), rel=1e-9, abs=0)


@pytest.mark.parametrize("f_low, f_high", [(1, 1e4), (10, 1e7), (1e4, 10), (10, 10), (-1, 10)])
def test_band_rms_refuses_a_band_off_the_grid(f_low, f_high):
    grid = noise.log_grid(3, 3e5, 10)
    with pytest.raises(ValueError):
        noise.band_rms(grid, 1e-16 / grid, f_low, f_high)


def test_band_rms_refuses_bad_spectra():
    grid = noise.log_grid(3, 3e5, 10)
    with pytest.raises(ValueError):
        noise.band_rms(grid, np.ones(grid.size - 1), 10, 1e4)
    with pytest.raises(ValueError):
        noise.band_rms(grid[::-1], np.ones(grid.size), 10, 1e4)
    bad = np.ones(grid.size)
    bad[5] = math.nan
    with pytest.raises(ValueError):
        noise.band_rms(grid, bad, 10, 1e4)


def test_log_grid_spacing_and_ends():
    grid = noise.log_grid(10, 1e4, 10)
    assert grid.size == 31
    assert grid[0] == 10 and grid[-1] == 1e4
    assert np.diff(np.log10(grid)) == pytest.approx(np.full(30, 0.1), abs=1e-12)
    assert noise.log_grid(10, 25, 10).size == 5


@pytest.mark.parametrize("f_low, f_high, points", [(0, 10, 5), (10, 10, 5), (10, 1, 5), (1, 10, 0),
                                                   (1, 10, 2.5), (1, math.inf, 5)])
def test_log_grid_refuses_bad_ranges(f_low, f_high, points):
    with pytest.raises(ValueError):
        noise.log_grid(f_low, f_high, points)


# responses

def test_response_at_follows_a_single_pole_between_samples():
    f_pole = 15.9e3
    grid = noise.log_grid(10, 1e7, 10)
    sampled = response.single_pole(grid, f_pole, -4.0)
    middle = np.sqrt(grid[1:] * grid[:-1])
    value = response.response_at(grid, sampled, middle)
    exact = response.single_pole(middle, f_pole, -4.0)
    assert np.max(np.abs(np.abs(value) / np.abs(exact) - 1)) < 5e-3
    assert np.max(np.abs(np.degrees(np.angle(value / exact)))) < 0.5
    assert response.response_at(grid, sampled, grid) == pytest.approx(sampled, rel=1e-12, abs=0)


def test_response_at_unwraps_the_phase_of_a_delayed_biquad():
    def delayed(f):
        return response.biquad_lowpass(f, 20e3, 0.7, 1.0) * np.exp(-2j * np.pi * f * 2e-6)

    # the delay's phase is linear in f, not in log f, so it needs a finer grid than a pole
    grid = noise.log_grid(1e3, 1e6, 40)
    assert np.min(np.unwrap(np.angle(delayed(grid)))) < -3 * math.pi
    middle = np.sqrt(grid[1:] * grid[:-1])
    value = response.response_at(grid, delayed(grid), middle)
    exact = delayed(middle)
    assert np.max(np.abs(np.abs(value) / np.abs(exact) - 1)) < 5e-3
    assert np.max(np.abs(np.angle(value / exact))) < math.radians(0.5)


@pytest.mark.parametrize("f", [9.9, 1.01e7, 0.0])
def test_response_at_refuses_frequencies_outside_the_samples(f):
    grid = noise.log_grid(10, 1e7, 10)
    with pytest.raises(ValueError):
        response.response_at(grid, response.single_pole(grid, 1e4, 1.0), np.array([1e3, f]))


def test_reference_shapes():
    assert response.single_pole(1e4, 1e4, 2.0) == pytest.approx(2 / (1 + 1j), rel=1e-12, abs=0)
    assert response.single_pole(0.0, 1e4, 2.0) == 2.0
    at_f0 = response.biquad_lowpass(20e3, 20e3, 0.7, 3.0)
    assert at_f0 == pytest.approx(-3j * 0.7, rel=1e-12, abs=0)
    assert response.biquad_lowpass(2e6, 20e3, 0.7, 3.0).real == pytest.approx(-3e-4, rel=2e-4, abs=0)
    with pytest.raises(ValueError):
        response.single_pole(10.0, 0.0, 1.0)
    with pytest.raises(ValueError):
        response.biquad_lowpass(10.0, 20e3, -0.7, 1.0)
    with pytest.raises(ValueError):
        response.single_pole(-10.0, 1e4, 1.0)


def test_reads_the_rc_ac_response():
    frequencies, values = response.read_ac_response(CASES / "rc_ac.txt")
    f_pole = 1 / (2 * math.pi * 10e3 * 1e-9)
    assert frequencies.size == 11
    assert values == pytest.approx(response.single_pole(frequencies, f_pole, 1.0), rel=1e-6, abs=0)
    assert np.angle(values[6], deg=True) == pytest.approx(-32.14, abs=0.01)


def test_reads_either_vector_of_a_two_vector_ac_file():
    frequencies, first = response.read_ac_response(CASES / "rc_ac_two_vectors.txt")
    _, second = response.read_ac_response(CASES / "rc_ac_two_vectors.txt", index=1)
    _, single = response.read_ac_response(CASES / "rc_ac.txt")
    assert np.array_equal(first, single)
    assert np.array_equal(second, np.ones(frequencies.size))
    with pytest.raises(ValueError):
        response.read_ac_response(CASES / "rc_ac_two_vectors.txt", index=2)


@pytest.mark.parametrize("name", ["ac_no_imaginary.txt", "noise_empty.txt", "missing.txt",
                                  "rc_noise_two_vectors.txt"])
def test_ac_reader_refuses_bad_cases(name):
    with pytest.raises(ValueError):
        response.read_ac_response(CASES / name)


@pytest.mark.parametrize("text", [
    " 1.0e+01 1.0 0.0\n 2.0e+01 1.0 oops\n",
    " 1.0e+01 1.0 0.0 1.0e+01 1.0 0.0\n 2.0e+01 1.0 0.0 3.0e+01 1.0 0.0\n",
    " 2.0e+01 1.0 0.0\n 1.0e+01 1.0 0.0\n",
    " 1.0e+01 1.0 0.0\n 2.0e+01 1.0\n",
])
def test_ac_reader_refuses_garbled_text(tmp_path, text):
    path = tmp_path / "ac.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        response.read_ac_response(path)


# converter residue

def flat(f):
    return np.ones(np.shape(f), dtype=complex)


def test_demodulated_lines_match_a_sampled_product():
    # widths on the sample grid, so the sampled product has the same edges as the closed form
    samples = 2 ** 18
    t_d1, t_d2 = 1400 * PERIOD / samples, 1100 * PERIOD / samples
    amplitude = 0.3 * cmath.exp(0.7j)
    f_line = 20 * F_CHOP
    m = window.demodulation_coefficients(F_CHOP, t_d1, t_d2, 200)
    frequencies, amplitudes = residue.demodulated_lines([f_line], [amplitude], m, F_CHOP)
    t = np.arange(samples) * PERIOD / samples
    product = abs(amplitude) * np.cos(2 * np.pi * f_line * t + cmath.phase(amplitude))
    product *= chop_sign(t) * pass_window(t, t_d1, t_d2)
    spectrum = np.fft.fft(product) / samples
    for n in (0, 1, 2, 19, 20, 21, 39, 41):
        line = amplitudes[np.isclose(frequencies, n * F_CHOP, rtol=0, atol=1e-3)]
        assert line.size == 1
        sampled = 2 * spectrum[n]
        assert abs(line[0] - sampled) < 2e-5 * abs(amplitude)
    dc = amplitudes[frequencies == 0]
    assert dc[0].real / 2 == pytest.approx(spectrum[0].real, abs=2e-6 * abs(amplitude))
    assert abs(dc[0].real / 2) > 5e-5


def test_lines_off_the_chopping_harmonics_are_merged_by_frequency():
    amplitude = 0.02 * cmath.exp(-1.1j)
    m = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 30)
    frequencies, amplitudes = residue.demodulated_lines([20.5 * F_CHOP], [amplitude], m, F_CHOP)
    # 61 lines from each side, of which the 20 between -9.5 and 9.5 f_chop coincide
    assert frequencies.size == 2 * 61 - 20

    def line(n):
        found = amplitudes[np.isclose(frequencies, n * F_CHOP, rtol=0, atol=1e-3)]
        assert found.size == 1
        return found[0]

    assert line(19.5) == pytest.approx(amplitude * m[30 - 1], abs=1e-15)
    assert line(0.5) == pytest.approx(amplitude * m[30 - 20] + np.conj(amplitude) * m[30 + 21], abs=1e-15)
    assert abs(line(0.5)) == pytest.approx(0.02 * 2 / (21 * math.pi), rel=1e-9, abs=0)
    assert line(-0.5) == pytest.approx(np.conj(line(0.5)), abs=1e-15)
    assert not np.any(frequencies == 0)
    with pytest.raises(ValueError):
        residue.residue([20.5 * F_CHOP], [amplitude], m, F_CHOP, flat)


def test_demodulated_lines_pair_each_line_with_its_conjugate():
    m = window.demodulation_coefficients(F_CHOP, T_D1, T_D2, 50)
    frequencies, amplitudes = residue.demodulated_lines([20 * F_CHOP, 40 * F_CHOP],
                                                        [0.1j, 0.05 + 0.02j], m, F_CHOP)
    assert np.array_equal(frequencies, -frequencies[::-1])
    assert amplitudes == pytest.approx(np.conj(amplitudes[::-1]), abs=1e-15)
    assert abs(amplitudes[frequencies == 0][0].imag) < 1e-15
    assert np.all(np.diff(frequencies) > 0)


def test_one_line_through_a_plain_square():
    amplitude = 0.01 * cmath.exp(0.4j)
    m = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 20)
    dc, ripple = residue.residue([20 * F_CHOP], [amplitude], m, F_CHOP, flat)
    assert abs(dc) < 1e-12
    assert abs(ripple[19]) == pytest.approx(abs(m[20 - 1]) * 0.01, rel=1e-12, abs=0)
    assert abs(ripple[21]) == pytest.approx(abs(m[20 + 1]) * 0.01, rel=1e-12, abs=0)
    assert abs(ripple[19]) == pytest.approx(2 / math.pi * 0.01, rel=1e-9, abs=0)
    assert ripple[19] == pytest.approx(amplitude * m[20 - 1], abs=1e-15)
    assert ripple[21] == pytest.approx(amplitude * m[20 + 1], abs=1e-15)
    # the lines m_19 and m_21 bring the line down to f_chop
    assert ripple[1] == pytest.approx(amplitude * m[20 - 19], abs=1e-15)
    assert 2 not in ripple or abs(ripple[2]) < 1e-15
    wide = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 60)
    _, ripple = residue.residue([20 * F_CHOP], [amplitude], wide, F_CHOP, flat)
    assert ripple[19] == pytest.approx(amplitude * wide[60 - 1] + np.conj(amplitude) * wide[60 + 39],
                                       abs=1e-15)
    assert ripple[1] == pytest.approx(amplitude * wide[60 - 19] + np.conj(amplitude) * wide[60 + 21],
                                      abs=1e-15)


def test_one_line_through_a_single_pole_filter():
    amplitude = 0.01 * cmath.exp(0.4j)
    f_pole = 20e3

    def low_pass(f):
        return response.single_pole(f, f_pole, -2.0)

    m = window.demodulation_coefficients(F_CHOP, 0.0, 0.0, 20)
    dc, ripple = residue.residue([20 * F_CHOP], [amplitude], m, F_CHOP, low_pass)
    assert abs(dc) < 1e-12
    for n, index in ((19, 20 - 1), (21, 20 + 1)):
        h = -2.0 / (1 + 1j * n * F_CHOP / f_pole)
        assert abs(ripple[n]) == pytest.approx(0.01 * abs(m[index]) * abs(h), rel=1e-12, abs=0)
        phase = cmath.phase(amplitude) + cmath.phase(m[index]) + cmath.phase(h)
        assert cmath.phase(ripple[n] / cmath.exp(1j * phase)) == pytest.approx(0, abs=1e-9)
    assert abs(ripple[19]) == pytest.approx(0.01 * 2 / math.pi * 2 * f_pole / (19 * F_CHOP), rel=1e-3, abs=0)


def unequal_dc(amplitude, f_line, t_d1, t_d2, dc_gain):
    """-(1/T) times the integral of the line over [t_d2, t_d1], the part the window leaves."""
    a, phi = abs(amplitude), cmath.phase(amplitude)
    w = 2 * math.pi * f_line
    return -dc_gain * a * F_CHOP / w * (math.sin(w * t_d1 + phi) - math.sin(w * t_d2 + phi))


@pytest.mark.parametrize("t_d1, t_d2", [(T_D1, T_D2), (T_D2, T_D1), (T_D1, T_D1)])
def test_a_width_difference_makes_a_dc_offset(t_d1, t_d2):
    f_line = 20 * F_CHOP
    # the line is at its crest in the middle of the unequal slice
    phi = -2 * math.pi * f_line * (T_D1 + T_D2) / 2
    amplitude = 0.01 * cmath.exp(1j * phi)

    def low_pass(f):
        return response.single_pole(f, 20e3, 3.0)

    m = window.demodulation_coefficients(F_CHOP, t_d1, t_d2, 20)
    dc, _ = residue.residue([f_line], [amplitude], m, F_CHOP, low_pass)
    expected = unequal_dc(amplitude, f_line, t_d1, t_d2, 3.0)
    assert dc == pytest.approx(expected, rel=1e-9, abs=1e-16)
    if t_d1 == t_d2:
        assert abs(dc) < 1e-16
    else:
        assert math.copysign(1, dc) == -math.copysign(1, t_d1 - t_d2)
        assert abs(dc) == pytest.approx(3.0 * 0.01 * (T_D1 - T_D2) * F_CHOP, rel=0.04, abs=0)
        opposite, _ = residue.residue([f_line], [-amplitude], m, F_CHOP, low_pass)
        assert opposite == pytest.approx(-dc, rel=1e-12, abs=0)


def test_dc_offset_against_converter_phase():
    f_line = 20 * F_CHOP
    amplitude = 0.01 * cmath.exp(0.3j)
    phases, dc = residue.residue_against_phase([f_line], [amplitude], F_CHOP, T_D1, T_D2, flat, 20)
    assert phases[0] == 0 and phases[-1] == 360 and phases.size == 73
    expected = [unequal_dc(amplitude * cmath.exp(-1j * math.radians(theta)), f_line, T_D1, T_D2, 1.0)
                for theta in phases]
    assert dc == pytest.approx(expected, rel=1e-9, abs=1e-16)
    assert dc[36] == pytest.approx(-dc[0], rel=1e-9, abs=0)
    assert np.max(dc) == pytest.approx(0.01 * (T_D1 - T_D2) * F_CHOP, rel=0.04, abs=0)
    _, swapped = residue.residue_against_phase([f_line], [amplitude], F_CHOP, T_D2, T_D1, flat, 20)
    assert swapped == pytest.approx(-dc, rel=1e-9, abs=1e-16)
    _, equal = residue.residue_against_phase([f_line], [amplitude], F_CHOP, T_D1, T_D1, flat, 20)
    assert np.max(np.abs(equal)) < 1e-16


def test_phase_sweep_agrees_with_the_residue_for_many_lines():
    k = np.arange(1, 477)
    frequencies = k * 20 * F_CHOP
    amplitudes = 0.02 / k * np.exp(1j * 0.1 * k)
    harmonics = 20 * 476
    m = window.demodulation_coefficients(F_CHOP, T_D1, T_D2, harmonics)

    def low_pass(f):
        return response.biquad_lowpass(f, 20e3, 0.7, 2.0)

    dc, ripple = residue.residue(frequencies, amplitudes, m, F_CHOP, low_pass)
    _, swept = residue.residue_against_phase(frequencies, amplitudes, F_CHOP, T_D1, T_D2, low_pass,
                                             harmonics, phases_deg=[0.0, 90.0])
    assert swept[0] == pytest.approx(dc, rel=1e-9, abs=0)
    assert abs(dc) > 1e-6
    shifted = amplitudes * np.exp(-1j * k * math.pi / 2)
    quarter, _ = residue.residue(frequencies, shifted, m, F_CHOP, low_pass)
    assert swept[1] == pytest.approx(quarter, rel=1e-9, abs=0)
    assert all(n > 0 for n in ripple)


def test_preamp_lines_apply_the_supply_path():
    frequencies = np.array([2.1e6, 4.2e6])
    amplitudes = np.array([0.01, 0.02j])
    by_values = residue.preamp_lines(frequencies, amplitudes, [0.5, -1j])
    assert by_values == pytest.approx([0.005, 0.02], abs=1e-15)
    by_call = residue.preamp_lines(frequencies, amplitudes, lambda f: response.single_pole(f, 2.1e6, 1.0))
    assert by_call[0] == pytest.approx(0.01 / (1 + 1j), rel=1e-12, abs=0)
    with pytest.raises(ValueError):
        residue.preamp_lines(frequencies, amplitudes, [0.5, 0.5, 0.5])


def test_residue_refuses_bad_lines():
    m = window.demodulation_coefficients(F_CHOP, T_D1, T_D2, 20)
    with pytest.raises(ValueError):
        residue.residue([], [], m, F_CHOP, flat)
    with pytest.raises(ValueError):
        residue.residue([2.1e6, 4.2e6], [0.01], m, F_CHOP, flat)
    with pytest.raises(ValueError):
        residue.residue([-2.1e6], [0.01], m, F_CHOP, flat)
    with pytest.raises(ValueError):
        residue.residue([2.1e6 + 1e3], [0.01], m, F_CHOP, flat)
    with pytest.raises(ValueError):
        residue.residue([2.1e6], [math.nan], m, F_CHOP, flat)
    with pytest.raises(ValueError):
        residue.residue([2.1e6], [0.01], m[1:], F_CHOP, flat)
    with pytest.raises(ValueError):
        residue.demodulated_lines([2.1e6], [0.01], m, -F_CHOP)
    with pytest.raises(ValueError):
        residue.residue_against_phase([2.1e6], [0.01], F_CHOP, T_D1, T_D2, flat, 20, phases_deg=[])
