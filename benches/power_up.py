"""The function bench's power-up: the first valid reading and the settling left in the last."""

import os
import pathlib
import sys

from isoblank import measure

WAVE = "power_up.txt"
COLUMNS = ["vout", "ph1", "hold", "rst_n"]
# a reading within the step row's accuracy of the settled output
VALID_K = 0.25


def power_up(times, columns):
    """Reset release, end of hold and the first valid reading, in s.

    The first valid reading is the end of the first chopping period after hold from which on every
    period's average stays within VALID_K of the last one, so a ringing approach that passes through
    the band and leaves it again is not yet valid.
    """
    high = max(columns["rst_n"])
    released = measure.rising_edges(times, columns["rst_n"], high / 2)
    ends = measure.falling_edges(times, columns["hold"], high / 2)
    if len(released) != 1 or len(ends) != 1:
        raise ValueError(f"expected one reset release and one end of hold, found {len(released)} "
                         f"and {len(ends)}")
    hold_end = ends[0]
    if hold_end <= released[0]:
        raise ValueError("hold ended before the reset was released")
    edges = [t for t in measure.rising_edges(times, columns["ph1"], high / 2) if t > hold_end]
    averages = [measure.interval_average(times, columns["vout"], start, stop)
                for start, stop in zip(edges, edges[1:])]
    tolerance = VALID_K * measure.ptat_slope_volts_per_k()
    first = measure.first_valid_reading(edges[1:], averages, tolerance)
    return {"released": released[0], "hold_end": hold_end, "first_valid": first}


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log, wave = folder / "run.log", folder / WAVE
    for path in (log, wave):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    figures = measure.parse_figures(log.read_text(), measure.SETTLING_AVERAGES)
    instants = power_up(*measure.read_columns(wave, COLUMNS))
    print(f"first_reading_us = {1e6 * (instants['first_valid'] - instants['released']):.3f}")
    print(f"unsettled_k = {measure.unsettled_k(figures):.5f}")


if __name__ == "__main__":
    sys.exit(main())
