"""The channel's output and noise from its gain factors and its blocks' spectra."""

import dataclasses
import math

import numpy

from model import noise, response, window

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CHOPPING_HZ = 2.1e6 / 20
MIRROR_RATIO = 8


def ideal_output_v(temp_c):
    """8 (kT/q) ln 8, the output that the channel is sized for."""
    return MIRROR_RATIO * BOLTZMANN * (temp_c + 273.15) / CHARGE * math.log(MIRROR_RATIO)


def kelvin_per_volt():
    """Reading in kelvin for one volt of output, from the PTAT slope 8 (k/q) ln 8."""
    return 1.0 / (MIRROR_RATIO * BOLTZMANN / CHARGE * math.log(MIRROR_RATIO))


def chopper_current_a(plate_capacitance_f, dvbe_v, f_chop=CHOPPING_HZ):
    """I_L = C f_chop dVBE, the mean current that the chopper draws from each emitter.

    At each phase edge the old phase opens and the plate short joins the two plates, which meet at
    the midpoint of the two emitters. When the short opens, the new phase takes each plate from
    there to the other emitter, so each emitter gives C dVBE/2 per edge, twice a period. C is the
    charge that one plate takes per volt across the two plates: the plate's capacitance to the
    virtual ground, the supplies and the switches, plus twice the capacitance between the plates,
    because the short empties it and the new phase charges it to the full dVBE.
    """
    _positive(dvbe_v=dvbe_v, f_chop=f_chop)
    if plate_capacitance_f < 0 or not math.isfinite(plate_capacitance_f):
        raise ValueError("plate capacitance must be finite and not negative")
    return plate_capacitance_f * f_chop * dvbe_v


def input_capacitance_f(load_current_a, dvbe_v, f_chop=CHOPPING_HZ):
    """C = I_L / (f_chop dVBE), the plate capacitance that the emitters' current shows."""
    _positive(dvbe_v=dvbe_v, f_chop=f_chop)
    if not math.isfinite(load_current_a):
        raise ValueError("load current is not finite")
    return abs(load_current_a) / (f_chop * dvbe_v)


def chopper_loading(plate_capacitance_f, sense_resistance_ohm, f_chop=CHOPPING_HZ):
    """1 - C f_chop (r_1 + r_8): I_L through both sense lines lowers their difference by I_L (r_1 + r_8)."""
    _positive(sense_resistance_ohm=sense_resistance_ohm, f_chop=f_chop)
    return 1 - chopper_current_a(plate_capacitance_f, 1.0, f_chop) * sense_resistance_ohm


def input_network_factor(t_pass, t_half, r_ahead, r_behind, blank_share=0.0):
    """V_T / v over R_behind / (R_ahead + R_behind), where V_T is the T node's mean and v the input.

    The charge through R_ahead in a half period, (v - V_T) (t_pass / R_ahead) (1 + b), equals the
    charge V_T t_half / R_behind that R_behind takes, because the T node's capacitor passes no DC.
    b is what R_ahead carries in the deadband against what it carries while passing.
    """
    if not 0 < t_pass <= t_half:
        raise ValueError("the pass time must lie in (0, t_half]")
    _positive(r_ahead=r_ahead, r_behind=r_behind)
    if not -1 < blank_share < 1:
        raise ValueError("the deadband's share must lie in (-1, 1)")
    alpha = t_pass / r_ahead * (1 + blank_share)
    beta = t_half / r_behind
    return (alpha / (alpha + beta)) / (r_behind / (r_ahead + r_behind))


def switched_node_share(c_input, c_middle, ratio, t_pass, r_ahead):
    """b from the demodulator's node capacitances: (C_b (1 - r) - C_a (1 + r)) R_ahead / ((1 - r) t_pass).

    When the demodulator swaps in the deadband, C_a on the preamplifier's side still holds the other
    phase's sign and discharges into the T node through R_ahead, while C_b behind the switch brings
    its own charge. r is V_T / v.
    """
    if min(c_input, c_middle) < 0 or not math.isfinite(c_input + c_middle):
        raise ValueError("capacitances must be finite and not negative")
    if not 0 <= ratio < 1:
        raise ValueError("the T node's ratio must lie in [0, 1)")
    _positive(t_pass=t_pass, r_ahead=r_ahead)
    return (c_middle * (1 - ratio) - c_input * (1 + ratio)) * r_ahead / ((1 - ratio) * t_pass)


