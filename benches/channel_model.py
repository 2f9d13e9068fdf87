"""The model's parameters from block runs, its noise estimate and its agreement with the channel."""

import concurrent.futures
import dataclasses
import json
import math
import os
import pathlib
import sys

import numpy

from isoblank import measure, run
from model import capacitors, channel, noise, residue, response, window

DECKS = "benches/model"
LOOP_PREAMP = "benches/loop_preamp.sp"
LOOP_FILTER = "benches/loop_filter.sp"
CHANNEL_FIGURES = ["vout_mv", "dvbe_mv", "dvbe_sampled_mv", "preamp_mv", *measure.SETTLING_AVERAGES]
PREAMP_SAMPLES = 7
RIPPLE_V = 50e-3
CLOCK_HZ = 2.1e6


def block_run(bench, header, netlist, place, names, params=None, temp_c=None):
    deck = run.deck_from_bench(bench, header, netlist, place, temp_c=temp_c, params=params)
    log = run.run_deck(deck, place, timeout_s=3600)
    return measure.parse_figures(log, names)


def chopped_gain(figures):
    """Gain of the preamplifier over its chopped input, from the last half periods' samples."""
    samples = [1 + 1e-6 * figures[f"deviation_{j}"] for j in range(1, PREAMP_SAMPLES + 1)]
    return 4 * measure.alternating_limit(samples)[0]


def capacitor_array(header, netlist, folder, temp_c):
    """Cin, Cfb and the plates' capacitance from an .ac run of the core's capacitors at the corner."""
    place = pathlib.Path(folder)
    place.mkdir(parents=True, exist_ok=True)
    array = place / "array.spice"
    array.write_text(capacitors.array_subcircuit(pathlib.Path(netlist).read_text()))
    figures = block_run(f"{DECKS}/capacitors.sp", header, array, place,
                        ["cin_ff", "cfb_ff", "plate_ff"], temp_c=temp_c)
    for name, value in figures.items():
        if value <= 0:
            raise ValueError(f"{name} is not positive: {value:g}")
    return figures


def measure_blocks(header, netlist, folder, temp_c):
    """Every block run that the model takes a parameter from, at temp_c.

    Returns the factors and the figures that are not factors: the demodulator's node capacitances,
    the array's capacitances and the chopped gain without the pulses.
    """
    def block(name, names, params=None, bench=None):
        return block_run(bench or f"{DECKS}/{name}.sp", header, netlist, folder / name, names,
                         params=params, temp_c=temp_c)

    array = capacitor_array(header, netlist, folder / "capacitors", temp_c)

    frontend = block("frontend", ["dvbe_uv", "r_sense1_ohm", "r_sense8_ohm"])
    dvbe = frontend["dvbe_uv"] * 1e-6
    deadband = block("deadband", ["td_ph1_ns", "td_ph2_ns", "pass_delay_ns"])
    width_ns = 0.5 * (deadband["td_ph1_ns"] + deadband["td_ph2_ns"])
    names = [f"deviation_{j}" for j in range(1, PREAMP_SAMPLES + 1)]
    names += ["pass_factor", "load8_na", "load1_na", "blank_share"]
    params = {"level": f"{dvbe:.9g}", "deadband": f"{width_ns:.4f}n",
              "pass_delay": f"{deadband['pass_delay_ns']:.4f}n"}
    # with and without the bias pulses, side by side
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        runs = {pulses: pool.submit(block_run, f"{DECKS}/preamp.sp", header, netlist,
                                    folder / f"preamp_pulses_{pulses}", names,
                                    params={**params, "pulses": str(pulses)}, temp_c=temp_c)
                for pulses in (1, 0)}
        preamp, unpulsed = runs[1].result(), runs[0].result()
    with_pulses, without = chopped_gain(preamp), chopped_gain(unpulsed)
    level = dvbe * with_pulses
    filters = block("filter", ["gain_ph1", "gain_ph2", "share", "r_input_ohm"],
                    params={"level": f"{level:.9g}"})
    node = block("demodulator_node", ["c_input_ff", "c_middle_ff"])
    block("preamp_noise", [])
    # the loop benches sweep their own four temperatures
    tag = measure.temperature_tag(temp_c)
    preamp_loop = block("loop_preamp", [f"preamp_loop_{tag}"], bench=LOOP_PREAMP)[f"preamp_loop_{tag}"]
    filter_loop = block("loop_filter", [f"filter_loop_{tag}"], bench=LOOP_FILTER)[f"filter_loop_{tag}"]
    static_gain = 0.5 * (abs(filters["gain_ph1"]) + abs(filters["gain_ph2"]))
    load_a = 0.5 * (abs(preamp["load8_na"]) + abs(preamp["load1_na"])) * 1e-9
    factors = channel.Factors(
        dvbe_open_v=dvbe,
        sense_resistance_ohm=frontend["r_sense1_ohm"] + frontend["r_sense8_ohm"],
        input_capacitance_f=channel.input_capacitance_f(load_a, dvbe),
        capacitor_ratio=array["cin_ff"] / array["cfb_ff"],
        preamp_loop=preamp_loop,
        pulse_factor=with_pulses / without,
        pass_factor=preamp["pass_factor"],
        filter_resistor_ratio=static_gain / filter_loop,
        filter_loop=filter_loop,
        share=filters["share"],
        input_resistance_ohm=filters["r_input_ohm"],
        blank_share=preamp["blank_share"],
        deadband_after_ph1_s=deadband["td_ph1_ns"] * 1e-9,
        deadband_after_ph2_s=deadband["td_ph2_ns"] * 1e-9,
    )
    return factors, {**node, **array, "chopped_gain": without}


