"""The post command (measure.post) on synthetic bench files written in tmp_path."""

import os
from pathlib import Path
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.post import main, tone_record
from measure.wave import Transient, find_holds
from test_loop import FREQUENCY, two_pole

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
EDGE = 50e-12  # clock edges; hold begins at the middle of the falling edge
HIGH = 5e-9  # sampling phase
LOW = 5e-9  # hold phase, unless stretched


def clock(lows, start=2e-9):
    """clk points for holds of the given low times; returns (points, begins, ends)."""
    points, begins, ends, t = [(0.0, VDD)], [], [], start
    for low in lows:
        points += [(t, VDD), (t + EDGE, 0.0), (t + EDGE + low, 0.0), (t + 2 * EDGE + low, VDD)]
        begins.append(t + EDGE / 2)
        ends.append(t + 1.5 * EDGE + low)
        t += 2 * EDGE + low + HIGH
    points.append((t, VDD))
    return points, np.array(begins), np.array(ends)


def write_tran(folder, clk, vid, vod, seed=1):
    """tran.txt as ngspice wrdata writes it, on an uneven time grid through every breakpoint."""
    stop = clk[-1][0]
    fill = np.random.default_rng(seed).uniform(0, stop, int(stop / 0.3e-9))
    grid = np.unique(np.concatenate([[p[0] for p in points] for points in (clk, vid, vod)] + [fill]))
    grid = grid[grid <= stop]
    columns = [grid] + [np.interp(grid, *zip(*points)) for points in (clk, vid, vod)]
    lines = [" time              clk               vid               vod"]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in zip(*columns)]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")


def holds_file(folder, held, sampled, lows=None, settle=None):
    """A run whose hold k samples sampled[k] (vid flat from 1 ns before to 1 ns after the hold begins, then
    moving to the next level) and holds held[k] (vod reaches it 1 ns after the hold begins). settle[k] =
    (value at 4 ns, final value) for a hold whose output still moves: linear from +4 ns to the end - 1 ns."""
    lows = lows if lows is not None else [LOW] * len(held)
    clk, begins, ends = clock(lows)
    vid, vod = [], [(0.0, 0.0)]
    for k, (b, e) in enumerate(zip(begins, ends)):
        vid += [(b - 1e-9, sampled[k]), (b + 1e-9, sampled[k])]
        if settle and k in settle:
            early, final = settle[k]
            vod += [(b, 0.0), (b + 1e-9, early), (b + 4e-9, early), (e - 1e-9, final), (e, final)]
        else:
            vod += [(b, 0.0), (b + 1e-9, held[k]), (e, held[k])]
        vod.append((e + 0.5e-9, 0.0))
    write_tran(folder, clk, vid + [(clk[-1][0], sampled[-1])], vod + [(clk[-1][0], 0.0)])
    return begins