@dataclasses.dataclass
class Factors:
    """Every gain factor of the channel, each from a block run."""

    dvbe_open_v: float
    sense_resistance_ohm: float
    input_capacitance_f: float
    capacitor_ratio: float
    preamp_loop: float
    pulse_factor: float
    pass_factor: float
    filter_resistor_ratio: float
    filter_loop: float
    share: float
    input_resistance_ohm: float
    blank_share: float
    deadband_after_ph1_s: float
    deadband_after_ph2_s: float
    f_chop: float = CHOPPING_HZ

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{field.name} is not a finite number: {value!r}")
        _positive(dvbe_open_v=self.dvbe_open_v, capacitor_ratio=self.capacitor_ratio,
                  filter_resistor_ratio=self.filter_resistor_ratio)

    @property
    def blanked_fraction(self):
        return (self.deadband_after_ph1_s + self.deadband_after_ph2_s) * self.f_chop

    @property
    def sense_average(self):
        return chopper_loading(self.input_capacitance_f, self.sense_resistance_ohm, self.f_chop)

    @property
    def t_pass(self):
        return 0.5 / self.f_chop - 0.5 * (self.deadband_after_ph1_s + self.deadband_after_ph2_s)

    @property
    def r_ahead(self):
        return self.share * self.input_resistance_ohm

    @property
    def input_network(self):
        return input_network_factor(self.t_pass, 0.5 / self.f_chop, self.r_ahead,
                                    (1 - self.share) * self.input_resistance_ohm, self.blank_share)


def frontend_v(factors):
    """dVBE that Cin samples: dVBE_open, because the sense lines recover within a few r C."""
    return factors.dvbe_open_v


def sense_average_v(factors):
    """dVBE averaged over a period at the sense lines, which the chopper's charge pulls down."""
    return factors.dvbe_open_v * factors.sense_average


def chopped_gain(factors):
    """(Cin/Cfb) (1 + 1/(A beta))^-1, the preamplifier's chopped gain without the bias pulses.

    Cin/Cfb is the capacitor array's, and the loop factor carries the virtual ground's own
    capacitance through beta, so that capacitance appears only there.
    """
    return factors.capacitor_ratio * factors.preamp_loop


def chopped_gain_error_pct(predicted, measured):
    """Model against transistors on the chopped gain, in percent, signed."""
    for value in (predicted, measured):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"chopped gain must be positive and finite: {value!r}")
    return 100 * (predicted / measured - 1)


def preamp_gain(factors):
    """(Cin / Cfb) (1 + 1/(A beta))^-1 (1 + x/2), the last as the pulses' measured factor."""
    return chopped_gain(factors) * factors.pulse_factor


def filter_gain(factors):
    """R2 / (R1 + R4) with the switches, (1 + 1/(A beta))^-1, the blanking and the switched nodes."""
    return (factors.pass_factor * factors.filter_resistor_ratio * factors.filter_loop
            * factors.input_network)


def output_v(factors):
    """The output: dVBE at the chopper times the preamplifier's and the filter's gain."""
    return frontend_v(factors) * preamp_gain(factors) * filter_gain(factors)


def split(factors):
    """The model's figures at the three places where the transistor channel can be read."""
    return {"dvbe_v": sense_average_v(factors), "preamp_gain": preamp_gain(factors),
            "filter_gain": filter_gain(factors)}


def agreement_k(model_output_v, channel_output_v):
    """Model minus transistors on the output, as a temperature reading."""
    for value in (model_output_v, channel_output_v):
        if not math.isfinite(value):
            raise ValueError("output is not finite")
    return (model_output_v - channel_output_v) * kelvin_per_volt()


@dataclasses.dataclass
class Spectrum:
    frequencies: numpy.ndarray
    psd: numpy.ndarray


def output_noise_psd(f, factors, frontend, preamp, filter_own, filter_response, harmonics=2000):
    """Noise density at the output at baseband frequencies f.

    The front end's noise is chopped twice and passes with the signal, times the window w(t). The
    preamplifier's is demodulated by m(t) = c(t) w(t), which moves its 1/f noise to the odd multiples
    of f_chop and folds their noise down. Both then see the filter's gain and response. The filter's
    own noise arrives at its output at baseband.
    """
    f = numpy.asarray(f, dtype=float)
    widths = (factors.f_chop, factors.deadband_after_ph1_s, factors.deadband_after_ph2_s, harmonics)
    window_lines = window.window_coefficients(*widths)
    demodulation_lines = window.demodulation_coefficients(*widths)
    shape = numpy.abs(response.response_at(*filter_response, f) / response.response_at(
        *filter_response, numpy.array([filter_response[0][0]])))**2
    gain_after_preamp = filter_gain(factors)
    # the window's mean is already in the input network's factor, so its lines are taken relative to it
    frontend_out = noise.folded_psd(frontend.frequencies, frontend.psd,
                                    window_lines / window_lines[harmonics], factors.f_chop, f)
    frontend_out = frontend_out * (preamp_gain(factors) * gain_after_preamp)**2
    preamp_out = noise.folded_psd(preamp.frequencies, preamp.psd,
                                  demodulation_lines / window_lines[harmonics], factors.f_chop, f)
    preamp_out = preamp_out * gain_after_preamp**2
    filter_out = noise.psd_at(filter_own.frequencies, filter_own.psd, f)
    return {"frontend": frontend_out * shape, "preamp": preamp_out * shape, "filter": filter_out}


def noise_k_rms(f, parts, output_v_at_temp, temp_c, f_low=10.0, f_high=10e3):
    """rms of the output noise from f_low to f_high, as temperature: V_n T / V_out for a PTAT output."""
    total = sum(parts.values())
    volts = noise.band_rms(f, total, f_low, f_high)
    return volts * (temp_c + 273.15) / output_v_at_temp


def _positive(**values):
    for name, value in values.items():
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be positive: {value!r}")
