"""Parameters and agreement of the dead-time model at each corner, from the model bench's output.

    python3 tools/model_table.py build/signoff/bhiqa.sim.model/spec/model tt ss_cold ff_hot
"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^(\w+) = (\S+)$")


class TableError(Exception):
    pass


def figures(path):
    """{name: value} from the `name = value` lines that the model bench prints."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise TableError(f"{path}: {problem}") from None
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if not match:
            raise TableError(f"{path}: unparsed line {line!r}")
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise TableError(f"{path}: {match.group(1)} is not a number") from None
    if not found:
        raise TableError(f"{path}: no figures")
    return found


def table(folder, corners):
    runs = {corner: figures(Path(folder) / corner / "command.log") for corner in corners}
    names = list(runs[corners[0]])
    for corner in corners[1:]:
        if list(runs[corner]) != names:
            raise TableError(f"{corner} prints other figures than {corners[0]}")
    lines = ["| figure | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(f"{runs[corner][name]:.4g}" for corner in corners) + " |")
    return lines


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print("\n".join(table(argv[1], argv[2:])))
    except TableError as problem:
        print(f"model table: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
