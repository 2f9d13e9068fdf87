"""Output shift under a supply ripple locked to the clock, on transistors and in the model."""

import concurrent.futures
import sys

from isoblank import measure, run
from model import response, supply

BENCH = "benches/function.sp"
PATH = "benches/ripple_path.sp"
ONESHOT = "benches/ripple_oneshot.sp"
CLOCK_HZ = 1 / 476.19e-9
RIPPLE_V = 0.05
SQUARE_DUTY = 0.3
# the fixture's square has 1 ns edges
EDGE_S = 1e-9
PARTS = {0: "all", 1: "bias_mirror", 2: "core", 3: "driver_levels", 4: "filter"}
PATH_FIGURES = ["filter_gain", "output", "share"]
WIDTHS = ["td_ph1_ns", "td_ph2_ns"]


def block_run(bench, header, netlist, place, names, params=None):
    deck = run.deck_from_bench(bench, header, netlist, place, params=params)
    log = run.run_deck(deck, place, timeout_s=1800)
    return measure.parse_figures(log, names)


def supply_paths(header, netlist, folder, pool):
    """H_1 and H_2 of every part, and the filter's gain, the output and the blanking share."""
    jobs = {(part, phase): pool.submit(block_run, PATH, header, netlist,
                                       folder / f"path_{PARTS[part]}_{phase}", PATH_FIGURES,
                                       params={"phase": str(phase), "part": str(part)})
            for part in PARTS for phase in (1, 2)}
    figures = {key: job.result() for key, job in jobs.items()}
    paths = {}
    for part in PARTS:
        lines = []
        for phase in (1, 2):
            place = folder / f"path_{PARTS[part]}_{phase}" / "ripple_path.txt"
            lines.append(supply.path_lines(*response.read_ac_response(place), CLOCK_HZ))
        paths[part] = tuple(lines)
    # The filter's gain and the blanking share do not depend on the phase or the part. The static
    # phases' gains from the sense lines differ by a few tenths of a percent, so the output is
    # their mean.
    for name in ("filter_gain", "share"):
        values = [values[name] for values in figures.values()]
        if max(values) - min(values) > 1e-3 * abs(values[0]):
            raise ValueError(f"{name} differs between the path runs: {min(values):g} to {max(values):g}")
    levels = dict(figures[(0, 1)])
    levels["output"] = 0.5 * (figures[(0, 1)]["output"] + figures[(0, 2)]["output"])
    return paths, levels


def main():
    header, netlist, folder = run.signoff_files()
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        quiet_widths = pool.submit(block_run, ONESHOT, header, netlist, folder / "oneshot_quiet", WIDTHS)
        paths, levels = supply_paths(header, netlist, folder, pool)
        quiet_widths = quiet_widths.result()
    t_d1, t_d2 = (quiet_widths[name] * 1e-9 for name in WIDTHS)
    timing = (levels["filter_gain"], CLOCK_HZ, t_d1, t_d2)
    harmonics = len(paths[0][0])
    lead = round(supply.worst_sine_lead_deg(*paths[0], *timing), 2)
    cases = {
        "sine": ({"ripple": f"{RIPPLE_V:g}", "ripple_phase": f"{lead:.2f}", "ripple_duty": "0"},
                 supply.sine_lines(RIPPLE_V, lead, harmonics)),
        "square": ({"ripple": f"{RIPPLE_V:g}", "ripple_phase": "0", "ripple_duty": f"{SQUARE_DUTY:g}"},
                   supply.square_lines(2 * RIPPLE_V, SQUARE_DUTY, 0.0, EDGE_S, CLOCK_HZ, harmonics)),
    }

    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        widths = {name: pool.submit(block_run, ONESHOT, header, netlist, folder / f"oneshot_{name}",
                                    WIDTHS, params=params)
                  for name, (params, _) in cases.items()}
        widths = {name: job.result() for name, job in widths.items()}

    model_v = {}
    print(f"sine_lead_deg = {lead:.2f}")
    print(f"filter_gain = {levels['filter_gain']:.5g}")
    for name, (_, lines) in cases.items():
        for part, label in PARTS.items():
            shift = supply.output_shift_v(lines, *paths[part], *timing)
            print(f"{name}_{label}_uv = {shift * 1e6:.2f}")
        deadband = supply.deadband_shift_v(levels["output"], levels["share"],
                                           [quiet_widths[width] * 1e-9 for width in WIDTHS],
                                           [widths[name][width] * 1e-9 for width in WIDTHS], CLOCK_HZ)
        print(f"{name}_deadband_uv = {deadband * 1e6:.2f}")
        model_v[name] = supply.output_shift_v(lines, *paths[0], *timing) + deadband

    runs = {"quiet": {"ripple": "0"}, **{name: params for name, (params, _) in cases.items()}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=3) as pool:
        jobs = {name: pool.submit(run.channel_reading, BENCH, header, netlist, folder / name,
                                  params=params)
                for name, params in runs.items()}
        readings = {name: job.result() for name, job in jobs.items()}

    quiet = readings["quiet"]["vout_mv"]
    excess, ratios = [], []
    for name in cases:
        transistors_v = (readings[name]["vout_mv"] - quiet) * 1e-3
        print(f"{name}_shift_uv = {transistors_v * 1e6:.2f}")
        print(f"{name}_model_uv = {model_v[name] * 1e6:.2f}")
        dvbe_uv = (readings[name]["dvbe_mv"] - readings["quiet"]["dvbe_mv"]) * 1e3
        print(f"{name}_dvbe_shift_uv = {dvbe_uv:.3f}")
        excess.append(supply.agreement_excess_v(model_v[name], transistors_v))
        ratios.append(supply.agreement_ratio(model_v[name], transistors_v))
    shift = max(measure.shift_k(quiet, readings[name]["vout_mv"]) for name in cases)
    print(f"shift_k = {shift:.5f}")
    print(f"unsettled_k = {max(measure.unsettled_k(reading) for reading in readings.values()):.5f}")
    print(f"model_ripple_error_uv = {max(excess) * 1e6:.2f}")
    print(f"model_ripple_ratio = {max(ratios):.4f}")


if __name__ == "__main__":
    sys.exit(main())
