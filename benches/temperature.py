"""Whole channel at -40, 27, 85 and 125 C, and its error after the two-point fit."""

import concurrent.futures
import sys

from isoblank import measure, run

TEMPS_C = (-40.0, 27.0, 85.0, 125.0)
BENCH = "benches/function.sp"


def reading_at(temp_c, header, netlist, folder):
    place = folder / f"temp_{temp_c:+.0f}"
    return run.channel_reading(BENCH, header, netlist, place, temp_c=temp_c)


def main():
    header, netlist, folder = run.signoff_files()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {temp: pool.submit(reading_at, temp, header, netlist, folder) for temp in TEMPS_C}
        readings = {temp: job.result() for temp, job in jobs.items()}
    outputs = {temp: readings[temp]["vout_mv"] * 1e-3 for temp in TEMPS_C}
    errors = measure.two_point_errors_k(outputs)

    # the pair's part from delta-VBE at the sense lines, the electronics' part from their gain
    pair = measure.two_point_errors_k({t: readings[t]["dvbe_mv"] * 1e-3 for t in TEMPS_C})
    gains = {t: readings[t]["vout_mv"] / readings[t]["dvbe_mv"] for t in TEMPS_C}
    electronics = measure.factor_fit_error_k(gains)
    unsettled = {t: measure.unsettled_k(readings[t]) for t in TEMPS_C}

    for temp in TEMPS_C:
        tag = measure.temperature_tag(temp)
        print(f"vout_mv_{tag} = {readings[temp]['vout_mv']:.4f}")
        print(f"dvbe_mv_{tag} = {readings[temp]['dvbe_mv']:.5f}")
        print(f"gain_{tag} = {gains[temp]:.6f}")
        print(f"unsettled_{tag}_k = {unsettled[temp]:.5f}")
    print(f"error_27_k = {errors[27.0]:.4f}")
    print(f"error_85_k = {errors[85.0]:.4f}")
    print(f"pair_27_k = {pair[27.0]:.4f}")
    print(f"pair_85_k = {pair[85.0]:.4f}")
    print(f"electronics_k = {electronics:.4f}")
    print(f"error_k = {abs(measure.worst_abs(errors.values())):.4f}")
    print(f"unsettled_k = {max(unsettled.values()):.5f}")


if __name__ == "__main__":
    sys.exit(main())
