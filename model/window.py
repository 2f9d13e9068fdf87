"""Fourier lines of the deadband window and of the demodulating waveform."""

import math

import numpy as np


def harmonic_numbers(harmonics):
    """The integers n = -harmonics .. +harmonics; line n sits at index n + harmonics."""
    if isinstance(harmonics, bool) or not isinstance(harmonics, (int, np.integer)):
        raise ValueError("harmonics must be an integer")
    if harmonics < 0:
        raise ValueError("harmonics must not be negative")
    return np.arange(-harmonics, harmonics + 1)


def check_timing(f_chop, t_d1, t_d2):
    """Refuse a chopping frequency or deadband widths that do not describe a window."""
    for name, value in (("f_chop", f_chop), ("t_d1", t_d1), ("t_d2", t_d2)):
        if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a finite number")
    if f_chop <= 0:
        raise ValueError("f_chop must be positive")
    half_period = 0.5 / f_chop
    for name, value in (("t_d1", t_d1), ("t_d2", t_d2)):
        if value < 0:
            raise ValueError(f"{name} must not be negative")
        if value >= half_period:
            raise ValueError(f"{name} must be shorter than a half period")


def segment_coefficients(n, start, stop, f_chop):
    """(1/T) integral from start to stop of exp(-j 2 pi n f_chop t) dt, for every n."""
    n = np.asarray(n)
    coefficients = np.empty(n.shape, dtype=complex)
    zero = n == 0
    coefficients[zero] = (stop - start) * f_chop
    k = n[~zero]
    coefficients[~zero] = (np.exp(-2j * np.pi * k * f_chop * start)
                           - np.exp(-2j * np.pi * k * f_chop * stop)) / (2j * np.pi * k)
    return coefficients


def _pass_segments(f_chop, t_d1, t_d2, harmonics):
    check_timing(f_chop, t_d1, t_d2)
    n = harmonic_numbers(harmonics)
    period = 1.0 / f_chop
    first = segment_coefficients(n, t_d1, period / 2, f_chop)
    second = segment_coefficients(n, period / 2 + t_d2, period, f_chop)
    return first, second


def window_coefficients(f_chop, t_d1, t_d2, harmonics):
    """w_n of w(t) = sum w_n exp(j 2 pi n f_chop t), w = 1 on [t_d1, T/2) and [T/2 + t_d2, T)."""
    first, second = _pass_segments(f_chop, t_d1, t_d2, harmonics)
    return first + second


def demodulation_coefficients(f_chop, t_d1, t_d2, harmonics):
    """m_n of m(t) = c(t) w(t), with c = +1 in ph1 [0, T/2) and -1 in ph2 [T/2, T)."""
    first, second = _pass_segments(f_chop, t_d1, t_d2, harmonics)
    return first - second
