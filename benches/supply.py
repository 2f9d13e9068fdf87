"""Settled output at both ends of the supply range, with the corner's process and temperature held."""

import concurrent.futures
import sys

from isoblank import measure, run

BENCH = "benches/function.sp"
SUPPLIES_V = (1.62, 1.98)


def reading_at(supply_v, header, netlist, folder):
    place = folder / f"vdd_{supply_v:.2f}".replace(".", "v")
    return run.channel_reading(BENCH, header, netlist, place, params={"vdd": f"{supply_v:g}"})


def main():
    header, netlist, folder = run.signoff_files()
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(SUPPLIES_V)) as pool:
        jobs = {supply: pool.submit(reading_at, supply, header, netlist, folder) for supply in SUPPLIES_V}
        readings = {supply: job.result() for supply, job in jobs.items()}
    low, high = (readings[supply] for supply in SUPPLIES_V)
    print(f"vout_mv_1v62 = {low['vout_mv']:.4f}")
    print(f"vout_mv_1v98 = {high['vout_mv']:.4f}")
    print(f"shift_uv = {1000 * (high['vout_mv'] - low['vout_mv']):.2f}")
    print(f"shift_k = {measure.shift_k(low['vout_mv'], high['vout_mv']):.5f}")
    print(f"unsettled_k = {max(measure.unsettled_k(low), measure.unsettled_k(high)):.5f}")


if __name__ == "__main__":
    sys.exit(main())
