"""Logic power of the channel by block and domain: the power testbench rerun on a copy of the channel whose
every instance takes vdd, vqd and vql through a 0 V source of its own.

    python3 tools/power_split.py deck spice/bhiqa.spice benches/power.spice build/power/power_split.spice
    python3 tools/power_split.py table RUN_LOG

The first writes the deck that a sign-off configuration runs (signoff/long/power.toml), the second tables what
that run printed. Each source's power is its rail voltage times its current, averaged over the testbench's
window, which gives the power testbench's definition of logic power when summed.
"""

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

RAILS = ("vdd", "vqd", "vql")
# instances grouped into blocks by name
BLOCKS = [
    (r"xsense$", "sense and vpass pump"),
    (r"xlvlshift$", "low-to-high translator (L2)"),
    (r"xhlshift$", "high-to-low translator"),
    (r"xqdrv$", "quench driver"),
    (r"xrdrv$", "reset driver"),
    (r"xholdoff$", "hold-off cell"),
    (r"xrdelay$", "reset cell"),
    (r"xgatelate\d+$", "Gate delay of L1"),
    (r"xl\d$", "latches"),
    (r"xpor$", "power-on reset"),
    (r"xcount$", "count buffer"),
    (r"x\w+$", "glue gates and input buffers"),
]
FIGURE = re.compile(r"^power_(\w+?)_(vdd|vqd|vql)_uw = (\S+)$")


class SplitError(Exception):
    pass


def channel_block(text, name="bhiqa"):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}\s*$", text, re.M | re.S)
    if not match:
        raise SplitError(f"no subcircuit {name}")
    return match.group(1).split(), match.group(2).splitlines()


def split(text, name="bhiqa"):
    """The channel's subcircuit with its instances fed through their own sources, and the list of
    (instance, rail) that the sources stand for."""
    ports, body = channel_block(text, name)
    lines, feeds = [], []
    for line in body:
        tokens = line.split()
        if not tokens or not tokens[0].lower().startswith("x"):
            lines.append(line)
            continue
        instance = tokens[0].lower()
        nets = [token for token in tokens[1:] if "=" not in token][:-1]
        renamed = list(tokens)
        for position, token in enumerate(tokens[1:len(nets) + 1], start=1):
            if token in RAILS:
                renamed[position] = f"{token}_{instance}"
                if (instance, token) not in feeds:
                    feeds.append((instance, token))
        lines.append(" ".join(renamed))
    if not feeds:
        raise SplitError("no instance takes a logic rail")
    sources = [f"vfeed_{instance}_{rail} {rail} {rail}_{instance} 0" for instance, rail in feeds]
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, "* feeds", *sources, f".ends {name}"]), feeds


def relocated(text, source, target):
    """Relative includes of a file in folder source, rewritten for a file in folder target."""
    def move(match):
        path = match.group(1).strip('"')
        if os.path.isabs(path):
            return match.group(0)
        return f".include {os.path.relpath(Path(source) / path, target)}"
    return re.sub(r"^\.include\s+(\S+)\s*$", move, text, flags=re.M)


def deck(channel_text, bench_text, start, stop):
    """The power testbench with the split channel in place of the channel and one figure for each feed."""
    split_text, feeds = split(channel_text)
    head = channel_text[:channel_text.index(".subckt bhiqa")]
    control = [
        f"meas tran power_{instance}_{rail}_uw avg power_{instance}_{rail} from={start} to={stop}"
        for instance, rail in feeds
    ]
    lets = [f"let power_{instance}_{rail} = v({rail}) * i(v.xdut.vfeed_{instance}_{rail}) * 1e6"
            for instance, rail in feeds]
    prints = [f"print power_{instance}_{rail}_uw" for instance, rail in feeds]
    saves = " ".join(f"i(v.xdut.vfeed_{instance}_{rail})" for instance, rail in feeds)
    text = re.sub(r"^\.include\s+\S*bhiqa\.spice\s*$", "", bench_text, flags=re.M)
    text = text.replace(".control\n", f".control\nsave {saves}\n", 1)
    text = text.replace(".endc", "\n".join([*lets, *control, *prints, ".endc"]), 1)
    title, rest = text.split("\n", 1)
    return "\n".join([title + " (logic power by instance)", head.strip(), split_text, rest])


def block_of(instance):
    for pattern, block in BLOCKS:
        if re.match(pattern, instance):
            return block
    raise SplitError(f"no block for {instance}")


def read_run(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1), match.group(2)] = float(match.group(3))
            except ValueError:
                raise SplitError(f"{path}: {match.group(1)} {match.group(2)} is not a number") from None
    if not found:
        raise SplitError(f"{path}: no power figures")
    return found


def table(found):
    blocks = defaultdict(lambda: dict.fromkeys(RAILS, 0.0))
    for (instance, rail), power in found.items():
        blocks[block_of(instance)][rail] += power
    total = sum(found.values())
    lines = ["| block | vdd (uW) | vqd (uW) | vql (uW) | total (uW) | share |", "|---|---|---|---|---|---|"]
    for block, rails in sorted(blocks.items(), key=lambda item: -sum(item[1].values())):
        subtotal = sum(rails.values())
        lines.append(f"| {block} | " + " | ".join(f"{rails[rail]:.2f}" for rail in RAILS)
                     + f" | {subtotal:.2f} | {100 * subtotal / total:.0f}% |")
    sums = {rail: sum(power for (_, each), power in found.items() if each == rail) for rail in RAILS}
    lines.append("| all | " + " | ".join(f"{sums[rail]:.2f}" for rail in RAILS) + f" | {total:.2f} | 100% |")
    return lines


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "deck":
            out = Path(argv[4])
            out.parent.mkdir(parents=True, exist_ok=True)
            channel, bench = Path(argv[2]), Path(argv[3])
            text = deck(relocated(channel.read_text(), channel.parent, out.parent),
                        relocated(bench.read_text(), bench.parent, out.parent), "125n", "325n")
            out.write_text(text)
        elif len(argv) == 3 and argv[1] == "table":
            print("\n".join(table(read_run(argv[2]))))
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except (SplitError, OSError, ValueError) as problem:
        print(f"power split: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
