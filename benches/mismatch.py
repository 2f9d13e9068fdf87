"""Untrimmed slope under mismatch: the same sample's channel output at -40 and 125 C."""

import math
import sys

from isoblank import measure, run

PREAMP_BENCH = "benches/mismatch.sp"
FILTER_BENCH = "benches/mismatch_filter.sp"
COLD_C, HOT_C = measure.FIT_TEMPS_C
PREAMP_FIGURES = ["amplitude_mv", "first_mv", "second_mv", "common_mv", "filter_r2_ohm"]
FILTER_FIGURES = ["filter_first_mv", "filter_second_mv", "filter_zero_mv", "filter_r2_ohm"]


def filter_output_mv(first_mv, second_mv, out_first_mv, out_second_mv, zero_mv):
    """The channel's output and the filter's static gain for a chopped level first_mv in ph1 and
    second_mv in ph2, from the filter's outputs in the two phases and zero_mv, its output with both
    inputs at the common mode.

    The channel's output OUTP - OUTN is positive, so a negative one means that the levels reached
    the wrong phases. The filter amplifier's offset stays in the output, as it does in the channel,
    and the gain is taken without it.
    """
    for value in (first_mv, second_mv, out_first_mv, out_second_mv, zero_mv):
        if not math.isfinite(value):
            raise ValueError(f"not a finite level: {value!r}")
    if first_mv * second_mv >= 0:
        raise ValueError(f"the preamplifier did not chop: {first_mv} and {second_mv} mV")
    if out_first_mv <= 0 or out_second_mv <= 0:
        raise ValueError(f"the filter did not demodulate to a positive output: {out_first_mv} and "
                         f"{out_second_mv} mV")
    output = (out_first_mv + out_second_mv) / 2
    return output, (output - zero_mv) / (abs(first_mv - second_mv) / 2)


def same_draw(preamp, filter_run):
    """The two decks of one sample must have drawn the same filter."""
    if preamp["filter_r2_ohm"] != filter_run["filter_r2_ohm"]:
        raise ValueError("the filter deck drew another sample: R2 is "
                         f"{preamp['filter_r2_ohm']} and {filter_run['filter_r2_ohm']} Ohm")


def slope_mv_per_k(cold_mv, hot_mv):
    return (hot_mv - cold_mv) / (HOT_C - COLD_C)


def main():
    header, netlist, folder = run.signoff_files()
    amplitude, gain, offset, output = {}, {}, {}, {}
    for temp in (COLD_C, HOT_C):
        tag = f"temp_{temp:+.0f}"
        deck = run.deck_from_bench(PREAMP_BENCH, header, netlist, folder / tag, temp_c=temp)
        log = run.run_deck(deck, folder / tag, timeout_s=1800)
        preamp = measure.parse_figures(log, PREAMP_FIGURES)

        levels = {"first": preamp["first_mv"] / 1000, "second": preamp["second_mv"] / 1000,
                  "common": preamp["common_mv"] / 1000}
        place = folder / f"filter_{tag}"
        deck = run.deck_from_bench(FILTER_BENCH, header, netlist, place, temp_c=temp, params=levels)
        filter_run = measure.parse_figures(run.run_deck(deck, place, timeout_s=600), FILTER_FIGURES)
        same_draw(preamp, filter_run)

        amplitude[temp] = preamp["amplitude_mv"]
        offset[temp] = filter_run["filter_zero_mv"]
        output[temp], gain[temp] = filter_output_mv(preamp["first_mv"], preamp["second_mv"],
                                                    filter_run["filter_first_mv"],
                                                    filter_run["filter_second_mv"], offset[temp])
    print(f"filter_r2_ohm = {preamp['filter_r2_ohm']:.6g}")
    print(f"amplitude_mv_m40 = {amplitude[COLD_C]:.5f}")
    print(f"amplitude_mv_125 = {amplitude[HOT_C]:.5f}")
    print(f"filter_gain_m40 = {gain[COLD_C]:.6f}")
    print(f"filter_gain_125 = {gain[HOT_C]:.6f}")
    print(f"filter_offset_mv_m40 = {offset[COLD_C]:.5f}")
    print(f"filter_offset_mv_125 = {offset[HOT_C]:.5f}")
    print(f"output_mv_m40 = {output[COLD_C]:.5f}")
    print(f"output_mv_125 = {output[HOT_C]:.5f}")
    print(f"preamp_slope_mv_per_k = {slope_mv_per_k(amplitude[COLD_C], amplitude[HOT_C]):.6f}")
    print(f"slope_mv_per_k = {slope_mv_per_k(output[COLD_C], output[HOT_C]):.6f}")


if __name__ == "__main__":
    sys.exit(main())