def spectra(folder):
    frontend = channel.Spectrum(*noise.read_noise_spectrum(folder / "frontend" / "frontend_noise.txt"))
    preamp = channel.Spectrum(*noise.read_noise_spectrum(folder / "preamp_noise" / "preamp_noise.txt"))
    filter_own = channel.Spectrum(*noise.read_noise_spectrum(folder / "filter" / "filter_noise.txt"))
    filter_response = response.read_ac_response(folder / "filter" / "filter_response.txt")
    supply_path = response.read_ac_response(folder / "preamp_noise" / "preamp_supply.txt")
    return frontend, preamp, filter_own, filter_response, supply_path


def response_function(frequencies, values):
    """A sampled response as a callable on signed frequencies, held at its first point below it."""
    def at(f):
        f = numpy.atleast_1d(numpy.asarray(f, dtype=float))
        magnitude = numpy.clip(numpy.abs(f), frequencies[0], None)
        value = response.response_at(frequencies, values, magnitude)
        return numpy.where(f < 0, numpy.conj(value), value)
    return at


def converter_residue_v(factors, supply_path, filter_response):
    """DC that the locked ripple's line at the clock leaves at the output through the window's lines."""
    lines = window.demodulation_coefficients(factors.f_chop, factors.deadband_after_ph1_s,
                                             factors.deadband_after_ph2_s, 100)
    at_preamp = RIPPLE_V * response.response_at(*supply_path, numpy.array([CLOCK_HZ]))
    dc_offset, _ = residue.residue(numpy.array([CLOCK_HZ]), at_preamp, lines, factors.f_chop,
                                   response_function(*filter_response))
    return dc_offset


