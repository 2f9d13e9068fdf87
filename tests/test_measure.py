import math

import pytest

from isoblank import measure


def test_ptat_output_at_27_c():
    assert measure.ptat_volts(27.0) == pytest.approx(0.43029, abs=2e-5)
    assert measure.ptat_slope_volts_per_k() == pytest.approx(1.4336e-3, rel=1e-3)


def test_two_point_fit_of_a_bowed_line():
    slope = 1.4336e-3
    bow = {-40.0: 0.0, 27.0: 0.3, 85.0: -0.2, 125.0: 0.0}
    outputs = {t: slope * (t + 273.15) + slope * bow[t] for t in bow}
    errors = measure.two_point_errors_k(outputs)
    assert errors[27.0] == pytest.approx(0.3, abs=1e-9)
    assert errors[85.0] == pytest.approx(-0.2, abs=1e-9)


def test_two_point_fit_ignores_gain_and_offset():
    outputs = {t: 0.05 + 1.1 * 1.4336e-3 * (t + 273.15) for t in (-40.0, 27.0, 85.0, 125.0)}
    errors = measure.two_point_errors_k(outputs)
    assert max(abs(e) for e in errors.values()) < 1e-9


def test_two_point_fit_refuses_a_falling_output():
    outputs = {t: -1.4e-3 * t for t in (-40.0, 27.0, 85.0, 125.0)}
    with pytest.raises(ValueError):
        measure.two_point_errors_k(outputs)


def test_two_point_fit_needs_every_temperature():
    with pytest.raises(ValueError):
        measure.two_point_errors_k({-40.0: 0.33, 27.0: 0.43, 125.0: 0.57})
    with pytest.raises(ValueError):
        measure.two_point_errors_k({-40.0: 0.33, 27.0: math.nan, 85.0: 0.51, 125.0: 0.57})


def test_worst_keeps_sign_in_either_order():
    assert measure.worst_abs([0.1, -0.4]) == -0.4
    assert measure.worst_abs([-0.4, 0.1]) == -0.4
    assert measure.worst_abs([0.3, -0.2]) == 0.3
    assert measure.worst_abs([-0.2, 0.3]) == 0.3
    with pytest.raises(ValueError):
        measure.worst_abs([])


def test_parse_figures_reads_ngspice_prints():
    text = "Circuit: x\nvout_mv = 4.302900e+02\ngain_error_pct   =  -1.5e-01\nnoise\n"
    figures = measure.parse_figures(text, ["vout_mv", "gain_error_pct"])
    assert figures == {"vout_mv": 430.29, "gain_error_pct": -0.15}


@pytest.mark.parametrize("text", [
    "vout_mv = 4.3e2\n",
    "vout_mv = 4.3e2\ngain_error_pct = nan\n",
    "vout_mv = 4.3e2\ngain_error_pct = 1.2.3\n",
    "vout_mv = 430\nvout_mv = 431\ngain_error_pct = 0\n",
    "",
])
def test_parse_figures_fails_on_missing_or_garbled(text):
    with pytest.raises(ValueError):
        measure.parse_figures(text, ["vout_mv", "gain_error_pct"])


def test_straight_factor_drift_leaves_a_bow():
    # a gain falling 1% from -40 to 125 C on a PTAT output: s (T - T1)(T2 - T)/T at 27 C
    s = -0.01 / 165
    factors = {t: 1 + s * (t + 40) for t in (-40.0, 27.0, 85.0, 125.0)}
    error = measure.factor_fit_error_k(factors)
    expected_27 = -s * (27 + 40) * (125 - 27) * (27 + 273.15) / 300.15
    expected_85 = -s * (85 + 40) * (125 - 85)
    assert abs(expected_27) > abs(expected_85) * 1.05
    assert error == pytest.approx(expected_27, rel=0.03)
    assert error > 0.3


