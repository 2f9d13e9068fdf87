"""Runs ngspice decks built from a bench deck, for the command benches."""

import os
import pathlib
import re
import subprocess

from isoblank import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"


def signoff_files():
    """Header, netlist and run folder that signoff hands a command bench."""
    try:
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise SystemExit(f"not run by signoff: {missing} is not set")
    for path in (header, netlist):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    return header, netlist, folder


def top_level(folder):
    """The hand-written levels with $ROOT filled in, as signoff does for a plain deck."""
    local = folder / "spice"
    local.mkdir(parents=True, exist_ok=True)
    for source in (ROOT / "spice").glob("*.spice"):
        text = source.read_text().replace("$ROOT", str(ROOT))
        text = text.replace(".include spice/", f".include {local}/")
        (local / source.name).write_text(text)
    return local


def deck_from_bench(bench, header, netlist, folder, temp_c=None, params=None):
    """A runnable deck: the bench deck under signoff's header and netlist, at temp_c if given.

    params are set again just before the control block, where they override the bench's own,
    because ngspice keeps the last definition of a parameter.
    """
    lines = pathlib.Path(bench).read_text().splitlines()
    header_text = pathlib.Path(header).read_text()
    if temp_c is not None:
        header_text, count = re.subn(r"(?m)^\.temp .*$", f".temp {temp_c:g}", header_text)
        if count != 1:
            raise ValueError("the header has no single .temp line")
    local = top_level(folder)
    body = [_absolute_include(line, local) for line in lines[1:]]
    if params:
        if ".control" not in body:
            raise ValueError(f"{bench} has no control block to put parameters before")
        at = body.index(".control")
        body[at:at] = [f".param {name}={value}" for name, value in params.items()]
    return "\n".join([lines[0], header_text, f".include {netlist}", *body, ""])


def _absolute_include(line, local):
    """An include of the project's own files, made absolute for a run in another folder."""
    if not line.startswith(".include "):
        return line
    path = line.split(None, 1)[1].strip()
    if path.startswith("spice/"):
        return f".include {local}/{path[len('spice/'):]}"
    if not path.startswith("/"):
        return f".include {ROOT / path}"
    return line


def run_deck(text, folder, timeout_s):
    """Runs one deck in its own folder; returns ngspice's output, or raises on any failure."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=timeout_s)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder} (exit {result.returncode})")
    for marker in ("Error:", "error:", "failed!", "doAnalyses: TRAN"):
        if marker in log:
            raise RuntimeError(f"ngspice reported '{marker}' in {folder}/run.log")
    return log


READING = ["vout_mv", "dvbe_mv", *measure.SETTLING_AVERAGES]


def channel_reading(bench, header, netlist, folder, temp_c=None, params=None, timeout_s=5400):
    """One whole-channel run's figures: its output and delta-VBE, and its last three averages."""
    deck = deck_from_bench(bench, header, netlist, folder, temp_c=temp_c, params=params)
    log = run_deck(deck, folder, timeout_s=timeout_s)
    return measure.parse_figures(log, READING)
