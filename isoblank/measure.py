"""Figures that the command benches compute from ngspice results."""

import bisect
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


def fit_errors_k(outputs):
    """Temperature errors at every temperature of outputs after a straight line through the -40 and
    125 C outputs: the temperature read through the line less the true one, in kelvin."""
    for temp, value in outputs.items():
        if not math.isfinite(value):
            raise ValueError(f"output at {temp:g} C is not finite")
    for temp in FIT_TEMPS_C:
        if temp not in outputs:
            raise ValueError(f"no output at {temp:g} C")
    cold, hot = FIT_TEMPS_C
    slope = (outputs[hot] - outputs[cold]) / (hot - cold)
    if slope <= 0:
        raise ValueError("the output does not rise with temperature")
    return {temp: cold + (value - outputs[cold]) / slope - temp for temp, value in outputs.items()}


def two_point_errors_k(outputs):
    """Temperature errors at 27 and 85 C after a straight line through the -40 and 125 C outputs.

    outputs maps each temperature in C to the channel output in volts.
    """
    for temp in CHECK_TEMPS_C:
        if temp not in outputs:
            raise ValueError(f"no output at {temp:g} C")
    errors = fit_errors_k(outputs)
    return {temp: errors[temp] for temp in CHECK_TEMPS_C}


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


# Changes between chopping-period averages below this are at the resolution of the averaging, so a
# ratio of two such changes says nothing about convergence.
AVERAGE_RESOLUTION_V = 1e-6


def settling_remainder_v(averages):
    """What is left of the output's change after the last of successive period averages.

    The last three averages are taken as the tail of a geometric sequence, and its remaining sum
    d2 r/(1 - r), with d1 and d2 the two changes and r = d2/d1, is the estimate. A change that
    does not shrink (|r| >= 1) leaves an unbounded remainder, unless both changes are within the
    averaging's resolution, when the last change is the remainder.
    """
    values = list(averages)
    if len(values) < 3:
        raise ValueError("three averages are needed")
    if not all(math.isfinite(v) for v in values):
        raise ValueError("an average is not finite")
    a1, a2, a3 = values[-3:]
    d1, d2 = a2 - a1, a3 - a2
    if abs(d1) <= AVERAGE_RESOLUTION_V and abs(d2) <= AVERAGE_RESOLUTION_V:
        return abs(d2)
    if d1 == 0:
        return math.inf
    ratio = d2 / d1
    if abs(ratio) >= 1:
        return math.inf
    return abs(d2 * ratio / (1 - ratio))


SETTLING_AVERAGES = ["vout_mv_1", "vout_mv_2", "vout_mv_3"]


def unsettled_k(figures, prefix="vout_mv"):
    """The remainder of a reading's settling in kelvin, from its three averages printed in mV."""
    averages = [figures[f"{prefix}_{i}"] * 1e-3 for i in (1, 2, 3)]
    return settling_remainder_v(averages) / ptat_slope_volts_per_k()


def read_waveform(path):
    """Times and values from ngspice's wrdata with one scale: two numbers a line, rising time."""
    times, columns = read_columns(path, ["value"])
    return times, columns["value"]


def _interpolate(times, values, at):
    i = bisect.bisect_right(times, at)
    if i == 0 or i == len(times):
        if times[-1] == at:
            return values[-1]
        raise ValueError(f"{at:g} s is outside the waveform")
    t0, t1 = times[i - 1], times[i]
    if t1 == t0:
        return values[i]
    return values[i - 1] + (values[i] - values[i - 1]) * (at - t0) / (t1 - t0)


def worst_difference(first, second, start, stop):
    """Largest |first - second| from start to stop, at every time point of either waveform."""
    if stop <= start:
        raise ValueError("the window is empty")
    for times, _ in (first, second):
        if times[0] > start or times[-1] < stop:
            raise ValueError("a waveform does not cover the window")
    instants = sorted({start, stop, *(t for times, _ in (first, second) for t in times
                                      if start <= t <= stop)})
    differences = [_interpolate(*first, at) - _interpolate(*second, at) for at in instants]
    return worst_abs(differences)


HALF_PERIOD_NS = 10 * 476.19


def blanking_factors(deadband_ns, share):
    """The channel's gain factor from the deadband at each temperature.

    deadband_ns maps a temperature to t_d. The filter's T network passes only share of the
    blanking to the output, so the factor is 1 - share t_d / half period.
    """
    if not 0 < share <= 1:
        raise ValueError("the share of the blanking must lie in (0, 1]")
    factors = {}
    for temp, width in deadband_ns.items():
        if not math.isfinite(width) or not 0 < width < HALF_PERIOD_NS:
            raise ValueError(f"t_d of {width} ns at {temp:g} C is not a deadband")
        factors[temp] = 1 - share * width / HALF_PERIOD_NS
    return factors


