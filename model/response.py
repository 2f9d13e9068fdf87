"""Complex transfer functions from ngspice .ac runs, and reference shapes."""

import math

import numpy as np

from model.noise import check_frequencies, read_columns


def _checked_f(f):
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)) or np.any(f < 0):
        raise ValueError("f must be finite and not negative")
    return f


def _checked_parameter(value, name, positive=True):
    if not isinstance(value, (int, float, np.integer, np.floating)) or not math.isfinite(value):
        raise ValueError(f"{name} must be a finite number")
    if positive and value <= 0:
        raise ValueError(f"{name} must be positive")
    return float(value)


def response_at(frequencies, response, f):
    """H(f) with |H| interpolated log-log and the unwrapped phase linear in log f."""
    frequencies = check_frequencies(frequencies)
    response = np.asarray(response, dtype=complex)
    if response.shape != frequencies.shape:
        raise ValueError("frequencies and response differ in length")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("response must be finite and non-zero")
    f = np.asarray(f, dtype=float)
    if not np.all(np.isfinite(f)):
        raise ValueError("f must be finite")
    # a relative margin lets a grid's rounded end points count as inside
    margin = 1e-9
    if np.any(f < frequencies[0] * (1 - margin)) or np.any(f > frequencies[-1] * (1 + margin)):
        raise ValueError(f"f lies outside the sampled {frequencies[0]:g} to {frequencies[-1]:g} Hz")
    x = np.log10(np.clip(f, frequencies[0], frequencies[-1]))
    log_f = np.log10(frequencies)
    magnitude = 10.0 ** np.interp(x, log_f, np.log10(np.abs(response)))
    phase = np.interp(x, log_f, np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def read_ac_response(path, index=0):
    """Frequencies and complex vector number index from wrdata of a .ac run: f re im [f re im ...]."""
    rows = read_columns(path, "ac response")
    width = rows.shape[1]
    if width % 3 != 0:
        raise ValueError(f"{path}: expected frequency, real, imaginary for each vector, found {width} columns")
    vectors = width // 3
    if isinstance(index, bool) or not isinstance(index, (int, np.integer)) or not 0 <= index < vectors:
        raise ValueError(f"{path}: no vector {index} among {vectors}")
    for column in range(3, width, 3):
        if not np.array_equal(rows[:, 0], rows[:, column]):
            raise ValueError(f"{path}: the frequency columns differ")
    frequencies = check_frequencies(rows[:, 0], f"{path}: frequency column")
    start = 3 * index
    return frequencies, rows[:, start + 1] + 1j * rows[:, start + 2]


def single_pole(f, f_pole, gain):
    """H(f) = gain / (1 + j f / f_pole)."""
    f = _checked_f(f)
    f_pole = _checked_parameter(f_pole, "f_pole")
    gain = _checked_parameter(gain, "gain", positive=False)
    return gain / (1 + 1j * f / f_pole)


def biquad_lowpass(f, f0, q, gain):
    """H(f) = gain / (1 - (f/f0)^2 + j f / (q f0))."""
    f = _checked_f(f)
    f0 = _checked_parameter(f0, "f0")
    q = _checked_parameter(q, "q")
    gain = _checked_parameter(gain, "gain", positive=False)
    ratio = f / f0
    return gain / (1 - ratio ** 2 + 1j * ratio / q)
