"""Output 100 us after a 3.6 mV step, against a second run with the step in place from power-up."""

import concurrent.futures
import sys

from isoblank import measure, run

BENCH = "benches/step.sp"
STEP_V = 3.6e-3
STEP_TIME = 170e-6
WINDOW = (270e-6, 270e-6 + 20 * 476.19e-9)
FIGURES = ["before_mv_1", "before_mv_2", "before_mv_3", "dvbe_before_mv",
           "end_mv_1", "end_mv_2", "end_mv_3", "dvbe_end_mv"]


def step_run(step_time, header, netlist, place):
    deck = run.deck_from_bench(BENCH, header, netlist, place, params={"step_time": step_time})
    log = run.run_deck(deck, place, timeout_s=5400)
    return measure.parse_figures(log, FIGURES), measure.read_waveform(place / "output.txt")


def main():
    header, netlist, folder = run.signoff_files()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        late = pool.submit(step_run, f"{STEP_TIME:g}", header, netlist, folder / "late")
        static = pool.submit(step_run, "1n", header, netlist, folder / "static")
        (late_figures, late_wave), (static_figures, static_wave) = late.result(), static.result()

    slope = measure.ptat_slope_volts_per_k()
    error_v = measure.worst_difference(late_wave, static_wave, *WINDOW)
    # the late run's step, from its settled value before it, and the static run's output
    before_mv = late_figures["before_mv_3"]
    ratio_before = before_mv / late_figures["dvbe_before_mv"]
    incremental = (static_figures["end_mv_3"] - before_mv) / (STEP_V * 1e3)
    print(f"error_signed_k = {error_v / slope:.4f}")
    print(f"error_k = {abs(error_v) / slope:.4f}")
    print(f"step_mv = {static_figures['end_mv_3'] - before_mv:.4f}")
    print(f"ratio_before = {ratio_before:.5f}")
    print(f"incremental_gain = {incremental:.5f}")
    print(f"before_unsettled_k = {measure.unsettled_k(late_figures, prefix='before_mv'):.5f}")
    print(f"unsettled_k = {measure.unsettled_k(static_figures, prefix='end_mv'):.5f}")


if __name__ == "__main__":
    sys.exit(main())
