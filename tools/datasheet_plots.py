"""The datasheet's plots, from a signoff run of signoff/isoblank.toml and the model's records.

python3 tools/datasheet_plots.py RUN_FOLDER RECORDS_FOLDER TARGET_FOLDER "run name"
"""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from isoblank import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
TEMPS_C = (-40.0, 27.0, 85.0, 125.0)
STEP_TIME = 170e-6
SIZE = (6.4, 3.4)


def footer(figure, source):
    figure.text(0.01, 0.01, f"tools/datasheet_plots.py, from {source}", fontsize=6, color="gray")


def read_records(path):
    with open(path) as handle:
        rows = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(rows))
    if not table:
        raise SystemExit(f"no rows in {path}")
    return {name: numpy.array([float(row[name]) for row in table]) for name in table[0]}


def temperature(run, records, target, run_name):
    figure, (output_axis, error_axis) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        log = (run / "spec" / "temperature" / corner / "command.log").read_text()
        names = [f"vout_mv_{measure.temperature_tag(t)}" for t in TEMPS_C]
        figures = measure.parse_figures(log, names)
        outputs = {t: figures[name] * 1e-3 for t, name in zip(TEMPS_C, names)}
        errors = measure.two_point_errors_k(outputs)
        output_axis.plot(TEMPS_C, [1e3 * outputs[t] for t in TEMPS_C], "o-", label=corner)
        error_axis.plot([27, 85], [errors[27.0], errors[85.0]], "o", label=corner)
    curve = read_records(records / "temperature_curve.csv")
    error_axis.plot(curve["temp_c"], curve["error_after_fit_k"], "k-", lw=0.8, label="model, tt")
    output_axis.set(xlabel="temperature (C)", ylabel="OUTP - OUTN (mV)")
    error_axis.set(xlabel="temperature (C)", ylabel="error after fit (K)", ylim=(-0.5, 0.5))
    error_axis.axhspan(-0.5, 0.5, color="0.93", zorder=0)
    output_axis.legend(fontsize=7)
    error_axis.legend(fontsize=7)
    footer(figure, f"{run_name} (temperature bench, extracted core) and the model's record")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target / "datasheet_temperature.png", dpi=100)


def step(run, target, run_name):
    late = measure.read_waveform(run / "spec" / "step" / "tt" / "late" / "output.txt")
    static = measure.read_waveform(run / "spec" / "step" / "tt" / "static" / "output.txt")
    times = numpy.linspace(STEP_TIME - 20e-6, STEP_TIME + 110e-6, 2000)
    late_v = numpy.interp(times, *late)
    static_v = numpy.interp(times, *static)
    slope = measure.ptat_slope_volts_per_k()
    figure, (output_axis, error_axis) = plt.subplots(1, 2, figsize=SIZE)
    output_axis.plot(1e6 * (times - STEP_TIME), 1e3 * late_v, lw=0.8)
    output_axis.set(xlabel="time after the step (us)", ylabel="OUTP - OUTN (mV)")
    error_axis.plot(1e6 * (times - STEP_TIME), (late_v - static_v) / slope, lw=0.8)
    error_axis.axhspan(-0.25, 0.25, color="0.93", zorder=0)
    error_axis.axvline(100, color="gray", lw=0.6)
    error_axis.set(xlabel="time after the step (us)", ylabel="error (K)", ylim=(-3, 1))
    footer(figure, f"{run_name} (step bench at tt, extracted core)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target / "datasheet_step.png", dpi=100)


def noise(records, target):
    spectrum = read_records(records / "noise_spectrum.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for name in ("frontend", "preamp", "filter", "total"):
        axis.loglog(spectrum["frequency_hz"], spectrum[f"{name}_nv_rthz"], label=name)
    axis.axvspan(10, 10e3, color="0.93", zorder=0)
    axis.set(xlabel="frequency (Hz)", ylabel="output noise (nV/rtHz)")
    axis.legend(fontsize=7)
    footer(figure, "the model's noise record at tt (.noise of each block, folded)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target / "datasheet_noise.png", dpi=100)


def residue(records, target):
    table = read_records(records / "converter_residue.csv")
    figure, axis = plt.subplots(figsize=SIZE)
    for difference in numpy.unique(table["width_difference_ns"]):
        rows = table["width_difference_ns"] == difference
        axis.plot(table["converter_phase_deg"][rows], 1e3 * table["output_k"][rows],
                  label=f"{difference:g} ns")
    axis.set(xlabel="converter phase (deg)", ylabel="output shift (mK)")
    axis.legend(title="t_d1 - t_d2", fontsize=7, title_fontsize=7)
    footer(figure, "the model's converter-residue record at tt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(target / "datasheet_residue.png", dpi=100)


def main(run, records, target, run_name):
    run, records, target = pathlib.Path(run), pathlib.Path(records), pathlib.Path(target)
    temperature(run, records, target, run_name)
    step(run, target, run_name)
    noise(records, target)
    residue(records, target)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    sys.exit(main(*sys.argv[1:]))
