"""The model's command bench (model.bench): decks, ngspice failures and printed figures."""

import os
from pathlib import Path
import stat

import pytest

from measure import MeasureError
from model import bench


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


@pytest.fixture
def project(tmp_path):
    """A deck that includes a cell file, a bench-only file and the cell file again."""
    write(tmp_path / "spice" / "cells.spice", ".subckt top a\nR1 a 0 1\n.ends top\n.subckt child a\nR2 a 0 2\n.ends child\n")
    write(tmp_path / "benches" / "lib" / "load.spice", "* load\n.include ../../spice/cells.spice\nCL out 0 1p\n")
    deck = write(tmp_path / "benches" / "deck.sp", "Title line\n.include ../spice/cells.spice\n.include lib/load.spice\nX1 out top\n.end\n")
    netlist = write(tmp_path / "netlist.spice", ".subckt TOP a\nR9 a 0 9\n.ends TOP\n")
    return deck, netlist


def test_the_deck_takes_the_netlists_cells(project):
    deck, netlist = project
    text = bench.deck_text(deck, "/h/header.spice", netlist)
    lines = text.splitlines()
    print("deck:", text)
    assert lines[:3] == ["Title line", ".include /h/header.spice", f".include {netlist}"]
    # The netlist's cell is dropped, the child stays, once; the bench-only file is written out
    assert ".subckt top a" not in text and "R1 a 0 1" not in text
    assert text.count(".subckt child a") == 1 and "CL out 0 1p" in text
    assert ".include" not in "\n".join(lines[3:])


def test_a_missing_include_fails(project, tmp_path):
    deck, netlist = project
    write(deck, "Title\n.include lib/absent.spice\n.end\n")
    with pytest.raises(MeasureError, match="absent.spice is missing"):
        bench.deck_text(deck, "/h/header.spice", netlist)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH that prints the text of $FAKE_LOG and exits with $FAKE_STATUS."""
    folder = tmp_path / "bin"
    script = write(folder / "ngspice", "#!/bin/sh\nprintf '%b' \"$FAKE_LOG\"\nexit ${FAKE_STATUS:-0}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return monkeypatch


@pytest.mark.parametrize("log, status, words", [
    ("Error: unknown subckt: xdut\n", 0, "unknown subckt"),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n", 0, "Timestep too small"),
    ("tran simulation(s) aborted\n", 0, "aborted"),
    ("all fine\n", 1, "exit status 1"),
])
def test_an_ngspice_failure_fails(project, tmp_path, fake_ngspice, log, status, words):
    deck, netlist = project
    fake_ngspice.setenv("FAKE_LOG", log)
    fake_ngspice.setenv("FAKE_STATUS", str(status))
    with pytest.raises(MeasureError, match=words):
        bench.simulate("run", deck, tmp_path / "out", "/h/header.spice", netlist)


def test_a_clean_run_returns_its_log(project, tmp_path, fake_ngspice):
    deck, netlist = project
    fake_ngspice.setenv("FAKE_LOG", "vn_in_uv = 266.3\n")
    place, text = bench.simulate("run", deck, tmp_path / "out", "/h/header.spice", netlist)
    assert (place / "run.sp").is_file() and bench.printed(text, "vn_in_uv", "noise") == 266.3


@pytest.mark.parametrize("text, words", [
    ("other = 1\n", "printed no vn_in_uv"),
    ("vn_in_uv = nan\n", "printed vn_in_uv = nan"),
    ("vn_in_uv = inf\n", "printed vn_in_uv = inf"),
])
def test_a_missing_or_bad_figure_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        bench.printed(text, "vn_in_uv", "the noise bench")


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_the_last_printed_value_counts(first, second):
    assert bench.printed(f"x = {first}\nx = {second}\n", "x", "a deck") == second


@pytest.mark.parametrize("model_db, transistor_db", [(60.0, 62.5), (62.5, 60.0)])
def test_the_difference_is_a_magnitude(model_db, transistor_db):
    assert bench.difference(model_db, transistor_db) == pytest.approx(2.5)


def test_without_signoff_it_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError, match="not set"):
        bench.environment()


def test_main_reports_a_failure(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bench.main() == 1
    assert capsys.readouterr().err.strip().splitlines()[-1].startswith("model:")
