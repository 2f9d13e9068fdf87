"""Timing logic in Icarus: the self-checking bench and the reset test."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path.cwd()
DESIGN = "rtl/timing.sv"
# top module, its file and the count that it prints last
BENCHES = (
    ("timing_bench", "benches/logic/timing_bench.sv", "failures"),
    ("timing_reset", "benches/logic/timing_reset.sv", "unknowns"),
)
TIMEOUT_S = 600


def read_count(text, name):
    """The one `name = N` line of a bench's output, as a count; anything else raises ValueError."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
    if not lines:
        raise ValueError(f"no {name} line")
    if len(lines) > 1:
        raise ValueError(f"{len(lines)} {name} lines")
    match = re.fullmatch(rf"\s*{name} = (\d+)\s*", lines[0])
    if not match:
        raise ValueError(f"garbled line: {lines[0].strip()}")
    return int(match.group(1))


def run_bench(top, bench, folder):
    """Compiles the design with one bench and runs it; returns vvp's output, or raises RuntimeError."""
    image = folder / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top, DESIGN, bench],
        cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    (folder / f"{top}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.is_file():
        raise RuntimeError(f"{top} did not compile:\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                         timeout=TIMEOUT_S)
    (folder / f"{top}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise RuntimeError(f"{top} failed in vvp with exit code {ran.returncode}:\n{ran.stderr}")
    return ran.stdout


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("SIGNOFF_DIR is not set; this bench runs under signoff")
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    counts = {}
    for top, bench, name in BENCHES:
        try:
            output = run_bench(top, bench, folder)
            counts[name] = read_count(output, name)
        except (RuntimeError, ValueError, subprocess.TimeoutExpired) as error:
            raise SystemExit(f"{top}: {error}")
        for line in output.splitlines():
            if line.startswith(("FAIL", "UNKNOWN")):
                print(f"{top}: {line}")
    for name, count in counts.items():
        print(f"{name} = {count}")


if __name__ == "__main__":
    sys.exit(main())