def test_flat_factor_leaves_nothing_and_sign_follows_the_drift():
    flat = {t: 1.07 for t in (-40.0, 27.0, 85.0, 125.0)}
    assert abs(measure.factor_fit_error_k(flat)) < 1e-9
    rising = {t: 1 + 1e-4 * (t + 40) for t in (-40.0, 27.0, 85.0, 125.0)}
    falling = {t: 1 - 1e-4 * (t + 40) for t in (-40.0, 27.0, 85.0, 125.0)}
    assert measure.factor_fit_error_k(rising) < 0 < measure.factor_fit_error_k(falling)


def test_factor_fit_refuses_missing_or_garbled():
    with pytest.raises(ValueError):
        measure.factor_fit_error_k({-40.0: 1.0, 27.0: 1.0, 125.0: 1.0})
    with pytest.raises(ValueError):
        measure.factor_fit_error_k({-40.0: 1.0, 27.0: -1.0, 85.0: 1.0, 125.0: 1.0})
    with pytest.raises(ValueError):
        measure.factor_fit_error_k({-40.0: 1.0, 27.0: math.inf, 85.0: 1.0, 125.0: 1.0})


def test_temperature_tags():
    assert [measure.temperature_tag(t) for t in (-40.0, 27.0, 85.0, 125.0)] == ["m40", "27", "85", "125"]


def test_settling_remainder_of_a_geometric_tail():
    final, first, ratio = 0.4300, 2e-3, 0.6
    averages = [final - first * ratio ** k for k in range(5)]
    remainder = measure.settling_remainder_v(averages)
    assert remainder == pytest.approx(final - averages[-1], rel=1e-6)
    assert remainder == pytest.approx(first * ratio ** 4, rel=1e-6)
    assert remainder > 2e-4


def test_settling_remainder_of_an_alternating_tail():
    final = 0.43
    averages = [final + 1e-3 * (-0.5) ** k for k in range(3)]
    assert measure.settling_remainder_v(averages) == pytest.approx(abs(final - averages[-1]), rel=1e-6)


def test_settling_remainder_of_a_falling_tail_keeps_its_size():
    rising = [0.43 - 1e-3 * 0.5 ** k for k in range(3)]
    falling = [0.43 + 1e-3 * 0.5 ** k for k in range(3)]
    assert measure.settling_remainder_v(rising) == pytest.approx(measure.settling_remainder_v(falling))
    assert measure.settling_remainder_v(rising) == pytest.approx(2.5e-4, rel=1e-6)


def test_settling_remainder_of_a_drift_is_unbounded():
    assert measure.settling_remainder_v([0.430, 0.431, 0.432]) == math.inf
    assert measure.settling_remainder_v([0.430, 0.431, 0.4325]) == math.inf
    assert measure.settling_remainder_v([0.430, 0.430, 0.431]) == math.inf


def test_settling_remainder_within_resolution():
    assert measure.settling_remainder_v([0.43, 0.43 + 0.4e-6, 0.43]) == pytest.approx(0.4e-6)
    assert measure.settling_remainder_v([0.43, 0.43, 0.43]) == 0


def test_settling_remainder_refuses_missing_or_garbled():
    with pytest.raises(ValueError):
        measure.settling_remainder_v([0.43, 0.43])
    with pytest.raises(ValueError):
        measure.settling_remainder_v([0.43, math.nan, 0.43])


def test_unsettled_in_kelvin():
    # 1.434 mV left to go is a kelvin; the averages are in mV
    final = 430.0
    figures = {"vout_mv_1": final - 4 * 1.4336, "vout_mv_2": final - 2 * 1.4336, "vout_mv_3": final - 1.4336}
    assert measure.unsettled_k(figures) == pytest.approx(1.0, rel=2e-3)
    with pytest.raises(KeyError):
        measure.unsettled_k({"vout_mv_1": 430.0, "vout_mv_2": 430.0})


def test_unsettled_with_another_prefix():
    figures = {"end_mv_1": 430.0, "end_mv_2": 430.0, "end_mv_3": 430.0}
    assert measure.unsettled_k(figures, prefix="end_mv") == 0


def sine(amplitude, offset, phase, times):
    return [offset + amplitude * math.sin(2 * math.pi * 105e3 * t + phase) for t in times]


