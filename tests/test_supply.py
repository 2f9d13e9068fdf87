import math
import pathlib

import numpy as np
import pytest

from model import response, supply

CASES = pathlib.Path(__file__).parent / "cases" / "ripple"
F_CLK = 2.1e6
T_CHOP = 20 / F_CLK


def integrated_shift(lines, path1, path2, gain, t_d1, t_d2, points=400000):
    """The same shift by brute force: each phase's waveform summed over its pass segment."""
    t = (np.arange(points) + 0.5) * T_CHOP / points
    k = np.arange(1, len(lines) + 1)
    waves = [np.real(np.exp(2j * np.pi * F_CLK * np.outer(t, k)) @ (np.asarray(lines) * path))
             for path in (path1, path2)]
    passing1 = (t >= t_d1) & (t < T_CHOP / 2)
    passing2 = t >= T_CHOP / 2 + t_d2
    return gain * (waves[0][passing1].sum() + waves[1][passing2].sum()) / points


def test_chopped_path_meets_the_window_line():
    # H_1 = H_2 = 1 and a cosine line a: shift = -2 G a sin(w t_d) / (20 * 2 pi)
    t_d = 128e-9
    shift = supply.output_shift_v([0.05], [1.0], [1.0], 4.0, F_CLK, t_d, t_d)
    theta = 2 * np.pi * F_CLK * t_d
    assert shift == pytest.approx(-2 * 4.0 * 0.05 * math.sin(theta) / (40 * math.pi), rel=1e-9)
    assert shift == pytest.approx(-3.161e-3, rel=1e-3)


def test_path_behind_the_chopper_cancels_for_equal_widths_only():
    equal = supply.output_shift_v([0.05], [1.0], [-1.0], 4.0, F_CLK, 128e-9, 128e-9)
    assert abs(equal) < 1e-15
    t_d1, t_d2 = 120e-9, 130e-9
    unequal = supply.output_shift_v([0.05], [1.0], [-1.0], 4.0, F_CLK, t_d1, t_d2)
    omega = 2 * np.pi * F_CLK
    expected = 4.0 * 0.05 * (math.sin(omega * t_d2) - math.sin(omega * t_d1)) / (40 * math.pi)
    assert unequal == pytest.approx(expected, rel=1e-9)


def test_shift_against_brute_force_integration():
    generator = np.random.default_rng(7)
    lines = generator.normal(size=5) + 1j * generator.normal(size=5)
    path1 = generator.normal(size=5) + 1j * generator.normal(size=5)
    path2 = generator.normal(size=5) + 1j * generator.normal(size=5)
    shift = supply.output_shift_v(lines, path1, path2, 3.0, F_CLK, 110e-9, 150e-9)
    assert shift == pytest.approx(integrated_shift(lines, path1, path2, 3.0, 110e-9, 150e-9),
                                  rel=1e-4, abs=1e-9)
    # the phases swapped give another answer, so the segments are not interchangeable
    swapped = supply.output_shift_v(lines, path2, path1, 3.0, F_CLK, 110e-9, 150e-9)
    assert abs(swapped - shift) > 1e-3 * abs(shift)


def test_sine_lines_lead_the_clock():
    lines = supply.sine_lines(0.05, 30.0, 3)
    assert lines[1] == 0 and lines[2] == 0
    at = lambda t: np.real(lines[0] * np.exp(2j * np.pi * F_CLK * t))
    assert at(0.0) == pytest.approx(0.05 * math.sin(math.radians(30)), abs=1e-12)
    assert at(0.25 / F_CLK) == pytest.approx(0.05 * math.cos(math.radians(30)), abs=1e-12)


