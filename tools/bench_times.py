"""Time of each bench in a signoff run, from the start and end of its runs' own files.

signoff's report gives a time for each check but not for each bench, so each run folder under
spec/BENCH/ is timed from its command file (run.log.cmd for a deck, command.log.cmd for a command
bench, written when the run starts) to the newest file in it (the log written as it ends). The busy time adds up every run's length; the span runs from the
bench's first start to its last end.
"""

import pathlib
import sys


def run_times(spec_folder):
    """{bench: [(start, end), ...]} from spec_folder/BENCH/RUN/ folders."""
    benches = {}
    for bench in sorted(p for p in pathlib.Path(spec_folder).iterdir() if p.is_dir()):
        runs = []
        for folder in sorted(p for p in bench.iterdir() if p.is_dir()):
            commands = [folder / name for name in ("run.log.cmd", "command.log.cmd")
                        if (folder / name).is_file()]
            if len(commands) != 1:
                raise ValueError(f"{folder} has no single run.log.cmd or command.log.cmd")
            command = commands[0]
            files = [p for p in folder.rglob("*") if p.is_file()]
            start = command.stat().st_mtime
            end = max(p.stat().st_mtime for p in files)
            runs.append((start, end))
        if not runs:
            raise ValueError(f"{bench} has no run folder")
        benches[bench.name] = runs
    if not benches:
        raise ValueError(f"{spec_folder} has no bench")
    return benches


def summary(benches):
    """Rows of bench, runs, busy minutes, span minutes and longest run's minutes, longest busy first."""
    rows = []
    for name, runs in benches.items():
        lengths = [end - start for start, end in runs]
        span = max(end for _, end in runs) - min(start for start, _ in runs)
        rows.append((name, len(runs), sum(lengths) / 60, span / 60, max(lengths) / 60))
    return sorted(rows, key=lambda row: (-row[2], row[0]))


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: bench_times.py build/signoff/NAME")
    spec = pathlib.Path(argv[1]) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"missing {spec}")
    print(f"{'bench':<24} {'runs':>5} {'busy min':>9} {'span min':>9} {'longest':>8}")
    for name, count, busy, span, longest in summary(run_times(spec)):
        print(f"{name:<24} {count:>5} {busy:>9.1f} {span:>9.1f} {longest:>8.1f}")


if __name__ == "__main__":
    main(sys.argv)