def test_worst_difference_of_two_sines():
    times = [i * 5e-9 for i in range(4000)]
    late = (times, sine(1e-3, 0.5, 0.0, times))
    static = (times, sine(1e-3, 0.5003, 0.0, times))
    assert measure.worst_difference(late, static, 2e-6, 12e-6) == pytest.approx(-3e-4, rel=1e-6)
    assert measure.worst_difference(static, late, 2e-6, 12e-6) == pytest.approx(3e-4, rel=1e-6)
    # one waveform on another grid, and a difference that is largest at one instant
    coarse = [i * 7e-9 for i in range(3000)]
    bumped = (coarse, [0.5 + (2e-3 if abs(t - 7e-6) < 1e-12 else 0.0) for t in coarse])
    flat = (times, [0.5] * len(times))
    assert measure.worst_difference(bumped, flat, 2e-6, 12e-6) == pytest.approx(2e-3, rel=1e-6)
    assert measure.worst_difference(flat, bumped, 2e-6, 12e-6) == pytest.approx(-2e-3, rel=1e-6)


def test_worst_difference_needs_the_whole_window():
    times = [i * 1e-6 for i in range(10)]
    wave = (times, [0.0] * 10)
    with pytest.raises(ValueError):
        measure.worst_difference(wave, wave, 5e-6, 12e-6)
    with pytest.raises(ValueError):
        measure.worst_difference(wave, wave, 5e-6, 5e-6)


def test_read_waveform(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" 0.000000e+00  1.0e-01\n 5.0e-09  1.5e-01\n\n 1.0e-08 2.0e-01\n")
    assert measure.read_waveform(good) == ([0.0, 5e-9, 1e-8], [0.1, 0.15, 0.2])
    for name, text in (("empty", ""), ("three", "0 1 2\n1e-9 1 2\n"), ("garbled", "0 1\n1e-9 x\n"),
                       ("backwards", "1e-9 1\n0 1\n"), ("nan", "0 1\n1e-9 nan\n")):
        path = tmp_path / name
        path.write_text(text)
        with pytest.raises(ValueError):
            measure.read_waveform(path)
    with pytest.raises(OSError):
        measure.read_waveform(tmp_path / "missing.txt")


def test_blanking_factors_and_their_fit():
    widths = {-40.0: 95.0, 27.0: 100.0, 85.0: 103.0, 125.0: 105.0}
    whole = measure.blanking_factors(widths, 1.0)
    assert whole[27.0] == pytest.approx(1 - 100 / 4761.9, rel=1e-9)
    share = 31.7 / (31.7 + 42.75)
    part = measure.blanking_factors(widths, share)
    assert 1 - part[125.0] == pytest.approx(share * 105 / 4761.9, rel=1e-9)
    # the fit error scales with the share, and a widening deadband reads high
    assert measure.factor_fit_error_k(part) == pytest.approx(share * measure.factor_fit_error_k(whole), rel=0.02)
    assert measure.factor_fit_error_k(whole) > 0


def test_blanking_factors_refuse_garbled():
    with pytest.raises(ValueError):
        measure.blanking_factors({27.0: 100.0}, 0.0)
    with pytest.raises(ValueError):
        measure.blanking_factors({27.0: -5.0}, 0.4)
    with pytest.raises(ValueError):
        measure.blanking_factors({27.0: 5000.0}, 0.4)


def test_resistor_length_from_a_netlist():
    text = ("XR1P yp dp VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=64.51 mult=1 m=1\n"
            "XR4P xp yp VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=87 mult=1 m=1\n"
            "XR4N xn yn VSS sky130_fd_pr__res_high_po_0p69 W=0.69 L=87 mult=1 m=1\n")
    assert measure.resistor_length_um(text, "R1P") == 64.51
    assert measure.resistor_length_um(text, "R4P") == 87.0
    with pytest.raises(ValueError):
        measure.resistor_length_um(text, "R2P")
    with pytest.raises(ValueError):
        measure.resistor_length_um(text + text, "R1P")


