"""The converter's residue at the filter output after demodulation by m(t)."""

import math

import numpy as np

from model.window import demodulation_coefficients

CLOCK_DIVIDER = 20


def _checked_lines(line_frequencies, line_amplitudes):
    frequencies = np.atleast_1d(np.asarray(line_frequencies, dtype=float))
    amplitudes = np.atleast_1d(np.asarray(line_amplitudes, dtype=complex))
    if frequencies.ndim != 1 or frequencies.size == 0:
        raise ValueError("line_frequencies must be a non-empty list")
    if amplitudes.shape != frequencies.shape:
        raise ValueError("line_frequencies and line_amplitudes differ in length")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(amplitudes))):
        raise ValueError("lines must be finite")
    if np.any(frequencies < 0):
        raise ValueError("line_frequencies must not be negative")
    return frequencies, amplitudes


def _checked_coefficients(coefficients, f_chop):
    coefficients = np.asarray(coefficients, dtype=complex)
    if coefficients.ndim != 1 or coefficients.size % 2 != 1:
        raise ValueError("coefficients must hold lines -H..H, an odd count")
    if not np.all(np.isfinite(coefficients)):
        raise ValueError("coefficients must be finite")
    if not isinstance(f_chop, (int, float, np.integer, np.floating)) or not math.isfinite(f_chop) \
            or f_chop <= 0:
        raise ValueError("f_chop must be positive and finite")
    return coefficients


def _filter_at(filter_response, f):
    values = np.asarray(filter_response(f), dtype=complex)
    values = np.broadcast_to(values, f.shape)
    if not np.all(np.isfinite(values)):
        raise ValueError("the filter response is not finite")
    return values


def preamp_lines(line_frequencies, line_amplitudes, supply_path):
    """p(f_k) a_k, the supply lines at the preamplifier output; supply_path is a callable or values at f_k."""
    frequencies, amplitudes = _checked_lines(line_frequencies, line_amplitudes)
    path = supply_path(frequencies) if callable(supply_path) else supply_path
    path = np.broadcast_to(np.asarray(path, dtype=complex), frequencies.shape)
    if not np.all(np.isfinite(path)):
        raise ValueError("the supply path is not finite")
    return amplitudes * path


def _multiples(frequencies, f_chop):
    """Harmonic numbers of lines that all sit on multiples of f_chop, or None."""
    harmonic = np.rint(frequencies / f_chop)
    if np.any(np.abs(frequencies - harmonic * f_chop) > 1e-9 * np.maximum(np.abs(frequencies), f_chop)):
        return None
    return harmonic.astype(np.int64)


def demodulated_lines(line_frequencies, line_amplitudes, coefficients, f_chop):
    """Lines of x(t) m(t) at signed f_k + n f_chop with amplitudes a_k m_n, merged where they coincide.

    A real a cos(2 pi f t + phi) is the amplitude a exp(j phi) at +f and its conjugate at -f, so
    x(t) = (1/2) sum A exp(j 2 pi f t) over signed lines, and the line at 0 Hz holds twice the DC.
    """
    frequencies, amplitudes = _checked_lines(line_frequencies, line_amplitudes)
    coefficients = _checked_coefficients(coefficients, f_chop)
    harmonics = coefficients.size // 2
    n = np.arange(-harmonics, harmonics + 1)
    signed_a = np.concatenate((amplitudes, np.conj(amplitudes)))
    product_a = (signed_a[:, None] * coefficients[None, :]).ravel()
    harmonic = _multiples(frequencies, f_chop)
    if harmonic is not None:
        # lines on multiples of f_chop are merged by their integer harmonic number
        signed_k = np.concatenate((harmonic, -harmonic))
        index = (signed_k[:, None] + n[None, :]).ravel()
        lowest = index.min()
        index -= lowest
        present = np.bincount(index) > 0
        merged_a = (np.bincount(index, weights=product_a.real)
                    + 1j * np.bincount(index, weights=product_a.imag))[present]
        merged_f = (np.flatnonzero(present) + lowest) * float(f_chop)
        return merged_f, merged_a
    signed_f = np.concatenate((frequencies, -frequencies))
    product_f = (signed_f[:, None] + n[None, :] * f_chop).ravel()
    order = np.argsort(product_f, kind="stable")
    product_f, product_a = product_f[order], product_a[order]
    # sums of the same frequency differ only by rounding, far below any real spacing of lines
    tolerance = 1e-12 * (np.max(np.abs(product_f)) + f_chop)
    starts = np.concatenate(([0], np.flatnonzero(np.diff(product_f) > tolerance) + 1))
    counts = np.diff(np.append(starts, product_f.size))
    merged_f = np.add.reduceat(product_f, starts) / counts
    merged_a = np.add.reduceat(product_a, starts)
    merged_f[np.abs(merged_f) <= tolerance] = 0.0
    return merged_f, merged_a


