"""The preamplifier's chopped gain and the bias pulses' share of it, from the preamp_gain deck."""

import os
import pathlib
import sys

from isoblank import measure

TEMPS_C = (-40.0, 27.0, 85.0, 125.0)
SAMPLES = 7


def chopped_gains(log_text):
    """Gain factors over Cin/Cfb at each temperature, with the pulses and without them.

    Run 2i is temperature i with the pulses and run 2i + 1 without. Each run gives its output at
    the end of seven half periods as a deviation from 4 x level in ppm. The outputs' DC error adds
    to one half period and takes from the next, and decays between them, so the last three give
    the gain with that error removed.
    """
    names = [f"deviation_{k}_{j}" for k in range(2 * len(TEMPS_C)) for j in range(1, SAMPLES + 1)]
    figures = measure.parse_figures(log_text, names)
    gains = {}
    for k in range(2 * len(TEMPS_C)):
        samples = [1 + 1e-6 * figures[f"deviation_{k}_{j}"] for j in range(1, SAMPLES + 1)]
        gains[k] = measure.alternating_limit(samples)[0]
    with_pulses = {t: gains[2 * i] for i, t in enumerate(TEMPS_C)}
    without = {t: gains[2 * i + 1] for i, t in enumerate(TEMPS_C)}
    return with_pulses, without


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}")
    with_pulses, without = chopped_gains(log.read_text())
    pulses = {t: with_pulses[t] / without[t] for t in TEMPS_C}
    for temp in TEMPS_C:
        tag = measure.temperature_tag(temp)
        print(f"preamp_gain_{tag} = {with_pulses[temp]:.6f}")
        print(f"preamp_pulse_{tag} = {pulses[temp]:.6f}")
    print(f"preamp_gain_fit_k = {abs(measure.factor_fit_error_k(with_pulses)):.4f}")
    print(f"preamp_pulse_fit_k = {abs(measure.factor_fit_error_k(pulses)):.4f}")


if __name__ == "__main__":
    sys.exit(main())
