"""Figures that the command benches compute from ngspice results."""

import math
import re

BOLTZMANN_OVER_Q = 8.617333262e-5
PTAT_GAIN = 8
MIRROR_RATIO = 8
FIT_TEMPS_C = (-40.0, 125.0)
CHECK_TEMPS_C = (27.0, 85.0)

_FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def ptat_volts(temp_c):
    """Ideal channel output, 8 (kT/q) ln 8."""
    return PTAT_GAIN * BOLTZMANN_OVER_Q * (temp_c + 273.15) * math.log(MIRROR_RATIO)


def ptat_slope_volts_per_k():
    return PTAT_GAIN * BOLTZMANN_OVER_Q * math.log(MIRROR_RATIO)


def parse_figures(text, names):
    """The named figures from ngspice's printed 'name = value' lines.

    A missing name, a value that is no finite number, or a name printed twice with two values
    raises ValueError, because a figure that cannot be read must fail its row.
    """
    found = {}
    for line in text.splitlines():
        match = _FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise ValueError(f"{name} is not a number: {word!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {word!r}")
        if name in found and found[name] != value:
            raise ValueError(f"{name} printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError("missing figures: " + ", ".join(missing))
    return found


def two_point_errors_k(outputs):
    """Temperature errors after a straight line through the -40 and 125 C outputs.

    outputs maps each temperature in C to the channel output in volts. The result maps 27 and
    85 C to the temperature read through the fitted line less the true one, in kelvin.
    """
    for temp in FIT_TEMPS_C + CHECK_TEMPS_C:
        if temp not in outputs:
            raise ValueError(f"no output at {temp:g} C")
        if not math.isfinite(outputs[temp]):
            raise ValueError(f"output at {temp:g} C is not finite")
    cold, hot = FIT_TEMPS_C
    slope = (outputs[hot] - outputs[cold]) / (hot - cold)
    if slope <= 0:
        raise ValueError("the output does not rise with temperature")
    return {temp: cold + (outputs[temp] - outputs[cold]) / slope - temp for temp in CHECK_TEMPS_C}


def worst_abs(values):
    """The entry of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick from")
    return max(values, key=abs)


def factor_fit_error_k(factors):
    """Error after the two-point fit that a gain factor's drift alone leaves on a PTAT output.

    factors maps each temperature in C to the block's gain factor (its closed-loop gain over the
    ideal one, say). The result is the entry of larger magnitude at 27 and 85 C, with its sign.
    """
    for temp in FIT_TEMPS_C + CHECK_TEMPS_C:
        if temp not in factors:
            raise ValueError(f"no factor at {temp:g} C")
        if not math.isfinite(factors[temp]) or factors[temp] <= 0:
            raise ValueError(f"factor at {temp:g} C is not a positive number")
    outputs = {temp: factors[temp] * (temp + 273.15) for temp in FIT_TEMPS_C + CHECK_TEMPS_C}
    return worst_abs(two_point_errors_k(outputs).values())


def temperature_tag(temp_c):
    """The suffix that benches give a figure at a temperature: m40, 27, 85, 125."""
    return f"{'m' if temp_c < 0 else ''}{abs(temp_c):.0f}"
