"""The preamplifier core's capacitor array, taken from a netlist, for the model's Cin/Cfb."""

CELL = "preamp_core"
ARRAY = "preamp_core_array"
# the nets whose couplings set the charge amplifier's gain, in the array's port order
NETS = ("cinp", "cinn", "vgp", "vgn", "outp", "outn")


def subcircuit_lines(text, cell=CELL):
    """The element lines of one subcircuit, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    body = None
    inside = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1].lower() if len(words) > 1 else ""
            if inside is not None:
                raise ValueError(f"subcircuit {name} opens inside {inside}")
            inside = name
            if inside == cell.lower():
                if body is not None:
                    raise ValueError(f"{cell} is defined twice")
                body = []
        elif keyword == ".ends":
            if inside is None:
                raise ValueError(".ends outside a subcircuit")
            inside = None
        elif inside == cell.lower():
            body.append(line)
    if inside is not None:
        raise ValueError(f"subcircuit {inside} has no .ends")
    if body is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    if not body:
        raise ValueError(f"{cell} holds no elements")
    return body


def _is_capacitor(words):
    """A C element, or an instance of one of the kit's capacitor models."""
    name = words[0].lower()
    if name.startswith("c"):
        return True
    if name.startswith("x"):
        models = [word for word in words[1:] if "=" not in word]
        return bool(models) and models[-1].lower().startswith("sky130_fd_pr__cap_")
    return False


def array_subcircuit(netlist_text, cell=CELL):
    """A subcircuit of the cell's capacitors alone, between NETS, with every other net at ground.

    MIM units and wiring capacitors are kept as they stand, so the kit's models give the units'
    values at the corner. Capacitors with both ends on ground, or both on one net, are left out.
    """
    kept = []
    found = set()
    for line in subcircuit_lines(netlist_text, cell):
        words = line.split()
        if not _is_capacitor(words):
            continue
        if len(words) < 4:
            raise ValueError(f"capacitor line too short: {line!r}")
        ends = [word.lower() for word in words[1:3]]
        found.update(end for end in ends if end in NETS)
        mapped = [end if end in NETS else "0" for end in ends]
        if mapped[0] == mapped[1]:
            continue
        kept.append(" ".join([words[0], *mapped, *words[3:]]))
    missing = [net for net in NETS if net not in found]
    if missing:
        raise ValueError(f"{cell} has no capacitor on " + ", ".join(missing))
    return "\n".join([f".subckt {ARRAY} {' '.join(NETS)}", *kept, f".ends {ARRAY}", ""])
