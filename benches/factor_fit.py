"""Fit error that each named gain factor's drift alone leaves, from a deck's run.log."""

import os
import pathlib
import sys

from isoblank import measure

TEMPS_C = measure.FIT_TEMPS_C + measure.CHECK_TEMPS_C


def fit_errors(log_text, names):
    errors = {}
    for name in names:
        wanted = {temp: f"{name}_{measure.temperature_tag(temp)}" for temp in TEMPS_C}
        figures = measure.parse_figures(log_text, list(wanted.values()))
        factors = {temp: figures[figure] for temp, figure in wanted.items()}
        errors[name] = measure.factor_fit_error_k(factors)
    return errors


def main(names):
    if not names:
        raise SystemExit("name at least one factor")
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}")
    for name, error in fit_errors(log.read_text(), names).items():
        print(f"{name}_fit_k = {abs(error):.4f}")
        print(f"{name}_fit_signed_k = {error:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
