"""Records too long for CI: the output from -40 to 125 C, the noise spectrum and the converter residue.

Run after `signoff sim signoff/isoblank.toml model --corner tt`, from the project's root:
python3 -m model.records build/signoff/isoblank.sim.model doc/records
"""

import concurrent.futures
import json
import pathlib
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import channel_model  # noqa: E402

from isoblank import measure  # noqa: E402
from model import channel, noise, residue, response  # noqa: E402

CURVE_TEMPS_C = numpy.arange(-40.0, 126.0, 5.0)
BLOCK_TEMPS_C = (-40.0, 27.0, 85.0, 125.0)
HEADER = "# written by model/records.py from the model bench's block runs; do not edit\n"

# converter ripple: a triangle of 50 mV peak at the clock, whose harmonics fall as 1/k^2
RIPPLE_PEAK_V = 50e-3
CONVERTER_HARMONICS = 476
WIDTH_DIFFERENCES_NS = (0.0, 0.1, 0.5, 1.0, 2.0, 5.0)


def run_files(folder):
    """The header and netlist of the model bench's run, and the run's own folder."""
    headers = sorted(pathlib.Path(folder).rglob("header.spice"))
    if not headers:
        raise SystemExit(f"no header.spice under {folder}: run the model bench first")
    place = headers[0].parent
    netlist = place / "cells.spice"
    if not netlist.is_file():
        raise SystemExit(f"missing {netlist}")
    return headers[0], netlist, place


def frontend_at(temp_c, header, netlist, place):
    figures = channel_model.block_run(f"{channel_model.DECKS}/frontend.sp", header, netlist,
                                      place / f"frontend_{temp_c:+.0f}", ["dvbe_uv"], temp_c=temp_c)
    return figures["dvbe_uv"] * 1e-6


def electronics_at(temp_c, header, netlist, place):
    factors, _ = channel_model.measure_blocks(header, netlist, place / f"blocks_{temp_c:+.0f}", temp_c)
    return channel.preamp_gain(factors) * channel.filter_gain(factors)


def temperature_curve(header, netlist, place):
    """Output and error after the two-point fit every 5 K, from the front end at each temperature
    and the electronics' gain at four temperatures, interpolated by the cubic through them."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        gains = list(pool.map(lambda t: electronics_at(t, header, netlist, place), BLOCK_TEMPS_C))
        dvbe = list(pool.map(lambda t: frontend_at(t, header, netlist, place), CURVE_TEMPS_C))
    cubic = numpy.polyfit(BLOCK_TEMPS_C, gains, 3)
    output = numpy.array(dvbe) * numpy.polyval(cubic, CURVE_TEMPS_C)
    errors = measure.fit_errors_k(dict(zip(CURVE_TEMPS_C.tolist(), output.tolist())))
    return numpy.column_stack([CURVE_TEMPS_C, 1e3 * numpy.array(dvbe), output / numpy.array(dvbe),
                               1e3 * output, [errors[t] for t in CURVE_TEMPS_C.tolist()]])


def noise_spectrum(place, factors):
    frontend, preamp, filter_own, filter_response, _ = channel_model.spectra(place)
    f = noise.log_grid(1.0, 1e6, 20)
    parts = channel.output_noise_psd(f, factors, frontend, preamp, filter_own, filter_response)
    total = sum(parts.values())
    kelvin = numpy.sqrt(total) * (27.0 + 273.15) / channel.output_v(factors)
    return numpy.column_stack([f, *(1e9 * numpy.sqrt(parts[name]) for name in
                                    ("frontend", "preamp", "filter")),
                               1e9 * numpy.sqrt(total), 1e3 * kelvin])


def converter_residue(place, factors):
    """DC at the output against the converter's phase, for several deadband width differences."""
    _, _, _, filter_response, supply_path = channel_model.spectra(place)
    harmonics = numpy.arange(1, CONVERTER_HARMONICS + 1)
    lines = harmonics * channel_model.CLOCK_HZ
    inside = lines <= supply_path[0][-1]
    lines, harmonics = lines[inside], harmonics[inside]
    amplitudes = RIPPLE_PEAK_V * 8 / (numpy.pi**2 * harmonics**2) * (harmonics % 2)
    at_preamp = amplitudes * response.response_at(*supply_path, lines)
    gain_after = channel.filter_gain(factors) / response.response_at(
        *filter_response, numpy.array([filter_response[0][0]]))[0]
    at_filter = channel_model.response_function(*filter_response)
    rows = []
    mean_width = 0.5 * (factors.deadband_after_ph1_s + factors.deadband_after_ph2_s)
    for difference in WIDTH_DIFFERENCES_NS:
        t_d1 = mean_width + 0.5e-9 * difference
        t_d2 = mean_width - 0.5e-9 * difference
        phases, dc = residue.residue_against_phase(
            lines, at_preamp, factors.f_chop, t_d1, t_d2,
            lambda f: gain_after * at_filter(f), harmonics=20 * CONVERTER_HARMONICS + 20)
        rows += [(difference, phase, 1e6 * value, value * channel.kelvin_per_volt())
                 for phase, value in zip(phases, dc)]
    return numpy.array(rows)


def write(path, columns, table, formats):
    with open(path, "w") as out:
        out.write(HEADER)
        out.write(",".join(columns) + "\n")
        for row in table:
            out.write(",".join(format(value, spec) for value, spec in zip(row, formats)) + "\n")


def main(folder, target):
    header, netlist, place = run_files(folder)
    factors = channel.Factors(**json.loads((place / "factors.json").read_text()))
    target = pathlib.Path(target)
    target.mkdir(parents=True, exist_ok=True)

    write(target / "noise_spectrum.csv",
          ["frequency_hz", "frontend_nv_rthz", "preamp_nv_rthz", "filter_nv_rthz", "total_nv_rthz",
           "total_mk_rthz"], noise_spectrum(place, factors), [".4g"] * 6)
    write(target / "converter_residue.csv",
          ["width_difference_ns", "converter_phase_deg", "output_uv", "output_k"],
          converter_residue(place, factors), [".2f", ".1f", ".5g", ".5g"])
    write(target / "temperature_curve.csv",
          ["temp_c", "dvbe_mv", "electronics_gain", "output_mv", "error_after_fit_k"],
          temperature_curve(header, netlist, place), [".0f", ".5f", ".6f", ".4f", ".4f"])


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m model.records RUN_FOLDER TARGET_FOLDER")
    sys.exit(main(sys.argv[1], sys.argv[2]))