@pytest.mark.parametrize("ratio", [0.97, 0.5, 1.0, 1.05])
def test_alternating_limit_drops_a_decaying_dc_error(ratio):
    level, error = 0.2891, 4e-3
    samples = [level + (-1) ** j * error * ratio ** j for j in range(12)]
    found, found_ratio = measure.alternating_limit(samples)
    assert found == pytest.approx(level, abs=1e-12)
    assert found_ratio == pytest.approx(ratio, rel=1e-9)
    # the plain mean of the last two is off by about error (1 - r)/2
    if 0.9 < ratio < 1:
        assert abs((samples[-1] + samples[-2]) / 2 - level) > 1e-5


def test_alternating_limit_of_a_steady_sequence():
    assert measure.alternating_limit([0.3, 0.3, 0.3]) == (0.3, 0.0)


def test_alternating_limit_extrapolates_a_small_alternating_error():
    level, error, ratio = 0.9977, 4e-6, 0.8
    samples = [level + (-1) ** j * error * ratio ** j for j in range(3)]
    found, found_ratio = measure.alternating_limit(samples)
    assert found == pytest.approx(level, abs=1e-12)
    assert found_ratio == pytest.approx(ratio, rel=1e-9)


def test_alternating_limit_refuses_a_jump_after_two_equal_samples():
    with pytest.raises(ValueError):
        measure.alternating_limit([0.3, 0.3, 0.31])


def test_alternating_limit_of_solver_scatter():
    # the 27 C run without pulses at tt in one blocks run: -2608.21, -2607.75, -2606.83 ppm
    samples = [1 - 1e-6 * d for d in (2608.21, 2607.75, 2606.83)]
    level, ratio = measure.alternating_limit(samples)
    assert level == pytest.approx(1 - 2607.29e-6, abs=1e-10)
    assert ratio == 0.0
    # so is the 85 C run without pulses at ff_hot in another: -3009.60, -3011.14, -3006.52 ppm
    level, ratio = measure.alternating_limit([1 - 1e-6 * d for d in (3009.60, 3011.14, 3006.52)])
    assert level == pytest.approx(1 - 3008.83e-6, abs=1e-10)
    assert ratio == 0.0
    # the first pattern at thirty times the size is no chopped sequence
    with pytest.raises(ValueError):
        measure.alternating_limit([1 - 30e-6 * d for d in (2608.21, 2607.75, 2606.83)])


def test_alternating_limit_refuses_garbled():
    with pytest.raises(ValueError):
        measure.alternating_limit([0.3, 0.31])
    with pytest.raises(ValueError):
        measure.alternating_limit([0.30, 0.31, 0.32])
    with pytest.raises(ValueError):
        measure.alternating_limit([0.30, 0.31, 0.28])
    with pytest.raises(ValueError):
        measure.alternating_limit([0.3, math.nan, 0.3])


def test_fit_errors_at_every_temperature():
    slope = measure.ptat_slope_volts_per_k()
    straight = {t: slope * (t + 273.15) for t in (-40.0, 0.0, 27.0, 125.0)}
    assert all(abs(e) < 1e-12 for e in measure.fit_errors_k(straight).values())
    # a bow of 1 mV at 0 C reads as +1 mV over the slope there, and nothing at the fit points
    bowed = dict(straight)
    bowed[0.0] += 1e-3
    errors = measure.fit_errors_k(bowed)
    assert errors[0.0] == pytest.approx(1e-3 / slope, rel=1e-9)
    assert errors[-40.0] == 0.0 and errors[125.0] == 0.0
    bowed[0.0] -= 2e-3
    assert measure.fit_errors_k(bowed)[0.0] == pytest.approx(-1e-3 / slope, rel=1e-9)


def test_fit_errors_refuse_missing_or_garbled_outputs():
    slope = measure.ptat_slope_volts_per_k()
    with pytest.raises(ValueError):
        measure.fit_errors_k({-40.0: slope * 233.15, 27.0: slope * 300.15})
    with pytest.raises(ValueError):
        measure.fit_errors_k({-40.0: slope * 233.15, 125.0: float("nan")})
    with pytest.raises(ValueError):
        measure.fit_errors_k({-40.0: slope * 398.15, 125.0: slope * 233.15})