@pytest.fixture
def run(tmp_path, monkeypatch, capsys):
    """Run the post in-process with SIGNOFF_DIR = tmp_path; returns (exit code, {figure: value}, stderr)."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    def call(*argv):
        code = main(list(argv))
        out, err = capsys.readouterr()
        figures = {}
        for line in out.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
        if code:
            assert not figures and err.startswith("measure: ") and len(err.strip().splitlines()) == 1
        return code, figures, err

    return call


STAIRCASE = np.linspace(-0.3, 0.3, 16)


@pytest.mark.parametrize("first, second", [(3e-3, -5e-3), (5e-3, -3e-3)])
def test_function_picks_the_largest_error_in_either_order(tmp_path, run, first, second):
    sampled = np.concatenate([STAIRCASE, STAIRCASE[:4]])
    error = np.full(20, 0.4e-3)
    error[0] = 50e-3  # skipped
    error[6], error[11] = first, second
    holds_file(tmp_path, sampled + error, sampled)
    code, figures, _ = run("function", "--skip", "2")
    worst = first if abs(first) > abs(second) else second
    assert code == 0
    assert figures["err_mv"] == pytest.approx(abs(worst) * 1e3, rel=1e-6)
    assert figures["err_signed_mv"] == pytest.approx(worst * 1e3, rel=1e-6)
    assert figures["holds"] == 18


def test_function_reads_the_input_when_the_hold_begins(tmp_path, run):
    # vid moves to the next level during the hold, so a rising-edge reading would be a whole step off.
    sampled = np.concatenate([STAIRCASE, STAIRCASE])
    holds_file(tmp_path, sampled + 1e-3, sampled)
    code, figures, _ = run("function", "--skip", "0")
    assert code == 0 and figures["err_mv"] == pytest.approx(1.0, rel=1e-6) and figures["holds"] == 32


def test_sfdr_of_the_held_tone(tmp_path, run):
    k = np.arange(128 + 3)
    phase = 2 * np.pi * 63 * (k - 3) / 128
    held = 0.3 * np.sin(phase) + 0.3e-3 * np.sin(3 * phase + 0.4)
    held[:3] = 0.5  # start-up, skipped
    holds_file(tmp_path, held, held)
    code, figures, _ = run("sfdr", "--skip", "3")
    assert code == 0
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["spur_bin"] == 61 and figures["fund_bin"] == 63
    assert figures["hd3_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["fund_vpp"] == pytest.approx(0.6, rel=1e-6)
    code, _, err = run("sfdr", "--skip", "3", "--bin", "62")
    assert code == 1 and "not at bin 62" in err


def held_tone(skip):
    """skip start-up holds at 0.5 V, then 128 holds of the 63/128 tone at 0.3 V peak."""
    k = np.arange(128 + skip)
    held = 0.3 * np.sin(2 * np.pi * 63 * (k - skip) / 128)
    held[:skip] = 0.5
    return held


@pytest.mark.parametrize("stretched, passes", [(2, True), (3, False), (60, False), (129, False)])
def test_tone_record_needs_evenly_spaced_holds(tmp_path, run, stretched, passes):
    # Stretch one hold by 0.3 ns, 3 % of the clock period: a hold stretched before the record does not count
    lows = [LOW] * 131
    lows[stretched] += 0.3e-9
    held = held_tone(3)
    holds_file(tmp_path, held, held, lows=lows)
    wave = Transient.read(tmp_path / "tran.txt")
    if passes:
        assert tone_record(wave, find_holds(wave, VDD), 3, 128) == pytest.approx(held[3:], abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="not evenly spaced"):
            tone_record(wave, find_holds(wave, VDD), 3, 128)
    code, figures, err = run("sfdr", "--skip", "3")
    print(f"hold {stretched + 1} of 131 stretched, record from hold 4: {err.strip() or figures}")
    assert (code == 0) == passes
    assert passes or "not evenly spaced" in err


def test_ramp_inl(tmp_path, run):
    x = np.linspace(-0.3, 0.3, 128)
    sampled = np.concatenate([[0.0, 0.0], x])
    bow = 2e-3 / 0.09
    holds_file(tmp_path, 0.5e-3 + 0.99 * sampled + bow * sampled ** 2, sampled)
    code, figures, _ = run("ramp", "--skip", "2")
    assert code == 0
    assert figures["inl_mv"] == pytest.approx(bow * (0.09 - np.mean(x ** 2)) * 1e3, rel=0.01)
    assert figures["gain"] == pytest.approx(0.99, rel=1e-6)


@pytest.mark.parametrize("up, down", [(1.5e-3, 0.8e-3), (0.8e-3, 1.5e-3)])
def test_settle_worst_by_direction(tmp_path, run, up, down):
    # Hold 2 is long and steps up from hold 1; hold 5 is long and steps down from hold 4.
    held = [0.0, -0.2, 0.3, 0.3, 0.1, -0.3, -0.3]
    lows = [LOW, LOW, 40e-9, LOW, LOW, 40e-9, LOW]
    settle = {2: (0.3 + up, 0.3), 5: (-0.3 - down, -0.3)}
    holds_file(tmp_path, held, held, lows, settle)
    code, figures, _ = run("settle")
    assert code == 0
    assert figures["err_up_mv"] == pytest.approx(up * 1e3, rel=1e-6)
    assert figures["err_dn_mv"] == pytest.approx(down * 1e3, rel=1e-6)
    assert figures["err_mv"] == pytest.approx(max(up, down) * 1e3, rel=1e-6)
    assert figures["long_holds"] == 2


def test_settle_needs_both_directions(tmp_path, run):
    held = [0.0, -0.2, 0.3, 0.3]
    holds_file(tmp_path, held, held, [LOW, LOW, 40e-9, LOW], {2: (0.301, 0.3)})
    code, _, err = run("settle")
    assert code == 1 and "both directions" in err


def test_offset_is_signed(tmp_path, run):
    held = np.array([20e-3, 20e-3, -1.0e-3, -1.4e-3, -1.2e-3, -0.6e-3])
    holds_file(tmp_path, held, np.zeros(6))
    code, figures, _ = run("offset", "--skip", "2")
    assert code == 0 and figures["vos_mv"] == pytest.approx(-1.05, rel=1e-6) and figures["holds"] == 4


def test_startup_reads_the_nth_hold_after_the_ramp(tmp_path, run):
    held = np.full(30, 0.25)
    held[:5] = 0.0
    begins = holds_file(tmp_path, held, np.full(30, 0.2))
    after = begins[4] + 1e-9  # holds 5 .. 29 begin after it; the 3rd of them is hold 7
    held[7] = 0.2023
    holds_file(tmp_path, held, np.full(30, 0.2))
    code, figures, _ = run("startup", "--after", str(after), "--nth", "3", "--vid", "0.2")
    assert code == 0 and figures["err_mv"] == pytest.approx(2.3, rel=1e-6) and figures["held_mv"] == pytest.approx(202.3)
    code, _, err = run("startup", "--after", str(after), "--nth", "26", "--vid", "0.2")
    assert code == 1 and "too few holds" in err


def test_startup_against_a_later_hold(tmp_path, run):
    held = np.full(30, 0.2)
    held[:5] = 0.0
    held[7], held[12] = 0.2031, 0.2012  # the 3rd and 8th holds after hold 4
    begins = holds_file(tmp_path, held, np.full(30, 0.2))
    after = begins[4] + 1e-9
    code, figures, _ = run("startup", "--after", str(after), "--nth", "3", "--vid", "0.2", "--settled", "8")
    assert code == 0 and figures["settled_err_mv"] == pytest.approx(1.9, rel=1e-6)
    assert figures["settled_mv"] == pytest.approx(201.2) and figures["err_mv"] == pytest.approx(3.1, rel=1e-6)
    # swap the two: the distance keeps its size
    held[7], held[12] = 0.2012, 0.2031
    holds_file(tmp_path, held, np.full(30, 0.2))
    code, figures, _ = run("startup", "--after", str(after), "--nth", "3", "--vid", "0.2", "--settled", "8")
    assert code == 0 and figures["settled_err_mv"] == pytest.approx(1.9, rel=1e-6) and figures["err_mv"] == pytest.approx(1.2, rel=1e-6)
    code, _, err = run("startup", "--after", str(after), "--nth", "3", "--vid", "0.2", "--settled", "3")
    assert code == 1 and "must come after" in err
    code, _, err = run("startup", "--after", str(after), "--nth", "3", "--vid", "0.2", "--settled", "26")
    assert code == 1 and "too few holds" in err


def write_loop(folder, name, gm1):
    fu = 100e6
    pole1, pole2 = fu / np.tan(np.radians(85)), fu / np.tan(np.radians(35))
    rows = []
    for f in FREQUENCY:
        p = two_pole(f, gm1, pole1, pole2).solve_injections("xf", "xb")
        rows.append([f] + [part for key in ("vf1", "vb1", "i1", "vf2", "vb2", "i2") for part in (p[key].real, p[key].imag)])
    header = "frequency " + " ".join(f"{key}_{part}" for key in ("vf1", "vb1", "i1", "vf2", "vb2", "i2") for part in ("re", "im"))
    (folder / f"loop_{name}.txt").write_text(header + "\n" + "\n".join(" ".join(f"{v: .8e}" for v in row) for row in rows) + "\n")


def test_loop_margins_of_each_file(tmp_path, run):
    t0 = 1 / (np.cos(np.radians(85)) * np.cos(np.radians(35)))
    for name in ("dm", "cm1", "cm2"):
        write_loop(tmp_path, name, t0 / 20e3)
    code, figures, _ = run("loop")
    assert code == 0
    for name in ("dm", "cm1", "cm2"):
        assert figures[f"pm_{name}_deg"] == pytest.approx(60.0, abs=0.5)
        assert figures[f"ugf_{name}_hz"] == pytest.approx(100e6, rel=0.01)
        assert figures[f"t0_{name}_db"] == pytest.approx(20 * np.log10(t0), abs=0.01)


def test_loop_only_and_missing_files(tmp_path, run):
    write_loop(tmp_path, "dm", 14.0 / 20e3)
    code, figures, _ = run("loop", "--only", "dm")
    assert code == 0 and set(figures) == {"pm_dm_deg", "ugf_dm_hz", "t0_dm_db"}
    code, _, err = run("loop")
    assert code == 1 and "loop_cm1.txt is missing" in err


def test_loop_positive_feedback_fails(tmp_path, run):
    write_loop(tmp_path, "dm", -14.0 / 20e3)
    code, _, err = run("loop", "--only", "dm")
    assert code == 1 and "positive feedback" in err


def test_loop_wrong_injection_fails(tmp_path, run):
    write_loop(tmp_path, "dm", 14.0 / 20e3)
    path = tmp_path / "loop_dm.txt"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    swapped = [names[0]] + names[7:13] + names[1:7]  # run 2 written as run 1
    path.write_text(" ".join(swapped) + "\n" + "\n".join(rows) + "\n")
    code, _, err = run("loop", "--only", "dm")
    assert code == 1 and "injection" in err


def good_tran(folder):
    held = np.concatenate([STAIRCASE, STAIRCASE])
    holds_file(folder, held, held)
    return (folder / "tran.txt").read_text().splitlines()


@pytest.mark.parametrize("spoil, words", [
    (lambda lines: [], "is missing"),
    (lambda lines: [""], "is empty"),
    (lambda lines: [lines[0].replace("vod", "vout")] + lines[1:], "no column vod"),
    (lambda lines: lines[:50] + [lines[50][:30]] + lines[51:], "fields"),
    (lambda lines: lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:], "does not parse"),
    (lambda lines: lines[:50] + [" ".join(lines[50].split()[:3] + ["nan"])] + lines[51:], "NaN"),
    (lambda lines: lines[:len(lines) // 3], "too few holds"),
])
def test_bad_transient_fails(tmp_path, run, spoil, words):
    lines = spoil(good_tran(tmp_path))
    if lines:
        (tmp_path / "tran.txt").write_text("\n".join(lines) + "\n")
    else:
        (tmp_path / "tran.txt").unlink()
    code, _, err = run("function", "--skip", "0")
    assert code == 1 and words in err


def test_missing_supply_and_options_fail(tmp_path, run, monkeypatch):
    good_tran(tmp_path)
    code, _, err = run("function")
    assert code == 1 and "--skip" in err
    monkeypatch.delenv("SIGNOFF_VDD")
    code, _, err = run("function", "--skip", "0")
    assert code == 1 and "SIGNOFF_VDD" in err


def test_command_line_from_the_project_root(tmp_path):
    held = np.concatenate([STAIRCASE, STAIRCASE])
    holds_file(tmp_path, held + 2e-3, held)
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)}
    done = subprocess.run([sys.executable, "-m", "measure.post", "function", "--skip", "1"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and done.stderr == ""
    assert done.stdout.splitlines() == ["err_mv = 2", "err_signed_mv = 2", "holds = 31"]
    (tmp_path / "tran.txt").unlink()
    done = subprocess.run([sys.executable, "-m", "measure.post", "function", "--skip", "1"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 1 and done.stdout == "" and done.stderr.startswith("measure: ")


def add_columns(folder, times=(), **columns):
    """Rewrite tran.txt with further columns, each a function of time, on its grid plus the given times."""
    path = folder / "tran.txt"
    header, *rows = path.read_text().splitlines()
    names = header.split()
    data = np.array([[float(word) for word in row.split()] for row in rows])
    grid = np.unique(np.concatenate([data[:, 0], np.asarray(times, dtype=float)]))
    table = [grid] + [np.interp(grid, data[:, 0], data[:, k]) for k in range(1, len(names))]
    table += [function(grid) for function in columns.values()]
    lines = [" ".join(f"{name:<17}" for name in names + list(columns))]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in zip(*table)]
    path.write_text("\n".join(lines) + "\n")


def bumps(base, instants, values, width=0.2e-9):
    """A function of time: base, with value v on a plateau of +-width around each instant."""
    points = [(-1.0, base)]
    for t, v in sorted(zip(instants, values)):
        points += [(t - 1.5 * width, base), (t - width, v), (t + width, v), (t + 1.5 * width, base)]
    points.append((1.0, base))
    return lambda time: np.interp(time, *zip(*points))


@pytest.mark.parametrize("first, second", [(12e-3, -25e-3), (-25e-3, 12e-3)])
def test_function_common_modes_at_the_read_instants(tmp_path, run, first, second):
    sampled = np.concatenate([STAIRCASE, STAIRCASE[:4]])
    begins = holds_file(tmp_path, sampled + 0.4e-3, sampled)
    reads = begins + 4e-9
    out = np.full(20, 3e-3)
    out[0] = 0.2  # skipped
    out[6], out[11] = first, second
    summing = np.full(20, 1e-3)
    summing[1] = -0.3  # skipped
    summing[8], summing[15] = 6e-3, -9e-3
    ramp = lambda time: 0.45 + 1e6 * time  # vcmi, 1 mV a ns
    add_columns(tmp_path, reads, outcm=bumps(0.6, np.concatenate([reads, begins + 1e-9]), np.concatenate([0.6 + out, np.full(20, 0.9)])),
                sumcm=lambda time: ramp(time) + bumps(0.0, reads, summing)(time), vcmi=ramp)
    code, figures, _ = run("function", "--skip", "2", "--vcm", "0.6")
    worst = first if abs(first) > abs(second) else second
    assert code == 0
    assert figures["err_mv"] == pytest.approx(0.4, rel=1e-6) and figures["holds"] == 18
    assert figures["out_cm_err_mv"] == pytest.approx(abs(worst) * 1e3, rel=1e-6)
    assert figures["out_cm_err_signed_mv"] == pytest.approx(worst * 1e3, rel=1e-6)
    assert figures["sum_cm_excursion_mv"] == pytest.approx(9.0, rel=1e-6)
    assert figures["sum_cm_excursion_signed_mv"] == pytest.approx(-9.0, rel=1e-6)
    code, plain, _ = run("function", "--skip", "2")
    assert code == 0 and plain == {name: figures[name] for name in ("err_mv", "err_signed_mv", "holds")}


@pytest.mark.parametrize("words, spoil", [
    ("no column sumcm", lambda folder: add_columns(folder, outcm=lambda t: 0.6 + 0 * t, vcmi=lambda t: 0.48 + 0 * t)),
    ("no column outcm", lambda folder: None),
    ("NaN", lambda folder: add_columns(folder, outcm=lambda t: np.where(t > 20e-9, np.nan, 0.6), sumcm=lambda t: 0.48 + 0 * t,
                                       vcmi=lambda t: 0.48 + 0 * t)),
])
def test_function_common_modes_fail_on_a_missing_or_bad_column(tmp_path, run, words, spoil):
    good_tran(tmp_path)
    spoil(tmp_path)
    code, _, err = run("function", "--skip", "0", "--vcm", "0.6")
    assert code == 1 and words in err


@pytest.mark.parametrize("first, second", [(8e-3, -31e-3), (-31e-3, 8e-3)])
def test_offset_common_mode(tmp_path, run, first, second):
    begins = holds_file(tmp_path, np.full(4, 1e-3), np.zeros(4))
    reads = begins + 4e-9
    add_columns(tmp_path, reads, outcm=bumps(0.6, reads, 0.6 + np.array([0.3, 0.3, first, second])))
    code, figures, _ = run("offset", "--skip", "2", "--vcm", "0.6")
    assert code == 0 and figures["vos_mv"] == pytest.approx(1.0, rel=1e-6)
    assert figures["out_cm_err_mv"] == pytest.approx(31.0, rel=1e-6)
    assert figures["out_cm_err_signed_mv"] == pytest.approx(-31.0, rel=1e-6)
    (tmp_path / "tran.txt").write_text((tmp_path / "tran.txt").read_text().replace("outcm", "outcx", 1))
    code, _, err = run("offset", "--skip", "2", "--vcm", "0.6")
    assert code == 1 and "no column outcm" in err


@pytest.mark.parametrize("up, down", [(6e-3, -14e-3), (-14e-3, 6e-3)])
def test_settle_common_mode_drift(tmp_path, run, up, down):
    held = [0.0, -0.2, 0.3, 0.3, 0.1, -0.3, -0.3]
    lows = [LOW, LOW, 40e-9, LOW, LOW, 40e-9, LOW]
    begins = holds_file(tmp_path, held, held, lows, {2: (0.3011, 0.3), 5: (-0.3007, -0.3)})
    _, _, ends = clock(lows)
    points = [(0.0, 0.6)]
    for k, change in ((2, up), (5, down)):
        # 0.6 V at the read instant, 0.6 V + change 0.5 ns before the end, and a jump after that which must not count
        points += [(begins[k] + 4e-9, 0.6), (ends[k] - 0.5e-9, 0.6 + change), (ends[k] - 0.4e-9, 0.7), (ends[k] + 1e-9, 0.6)]
    add_columns(tmp_path, [p[0] for p in points], outcm=lambda time: np.interp(time, *zip(*points)))
    code, figures, _ = run("settle", "--cm-drift")
    worst = up if abs(up) > abs(down) else down
    assert code == 0 and figures["err_mv"] == pytest.approx(1.1, rel=1e-6)
    assert figures["out_cm_drift_mv"] == pytest.approx(abs(worst) * 1e3, rel=1e-6)
    assert figures["out_cm_drift_signed_mv"] == pytest.approx(worst * 1e3, rel=1e-6)
    code, plain, _ = run("settle")
    assert code == 0 and "out_cm_drift_mv" not in plain and plain["err_mv"] == figures["err_mv"]


def cmstep_file(folder, rise_err, fall_err, quiet_err, kick=True):
    """Two ordinary holds, then 20 ns holds: undisturbed, common mode stepped +50 mV, stepped -45 mV, each
    step 70 ps after its hold begins; the common mode is 0.6 V + the hold's error 3 ns after the step and
    0.6 V from 2.5 ns before the hold's end."""
    lows = [LOW, LOW, 20e-9, 20e-9, 20e-9]
    begins = holds_file(folder, np.zeros(5), np.zeros(5), lows)
    _, _, ends = clock(lows)
    points, steps = [(0.0, 0.6)], []
    for k, jump, error in ((2, 0.0, quiet_err), (3, 50e-3, rise_err), (4, -45e-3, fall_err)):
        t = begins[k] + 70e-12
        steps.append(t)
        points += [(t - 10e-12, 0.6), (t + 10e-12, 0.6 + jump), (t + 0.3e-9, 0.6 + error), (t + 3e-9, 0.6 + error),
                   (ends[k] - 2.5e-9, 0.6), (ends[k], 0.6)]
    columns = {"outcm": lambda time: np.interp(time, *zip(*points))}
    if kick:
        columns["kick"] = lambda time: np.interp(time, [0, steps[1] - 10e-12, steps[1] + 10e-12, steps[2] - 10e-12, steps[2] + 10e-12, 1],
                                                 [0, 0, 1, 1, 0, 0])
    add_columns(folder, [p[0] for p in points], **columns)


