"""Output shift under a 50 mV supply ripple locked to the clock, against the same run without it."""

import concurrent.futures
import sys

from isoblank import measure, run

BENCH = "benches/function.sp"
QUIET = {"ripple": "0"}
RIPPLED = {"ripple": "50m"}


def main():
    header, netlist, folder = run.signoff_files()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        quiet = pool.submit(run.channel_reading, BENCH, header, netlist, folder / "quiet", params=QUIET)
        rippled = pool.submit(run.channel_reading, BENCH, header, netlist, folder / "rippled",
                              params=RIPPLED)
        quiet, rippled = quiet.result(), rippled.result()
    shift_mv = rippled["vout_mv"] - quiet["vout_mv"]
    print(f"shift_uv = {1000 * shift_mv:.2f}")
    print(f"shift_k = {abs(shift_mv) * 1e-3 / measure.ptat_slope_volts_per_k():.5f}")
    unsettled = max(measure.unsettled_k(quiet), measure.unsettled_k(rippled))
    print(f"unsettled_k = {unsettled:.5f}")


if __name__ == "__main__":
    sys.exit(main())
