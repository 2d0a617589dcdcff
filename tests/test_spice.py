import os
import stat

import pytest

from model import spice


def test_read_table(cases):
    table = spice.read_table(cases / "wrdata_tran.dat")
    assert sorted(table) == ["i(vforce)", "time", "v(out)"]
    assert table["v(out)"] == pytest.approx([0, 0.6, 1.2])
    assert table["i(vforce)"][2] == pytest.approx(3e-6)
    with pytest.raises(spice.SimulationError):
        table["v(in)"]


@pytest.mark.parametrize("name", ["wrdata_ragged.dat", "wrdata_text.dat", "wrdata_nan.dat", "wrdata_one_row.dat",
                                  "absent.dat"])
def test_garbled_tables_fail(cases, name):
    with pytest.raises(spice.SimulationError):
        spice.read_table(cases / name)


def test_header_parameters(cases):
    text = (cases / "header_ss_cold.spice").read_text()
    assert spice.header_parameter(text, "vdd") == pytest.approx(1.08)
    assert spice.header_parameter(text, "vq") == pytest.approx(2.5)
    with pytest.raises(spice.SimulationError):
        spice.header_parameter((cases / "header_no_vq.spice").read_text(), "vq")


def environment(cases, tmp_path, header="header_ss_cold.spice"):
    (tmp_path / "pdk" / spice.STDCELLS).parent.mkdir(parents=True)
    (tmp_path / "pdk" / spice.STDCELLS).write_text("* cells\n")
    (tmp_path / "cells.spice").write_text("* netlist\n")
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(cases / header),
            "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PDK_ROOT": str(tmp_path / "pdk")}


def test_setup_from_environment(cases, tmp_path):
    setup = spice.Setup.from_environment(environment(cases, tmp_path))
    assert setup.vdd == pytest.approx(1.08)
    assert setup.vq == pytest.approx(2.5)
    assert setup.preamble("title").splitlines()[0] == "title"
    assert f'.include "{cases / "header_ss_cold.spice"}"' in setup.preamble("title")


@pytest.mark.parametrize("broken", ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"])
def test_setup_fails_without_its_files(cases, tmp_path, broken):
    values = environment(cases, tmp_path)
    del values[broken]
    with pytest.raises(spice.SimulationError):
        spice.Setup.from_environment(values)
    values[broken] = str(tmp_path / "absent")
    with pytest.raises(spice.SimulationError):
        spice.Setup.from_environment(values)


@pytest.fixture
def fake_ngspice(cases, tmp_path, monkeypatch):
    """An ngspice stand-in that prints a log case, copies a table case and exits with a given code."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text('#!/bin/sh\ncat "$FAKE_LOG"\n[ -n "$FAKE_TABLE" ] && cp "$FAKE_TABLE" "${2%.sp}.dat"\n'
                      'exit "${FAKE_CODE:-0}"\n')
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    setup = spice.Setup.from_environment(environment(cases, run_folder))

    def run(log, table=None, code=0):
        monkeypatch.setenv("FAKE_LOG", str(cases / log))
        monkeypatch.setenv("FAKE_TABLE", str(cases / table) if table else "")
        monkeypatch.setenv("FAKE_CODE", str(code))
        return spice.run(setup, "block", "title\n.end\n")

    return run


def test_run_returns_the_table(fake_ngspice):
    table = fake_ngspice("ngspice_clean.log", "wrdata_tran.dat")
    assert table["time"] == pytest.approx([0, 1e-9, 2e-9])


@pytest.mark.parametrize("log, table, code", [
    ("ngspice_error.log", "wrdata_tran.dat", 0),
    ("ngspice_timestep.log", "wrdata_tran.dat", 0),
    ("ngspice_clean.log", "wrdata_tran.dat", 1),
    ("ngspice_clean.log", None, 0),
])
def test_failed_runs_raise(fake_ngspice, log, table, code):
    with pytest.raises(spice.SimulationError):
        fake_ngspice(log, table, code)


def test_a_stale_table_is_not_read(fake_ngspice):
    fake_ngspice("ngspice_clean.log", "wrdata_tran.dat")
    with pytest.raises(spice.SimulationError):
        fake_ngspice("ngspice_clean.log", None)