def _ramp_file(tmp_path, rows, name="wave.txt"):
    path = tmp_path / name
    path.write_text("".join(" ".join(f"{x:.9e}" for x in row) + "\n" for row in rows))
    return path


def test_read_columns_keeps_the_order_of_names(tmp_path):
    path = _ramp_file(tmp_path, [(0, 1, 10), (1e-6, 2, 20), (2e-6, 3, 30)])
    times, columns = measure.read_columns(path, ["first", "second"])
    assert times == [0, 1e-6, 2e-6]
    assert columns["first"] == [1, 2, 3]
    assert columns["second"] == [10, 20, 30]


def test_read_columns_refuses_garbled_input(tmp_path):
    with pytest.raises(ValueError):
        measure.read_columns(_ramp_file(tmp_path, [(0, 1), (1e-6, 2)]), ["first", "second"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-6 nan 3\n")
    with pytest.raises(ValueError):
        measure.read_columns(garbled, ["first", "second"])
    backwards = _ramp_file(tmp_path, [(1e-6, 1, 2), (0, 1, 2)], "backwards.txt")
    with pytest.raises(ValueError):
        measure.read_columns(backwards, ["first", "second"])
    with pytest.raises(OSError):
        measure.read_columns(tmp_path / "missing.txt", ["first"])


def test_edges_of_a_square_wave():
    times = [i * 1e-9 for i in range(0, 41)]
    values = [1.8 if (i // 10) % 2 else 0.0 for i in range(0, 41)]
    rising = measure.rising_edges(times, values, 0.9)
    falling = measure.falling_edges(times, values, 0.9)
    assert rising == pytest.approx([9.5e-9, 29.5e-9])
    assert falling == pytest.approx([19.5e-9, 39.5e-9])


def test_interval_average_of_a_ramp():
    times = [0.0, 1.0, 2.0, 4.0]
    values = [0.0, 1.0, 2.0, 4.0]
    assert measure.interval_average(times, values, 0.5, 3.5) == pytest.approx(2.0)
    assert measure.interval_average(times, values, 1.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(ValueError):
        measure.interval_average(times, values, 3.0, 5.0)
    with pytest.raises(ValueError):
        measure.interval_average(times, values, 2.0, 2.0)


def test_first_valid_reading_of_a_ringing_approach():
    ends = [10, 20, 30, 40, 50, 60, 70]
    # overshoot past the tolerance after a first entry, then in for good from 50
    averages = [0.0, 0.9, 1.02, 1.003, 1.006, 0.999, 1.0]
    assert measure.first_valid_reading(ends, averages, 0.005) == 60
    assert measure.first_valid_reading(ends, averages, 0.05) == 30
    # the same sequence falling from above gives the same instants
    mirrored = [2 - value for value in averages]
    assert measure.first_valid_reading(ends, mirrored, 0.005) == 60


def test_first_valid_reading_refuses_what_it_cannot_judge():
    with pytest.raises(ValueError):
        measure.first_valid_reading([10, 20, 30], [1.0, 1.0, 1.0], 0.01)
    with pytest.raises(ValueError):
        measure.first_valid_reading([10, 20], [0.0], 0.01)
    with pytest.raises(ValueError):
        measure.first_valid_reading([20, 10], [0.0, 1.0], 0.01)
    with pytest.raises(ValueError):
        measure.first_valid_reading([10, 20], [0.0, 1.0], 0.0)


def test_shift_of_one_kelvin_either_way():
    slope_mv = 1e3 * measure.ptat_slope_volts_per_k()
    assert measure.shift_k(430.0, 430.0 + slope_mv) == pytest.approx(1.0)
    assert measure.shift_k(430.0 + slope_mv, 430.0) == pytest.approx(1.0)
    assert measure.shift_k(430.0, 430.0 + 2 * slope_mv) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        measure.shift_k(430.0, math.nan)