def resistor_length_um(netlist_text, name):
    """L of one res_high_po instance of a netlist, in um."""
    pattern = re.compile(r"^X" + re.escape(name) + r"\s.*\bsky130_fd_pr__res_high_po\S*\s.*\bL=([0-9.eE+-]+)",
                         re.MULTILINE)
    found = pattern.findall(netlist_text)
    if len(found) != 1:
        raise ValueError(f"expected one resistor {name}, found {len(found)}")
    length = float(found[0])
    if not length > 0:
        raise ValueError(f"{name} has no length")
    return length


ALTERNATION_RESOLUTION = 10e-6


def alternating_limit(samples):
    """Level V of samples V + (-1)^j E r^j, from their last three.

    The chopped output's magnitude at the end of successive half periods carries the outputs' DC
    error with alternating sign, changing by r each half period. Three samples give r and V, so the
    DC error drops out even while it decays. Returns V and r.
    """
    values = list(samples)
    if len(values) < 3:
        raise ValueError("three samples are needed")
    if not all(math.isfinite(v) for v in values):
        raise ValueError("a sample is not finite")
    u0, u1, u2 = values[-3:]
    ratio = -(u2 - u1) / (u1 - u0) if u1 != u0 else math.nan
    # A DC error of a few ppm may also creep up slowly; the sequence holds for r above 1 too, and
    # only a change that does not alternate (r below 0) or one that runs away is no such sequence.
    if 0 <= ratio <= 2:
        return (u2 + ratio * u1) / (1 + ratio), ratio
    # Below about 10 ppm (2.6 uV of the 0.26 V output) changes with no sign pattern are the
    # solver's own scatter, so the level is their midpoint. 10 ppm of one temperature's gain moves
    # the fit error by about 0.003 K.
    if abs(u1 - u0) <= ALTERNATION_RESOLUTION and abs(u2 - u1) <= ALTERNATION_RESOLUTION:
        return (u1 + u2) / 2, 0.0
    raise ValueError(f"the DC error does not alternate as a chopped sequence (r = {ratio:g})")


def read_columns(path, names):
    """Times and named columns from ngspice's wrdata with one scale, in the order names gives them."""
    times, columns = [], [[] for _ in names]
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 1 + len(names):
                raise ValueError(f"{path}:{number}: expected time and {len(names)} values")
            try:
                numbers = [float(word) for word in words]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number") from None
            if not all(math.isfinite(value) for value in numbers):
                raise ValueError(f"{path}:{number}: not finite")
            if times and numbers[0] < times[-1]:
                raise ValueError(f"{path}:{number}: time runs backwards")
            times.append(numbers[0])
            for column, value in zip(columns, numbers[1:]):
                column.append(value)
    if len(times) < 2:
        raise ValueError(f"{path}: no waveform")
    return times, dict(zip(names, columns))


def rising_edges(times, values, threshold):
    """Instants at which values rise through threshold, interpolated between time points."""
    edges = []
    for i in range(1, len(times)):
        if values[i - 1] < threshold <= values[i]:
            share = (threshold - values[i - 1]) / (values[i] - values[i - 1])
            edges.append(times[i - 1] + share * (times[i] - times[i - 1]))
    return edges


def falling_edges(times, values, threshold):
    return rising_edges(times, [-value for value in values], -threshold)


def interval_average(times, values, start, stop):
    """Mean of a piecewise-linear waveform from start to stop."""
    if stop <= start:
        raise ValueError("the interval is empty")
    if times[0] > start or times[-1] < stop:
        raise ValueError("the waveform does not cover the interval")
    instants = [start, *(t for t in times if start < t < stop), stop]
    levels = [_interpolate(times, values, at) for at in instants]
    area = sum((t1 - t0) * (v0 + v1) / 2
               for t0, t1, v0, v1 in zip(instants, instants[1:], levels, levels[1:]))
    return area / (stop - start)


def first_valid_reading(ends, averages, tolerance):
    """End of the first period from which on every period's average lies within tolerance of the last.

    ends and averages are successive chopping periods, as a converter synchronous with the chopping
    would read them; the last average stands for the settled value.
    """
    if len(ends) != len(averages) or len(ends) < 2:
        raise ValueError("two or more periods are needed, each with its end")
    if not tolerance > 0:
        raise ValueError("the tolerance must be positive")
    if any(later <= earlier for earlier, later in zip(ends, ends[1:])):
        raise ValueError("period ends must rise")
    settled = averages[-1]
    first = len(averages) - 1
    while first > 0 and abs(averages[first - 1] - settled) <= tolerance:
        first -= 1
    if first == 0 and abs(averages[0] - settled) <= tolerance:
        raise ValueError("the first period is already within the tolerance, so no start is seen")
    return ends[first]


def shift_k(reference_mv, moved_mv):
    """How far a reading moved from a reference reading, both in mV, as temperature."""
    for value in (reference_mv, moved_mv):
        if not math.isfinite(value):
            raise ValueError("a reading is not finite")
    return abs(moved_mv - reference_mv) * 1e-3 / ptat_slope_volts_per_k()