def main():
    header, netlist, folder = run.signoff_files()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not math.isfinite(temp_c):
        raise SystemExit("SIGNOFF_TEMP is not set")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        whole = pool.submit(block_run, f"{DECKS}/channel.sp", header, netlist, folder / "channel",
                            CHANNEL_FIGURES)
        factors, blocks = measure_blocks(header, netlist, folder, temp_c)
        transistors = whole.result()

    (folder / "factors.json").write_text(json.dumps(dataclasses.asdict(factors), indent=1) + "\n")
    frontend, preamp, filter_own, filter_response, supply_path = spectra(folder)
    f = noise.log_grid(10.0, 10e3, 50)
    parts = channel.output_noise_psd(f, factors, frontend, preamp, filter_own, filter_response)
    model_v = channel.output_v(factors)
    noise_k = channel.noise_k_rms(f, parts, model_v, temp_c)
    channel_v = transistors["vout_mv"] * 1e-3
    split = channel.split(factors)
    channel_preamp = transistors["preamp_mv"] / transistors["dvbe_sampled_mv"]
    channel_filter = transistors["vout_mv"] / transistors["preamp_mv"]

    for name in ("dvbe_open_v", "sense_resistance_ohm", "capacitor_ratio", "preamp_loop",
                 "pulse_factor", "pass_factor", "filter_resistor_ratio", "filter_loop", "share",
                 "input_resistance_ohm", "blanked_fraction", "sense_average", "input_network"):
        print(f"{name} = {getattr(factors, name):.7g}")
    print(f"cin_pf = {blocks['cin_ff'] * 1e-3:.6g}")
    print(f"cfb_pf = {blocks['cfb_ff'] * 1e-3:.6g}")
    predicted = channel.chopped_gain(factors)
    error_pct = channel.chopped_gain_error_pct(predicted, blocks["chopped_gain"])
    print(f"chopped_gain_model = {predicted:.6g}")
    print(f"chopped_gain_transistors = {blocks['chopped_gain']:.6g}")
    print(f"chopped_gain_error_pct = {error_pct:.4f}")
    # the plates' capacitance from the emitters' current, and from the array without the switches
    print(f"input_capacitance_pf = {factors.input_capacitance_f * 1e12:.5g}")
    print(f"plate_capacitance_pf = {blocks['plate_ff'] * 1e-3:.5g}")
    # The deadband's share as the demodulator's node capacitances alone would give it. With both
    # demodulator phases off the filter's inputs float, and at some corners its operating point moves
    # so far that the split of the capacitance says nothing, so it is then left out.
    print(f"blank_share = {factors.blank_share:.6g}")
    if min(blocks["c_input_ff"], blocks["c_middle_ff"]) >= 0:
        ratio = (1 - factors.share) * factors.input_network
        estimate = channel.switched_node_share(blocks["c_input_ff"] * 1e-15,
                                               blocks["c_middle_ff"] * 1e-15, ratio, factors.t_pass,
                                               factors.r_ahead)
        print(f"blank_share_from_nodes = {estimate:.6g}")
    else:
        print("node capacitances unusable here: "
              f"{blocks['c_input_ff']:.4g} fF ahead, {blocks['c_middle_ff']:.4g} fF behind")
    print(f"model_output_mv = {model_v * 1e3:.5f}")
    print(f"channel_output_mv = {transistors['vout_mv']:.5f}")
    sampled = factors.dvbe_open_v / (transistors["dvbe_sampled_mv"] * 1e-3) - 1
    print(f"split_sampled_dvbe_pct = {100 * sampled:.4f}")
    print(f"split_sense_average_pct = {100 * (split['dvbe_v'] / (transistors['dvbe_mv'] * 1e-3) - 1):.4f}")
    print(f"split_preamp_pct = {100 * (split['preamp_gain'] / channel_preamp - 1):.4f}")
    print(f"split_filter_pct = {100 * (split['filter_gain'] / channel_filter - 1):.4f}")
    for part, psd in parts.items():
        rms_k = noise.band_rms(f, psd, 10.0, 10e3) * (temp_c + 273.15) / model_v
        print(f"noise_{part}_k_rms = {rms_k:.5f}")
    print(f"converter_residue_uv = {converter_residue_v(factors, supply_path, filter_response) * 1e6:.4f}")
    print(f"channel_unsettled_k = {measure.unsettled_k(transistors):.5f}")
    print(f"noise_k_rms = {noise_k:.5f}")
    print(f"agreement_k = {abs(channel.agreement_k(model_v, channel_v)):.4f}")


if __name__ == "__main__":
    sys.exit(main())