def test_square_lines_match_the_sampled_waveform():
    duty, lead, edge, peak_to_peak = 0.3, 40.0, 20e-9, 0.1
    points = 200000
    t = np.arange(points) / (points * F_CLK)
    start = -lead / (360 * F_CLK)
    # a rectangle from start to start + duty / f_clk, smoothed by a circular box one edge wide
    phase = ((t - start) * F_CLK) % 1.0
    rectangle = (phase < duty).astype(float)
    width = int(round(edge * F_CLK * points))
    padded = np.concatenate((rectangle[-width:], rectangle))
    total = np.concatenate(([0.0], np.cumsum(padded)))
    level = (total[width + 1:] - total[1:-width]) / width
    level = np.roll(level, -(width // 2))
    wave = peak_to_peak * (level - duty)
    assert abs(wave.mean()) < 1e-6
    assert wave.max() == pytest.approx(0.07) and wave.min() == pytest.approx(-0.03)
    lines = supply.square_lines(peak_to_peak, duty, lead, edge, F_CLK, 6)
    for k in range(1, 7):
        numeric = 2 * np.mean(wave * np.exp(-2j * np.pi * k * F_CLK * t))
        assert abs(lines[k - 1] - numeric) < 1e-4 * peak_to_peak


def test_square_fundamental_near_the_sine():
    lines = supply.square_lines(0.1, 0.3, 0.0, 1e-9, F_CLK, 2)
    assert abs(lines[0]) == pytest.approx(0.2 / math.pi * math.sin(0.3 * math.pi), rel=1e-4)
    assert abs(lines[0]) == pytest.approx(0.0515, rel=1e-3)


def test_worst_sine_lead_is_the_largest_shift():
    path1 = np.array([0.03 - 0.01j, 0.05j])
    path2 = np.array([0.02 + 0.02j, 0.01])
    timing = (4.7, F_CLK, 128e-9, 129e-9)
    lead = supply.worst_sine_lead_deg(path1, path2, *timing)
    assert 0 <= lead < 180
    sweep = np.arange(0, 360, 0.25)
    shifts = [abs(supply.output_shift_v(supply.sine_lines(0.05, x, 1), path1, path2, *timing))
              for x in sweep]
    best = sweep[int(np.argmax(shifts))] % 180
    assert min(abs(best - lead), 180 - abs(best - lead)) < 0.3
    quarter = supply.output_shift_v(supply.sine_lines(0.05, lead + 90, 1), path1, path2, *timing)
    assert abs(quarter) < 1e-6 * max(shifts)


def test_deadband_shift_sign_and_size():
    quiet = [128e-9, 128e-9]
    shorter = [127.6e-9, 127.6e-9]
    shift = supply.deadband_shift_v(0.44, 0.43, quiet, shorter, F_CLK)
    assert shift == pytest.approx(0.44 * 0.43 * 0.8e-9 * F_CLK / 20, rel=1e-9)
    assert shift > 0
    assert supply.deadband_shift_v(0.44, 0.43, shorter, quiet, F_CLK) == pytest.approx(-shift)


def test_agreement_excess():
    assert supply.agreement_excess_v(130e-6, 100e-6) == pytest.approx(0.0, abs=1e-12)
    assert supply.agreement_excess_v(70e-6, 100e-6) == pytest.approx(0.0, abs=1e-12)
    assert supply.agreement_excess_v(-100e-6, 100e-6) == pytest.approx(170e-6)
    assert supply.agreement_excess_v(15e-6, 1e-6) == pytest.approx(4e-6)
    assert supply.agreement_excess_v(1e-6, 15e-6) == pytest.approx(14e-6 - 10e-6)


def test_agreement_ratio():
    assert supply.agreement_ratio(130e-6, 100e-6) == pytest.approx(1.0)
    assert supply.agreement_ratio(-100e-6, 100e-6) == pytest.approx(200 / 30)
    assert supply.agreement_ratio(100e-6, -100e-6) == pytest.approx(200 / 30)
    assert supply.agreement_ratio(15e-6, 1e-6) == pytest.approx(1.4)
    assert supply.agreement_ratio(1e-6, 15e-6) == pytest.approx(1.4)
    assert supply.agreement_ratio(20e-6, 20e-6) == 0


def test_path_read_from_an_ac_run():
    frequencies, values = response.read_ac_response(CASES / "path_harmonics.txt")
    path = supply.path_lines(frequencies, values, F_CLK)
    assert path.shape == (3,)
    assert path[0] == pytest.approx(-3.2469085393e-02 - 2.4860327789e-02j)


@pytest.mark.parametrize("name", ["path_off_harmonic.txt", "path_short_row.txt", "missing.txt"])
def test_garbled_path_fails(name):
    with pytest.raises(ValueError):
        supply.path_lines(*response.read_ac_response(CASES / name), F_CLK)


@pytest.mark.parametrize("call", [
    lambda: supply.square_lines(0.1, 0.0, 0.0, 1e-9, F_CLK, 4),
    lambda: supply.square_lines(0.1, 1.0, 0.0, 1e-9, F_CLK, 4),
    lambda: supply.square_lines(-0.1, 0.3, 0.0, 1e-9, F_CLK, 4),
    lambda: supply.square_lines(0.1, 0.3, 0.0, 200e-9, F_CLK, 4),
    lambda: supply.square_lines(0.1, 0.3, math.nan, 1e-9, F_CLK, 4),
    lambda: supply.sine_lines(0.05, 0.0, 0),
    lambda: supply.output_shift_v([0.05, 0.01], [1.0], [1.0], 4.0, F_CLK, 128e-9, 128e-9),
    lambda: supply.output_shift_v([0.05], [1.0, 2.0], [1.0], 4.0, F_CLK, 128e-9, 128e-9),
    lambda: supply.output_shift_v([math.nan], [1.0], [1.0], 4.0, F_CLK, 128e-9, 128e-9),
    lambda: supply.output_shift_v([0.05], [1.0], [1.0], 4.0, F_CLK, 5e-6, 128e-9),
    lambda: supply.deadband_shift_v(0.44, 1.5, [1e-7, 1e-7], [1e-7, 1e-7], F_CLK),
    lambda: supply.deadband_shift_v(0.44, 0.43, [1e-7], [1e-7, 1e-7], F_CLK),
    lambda: supply.worst_sine_lead_deg([0.0], [0.0], 4.0, F_CLK, 128e-9, 128e-9),
    lambda: supply.agreement_excess_v(math.inf, 1e-6),
    lambda: supply.agreement_ratio(1e-6, math.nan),
    lambda: supply.agreement_ratio(1e-6, 1e-6, floor_v=0),
])
def test_garbled_input_fails(call):
    with pytest.raises(ValueError):
        call()
