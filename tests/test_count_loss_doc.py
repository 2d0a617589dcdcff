import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

import count_loss_doc  # noqa: E402
from count_loss_doc import RecordError  # noqa: E402

MODEL = {"model_short_0mv_ns": 8.0, "transistor_short_0mv_ns": 8.2, "model_acceptance_short_0mv_ns": 6.0,
         "transistor_acceptance_short_0mv_ns": 6.1, "window_ns": 2.0, "late_count_ns": 0.5}
RESET = {"reset_ns": 9.9, "photon_in_reset_ns": 0.5, "reset_current_ma": 1.76, "normal_charge_pc": 1.09,
         "reset_charge_pc": 15.9, "charge_ratio": 14.6, "late_charge_pc": 17.3, "count_after_reset_ns": 1.18}
CONFIG = """kind = "models"
[[bench]]
name = "train_40m"
command = "python3 tools/count_loss_train.py --rate 40e6 --seed 4 --duration 2e-6"
[[bench]]
name = "reset_photon"
deck = "benches/reset_photon.spice"
[[bench]]
name = "train_1m"
command = "python3 tools/count_loss_train.py --seed 1 --rate 1e6 --duration 2e-6"
"""
# with an 8 ns dead time and 6 ns acceptance: 3 and 25 lost, 40 late, the others prompt (ns)
ARRIVALS = np.array([0, 3, 8, 20, 25, 33.5, 40]) * 1e-9


def write_figures(path, figures, extra=""):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(extra + "".join(f"{name} = {value}\n" for name, value in figures.items()))


def runs(tmp_path, corners=("tt",)):
    (tmp_path / "count_loss.toml").write_text(CONFIG)
    for corner in corners:
        write_figures(tmp_path / "model" / "spec" / "model" / corner / "command.log", MODEL)
        write_figures(tmp_path / "records" / "spec" / "reset_photon" / corner / "run.log", RESET,
                      extra="reset_at = 3.6e-08\nnormal_charge = 1.09e-12 from= 2.9e-08 to= 3.6e-08\n")
        for bench, counts in (("train_1m", 2), ("train_40m", 4)):
            folder = tmp_path / "records" / "spec" / bench / corner
            write_figures(folder / "command.log", {"photons": ARRIVALS.size, "counts": counts, "duration_us": 0.05})
            np.savetxt(folder / "photons.txt", ARRIVALS, header="photon onsets")
    return tmp_path


def collect(root, corners=("tt",), model_corners=None):
    return count_loss_doc.collect(root / "model", root / "records", root / "count_loss.toml", list(corners),
                                  list(model_corners or corners))


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: x\nreset_ns = 9.9115e+00\nq = 1e-12 from= 0 to= 1\n  photons =  12\n")
    assert count_loss_doc.read_figures(log, ["reset_ns", "photons"]) == {"reset_ns": 9.9115, "photons": 12}


