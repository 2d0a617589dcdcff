"""Write doc/count_loss.md and doc/count_loss.png from the run folders of `make count_loss`. Every run that
failed or left no figures is listed in the record, and the script then exits with status 1."""

import argparse
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model.counting import late_counted_rate, late_true_rate, measured_rate, replay, true_rate  # noqa: E402

COMMAND = "make count_loss"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
MODEL_FIGURES = ["model_short_0mv_ns", "transistor_short_0mv_ns", "model_acceptance_short_0mv_ns",
                 "transistor_acceptance_short_0mv_ns", "window_ns", "late_count_ns"]
TRAIN_FIGURES = ["photons", "counts", "duration_us"]
RESET_FIGURES = ["reset_ns", "photon_in_reset_ns", "reset_current_ma", "normal_charge_pc", "reset_charge_pc",
                 "charge_ratio", "late_charge_pc", "count_after_reset_ns"]


class RecordError(Exception):
    pass


def read_figures(path, names):
    """The `name = value` lines of a log. A missing log, a figure that does not parse and a missing name
    fail, with the log's last other line as the reason where there is one."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"no log {path}")
    figures, other = {}, []
    for line in path.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if not found:
            if line.strip():
                other.append(line.strip())
            continue
        try:
            value = float(found.group(2))
        except ValueError:
            raise RecordError(f"{path}: garbled figure {line.strip()!r}") from None
        if not np.isfinite(value):
            raise RecordError(f"{path}: {found.group(1)} is {found.group(2)}")
        figures[found.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        reason = f" ({other[-1]})" if other else ""
        raise RecordError(f"{path}: no {', '.join(missing)}{reason}")
    return figures


@dataclass(frozen=True)
class Parameters:
    dead: float
    acceptance: float
    late: float
    transistor_dead: float
    transistor_acceptance: float

    @classmethod
    def from_figures(cls, figures):
        return cls(dead=figures["model_short_0mv_ns"] * 1e-9,
                   acceptance=figures["model_acceptance_short_0mv_ns"] * 1e-9,
                   late=figures["late_count_ns"] * 1e-9,
                   transistor_dead=figures["transistor_short_0mv_ns"] * 1e-9,
                   transistor_acceptance=figures["transistor_acceptance_short_0mv_ns"] * 1e-9)

    def law(self, rate):
        return late_counted_rate(rate, self.dead, self.acceptance, self.late)

    def plain(self, rate):
        return measured_rate(rate, self.dead)


@dataclass(frozen=True)
class Train:
    corner: str
    bench: str
    rate: float
    photons: int
    counts: int
    duration: float
    arrivals: np.ndarray = field(repr=False)

    @property
    def true(self):
        return self.photons / self.duration

    @property
    def counted(self):
        return self.counts / self.duration


def trains_of(config):
    """(bench, rate) of every train bench of the long configuration, in order of rate."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    found = []
    for bench in benches:
        if not bench["name"].startswith("train_"):
            continue
        words = shlex.split(bench.get("command", ""))
        if "--rate" not in words or words.index("--rate") + 1 >= len(words):
            raise RecordError(f"{config}: bench {bench['name']} gives no --rate")
        found.append((bench["name"], float(words[words.index("--rate") + 1])))
    if not found:
        raise RecordError(f"{config}: no train benches")
    return sorted(found, key=lambda pair: pair[1])


def read_train(folder, corner, bench, rate):
    figures = read_figures(folder / "command.log", TRAIN_FIGURES)
    photons_file = folder / "photons.txt"
    if not photons_file.is_file():
        raise RecordError(f"no photon times {photons_file}")
    arrivals = np.atleast_1d(np.loadtxt(photons_file))
    if arrivals.size != figures["photons"]:
        raise RecordError(f"{folder}: {arrivals.size} photon times against {figures['photons']:g} photons")
    return Train(corner=corner, bench=bench, rate=rate, photons=int(figures["photons"]),
                 counts=int(figures["counts"]), duration=figures["duration_us"] * 1e-6, arrivals=arrivals)


@dataclass
class Record:
    corners: list
    model_corners: list
    parameters: dict = field(default_factory=dict)
    trains: list = field(default_factory=list)
    resets: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def collect(model_folder, records_folder, config, corners, model_corners):
    record = Record(corners=corners, model_corners=model_corners)
    benches = trains_of(config)
    for corner in model_corners:
        try:
            figures = read_figures(Path(model_folder) / "spec" / "model" / corner / "command.log", MODEL_FIGURES)
            record.parameters[corner] = Parameters.from_figures(figures)
        except (RecordError, ValueError) as problem:
            record.failures.append(f"model at {corner}: {problem}")
    for corner in corners:
        for bench, rate in benches:
            try:
                folder = Path(records_folder) / "spec" / bench / corner
                record.trains.append(read_train(folder, corner, bench, rate))
            except (RecordError, ValueError) as problem:
                record.failures.append(f"{bench} at {corner}: {problem}")
        try:
            record.resets[corner] = read_figures(Path(records_folder) / "spec" / "reset_photon" / corner / "run.log",
                                                 RESET_FIGURES)
        except RecordError as problem:
            record.failures.append(f"reset_photon at {corner}: {problem}")
    return record


