"""The model's command bench (model.bench): decks, ngspice failures, printed figures and a whole run."""

from dataclasses import replace
import json
import os
import stat

import numpy as np
import pytest

from measure import MeasureError
from model import bench
from model.trecho_model import figures
from test_clock import TOTAL as JITTER_FS, log as jitter_log
from test_parameters import MISFIT, STILL_SETTLING, TRUTH, level_bench, unabsorbed
from test_post import LOW, VDD, holds_file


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


FAKE = """#!/bin/sh
# Copy the run folder's namesake under $FAKE_RUNS and print its stdout.txt; count the runs
if [ -n "$FAKE_RUNS" ]; then
  stage="$FAKE_RUNS/$(basename "$PWD")"
  echo "$(basename "$PWD")" >> "$FAKE_RUNS/count.txt"
  [ -f "$stage/stdout.txt" ] || { echo "fake ngspice has no run $stage"; exit 1; }
  [ ! -f "$stage/tran.txt" ] || cp "$stage/tran.txt" .
  cat "$stage/stdout.txt"
  exit 0
fi
# Print $FAKE_LOG and exit with $FAKE_STATUS
printf '%b' "$FAKE_LOG"
exit ${FAKE_STATUS:-0}
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice on PATH. With $FAKE_RUNS set it plays the run of its folder's name from there (the
    tran.txt it writes and the stdout.txt it prints). Without, it prints $FAKE_LOG and exits with $FAKE_STATUS."""
    folder = tmp_path / "bin"
    script = write(folder / "ngspice", FAKE)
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


# A whole run on the fake ngspice

NOISE_UV = 266.3
TONE_SPUR = 1e-4  # HD3 of the transistors' tone, -80 dBc
SKIPPED = 8


def write_transient(path, wave):
    """A Transient as ngspice wrdata writes it."""
    lines = [" time              clk               vid               vod"]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in zip(wave.time, wave.clk, wave.vid, wave.vod)]
    write(path, "\n".join(lines) + "\n")


def stage_runs(folder, tone_lows=None, noise_log=f"vn_in_uv = {NOISE_UV}\n", levels=True, level_wave=None):
    """The four runs: the level bench (level_wave, or TRUTH's), the noise and jitter logs and the 8 + 128 holds of the tone."""
    if levels:
        write_transient(folder / "levels" / "tran.txt", level_bench(TRUTH) if level_wave is None else level_wave)
    write(folder / "levels" / "stdout.txt", "Note: levels done\n")
    write(folder / "noise" / "stdout.txt", f"Circuit: Trecho noise\n{noise_log}")
    write(folder / "jitter" / "stdout.txt", jitter_log())
    # Hold 0.5 V through the skipped holds, then the tone with its third harmonic
    phase = 2 * np.pi * 63 * np.arange(128) / 128
    held = np.concatenate([np.full(SKIPPED, 0.5), 0.3 * np.sin(phase) + 0.3 * TONE_SPUR * np.sin(3 * phase + 0.4)])
    write(folder / "tone" / "stdout.txt", "Note: tone done\n")
    holds_file(folder / "tone", held, held, lows=tone_lows)


@pytest.fixture
def bench_run(tmp_path, fake_ngspice):
    """Run model.bench.main as sign-off does on the staged runs: (status, {figure: value}, stderr lines, run folder)."""
    runs, out = tmp_path / "runs", tmp_path / "out"
    header = write(tmp_path / "header.spice", "* corner header\n")
    netlist = write(tmp_path / "netlist.spice", ".subckt trecho_core a\n.ends trecho_core\n")
    for name, value in (("SIGNOFF_DIR", out), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist),
                        ("SIGNOFF_VDD", VDD), ("FAKE_RUNS", runs), ("TRECHO_TONE_STORE", tmp_path / "tone")):
        fake_ngspice.setenv(name, str(value))

    def call(capsys, argv=(), **staging):
        stage_runs(runs, **staging)
        status = bench.main(argv)
        printed, err = capsys.readouterr()
        found = dict(line.split(" = ") for line in printed.splitlines())
        return status, {name: float(value) for name, value in found.items()}, err.splitlines(), out

    return call


