import math

import numpy
import pytest

from model import channel

T_HALF = 0.5 / channel.CHOPPING_HZ


def factors(**changes):
    values = dict(dvbe_open_v=0.05, sense_resistance_ohm=3000.0, input_capacitance_f=1e-12,
                  capacitor_ratio=4.0, preamp_loop=0.99, pulse_factor=1.01, pass_factor=0.998,
                  filter_resistor_ratio=2.0, filter_loop=0.995, share=0.4,
                  input_resistance_ohm=70e3, blank_share=0.0,
                  deadband_after_ph1_s=0.0, deadband_after_ph2_s=0.0)
    values.update(changes)
    return channel.Factors(**values)


def test_ideal_output_is_8_kt_over_q_ln_8():
    assert channel.ideal_output_v(27.0) == pytest.approx(0.4302, abs=2e-4)
    assert channel.kelvin_per_volt() == pytest.approx(1 / 1.4334e-3, rel=1e-3)


def test_chopper_current_with_the_plate_short():
    # each emitter gives 2 pF x 25 mV at each of two edges a period: 10.5 nA
    assert channel.chopper_current_a(2e-12, 0.05) == pytest.approx(10.5e-9, rel=1e-12)
    assert channel.chopper_current_a(2e-12, 0.05, f_chop=210e3) == pytest.approx(21e-9, rel=1e-12)
    with pytest.raises(ValueError):
        channel.chopper_current_a(-1e-12, 0.05)
    with pytest.raises(ValueError):
        channel.chopper_current_a(2e-12, 0.0)


def test_input_capacitance_from_the_chopper_current():
    assert channel.input_capacitance_f(10.5e-9, 0.05) == pytest.approx(2e-12, rel=1e-12)
    assert channel.input_capacitance_f(-10.5e-9, 0.05) == pytest.approx(2e-12, rel=1e-12)
    # the chopped run at tt: 13.09 nA from each emitter at 54.49 mV
    assert channel.input_capacitance_f(13.0938e-9, 0.0544888) == pytest.approx(2.2885e-12, rel=1e-4)
    for load in (0.0, 13e-9, -13e-9):
        c = channel.input_capacitance_f(load, 0.0544888)
        assert channel.chopper_current_a(c, 0.0544888) == pytest.approx(abs(load), rel=1e-12)
    with pytest.raises(ValueError):
        channel.input_capacitance_f(21e-9, 0.0)
    with pytest.raises(ValueError):
        channel.input_capacitance_f(float("nan"), 0.05)


def test_chopper_loading_of_the_sense_average():
    # 2 pF x 105 kHz x 3 kOhm
    assert channel.chopper_loading(2e-12, 3000.0) == pytest.approx(1 - 6.3e-4, abs=1e-9)
    with pytest.raises(ValueError):
        channel.chopper_loading(-1e-12, 3000.0)
    with pytest.raises(ValueError):
        channel.chopper_loading(1e-12, 0.0)


def test_chopped_gain_from_the_capacitors_and_the_loop():
    chosen = factors(capacitor_ratio=3.9920, preamp_loop=0.997087)
    assert channel.chopped_gain(chosen) == pytest.approx(3.98037, rel=1e-5)
    # the pulses' factor is not in the chopped gain
    assert channel.preamp_gain(chosen) == pytest.approx(3.98037 * 1.01, rel=1e-5)


def test_chopped_gain_error_keeps_its_sign():
    assert channel.chopped_gain_error_pct(4.004, 4.0) == pytest.approx(0.1, rel=1e-9)
    assert channel.chopped_gain_error_pct(4.0, 4.004) == pytest.approx(-0.0999, rel=1e-3)
    for bad in (0.0, -4.0, float("nan"), float("inf")):
        with pytest.raises(ValueError):
            channel.chopped_gain_error_pct(bad, 4.0)
        with pytest.raises(ValueError):
            channel.chopped_gain_error_pct(4.0, bad)


def test_input_network_without_deadband_or_nodes_is_one():
    assert channel.input_network_factor(T_HALF, T_HALF, 30e3, 40e3) == pytest.approx(1.0, abs=1e-12)


def test_input_network_blanking_scales_only_the_part_ahead_of_the_capacitor():
    # f_b = 2.7 %, s = 0.427: 1 / (1 + s f_b / (1 - f_b))
    blanked = 0.027
    t_pass = T_HALF * (1 - blanked)
    factor = channel.input_network_factor(t_pass, T_HALF, 0.427 * 72e3, 0.573 * 72e3)
    assert factor == pytest.approx(1 / (1 + 0.427 * blanked / (1 - blanked)), rel=1e-9)
    assert 1 - factor == pytest.approx(0.01171, abs=2e-5)
    # all of the resistance behind the capacitor: the deadband costs nothing
    assert channel.input_network_factor(t_pass, T_HALF, 1e-3, 72e3) == pytest.approx(1.0, abs=1e-6)


