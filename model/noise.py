"""Noise spectra of the blocks, folded by the chopping and window waveforms."""

import math

import numpy as np


def read_columns(path, what):
    """Rows of numbers from an ngspice wrdata file, all rows the same width."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise ValueError(f"{path}: cannot read {what}: {error.strerror}") from error
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            try:
                row = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a row of numbers") from None
            if not all(math.isfinite(value) for value in row):
                raise ValueError(f"{path}:{number}: not finite")
            if rows and len(row) != len(rows[0]):
                raise ValueError(f"{path}:{number}: {len(row)} columns after {len(rows[0])}")
            rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no {what}")
    return np.array(rows)


def check_frequencies(frequencies, name="frequencies", least=2):
    """A strictly rising grid of positive, finite frequencies."""
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.ndim != 1 or frequencies.size < least:
        raise ValueError(f"{name} must be a list of at least {least} values")
    if not np.all(np.isfinite(frequencies)):
        raise ValueError(f"{name} must be finite")
    if frequencies[0] <= 0:
        raise ValueError(f"{name} must be positive")
    if np.any(np.diff(frequencies) <= 0):
        raise ValueError(f"{name} must rise strictly")
    return frequencies


def read_noise_spectrum(path):
    """Frequencies and S = density^2 in V^2/Hz from wrdata of a .noise spectrum in V/sqrt(Hz)."""
    rows = read_columns(path, "noise spectrum")
    if rows.shape[1] not in (2, 4):
        raise ValueError(f"{path}: expected 2 or 4 columns, found {rows.shape[1]}")
    if rows.shape[1] == 4 and not np.array_equal(rows[:, 0], rows[:, 2]):
        raise ValueError(f"{path}: the two frequency columns differ")
    frequencies = check_frequencies(rows[:, 0], f"{path}: frequency column")
    density = rows[:, 1]
    if np.any(density <= 0):
        raise ValueError(f"{path}: noise density must be positive")
    return frequencies, density ** 2


def check_spectrum(frequencies, psd):
    frequencies = check_frequencies(frequencies)
    psd = np.asarray(psd, dtype=float)
    if psd.shape != frequencies.shape:
        raise ValueError("frequencies and psd differ in length")
    if not np.all(np.isfinite(psd)) or np.any(psd <= 0):
        raise ValueError("psd must be positive and finite")
    return frequencies, psd


def _edge_slope(log_f, log_s, at_start):
    """Log-log slope over the first (or last) decade, or over the whole grid if shorter."""
    if at_start:
        end = min(log_f[0] + 1.0, log_f[-1])
        return (np.interp(end, log_f, log_s) - log_s[0]) / (end - log_f[0])
    start = max(log_f[-1] - 1.0, log_f[0])
    return (log_s[-1] - np.interp(start, log_f, log_s)) / (log_f[-1] - start)


def psd_at(frequencies, psd, f):
    """S(f) interpolated log-log, extended past either end with the slope of that end's decade."""
    frequencies, psd = check_spectrum(frequencies, psd)
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("f must be positive and finite")
    log_f = np.log10(frequencies)
    log_s = np.log10(psd)
    x = np.log10(np.atleast_1d(f))
    result = np.interp(x, log_f, log_s)
    below = x < log_f[0]
    above = x > log_f[-1]
    result[below] = log_s[0] + _edge_slope(log_f, log_s, True) * (x[below] - log_f[0])
    result[above] = log_s[-1] + _edge_slope(log_f, log_s, False) * (x[above] - log_f[-1])
    return (10.0 ** result).reshape(f.shape)


def folded_psd(frequencies, psd, coefficients, f_chop, f):
    """S_out(f) = sum over n of |coefficients_n|^2 S(max(|f - n f_chop|, frequencies[0])).

    The noise is multiplied by a periodic waveform with these lines, n = -H..H, and averaged over
    the period. Offsets below the spectrum's first frequency use S there, so f on a line stays finite.
    """
    frequencies, psd = check_spectrum(frequencies, psd)
    coefficients = np.asarray(coefficients)
    if coefficients.ndim != 1 or coefficients.size % 2 != 1:
        raise ValueError("coefficients must hold lines -H..H, an odd count")
    if not np.all(np.isfinite(coefficients)):
        raise ValueError("coefficients must be finite")
    if not (math.isfinite(f_chop) and f_chop > 0):
        raise ValueError("f_chop must be positive and finite")
    f = np.asarray(f, dtype=float)
    if f.ndim > 1 or f.size == 0:
        raise ValueError("f must be a number or a list of frequencies")
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("f must be finite and not negative")
    harmonics = coefficients.size // 2
    n = np.arange(-harmonics, harmonics + 1)
    weights = np.abs(coefficients) ** 2
    keep = weights > 0
    n, weights = n[keep], weights[keep]
    output = np.atleast_1d(f)
    folded = np.zeros(output.shape)
    # a block of output points at a time keeps the table of offsets small
    block = max(1, 200000 // max(1, n.size))
    for start in range(0, output.size, block):
        points = output[start:start + block]
        offsets = np.abs(points[:, None] - n[None, :] * f_chop)
        offsets = np.maximum(offsets, frequencies[0])
        folded[start:start + block] = psd_at(frequencies, psd, offsets) @ weights
    return folded if f.ndim else folded[0]


def band_rms(f, psd, f_low, f_high):
    """sqrt of the trapezoidal integral of psd over [f_low, f_high] on the grid f, which must cover it."""
    f = check_frequencies(f, "f")
    psd = np.asarray(psd, dtype=float)
    if psd.shape != f.shape:
        raise ValueError("f and psd differ in length")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("psd must be finite and not negative")
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low < 0 or f_high <= f_low:
        raise ValueError("the band must run upward from a frequency that is not negative")
    # a small tolerance lets a log grid's rounded end points count as covering the band
    tolerance = 1e-9 * f_high
    if f[0] > f_low + tolerance or f[-1] < f_high - tolerance:
        raise ValueError(f"the grid {f[0]:g} to {f[-1]:g} Hz does not cover {f_low:g} to {f_high:g} Hz")
    f_low, f_high = max(f_low, f[0]), min(f_high, f[-1])
    inside = (f > f_low) & (f < f_high)
    grid = np.concatenate(([f_low], f[inside], [f_high]))
    values = np.interp(grid, f, psd)
    power = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return math.sqrt(power)


def log_grid(f_low, f_high, points_per_decade):
    """Frequencies from f_low to f_high, both included, at least points_per_decade a decade."""
    if not (math.isfinite(f_low) and math.isfinite(f_high)) or f_low <= 0 or f_high <= f_low:
        raise ValueError("the grid must run upward from a positive frequency")
    if isinstance(points_per_decade, bool) or not isinstance(points_per_decade, (int, np.integer)):
        raise ValueError("points_per_decade must be an integer")
    if points_per_decade < 1:
        raise ValueError("points_per_decade must be at least 1")
    decades = math.log10(f_high / f_low)
    count = max(2, math.ceil(decades * points_per_decade - 1e-9) + 1)
    grid = np.logspace(math.log10(f_low), math.log10(f_high), count)
    grid[0], grid[-1] = f_low, f_high
    return grid