def _harmonic_of(frequencies, f_chop):
    harmonic = _multiples(frequencies, f_chop)
    if harmonic is None:
        raise ValueError("every line must sit on a multiple of f_chop")
    return harmonic


def residue(line_frequencies, line_amplitudes, coefficients, f_chop, filter_response):
    """DC = Re(h(0) Y(0)) / 2 and ripple {n: h(n f_chop) Y(n f_chop)} for n > 0, Y from demodulated_lines.

    The lines must sit on multiples of f_chop. The ripple holds every positive multiple, so it has the
    even ones that the width difference makes beside the odd ones; abs() of a value is peak volts.
    """
    frequencies, _ = _checked_lines(line_frequencies, line_amplitudes)
    _harmonic_of(frequencies, f_chop)
    merged_f, merged_a = demodulated_lines(line_frequencies, line_amplitudes, coefficients, f_chop)
    harmonic = _harmonic_of(np.abs(merged_f), f_chop)
    at_dc = harmonic == 0
    dc = 0.5 * np.sum(merged_a[at_dc]) * _filter_at(filter_response, np.zeros(1))[0]
    positive = merged_f > 0
    ripple_f = merged_f[positive]
    output = merged_a[positive] * _filter_at(filter_response, ripple_f)
    ripple = {int(k): complex(value) for k, value in zip(harmonic[positive], output)}
    return float(dc.real), ripple


def residue_against_phase(line_frequencies, line_amplitudes, f_chop, t_d1, t_d2, filter_response,
                          harmonics, phases_deg=None, f_clk=None):
    """DC(theta) = h(0) Re sum b_k m_(-f_k/f_chop), b_k = a_k exp(-j 2 pi f_k theta / (360 f_clk)).

    theta runs over phases_deg (0 to 360 degrees in 5 degree steps by default), f_clk is 20 f_chop by default.
    """
    frequencies, amplitudes = _checked_lines(line_frequencies, line_amplitudes)
    coefficients = demodulation_coefficients(f_chop, t_d1, t_d2, harmonics)
    if f_clk is None:
        f_clk = CLOCK_DIVIDER * f_chop
    if not isinstance(f_clk, (int, float, np.integer, np.floating)) or not math.isfinite(f_clk) \
            or f_clk <= 0:
        raise ValueError("f_clk must be positive and finite")
    if phases_deg is None:
        phases_deg = np.linspace(0.0, 360.0, 73)
    phases_deg = np.atleast_1d(np.asarray(phases_deg, dtype=float))
    if phases_deg.ndim != 1 or phases_deg.size == 0 or not np.all(np.isfinite(phases_deg)):
        raise ValueError("phases_deg must be a non-empty list of finite angles")
    harmonic = _harmonic_of(frequencies, f_chop)
    # lines beyond the coefficients have no m_n to land on 0 Hz
    inside = harmonic <= harmonics
    down = np.zeros(frequencies.shape, dtype=complex)
    up = np.zeros(frequencies.shape, dtype=complex)
    down[inside] = coefficients[harmonics - harmonic[inside]]
    up[inside] = coefficients[harmonics + harmonic[inside]]
    delay = np.radians(phases_deg)[:, None] / (2 * np.pi * f_clk)
    shifted = amplitudes[None, :] * np.exp(-2j * np.pi * frequencies[None, :] * delay)
    at_dc = (shifted * down[None, :] + np.conj(shifted) * up[None, :]).sum(axis=1)
    dc = 0.5 * at_dc * _filter_at(filter_response, np.zeros(1))[0]
    return phases_deg, dc.real
