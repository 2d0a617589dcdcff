import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LOG_ERROR = re.compile(
    r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
    r"undefined parameter|no such vector|pperror|too (few|many) parameters|unknown subckt|could not find",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(RuntimeError):
    pass


class Table(dict):
    def __missing__(self, name):
        raise SimulationError(f"the table holds no vector {name}")


@dataclass(frozen=True)
class Setup:
    folder: Path
    header: Path
    netlist: Path
    stdcells: Path
    root: Path
    vdd: float
    vq: float

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError("not set: " + ", ".join(missing))
        # the decks run in the run folder, so every path they include must be absolute
        header = Path(environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(environ["SIGNOFF_NETLIST"]).resolve()
        stdcells = (Path(environ["PDK_ROOT"]) / STDCELLS).resolve()
        for path in (header, netlist, stdcells):
            if not path.is_file():
                raise SimulationError(f"missing file {path}")
        if not Path(environ["SIGNOFF_DIR"]).is_dir():
            raise SimulationError(f"missing run folder {environ['SIGNOFF_DIR']}")
        text = header.read_text()
        return cls(
            folder=Path(environ["SIGNOFF_DIR"]).resolve(),
            header=header,
            netlist=netlist,
            stdcells=stdcells,
            root=Path(__file__).resolve().parent.parent,
            vdd=header_parameter(text, "vdd"),
            vq=header_parameter(text, "vq"),
        )

    def preamble(self, title):
        return "\n".join([
            title,
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f'.include "{self.stdcells}"',
            "",
        ])


def header_parameter(text, name):
    found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", text)
    if not found:
        raise SimulationError(f"the header sets no .param {name}")
    return float(found[-1])


def run(setup, name, body):
    """Write NAME.sp in the run folder, simulate it and return the table that it wrote to NAME.dat."""
    deck = setup.folder / f"{name}.sp"
    log = setup.folder / f"{name}.log"
    table = setup.folder / f"{name}.dat"
    table.unlink(missing_ok=True)
    deck.write_text(body)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=setup.folder, stdout=stream,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    problems = [line.strip() for line in text.splitlines() if LOG_ERROR.search(line)]
    if done.returncode != 0 or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise SimulationError(f"{name}: ngspice failed ({reason}), see {log}")
    return read_table(table)


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: fewer than two rows")
    names = lines[0].split()
    words = [line.split() for line in lines[1:]]
    if any(len(row) != len(names) for row in words):
        raise SimulationError(f"{path}: a row does not match the {len(names)} names")
    try:
        rows = np.array(words, dtype=float)
    except ValueError:
        raise SimulationError(f"{path}: a row is not numeric") from None
    if not np.all(np.isfinite(rows)):
        raise SimulationError(f"{path}: not every value is finite")
    return Table((name.lower(), rows[:, column]) for column, name in enumerate(names))