def test_the_bench_runs_end_to_end(bench_run, capsys):
    status, found, err, out = bench_run(capsys)
    print("\n".join(err))
    assert status == 0, err
    assert list(found) == ["sfdr_delta_db", "sndr_db", "model_sfdr_db", "transistor_sfdr_db", "model_hd2_db",
                           "transistor_hd2_db", "model_hd3_db", "transistor_hd3_db", "model_sfdr_4096_db", "fit_rms_uv",
                           "model_sndr_unquantized_db"]
    # Check the noise in uV and the jitter in fs, as printed and as the model uses them
    print(f"checking noise {NOISE_UV} uV and jitter {JITTER_FS} fs")
    assert f"model: noise {NOISE_UV:.1f} uV rms input-referred, aperture jitter {JITTER_FS:.1f} fs rms" in err
    parameters = json.loads((out / "parameters.json").read_text())
    assert parameters["noise"] == pytest.approx(NOISE_UV * 1e-6, rel=1e-9)
    assert parameters["jitter"] == pytest.approx(JITTER_FS * 1e-15, rel=1e-9)
    expected = figures(replace(TRUTH, noise=NOISE_UV * 1e-6, jitter=JITTER_FS * 1e-15))
    assert found["sndr_db"] == pytest.approx(expected["sndr_db"], abs=0.05)
    assert found["model_sndr_unquantized_db"] == pytest.approx(expected["sndr_unquantized_db"], abs=0.05)
    # Check the tone read after its skipped holds, and the fit's residual in uV
    print(f"checking the transistors' SFDR of 80 dB and the model's {expected['sfdr_db']:.2f} dB")
    assert found["transistor_sfdr_db"] == pytest.approx(80.0, abs=0.01)
    assert found["transistor_hd3_db"] == pytest.approx(-80.0, abs=0.01)
    assert found["model_sfdr_db"] == pytest.approx(expected["sfdr_db"], abs=0.05)
    assert 0 <= found["fit_rms_uv"] < 0.01
    # Check the delta is taken from the 128-point SFDR, which the 4096-point one is far from here
    answer = abs(expected["sfdr_db"] - 80.0)
    print(f"checking sfdr_delta_db {found['sfdr_delta_db']:.2f} against {answer:.2f} dB")
    assert abs(abs(expected["sfdr_4096_db"] - 80.0) - answer) > 1.0
    assert found["sfdr_delta_db"] == pytest.approx(answer, abs=0.1)
    assert found["model_sfdr_4096_db"] == pytest.approx(expected["sfdr_4096_db"], abs=0.05)


def test_the_bench_prints_a_known_misfit(bench_run, capsys):
    # U7: a level bench 20 uV rms off its model at the read instant, in a pattern no parameter takes up
    wave = level_bench(STILL_SETTLING, misses=unabsorbed(STILL_SETTLING, MISFIT))
    status, found, err, out = bench_run(capsys, level_wave=wave)
    print("\n".join(err))
    assert status == 0, err
    # Check the figure, the file and the log line, all in uV
    print(f"checking fit_rms_uv {found['fit_rms_uv']:.3f} against {MISFIT * 1e6:.1f} uV")
    assert found["fit_rms_uv"] == pytest.approx(MISFIT * 1e6, abs=0.5)
    assert json.loads((out / "figures.json").read_text())["fit_rms_uv"] == pytest.approx(MISFIT * 1e6, abs=0.5)
    assert f"model: level bench fitted with an rms residual of {MISFIT * 1e6:.1f} uV at the read instant" in err


@pytest.mark.parametrize("staging, words", [
    ({"tone_lows": [LOW] * 70 + [LOW + 0.3e-9] + [LOW] * 65}, "the holds are not evenly spaced"),
    ({"tone_lows": [LOW] * 130}, "too few holds: sfdr needs 136, the run has 130"),
    ({"noise_log": "vn_in_uv = \n"}, "the noise bench printed no vn_in_uv"),
    ({"noise_log": "vn_in_uv = nan\n"}, "the noise bench printed vn_in_uv = nan"),
    ({"levels": False}, "tran.txt is missing"),
], ids=["uneven tone", "short tone", "noise garbled", "noise nan", "no level transient"])
def test_the_bench_fails_on_a_bad_run(bench_run, capsys, staging, words):
    status, found, err, _ = bench_run(capsys, **staging)
    print(f"checking the bench fails with {words!r}: {err[-1]}")
    assert status == 1 and found == {}
    assert err[-1].startswith("model: ") and words in err[-1]


def test_the_tone_runs_once_for_both_benches(bench_run, capsys, tmp_path):
    # bench sfdr first: it simulates the tone and prints row sfdr's figures
    status, tone, err, out = bench_run(capsys, argv=["--tone"])
    assert status == 0, err
    assert tone["sfdr_db"] == pytest.approx(80.0, abs=0.01) and tone["fund_bin"] == 63 and (out / "tran.txt").is_file()
    # the model's bench then takes the same record without a run of its own
    status, found, err, _ = bench_run(capsys)
    assert status == 0, err
    assert any("tone taken from" in line for line in err)
    assert found["transistor_sfdr_db"] == pytest.approx(tone["sfdr_db"], abs=1e-4)
    runs = (tmp_path / "runs" / "count.txt").read_text().split()
    print("sfdr bench:", tone, "ngspice runs:", runs)
    assert runs.count("tone") == 1 and runs.count("levels") == 1


def test_another_corner_runs_its_own_tone(bench_run, capsys, tmp_path, monkeypatch):
    status, _, err, _ = bench_run(capsys, argv=["--tone"])
    assert status == 0, err
    # a header of another corner keys another run
    header = write(tmp_path / "header_slow.spice", "* slow\n.temp -40\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    status, _, err, _ = bench_run(capsys, argv=["--tone"])
    assert status == 0, err
    assert (tmp_path / "runs" / "count.txt").read_text().split().count("tone") == 2


def test_an_unknown_argument_fails(capsys):
    assert bench.main(["--tones"]) == 1 and "unknown arguments" in capsys.readouterr().err

