# ----------------------------------------------------------------------
# netlist.py
# Flattened devices of a run's SPICE netlist
# ----------------------------------------------------------------------
import os
import re


class NetlistError(Exception):
    pass


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number such as 2u, 1.5meg or 2e-06."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def netlist_lines(text):
    """Lines with continuations joined, comments and control sections dropped."""
    text = re.sub(r"\n[ \t]*\+", " ", text)
    lines, in_control = [], False
    for line in text.split("\n"):
        line = line.split(";")[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            in_control = True
        elif lowered.startswith(".endc"):
            in_control = False
        elif line and not in_control and not line.startswith("*"):
            lines.append(line)
    return lines


def read_netlists(paths):
    """Top-level instances and {subcircuit: (ports, instances)} of the files.
    The first line of a file named run.sp is its title."""
    texts = []
    for path in paths:
        try:
            with open(path) as handle:
                text = handle.read()
        except OSError as error:
            raise NetlistError(f"cannot read {path}: {error.strerror}") from None
        texts.append(text.split("\n", 1)[-1] if os.path.basename(path) == "run.sp" else text)
    return parse(texts)


def parse(texts):
    """Top-level instances and subcircuits of netlist texts, read in order."""
    top, cells, current = [], {}, None
    for text in texts:
        for line in netlist_lines(text):
            words = line.lower().split()
            if words[0] == ".subckt":
                current = words[1]
                cells[current] = ([word for word in words[2:] if "=" not in word], [])
            elif words[0] == ".ends":
                current = None
            elif words[0][0] in "xq":
                (cells[current][1] if current else top).append(words)
    return top, cells


def instance(words, leaf):
    """Name, nets, cell and parameters of an X line, or of a Q line of the leaf's model."""
    plain = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    if plain[0][0] == "q":
        model = next((word for word in plain[4:] if leaf in word), "")
        return plain[0], plain[1:4], model, parameters
    return plain[0], plain[1:-1], plain[-1], parameters


def leaf_devices(top, cells, leaf):
    """[(path, nodes, parameters)] of every instance of the kit device leaf,
    with node names as ngspice saves them (ground is 0)."""
    found = []

    def walk(lines, prefix, ports):
        for words in lines:
            name, nets, cell, parameters = instance(words, leaf)
            path = f"{prefix}{name}"
            nodes = [ports.get(net, net if net == "0" else f"{prefix}{net}") for net in nets]
            # Exact names, because npn13G2L and npn13G2V hold npn13G2 as a substring.
            if cell == leaf or (name[0] == "q" and leaf in cell):
                found.append((path, nodes, parameters))
            elif cell in cells:
                child_ports, child_lines = cells[cell]
                if len(child_ports) != len(nodes):
                    raise NetlistError(f"{path} gives {len(nodes)} nets to {cell}, which has {len(child_ports)} ports")
                walk(child_lines, f"{path}.", dict(zip(child_ports, nodes)))

    walk(top, "", {})
    return found
