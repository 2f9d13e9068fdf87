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