def train_row(train, parameters):
    """Table cells of one train, rates in Mcounts/s and residuals in percent."""
    cells = [train.corner, f"{train.rate / 1e6:g}", f"{train.duration * 1e6:g}", str(train.photons),
             str(train.counts), f"{train.true / 1e6:.2f}", f"{train.counted / 1e6:.2f}"]
    if parameters is None:
        return cells + ["no model"] * 6
    p = parameters
    cells += [f"{p.law(train.true) / 1e6:.2f}", f"{p.plain(train.true) / 1e6:.2f}",
              str(replay(train.arrivals, p.dead, p.acceptance, p.late).size),
              str(replay(train.arrivals, p.dead, p.dead, 0).size)]
    for correct in (lambda rate: late_true_rate(rate, p.dead, p.acceptance, p.late),
                    lambda rate: true_rate(rate, p.dead)):
        try:
            cells.append(f"{(correct(train.counted) / train.true - 1) * 100:+.1f}")
        except ValueError:
            cells.append("no true rate")
    return cells


def totals_row(corner, trains, parameters):
    """Counts of every train of a corner against the replays, with the model's times and the transistors'."""
    cells = [corner, str(sum(train.counts for train in trains))]
    if parameters is None:
        return cells + ["no model"] * 4
    p = parameters
    for dead, acceptance, late in ((p.dead, p.acceptance, p.late), (p.transistor_dead, p.transistor_acceptance, p.late),
                                   (p.dead, p.dead, 0), (p.transistor_dead, p.transistor_dead, 0)):
        cells.append(str(sum(replay(train.arrivals, dead, acceptance, late).size for train in trains)))
    return cells


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def magnitude(ratio):
    if ratio >= 10:
        return "an order of magnitude more than"
    if ratio >= 2:
        return "several times"
    return "about as much as"


