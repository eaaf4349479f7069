"""Device names of a flattened SPICE hierarchy, as ngspice names them."""

import re
from pathlib import Path

NOISY = "nmrdqj"  # element letters that carry device noise
INCLUDE = re.compile(r"^\.include\s+['\"]?([^'\"\s]+)", re.I)


def logical_lines(text):
    """Lines with comments dropped and continuation lines joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].split(";")[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_lines(path, seen=None):
    """Logical lines of a file and of the files it includes."""
    path = Path(path)
    seen = set() if seen is None else seen
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from error
    lines = []
    for line in logical_lines(text):
        found = INCLUDE.match(line)
        if found:
            target = Path(found.group(1))
            if not target.is_absolute():
                target = path.parent / target
            lines += read_lines(target, seen)
        else:
            lines.append(line)
    return lines


def subcircuits(lines):
    """Body lines and ports of every .subckt, by name."""
    table = {}
    current = None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"subcircuit {current} has no .ends before {words[1]}")
            if len(words) < 2:
                raise ValueError("a .subckt line without a name")
            current = words[1]
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            table[current] = {"ports": ports, "body": []}
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            current = None
        elif current is not None:
            table[current]["body"].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current} has no .ends")
    return table


def instance_cell(words, table):
    """The subcircuit an X line places: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names or names[-1] not in table:
        raise ValueError(f"instance {words[0]} of an unknown subcircuit: {' '.join(words)}")
    return names[-1]


def flat_devices(table, cell, path, nets=None):
    """Noisy devices below one instance: ngspice name (e.g. n.xdco.nring2_n) and terminal nets.

    nets maps the cell's ports to the nets they join above; other nodes become path.node.
    """
    if cell not in table:
        raise ValueError(f"no subcircuit {cell}")
    ports = table[cell]["ports"]
    nets = {port: f"{path}.{port}" for port in ports} if nets is None else nets

    def net(node):
        return node if node == "0" else nets.get(node, f"{path}.{node}")

    devices = []
    for words in table[cell]["body"]:
        name = words[0]
        if name[0] == "x":
            child = instance_cell(words, table)
            nodes = [word for word in words[1:] if "=" not in word][:-1]
            child_ports = table[child]["ports"]
            if len(nodes) != len(child_ports):
                raise ValueError(f"{path}.{name}: {len(nodes)} nodes for {len(child_ports)} ports")
            devices += flat_devices(table, child, f"{path}.{name}",
                                    dict(zip(child_ports, (net(node) for node in nodes))))
        elif name[0] in NOISY:
            count = 4 if name[0] in "nm" else 2
            if len(words) < count + 2:
                raise ValueError(f"{path}.{name}: too few terminals")
            devices.append((f"{name[0]}.{path}.{name}", [net(node) for node in words[1:1 + count]]))
    return devices


def internal_nodes(table, cell):
    """Nodes named in a subcircuit's own element lines (ports included)."""
    if cell not in table:
        raise ValueError(f"no subcircuit {cell}")
    nodes = set(table[cell]["ports"])
    for words in table[cell]["body"]:
        if words[0][0] in "nmrcl":
            count = 4 if words[0][0] in "nm" else 2
            nodes.update(words[1:1 + count])
        elif words[0][0] == "x":
            nodes.update(word for word in words[1:-1] if "=" not in word)
    return nodes
