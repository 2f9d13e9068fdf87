"""Output 100 us after a 3.6 mV step, against a second run with the step in place from power-up."""

import concurrent.futures
import sys

from isoblank import measure, run

BENCH = "benches/step.sp"
STEP_TIME = 130e-6
CHOPPING_PERIOD = 20 * 476.19e-9
WINDOW = (STEP_TIME + 100e-6, STEP_TIME + 100e-6 + CHOPPING_PERIOD)
FIGURES = ["end_mv_1", "end_mv_2", "end_mv_3", "dvbe_end_mv"]


def step_run(step_time, header, netlist, place):
    deck = run.deck_from_bench(BENCH, header, netlist, place, params={"step_time": step_time})
    log = run.run_deck(deck, place, timeout_s=5400)
    return measure.parse_figures(log, FIGURES), measure.read_waveform(place / "output.txt")


def main():
    header, netlist, folder = run.signoff_files()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        late = pool.submit(step_run, f"{STEP_TIME:g}", header, netlist, folder / "late")
        static = pool.submit(step_run, "1n", header, netlist, folder / "static")
        (_, late_wave), (static_figures, static_wave) = late.result(), static.result()

    # The late step comes while the power-up's last tail is still there. Both runs carry that tail,
    # the static run's 3.6 mV larger, so it cancels in the difference but for a 7% share.
    error_v = measure.worst_difference(late_wave, static_wave, *WINDOW)
    slope = measure.ptat_slope_volts_per_k()
    print(f"error_signed_k = {error_v / slope:.4f}")
    print(f"error_k = {abs(error_v) / slope:.4f}")
    print(f"unsettled_k = {measure.unsettled_k(static_figures, prefix='end_mv'):.5f}")


if __name__ == "__main__":
    sys.exit(main())
