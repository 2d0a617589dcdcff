"""Largest voltage across the terminals of every MOS in a signoff run folder, from a transient rerun with
every node saved. Run it on a folder left by `signoff sim`, for example
build/signoff/bhiqa.sim.function/spec/function/ff_hot_vq_3.3."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

LIMITS = {"sg13_lv_nmos": 1.45, "sg13_lv_pmos": 1.45, "sg13_hv_nmos": 3.6, "sg13_hv_pmos": 3.6}
OXIDE_PAIRS = [("gate", "source"), ("gate", "drain"), ("drain", "source"), ("gate", "body")]
JUNCTION_PAIRS = [("source", "body"), ("drain", "body")]
# a source or drain junction forward-biased by more than this injects into its body
FORWARD_LIMIT = 0.3
GROUND = {"0", "gnd"}


class StressError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise StressError("continuation line with nothing before it")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def instance_parts(line):
    """Nets and the subcircuit name of an X line, without its parameters."""
    tokens = [token for token in line.split() if "=" not in token and token.lower() != "params:"]
    if len(tokens) < 3:
        raise StressError(f"instance with no nets: {line}")
    return tokens[0], tokens[1:-1], tokens[-1].lower()


def read_netlist(text):
    """Subcircuit definitions (ports and X lines) and the top-level X lines."""
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        word = line.split()[0].lower()
        if word == ".subckt":
            tokens = [token for token in line.split()[1:] if "=" not in token and token.lower() != "params:"]
            current = tokens[0].lower()
            subcircuits[current] = (tokens[1:], [])
        elif word == ".ends":
            current = None
        elif word.startswith("x"):
            (subcircuits[current][1] if current else top).append(line)
    return subcircuits, top


def devices(text):
    """Each MOS as (path, model, {terminal: node}), nodes named as ngspice names them."""
    subcircuits, top = read_netlist(text)
    found = []

    def expand(lines, prefix, nets):
        for line in lines:
            name, connections, model = instance_parts(line)
            mapped = [nets.get(net.lower(), prefix + net.lower()) for net in connections]
            path = prefix + name.lower()
            if model in LIMITS:
                if len(mapped) != 4:
                    raise StressError(f"{path}: a MOS needs four nets")
                found.append((path, model, dict(zip(("drain", "gate", "source", "body"), mapped))))
            elif model in subcircuits:
                ports, body = subcircuits[model]
                if len(ports) != len(mapped):
                    raise StressError(f"{path}: {len(mapped)} nets for {len(ports)} ports of {model}")
                inner = {port.lower(): net for port, net in zip(ports, mapped)}
                for net in GROUND:
                    inner[net] = "0"
                expand(body, path + ".", inner)

    expand(top, "", {net: "0" for net in GROUND})
    return found


def read_ascii_raw(path):
    text = Path(path).read_text().splitlines()
    try:
        variables = int(next(line for line in text if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in text if line.startswith("No. Points:")).split(":")[1])
        start = text.index("Variables:") + 1
        names = [line.split()[1].lower() for line in text[start:start + variables]]
        values = text.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise StressError(f"{path}: not an ASCII raw file") from None
    numbers = " ".join(text[values:]).split()
    if len(numbers) != points * (variables + 1):
        raise StressError(f"{path}: {len(numbers)} numbers for {points} points of {variables} vectors")
    table = np.array([float(number) for number in numbers]).reshape(points, variables + 1)[:, 1:]
    return {re.sub(r"^v\((.*)\)$", r"\1", name): table[:, index] for index, name in enumerate(names)}


def stress(found, waves):
    """Each device's worst pair against its limit: the largest voltage across the oxide pairs and the reverse
    bias of the junctions against the model's limit, and the forward bias of the junctions against
    FORWARD_LIMIT. Also how long any pair spends over its limit (needs the time vector; 0 without it)."""
    length = len(next(iter(waves.values())))
    zero = np.zeros(length)
    steps = np.diff(waves["time"], prepend=waves["time"][0]) if "time" in waves else zero

    def wave(path, node):
        try:
            return zero if node == "0" else waves[node]
        except KeyError:
            raise StressError(f"{path}: node {node} was not saved") from None

    rows = []
    for path, model, nodes in found:
        limit = LIMITS[model]
        # junction voltage taken as n side minus p side, so that reverse bias is positive
        sign = 1.0 if model.endswith("nmos") else -1.0
        checks = [(f"{first[0]}{second[0]}", np.abs(wave(path, nodes[first]) - wave(path, nodes[second])), limit)
                  for first, second in OXIDE_PAIRS]
        for junction, body in JUNCTION_PAIRS:
            bias = sign * (wave(path, nodes[junction]) - wave(path, nodes[body]))
            checks.append((f"{junction[0]}{body[0]}", bias, limit))
            checks.append((f"{junction[0]}{body[0]} forward", -bias, FORWARD_LIMIT))
        over = np.zeros(length, dtype=bool)
        worst = None
        for pair, values, bound in checks:
            over |= values > bound
            value = float(np.max(values))
            if worst is None or value / bound > worst[0] / worst[2]:
                worst = (value, pair, bound)
        rows.append((path, model, worst[0], worst[1], worst[2], float(np.sum(steps[over]))))
    return sorted(rows, key=lambda row: row[2] / row[4], reverse=True)


def rerun(folder, init):
    """The folder's deck with its control block replaced by the same transient saving every node, run with the
    kit's .spiceinit and the configuration's own init lines."""
    deck = (folder / "run.sp").read_text()
    control = re.search(r"^\.control$(.*?)^\.endc$", deck, re.M | re.S)
    if not control:
        raise StressError("run.sp has no control block")
    transient = re.search(r"^\s*tran\s.*$", control.group(1), re.M)
    if not transient:
        raise StressError("run.sp runs no transient")
    # a deck's own optran line chooses its operating point, so it is kept
    optran = "".join(f"{line.strip()}\n" for line in re.findall(r"^\s*optran\s.*$", control.group(1), re.M))
    block = f".control\nset filetype=ascii\nsave all\n{optran}{transient.group(0).strip()}\nwrite stress.raw\n.endc"
    (folder / "stress.sp").write_text(deck[:control.start()] + block + deck[control.end():])
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (folder / ".spiceinit").write_text(kit.read_text() + "\nset num_threads=1\n" + "".join(f"{line}\n" for line in init))
    (folder / "stress.raw").unlink(missing_ok=True)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", "stress.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    if result.returncode != 0 or not (folder / "stress.raw").is_file():
        raise StressError("ngspice failed on stress.sp:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    text = deck[:control.start()]
    for include in re.findall(r"^\.include\s+(\S+)", text, re.M):
        candidate = folder / include.strip('"')
        if candidate.is_file() and candidate.name == "cells.spice":
            text = candidate.read_text() + "\n" + text
    return text, folder / "stress.raw"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path)
    parser.add_argument("--most", type=int, default=25)
    parser.add_argument("--config", type=Path, default=Path("signoff/bhiqa.toml"))
    options = parser.parse_args(argv)
    try:
        init = tomllib.loads(options.config.read_text()).get("spice", {}).get("init", [])
        text, raw = rerun(options.folder, init)
        rows = stress(devices(text), read_ascii_raw(raw))
    except (StressError, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"device_stress: {problem}", file=sys.stderr)
        return 1
    over = [row for row in rows if row[2] > row[4]]
    print(f"{len(rows)} MOS, {len(over)} over their limit")
    print("| device | model | worst (V) | pair | limit (V) | over a limit (ps) |")
    print("|---|---|---|---|---|---|")
    for path, model, worst, pair, limit, over in rows[:options.most]:
        print(f"| {path} | {model} | {worst:.3f} | {pair} | {limit:.2f} | {over * 1e12:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