@pytest.mark.parametrize("rise_err, fall_err", [(2.5e-3, -4e-3), (-4e-3, 2.5e-3)])
def test_cmstep_recovery_each_way(tmp_path, run, rise_err, fall_err):
    cmstep_file(tmp_path, rise_err, fall_err, 1.2e-3)
    code, figures, _ = run("cmstep", "--after", "3e-9", "--long", "15e-9")
    assert code == 0
    assert figures["rise_err_mv"] == pytest.approx(abs(rise_err) * 1e3, rel=1e-6)
    assert figures["fall_err_mv"] == pytest.approx(abs(fall_err) * 1e3, rel=1e-6)
    assert figures["quiet_err_mv"] == pytest.approx(1.2, rel=1e-6)
    assert figures["rise_step_mv"] == pytest.approx(50.0, rel=1e-6)
    assert figures["fall_step_mv"] == pytest.approx(-45.0, rel=1e-6)


def test_cmstep_fails_without_its_columns_or_holds(tmp_path, run):
    cmstep_file(tmp_path, 1e-3, 1e-3, 1e-3, kick=False)
    code, _, err = run("cmstep")
    assert code == 1 and "no column kick" in err
    held = np.concatenate([STAIRCASE, STAIRCASE])
    holds_file(tmp_path, held, held)
    add_columns(tmp_path, outcm=lambda t: 0.6 + 0 * t, kick=lambda t: np.where(t > 50e-9, 1.0, 0.0))
    code, _, err = run("cmstep")
    assert code == 1 and "0 falls" in err