def markdown(record, image):
    corners, model_corners = (", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else names[0]
                              for names in (record.corners, record.model_corners))
    parts = [f"<!-- generated by tools/count_loss_doc.py from the runs of `{COMMAND}`; rerun it, do not edit -->",
             "# Count loss in long records", "",
             f"The channel was simulated by `{COMMAND}`, with the five drawn cells from their "
             "extractions and the other cells from their schematics. In the trains ControlQ and ControlR are 0 V "
             "(short range, minimum hold-off and reset), ControlS is 0.6 V and vq is 2.5 V, with the bench diode "
             "of `benches/spad.spice`. Each train is a seeded Poisson train of `tools/poisson_train.py`, run by "
             "`tools/count_loss_train.py` from `signoff/long/count_loss.toml`. The trains and the reset photon "
             f"were run at {corners}, and the model bench (`signoff sim signoff/bhiqa.toml model`), which gives "
             f"the parameters of the laws, at {model_corners}.", "",
             "## Model parameters", "",
             "Times in ns at ControlQ 0 V, short range. The law uses the model's dead time and acceptance time "
             "and the late-count delay of the model bench's run with a photon in the reset.", ""]
    rows = []
    for corner in record.model_corners:
        p = record.parameters.get(corner)
        if p is None:
            rows.append([corner] + ["failed"] * 5)
            continue
        rows.append([corner, f"{p.dead * 1e9:.2f} / {p.transistor_dead * 1e9:.2f}",
                     f"{p.acceptance * 1e9:.2f} / {p.transistor_acceptance * 1e9:.2f}",
                     f"{(p.dead - p.acceptance) * 1e9:.2f}", f"{p.late * 1e9:+.3f}",
                     f"{p.law(30e6) / p.plain(30e6) * 100 - 100:+.1f}%"])
    parts += [table(["corner", "dead time, model / transistors", "acceptance time, model / transistors",
                     "window w", "late-count delay", "new law over plain law at 30 Mcounts/s"], rows), ""]

    totals = [totals_row(corner, [train for train in record.trains if train.corner == corner],
                         record.parameters.get(corner))
              for corner in record.corners if any(train.corner == corner for train in record.trains)]
    parts += ["## Poisson trains", "",
              "Rates in Mcounts/s. The true rate is the photons of the train over its length, and the counted "
              "rate the count pulses (rises through vdd/2) over the same length. The laws are evaluated at the "
              "true rate. The replay columns pass the same photon times through the counting process of each "
              "law, which removes the statistical spread of a short train from the comparison. The residuals "
              "are the corrected rate (the law inverted at the counted rate) over the true rate, less one, and hold the "
              "spread of the train as well as the error of the law.", "",
              table(["corner", "set rate", "length, us", "photons", "counts", "true rate", "counted rate",
                     "new law", "plain law", "replay, new law", "replay, plain law", "residual, new law, %",
                     "residual, plain law, %"],
                    [train_row(train, record.parameters.get(train.corner)) for train in record.trains]), "",
              "Summed over the trains of each corner, the counts of the transistors and of the replays, with the "
              "model's times and with the transistors' (dead time and acceptance time of the model bench's "
              "channel run, the same late-count delay):", "",
              table(["corner", "transistors", "new law, model", "new law, transistor times", "plain law, model",
                     "plain law, transistor dead time"], totals), ""]
    sentences = [f"At {cells[0]} the replay of the new law with the model's parameters gives {cells[2]} counts "
                 f"against the {cells[1]} of the transistors, and that of the plain law {cells[4]}."
                 for cells in totals if cells[2] != "no model"]
    if sentences:
        parts += [" ".join(sentences), ""]
    parts += [f"![counted against true rate]({image})", ""]

    parts += ["## A photon in a long reset", "",
              "`benches/reset_photon.spice` (in the same configuration) sets ControlR to vdd, the longest reset, "
              "and sends a photon once the first reset has brought the anode 0.1 V below the excess bias. The "
              "avalanche current of the bench diode is integrated from that photon to the end of the reset, and "
              "against it the whole avalanche of the prompt photon before. The circuit was not changed.", ""]
    rows, sentences = [], []
    for corner in record.corners:
        figures = record.resets.get(corner)
        if figures is None:
            rows.append([corner] + ["failed"] * 8)
            continue
        rows.append([corner] + [f"{figures[name]:.3g}" for name in RESET_FIGURES])
        sentences.append(f"At {corner} the photon passes {figures['reset_charge_pc']:.3g} pC through the diode "
                         f"before the reset ends, {magnitude(figures['charge_ratio'])} the "
                         f"{figures['normal_charge_pc']:.3g} pC of a normal avalanche "
                         f"({figures['charge_ratio']:.3g} times).")
    parts += [table(["corner", "reset, ns", "photon into the reset, ns", "current mid-reset, mA",
                     "normal avalanche, pC", "until the reset ends, pC", "ratio",
                     "whole late avalanche, pC", "count after the reset ends, ns"], rows), ""]
    if sentences:
        parts += [" ".join(sentences) + " The charge flows from the cathode supply through the reset nMOS, "
                  "and the late avalanche then lasts until the quench lifts the anode.", ""]

    parts += ["## Failures", ""]
    parts += [f"- {failure}" for failure in record.failures] if record.failures else ["None."]
    return "\n".join(parts) + "\n"


def plot(record, path):
    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    rates = np.linspace(0, 45e6, 200)
    for colour, corner in zip(["tab:blue", "tab:red", "tab:green"], record.corners):
        p = record.parameters.get(corner)
        if p is not None:
            axes.plot(rates / 1e6, p.law(rates) / 1e6, color=colour, label=f"new law, {corner}")
            axes.plot(rates / 1e6, p.plain(rates) / 1e6, color=colour, linestyle="--", label=f"plain law, {corner}")
        trains = [train for train in record.trains if train.corner == corner]
        if trains:
            axes.plot([train.true / 1e6 for train in trains], [train.counted / 1e6 for train in trains], "o",
                      color=colour, label=f"transistors, {corner}")
    axes.set_title(f"{COMMAND}: extracted core, ControlQ and ControlR 0 V", fontsize=9)
    axes.set_xlabel("true rate, Mcounts/s")
    axes.set_ylabel("counted rate, Mcounts/s")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("model", help="run folder of the model bench")
    parser.add_argument("records", help="run folder of the trains and the reset photon")
    parser.add_argument("markdown")
    parser.add_argument("image")
    parser.add_argument("--config", default="signoff/long/count_loss.toml")
    parser.add_argument("--corners", default="tt,ss_cold", help="corners of the trains and the reset photon")
    parser.add_argument("--model-corners", default="tt,ss_cold,ff_hot")
    options = parser.parse_args(argv)
    record = collect(options.model, options.records, options.config, options.corners.split(","),
                     options.model_corners.split(","))
    plot(record, options.image)
    Path(options.markdown).write_text(markdown(record, Path(options.image).name))
    for failure in record.failures:
        print(f"count loss record: {failure}", file=sys.stderr)
    return 1 if record.failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
