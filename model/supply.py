"""The output shift that a supply ripple locked to the converter clock leaves after demodulation.

The ripple is a set of lines at k f_clk, r(t) = Re sum_k R_k exp(j 2 pi k f_clk t), with t = 0 at the
clock edge on which ph1 rises. In phase j the channel is a linear circuit, and H_j(k) is the
differential voltage across the filter's input resistors per volt of supply at k f_clk, from an .ac
run of the whole signal path held in that phase (benches/ripple_path.sp). That one transfer holds
every linear path: the mirror and the PNPs ahead of the input chopper, the chopper's and the drivers'
gates, the core, the bias block's references and the filter's own input. The deadband switch passes
that voltage only in the window, so the filter integrates

    shift = G Re sum_k R_k (H_1(k) S_1(k) + H_2(k) S_2(k)),

where G is the filter's DC gain from its input resistors to the output and S_j(k) is
(1/T) integral over the pass segment of phase j of exp(j 2 pi k f_clk t) dt, with the segments
[t_d1, T/2) and [T/2 + t_d2, T) of the chopping period T = 20 / f_clk. A path ahead of the chopper
changes sign with the phase and the demodulator turns it back, so it meets S_1 + S_2, the window's
line at -20 k, which is about 0.024 at 2.1 MHz. A path behind the chopper keeps its sign and meets
S_1 - S_2, which is zero for equal widths.

The one-shot runs on the same supply, so the ripple also moves the deadband widths by dt_1 and dt_2
(benches/ripple_oneshot.sp). The T network passes the share s of the blanking to the output, whose
level is V, and the output moves by -V s (dt_1 + dt_2) f_chop. The model's shift is the sum of the
two parts.
"""

import math

import numpy as np

from model.window import check_timing, segment_coefficients

CLOCK_DIVIDER = 20


def _positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value) or value <= 0:
        raise ValueError(f"{name} must be a positive finite number")
    return float(value)


def _finite(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.integer, np.floating)) \
            or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number")
    return float(value)


def _harmonic_count(harmonics):
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)) or harmonics < 1:
        raise ValueError("harmonics must be a positive integer")
    return int(harmonics)


def sine_lines(amplitude, lead_deg, harmonics):
    """R_k of a sin(2 pi f_clk t + lead), which has only R_1 = -j a exp(j lead)."""
    amplitude = _finite(amplitude, "amplitude")
    lead = math.radians(_finite(lead_deg, "lead_deg"))
    lines = np.zeros(_harmonic_count(harmonics), dtype=complex)
    lines[0] = -1j * amplitude * np.exp(1j * lead)
    return lines


def square_lines(peak_to_peak, duty, lead_deg, edge_s, f_clk, harmonics):
    """R_k of a square of mean zero with linear edges of edge_s, high for duty / f_clk.

    The rising edge's middle sits at t_0 = -lead / (360 f_clk), and the high time runs from it to
    the falling edge's middle. A rectangle of height p gives
    R_k = 2 p exp(-j 2 pi k f_clk t_0) (1 - exp(-j 2 pi k duty)) / (j 2 pi k), and the edges
    multiply it by sinc(k f_clk edge_s), the line of a box as wide as an edge.
    """
    peak_to_peak = _positive(peak_to_peak, "peak_to_peak")
    duty = _finite(duty, "duty")
    if not 0 < duty < 1:
        raise ValueError("duty must lie between 0 and 1")
    f_clk = _positive(f_clk, "f_clk")
    edge_s = _finite(edge_s, "edge_s")
    if edge_s < 0 or edge_s >= min(duty, 1 - duty) / f_clk:
        raise ValueError("the edges must fit inside the high and the low time")
    start = -_finite(lead_deg, "lead_deg") / (360 * f_clk)
    k = np.arange(1, _harmonic_count(harmonics) + 1)
    rectangle = peak_to_peak * (1 - np.exp(-2j * np.pi * k * duty)) / (2j * np.pi * k)
    return 2 * rectangle * np.exp(-2j * np.pi * k * f_clk * start) * np.sinc(k * f_clk * edge_s)


def pass_segments(f_clk, t_d1, t_d2, harmonics):
    """S_1(k) and S_2(k) for k = 1 .. harmonics, as in the module's equation."""
    f_clk = _positive(f_clk, "f_clk")
    f_chop = f_clk / CLOCK_DIVIDER
    check_timing(f_chop, t_d1, t_d2)
    period = 1 / f_chop
    n = -CLOCK_DIVIDER * np.arange(1, _harmonic_count(harmonics) + 1)
    first = segment_coefficients(n, t_d1, period / 2, f_chop)
    second = segment_coefficients(n, period / 2 + t_d2, period, f_chop)
    return first, second