def test_input_network_with_charge_in_the_deadband():
    # a wrong-sign charge in the deadband lowers the T node, a right-sign one raises it
    plain = channel.input_network_factor(T_HALF, T_HALF, 30e3, 40e3)
    lost = channel.input_network_factor(T_HALF, T_HALF, 30e3, 40e3, blank_share=-0.006)
    gained = channel.input_network_factor(T_HALF, T_HALF, 30e3, 40e3, blank_share=0.006)
    assert lost < plain < gained
    # (alpha (1 + b)) / (alpha (1 + b) + beta) over R4 / (R1 + R4), alpha = 1/30k, beta = 1/40k
    alpha, beta = 0.994 / 30e3, 1 / 40e3
    assert lost == pytest.approx((alpha / (alpha + beta)) / (40 / 70), rel=1e-12)
    assert 1 - lost == pytest.approx(0.006 * 30 / 70, rel=0.01)


def test_switched_node_share_from_capacitances():
    t_pass = 4.63e-6
    # C_a alone: -C_a (1 + r) R1 / ((1 - r) t_pass)
    only_input = channel.switched_node_share(100e-15, 0.0, 0.5, t_pass, 30e3)
    assert only_input == pytest.approx(-100e-15 * 1.5 * 30e3 / (0.5 * t_pass), rel=1e-12)
    only_middle = channel.switched_node_share(0.0, 100e-15, 0.5, t_pass, 30e3)
    assert only_middle == pytest.approx(100e-15 * 30e3 / t_pass, rel=1e-12)
    assert only_input < 0 < only_middle
    with pytest.raises(ValueError):
        channel.switched_node_share(-1e-15, 0.0, 0.5, t_pass, 30e3)
    with pytest.raises(ValueError):
        channel.switched_node_share(1e-15, 0.0, 1.0, t_pass, 30e3)


def test_output_is_the_product_of_every_factor():
    chosen = factors()
    expected = 0.05 * (4.0 * 0.99 * 1.01) * (0.998 * 2.0 * 0.995)
    assert channel.output_v(chosen) == pytest.approx(expected, rel=1e-12)
    split = channel.split(chosen)
    assert split["preamp_gain"] * split["filter_gain"] * chosen.dvbe_open_v == pytest.approx(
        expected, rel=1e-12)
    # the sense lines' average carries the chopper's charge and the sampled value does not
    assert split["dvbe_v"] == pytest.approx(0.05 * (1 - 1e-12 * 105e3 * 3000), rel=1e-12)
    assert channel.frontend_v(chosen) == 0.05


def test_output_follows_the_deadband():
    wide = factors(deadband_after_ph1_s=130e-9, deadband_after_ph2_s=130e-9)
    assert wide.blanked_fraction == pytest.approx(0.0273, abs=1e-6)
    ratio = channel.output_v(wide) / channel.output_v(factors())
    assert ratio == pytest.approx(1 / (1 + 0.4 * 0.0273 / (1 - 0.0273)), rel=1e-9)


@pytest.mark.parametrize("field", ["dvbe_open_v", "capacitor_ratio", "filter_resistor_ratio"])
def test_factors_refuse_a_missing_or_garbled_value(field):
    with pytest.raises(ValueError):
        factors(**{field: float("nan")})
    with pytest.raises(ValueError):
        factors(**{field: "4.0"})
    with pytest.raises(ValueError):
        factors(**{field: 0.0})


def test_agreement_in_kelvin_keeps_its_sign():
    one_kelvin = 1 / channel.kelvin_per_volt()
    assert channel.agreement_k(0.430 + one_kelvin, 0.430) == pytest.approx(1.0, rel=1e-9)
    assert channel.agreement_k(0.430, 0.430 + 2 * one_kelvin) == pytest.approx(-2.0, rel=1e-9)
    with pytest.raises(ValueError):
        channel.agreement_k(float("nan"), 0.43)


def flat(level, low=0.1, high=1e9):
    frequencies = numpy.logspace(math.log10(low), math.log10(high), 101)
    return channel.Spectrum(frequencies, numpy.full(frequencies.shape, level))


def test_noise_parts_through_the_channel():
    chosen = factors()
    response = (numpy.array([1.0, 1e8]), numpy.array([2.0 + 0j, 2.0 + 0j]))
    f = numpy.logspace(1, 4, 31)
    parts = channel.output_noise_psd(f, chosen, flat(1e-16), flat(4e-16), flat(9e-16), response,
                                     harmonics=400)
    gain_after = channel.filter_gain(chosen)
    # white front-end noise passes with the whole gain, white preamplifier noise with the filter's
    assert parts["frontend"] == pytest.approx(1e-16 * (channel.preamp_gain(chosen) * gain_after)**2,
                                              rel=1e-9, abs=0)
    assert parts["preamp"] == pytest.approx(4e-16 * gain_after**2, rel=2e-3, abs=0)
    assert parts["filter"] == pytest.approx(9e-16, rel=1e-9, abs=0)


def test_noise_in_kelvin_from_a_flat_density():
    f = numpy.logspace(1, 4, 301)
    density = (1e-6)**2 / 9990.0
    parts = {"all": numpy.full(f.shape, density)}
    # 1 uV rms on a 430 mV output at 300 K
    kelvin = channel.noise_k_rms(f, parts, 0.430, 26.85)
    assert kelvin == pytest.approx(1e-6 * 300.0 / 0.430, rel=5e-3)