def test_missing_figure_gives_the_last_message(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("photons = 3\ncount loss train stopped: the channel was not armed\n")
    with pytest.raises(RecordError, match="no counts .*not armed"):
        count_loss_doc.read_figures(log, ["photons", "counts"])


@pytest.mark.parametrize("text", ["photons = 3x\n", "photons = nan\n"])
def test_garbled_figure_fails(tmp_path, text):
    log = tmp_path / "command.log"
    log.write_text(text)
    with pytest.raises(RecordError):
        count_loss_doc.read_figures(log, ["photons"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(RecordError, match="no log"):
        count_loss_doc.read_figures(tmp_path / "absent.log", ["photons"])


def test_trains_in_order_of_rate(tmp_path):
    config = tmp_path / "count_loss.toml"
    config.write_text(CONFIG)
    assert count_loss_doc.trains_of(config) == [("train_1m", 1e6), ("train_40m", 40e6)]
    config.write_text(CONFIG.replace("--rate 40e6", ""))
    with pytest.raises(RecordError, match="train_40m"):
        count_loss_doc.trains_of(config)


def test_train_row_values(tmp_path):
    record = collect(runs(tmp_path))
    assert not record.failures
    train = [train for train in record.trains if train.bench == "train_40m"][0]
    cells = count_loss_doc.train_row(train, record.parameters["tt"])
    true, counted = 7 / 50e-9, 4 / 50e-9
    assert cells[:7] == ["tt", "40", "0.05", "7", "4", f"{true / 1e6:.2f}", f"{counted / 1e6:.2f}"]
    # w = 2 ns, late 0.5 ns
    cycle = 8e-9 + np.exp(-true * 2e-9) / true + 0.5e-9 * (1 - np.exp(-true * 2e-9))
    assert float(cells[7]) == pytest.approx(1 / cycle / 1e6, abs=0.006)
    assert float(cells[8]) == pytest.approx(true / (1 + true * 8e-9) / 1e6, abs=0.006)
    # the plain counter loses the photon at 40 ns as well
    assert cells[9:11] == ["5", "4"]
    assert float(cells[12]) == pytest.approx((counted / (1 - counted * 8e-9) / true - 1) * 100, abs=0.06)


def test_record_lists_failed_runs(tmp_path):
    root = runs(tmp_path, corners=("tt",))
    write_figures(root / "records" / "spec" / "train_40m" / "ss_cold" / "command.log", {"photons": 3})
    record = collect(root, corners=("tt", "ss_cold"))
    assert len(record.failures) == 4
    assert any(failure.startswith("model at ss_cold: no log") for failure in record.failures)
    assert any("train_40m at ss_cold" in failure and "no counts" in failure for failure in record.failures)
    text = count_loss_doc.markdown(record, "count_loss.png")
    assert text.startswith("<!-- generated by tools/count_loss_doc.py")
    assert "make count_loss" in text and "were run at tt and ss_cold" in text
    assert "| ss_cold | failed | failed |" in text
    assert "- reset_photon at ss_cold: no log" in text
    assert "At tt the photon passes 15.9 pC" in text and "an order of magnitude more than" in text
    assert "At tt the replay of the new law with the model's parameters gives 10 counts against the 6" in text
    assert "At ss_cold the replay" not in text


def test_photon_times_must_match(tmp_path):
    root = runs(tmp_path)
    np.savetxt(root / "records" / "spec" / "train_1m" / "tt" / "photons.txt", ARRIVALS[:3])
    record = collect(root)
    assert record.failures == [f"train_1m at tt: {root / 'records' / 'spec' / 'train_1m' / 'tt'}: "
                               "3 photon times against 7 photons"]


def test_main_writes_both_files_and_fails_on_a_failure(tmp_path):
    root = runs(tmp_path)
    arguments = [str(root / "model"), str(root / "records"), str(root / "count_loss.md"),
                 str(root / "count_loss.png"), "--config", str(root / "count_loss.toml")]
    assert count_loss_doc.main(arguments + ["--corners", "tt", "--model-corners", "tt"]) == 0
    assert (root / "count_loss.png").stat().st_size > 1000
    assert "None." in (root / "count_loss.md").read_text()
    assert count_loss_doc.main(arguments + ["--corners", "tt"]) == 1
    text = (root / "count_loss.md").read_text()
    assert "- model at ff_hot: no log" in text and "| ff_hot | failed |" in text
    assert "train_1m at ss_cold" not in text


def test_totals_over_the_trains(tmp_path):
    record = collect(runs(tmp_path))
    trains = [train for train in record.trains if train.corner == "tt"]
    # with the transistor times (8.2 and 6.1 ns) the photon at 8 ns is late instead of prompt, and lost plainly
    assert count_loss_doc.totals_row("tt", trains, record.parameters["tt"]) == ["tt", "6", "10", "10", "8", "6"]
    assert count_loss_doc.totals_row("tt", trains, None)[2:] == ["no model"] * 4
