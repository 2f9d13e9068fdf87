"""Fit error that the drift of t_d alone leaves, as the filter's T network passes it to the output."""

import os
import pathlib
import sys

from isoblank import measure

TEMPS_C = measure.FIT_TEMPS_C + measure.CHECK_TEMPS_C


def main():
    # The one-shot bench simulates no filter, so its input network is read from the filter's netlist.
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    netlist = pathlib.Path("build/cells/filter.spice")
    for path in (log, netlist):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    names = {temp: f"td_ns_{measure.temperature_tag(temp)}" for temp in TEMPS_C}
    figures = measure.parse_figures(log.read_text(), list(names.values()))
    cells = netlist.read_text()
    # R1 and R4 have the same width and sheet, so their lengths give the share
    r1 = measure.resistor_length_um(cells, "R1P")
    r4 = measure.resistor_length_um(cells, "R4P")
    share = r1 / (r1 + r4)
    factors = measure.blanking_factors({t: figures[n] for t, n in names.items()}, share)
    error = measure.factor_fit_error_k(factors)
    print(f"blanking_share = {share:.4f}")
    print(f"deadband_fit_k = {abs(error):.4f}")
    print(f"deadband_fit_signed_k = {error:.4f}")


if __name__ == "__main__":
    sys.exit(main())
