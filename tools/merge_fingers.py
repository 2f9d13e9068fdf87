"""Merges the parallel fingers of an extracted netlist's transistors into one device each.

Magic writes every finger as its own transistor, which makes the whole channel several times slower
to simulate. Fingers with the same gate, bulk, model and size between the same two nets are one
device with nf fingers: their widths and junction areas and perimeters add. Wiring capacitors,
resistors and everything else pass through unchanged.
"""

import re
import sys

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
SUMMED = ("ad", "pd", "as", "ps", "w")


def parse_mos(line):
    """Name, terminals, model and parameters of a transistor line, or None for any other line."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X") or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        key, equals, value = word.partition("=")
        if not equals:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        params[key.lower()] = float(value)
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"no {key} in: {line}")
    if params.get("nf", 1) != 1 or params.get("m", 1) != 1 or params.get("mult", 1) != 1:
        raise ValueError(f"expected a single finger in: {line}")
    return words[0], words[1:5], words[5], params


def merge(text):
    lines = text.splitlines()
    groups = {}
    order = []
    out = []
    for line in lines:
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in an extracted netlist")
        device = parse_mos(line)
        if device is None:
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        # source and drain of a finger are interchangeable; keep them in name order
        if source < drain:
            drain, source = source, drain
            params["ad"], params["as"] = params.get("as", 0.0), params.get("ad", 0.0)
            params["pd"], params["ps"] = params.get("ps", 0.0), params.get("pd", 0.0)
        key = (drain, gate, source, bulk, model, params["w"], params["l"])
        if key not in groups:
            groups[key] = {"name": name, "nf": 0, **{k: 0.0 for k in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        group["nf"] += 1
        for k in SUMMED:
            group[k] += params.get(k, 0.0)
    merged = []
    for entry in out:
        if isinstance(entry, str):
            merged.append(entry)
            continue
        drain, gate, source, bulk, model, _, length = entry
        g = groups[entry]
        merged.append(f"{g['name']} {drain} {gate} {source} {bulk} {model} ad={g['ad']:.6g} "
                      f"pd={g['pd']:.6g} as={g['as']:.6g} ps={g['ps']:.6g} w={g['w']:.6g} "
                      f"l={length:g} nf={g['nf']}")
    return "\n".join(merged) + "\n", len(order)


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge_fingers.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as handle:
        text = handle.read()
    if ".subckt" not in text:
        raise SystemExit(f"{argv[1]} holds no subcircuit")
    merged, devices = merge(text)
    with open(argv[2], "w") as handle:
        handle.write(merged)
    print(f"{argv[2]}: {devices} transistors")


if __name__ == "__main__":
    main(sys.argv)
