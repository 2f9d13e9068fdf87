"""How far a reading is from its settled value, from three successive chopping-period averages."""

import os
import pathlib
import sys

from isoblank import measure


def main():
    log = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file():
        raise SystemExit(f"missing {log}")
    figures = measure.parse_figures(log.read_text(), measure.SETTLING_AVERAGES)
    print(f"unsettled_k = {measure.unsettled_k(figures):.5f}")


if __name__ == "__main__":
    sys.exit(main())