def path_lines(frequencies, response, f_clk):
    """H(k) for k = 1 .. K from an .ac run whose points are f_clk, 2 f_clk, .. K f_clk in order.

    The deck steps by 2.1 MHz, 1 ppm from the clock, so points within 10 ppm count as the harmonics.
    """
    f_clk = _positive(f_clk, "f_clk")
    frequencies = np.asarray(frequencies, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequencies.ndim != 1 or frequencies.size == 0 or response.shape != frequencies.shape:
        raise ValueError("frequencies and response must be one list each, of equal length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(response))):
        raise ValueError("the path is not finite")
    expected = f_clk * np.arange(1, frequencies.size + 1)
    if np.any(np.abs(frequencies - expected) > 1e-5 * expected):
        raise ValueError("the path's points are not the clock's harmonics 1, 2, 3 and on")
    return response


def output_shift_v(lines, path_phase1, path_phase2, filter_gain, f_clk, t_d1, t_d2):
    """shift = G Re sum_k R_k (H_1(k) S_1(k) + H_2(k) S_2(k)), in volts at the output.

    Lines beyond the paths' last harmonic are refused, because their share is not known.
    """
    lines = np.atleast_1d(np.asarray(lines, dtype=complex))
    first = np.atleast_1d(np.asarray(path_phase1, dtype=complex))
    second = np.atleast_1d(np.asarray(path_phase2, dtype=complex))
    if lines.ndim != 1 or lines.size == 0:
        raise ValueError("lines must be a non-empty list")
    if first.shape != second.shape or first.ndim != 1:
        raise ValueError("the two phases' paths differ in length")
    if lines.size > first.size:
        raise ValueError("the ripple has lines beyond the paths' last harmonic")
    for values, name in ((lines, "lines"), (first, "path_phase1"), (second, "path_phase2")):
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{name} is not finite")
    gain = _finite(filter_gain, "filter_gain")
    count = lines.size
    segment1, segment2 = pass_segments(f_clk, t_d1, t_d2, count)
    total = np.sum(lines * (first[:count] * segment1 + second[:count] * segment2))
    return gain * float(total.real)


def worst_sine_lead_deg(path_phase1, path_phase2, filter_gain, f_clk, t_d1, t_d2):
    """The phase lead in [0, 180) degrees at which a sine moves the output most.

    With Q = H_1(1) S_1(1) + H_2(1) S_2(1) the shift is G a |Q| cos(lead + arg(-j Q)), so its
    magnitude peaks at lead = -arg(-j Q), and again 180 degrees later with the other sign.
    """
    first = np.atleast_1d(np.asarray(path_phase1, dtype=complex))
    second = np.atleast_1d(np.asarray(path_phase2, dtype=complex))
    if first.size == 0 or second.size == 0:
        raise ValueError("the paths are empty")
    _finite(filter_gain, "filter_gain")
    segment1, segment2 = pass_segments(f_clk, t_d1, t_d2, 1)
    product = first[0] * segment1[0] + second[0] * segment2[0]
    if not np.isfinite(product) or product == 0:
        raise ValueError("the paths give no line at the clock")
    return float(np.degrees(-np.angle(-1j * product)) % 180.0)


def deadband_shift_v(output_v, share, quiet_widths_s, rippled_widths_s, f_clk):
    """-V s (dt_1 + dt_2) f_chop, from the widths after ph1 and ph2 without and with the ripple."""
    output_v = _finite(output_v, "output_v")
    share = _finite(share, "share")
    if not 0 < share <= 1:
        raise ValueError("the share of the blanking must lie in (0, 1]")
    f_chop = _positive(f_clk, "f_clk") / CLOCK_DIVIDER
    quiet = [_finite(value, "a quiet width") for value in quiet_widths_s]
    rippled = [_finite(value, "a rippled width") for value in rippled_widths_s]
    if len(quiet) != 2 or len(rippled) != 2:
        raise ValueError("two widths each, after ph1 and after ph2")
    for t_d1, t_d2 in (quiet, rippled):
        check_timing(f_chop, t_d1, t_d2)
    change = sum(rippled) - sum(quiet)
    return -output_v * share * change * f_chop


def _allowance_v(model_v, transistors_v, share, floor_v):
    for value, name in ((model_v, "model_v"), (transistors_v, "transistors_v")):
        _finite(value, name)
    return max(_positive(share, "share") * abs(transistors_v), _positive(floor_v, "floor_v"))


def agreement_excess_v(model_v, transistors_v, share=0.3, floor_v=10e-6):
    """|model - transistors| less the allowance max(share |transistors|, floor); at most 0 agrees."""
    return abs(model_v - transistors_v) - _allowance_v(model_v, transistors_v, share, floor_v)


def agreement_ratio(model_v, transistors_v, share=0.3, floor_v=10e-6):
    """|model - transistors| over the same allowance; at most 1 agrees, and it is never negative."""
    return abs(model_v - transistors_v) / _allowance_v(model_v, transistors_v, share, floor_v)
