import re

from .spice import SimulationError


def subcircuit(path):
    """The channel's own text, without the .include lines of its cells, which the netlist already holds."""
    text = path.read_text()
    if not re.search(r"(?im)^\.subckt\s+bhiqa\s", text):
        raise SimulationError(f"{path} defines no subcircuit bhiqa")
    return "\n".join(line for line in text.splitlines() if not re.match(r"(?i)\s*\.include\b", line)) + "\n"


def body(path):
    """Instance lines of the bhiqa subcircuit, continuations joined and comments dropped."""
    lines, inside = [], False
    for line in subcircuit(path).splitlines():
        words = re.split(r"\s\$\s|\s\$$|;", line)[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "bhiqa"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + " ".join([words[0][1:], *words[1:]]).strip()
        elif inside:
            lines.append(" ".join(words))
    return lines


def instances(path, patterns, renames=None):
    """The channel's instances whose names match the patterns, each pattern at least once, with the wire
    estimates on their nodes, and nodes renamed (vss is always ground). A renamed node is driven by the
    bench, so its wire estimate is left out."""
    lines = body(path)
    chosen = []
    for pattern in patterns:
        found = [line for line in lines if re.fullmatch(pattern, line.split()[0], re.IGNORECASE)]
        if not found:
            raise SimulationError(f"{path} has no instance {pattern}")
        chosen += [line for line in found if line not in chosen]
    renames = {"vss": "0", **(renames or {})}
    nodes = {word for line in chosen for word in line.split()[1:] if "=" not in word} - set(renames)
    chosen += [line for line in lines if "cparasitic" in line.split() and line.split()[1] in nodes
               and line not in chosen]
    return "\n".join(" ".join([line.split()[0]] + [renames.get(word, word) for word in line.split()[1:]])
                     for line in chosen) + "\n"


def without(path, patterns, renames=None):
    """Every instance of the channel except those whose names match the patterns, each pattern at least once."""
    lines = body(path)
    for pattern in patterns:
        if not any(re.fullmatch(pattern, line.split()[0], re.IGNORECASE) for line in lines):
            raise SimulationError(f"{path} has no instance {pattern}")
    kept = [line for line in lines
            if not any(re.fullmatch(pattern, line.split()[0], re.IGNORECASE) for pattern in patterns)]
    renames = {"vss": "0", **(renames or {})}
    return "\n".join(" ".join([line.split()[0]] + [renames.get(word, word) for word in line.split()[1:]])
                     for line in kept) + "\n"


def symbol_directions(path):
    """Port directions from an xschem symbol's pin boxes."""
    found = re.findall(r"(?m)^B 5 .*\{name=(\S+) dir=(in|out|inout)\}", path.read_text())
    if not found:
        raise SimulationError(f"{path} has no pins")
    return dict(found)


def subcircuit_ports(text):
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1].lower()] = [word for word in words[2:] if "=" not in word]
    return ports


def undriven(text, ports, directions, driven):
    """Input nodes of the instances in text that no instance output, inout port or bench node drives.
    A kit cell drives its first port and takes its last two as supplies."""
    inputs, outputs = {}, set(driven)
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if not words or not words[0].lower().startswith("x") or words[-1] == "cparasitic":
            continue
        cell, nodes = words[-1].lower(), words[1:-1]
        if cell.startswith("sg13g2_"):
            outputs.add(nodes[0])
            for node in nodes[1:-2]:
                inputs.setdefault(node, words[0])
            continue
        if cell not in ports or cell not in directions:
            raise SimulationError(f"no ports known for {cell}")
        if len(ports[cell]) != len(nodes):
            raise SimulationError(f"{words[0]} has {len(nodes)} nodes, {cell} has {len(ports[cell])} ports")
        for port, node in zip(ports[cell], nodes):
            direction = directions[cell].get(port)
            if direction is None:
                raise SimulationError(f"the symbol of {cell} has no pin {port}")
            if direction == "in":
                inputs.setdefault(node, words[0])
            else:
                outputs.add(node)
    return sorted(f"{node} ({name})" for node, name in inputs.items() if node not in outputs)
