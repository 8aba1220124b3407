"""measure.datasheet: the datasheet's curves, on a synthetic run folder."""

import json
import math
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.datasheet import CORNERS, SWEEP_BINS, gather, main, settling, tone_spectrum
from measure.wave import Transient
from model.trecho_model import Parameters
from test_post import LOW, VDD, clock, holds_file, write_tran

PNG = b"\x89PNG\r\n\x1a\n"
NAMES = ("datasheet_spectrum.png", "datasheet_settling.png", "datasheet_sfdr_frequency.png", "datasheet_sndr_corner.png")
# An ideal model but for a cubic term: HD3 = 0.0444 * 0.3**3 / 4 over 0.3 V, -60 dBc at every frequency
CUBIC = Parameters(offset=0.0, gain=1.0, pedestal={(3, 0): 0.04444444}, slew_rate=1e12, tau=1e-10,
                   settle_time=1e-8, noise=0.0, jitter=0.0, start_fraction=0.0, start_delay=0.0, clock=100e6)
FIGURES = {"sfdr_delta_db": 0.4, "sndr_db": 43.1, "model_sfdr_db": 60.0, "transistor_sfdr_db": 60.4}
FIVE_CORNERS = ["typ", "slow_hot", "slow_cold", "fast_cold", "fast_hot"]
FALLING_WORSE = {"slow_hot", "fast_hot"}  # corners of the synthetic run whose falling hold settles slower


def tone(spurs):
    """136 holds of the 63/128 tone at 0.3 V plus {bin: amplitude V} spurs."""
    k = np.arange(136)
    held = 0.3 * np.sin(2 * np.pi * 63 * k / 128 + 0.3)
    for where, amplitude in spurs.items():
        held = held + amplitude * np.sin(2 * np.pi * where * k / 128 + 1.0)
    return held


def settle_file(folder, taus, levels=(-0.3, -0.3, 0.3, -0.3), lows=(LOW, LOW, 40e-9, 40e-9)):
    """The settle bench's tran.txt: two ordinary holds, then two held 40 ns, the first rising to +FS and
    the second falling to -FS. Each hold leaves the reset (0 V) at its start and settles as
    level * (1 - exp(-t / tau)), tau from taus (hold by hold)."""
    clk, begins, ends = clock(lows)
    vod = [(0.0, 0.0)]
    for begin, end, level, tau in zip(begins, ends, levels, taus):
        time = np.arange(0.0, end - begin, 10e-12)
        vod += [(begin + t, level * -math.expm1(-t / tau)) for t in time]
        vod.append((end + 0.5e-9, 0.0))
    vid = [(0.0, levels[0]), (clk[-1][0], levels[0])]
    write_tran(folder, clk, vid, vod + [(clk[-1][0], 0.0)])
    return begins


def synthetic_run(folder):
    """A run folder: the typ tone with a -60 dBc spur at bin 10, the cubic model, and settling with tau 1 ns
    in the worse direction (falling at the corners of FALLING_WORSE) and 0.9 ns in the other."""
    (folder / "spec" / "sfdr" / "typ").mkdir(parents=True)
    holds_file(folder / "spec" / "sfdr" / "typ", tone({10: 0.3e-3}), tone({10: 0.3e-3}))
    for corner in CORNERS:
        settle = folder / "spec" / "settle" / corner
        settle.mkdir(parents=True)
        settle_file(settle, [1e-9, 1e-9, 0.9e-9, 1e-9] if corner in FALLING_WORSE else [1e-9, 1e-9, 1e-9, 0.9e-9])
        model = folder / "spec" / "model" / corner
        model.mkdir(parents=True)
        (model / "parameters.json").write_text(CUBIC.to_json())
        (model / "figures.json").write_text(json.dumps(FIGURES))
    return folder


@pytest.fixture
def run(tmp_path):
    return synthetic_run(tmp_path / "run")


@pytest.mark.parametrize("first, second", [(0.3e-3, 0.15e-3), (0.15e-3, 0.3e-3)])
def test_spectrum_sfdr_is_the_largest_spur(first, second):
    print("datasheet test: spurs at bins 10 and 40, the larger at -60 dBc", file=sys.stderr)
    dbc, figures = tone_spectrum(tone({10: first, 40: second})[8:], 63)
    assert len(dbc) == 65 and dbc[63] == pytest.approx(0.0, abs=1e-9)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert figures["spur_bin"] == (10 if first > second else 40)
    assert dbc[10] == pytest.approx(20 * math.log10(first / 0.3), abs=0.1)


def exponential_error(level, tau, time):
    """The synthetic hold's error from its final value: -level * exp(-t / tau) (the final value is settled)."""
    return -level * np.exp(-np.asarray(time) / tau)


@pytest.mark.parametrize("tau", [0.8e-9, 1.2e-9])
def test_settling_error_at_4_ns_of_an_exponential(tmp_path, tau):
    print(f"datasheet test: exponential settling, tau {tau:g} s, the falling hold twice as fast", file=sys.stderr)
    # Settle the second stretched hold twice as fast, so that reading it would show
    settle_file(tmp_path, [tau, tau, tau, tau / 2])
    curve = settling(Transient.read(tmp_path / "tran.txt"), VDD)
    assert curve["direction"] == "rising"
    assert curve["read_error"] == pytest.approx(-0.3 * math.exp(-4e-9 / tau), rel=0.01)
    assert curve["time"][0] == 0 and curve["time"][-1] == pytest.approx(12e-9)
    assert curve["error"][0] == pytest.approx(-0.3, rel=0.01)


@pytest.mark.parametrize("rising, falling", [(1.0e-9, 0.9e-9), (0.9e-9, 1.0e-9), (1.2e-9, 1.1e-9), (1.1e-9, 1.2e-9)])
def test_settling_takes_the_worse_direction(tmp_path, rising, falling):
    direction, level, tau = ("rising", 0.3, rising) if rising > falling else ("falling", -0.3, falling)
    print(f"datasheet test: rising tau {rising:g} s, falling tau {falling:g} s, expect {direction}", file=sys.stderr)
    settle_file(tmp_path, [1e-9, 1e-9, rising, falling])
    curve = settling(Transient.read(tmp_path / "tran.txt"), VDD)
    assert curve["direction"] == direction
    # Compare with the known answer, signed
    assert curve["read_error"] == pytest.approx(exponential_error(level, tau, 4e-9), rel=0.01)
    assert np.sign(curve["read_error"]) == -np.sign(level)
    assert curve["error"] == pytest.approx(exponential_error(level, tau, curve["time"]), abs=1e-5)


def test_settling_needs_the_full_scale_step_first(tmp_path):
    print("datasheet test: a first stretched hold that ends at -FS fails", file=sys.stderr)
    settle_file(tmp_path, [1e-9] * 4, levels=(0.3, 0.3, -0.3, 0.3))
    with pytest.raises(MeasureError, match="first stretched hold ends at .* not at \\+FS"):
        settling(Transient.read(tmp_path / "tran.txt"), VDD)


def test_settling_needs_the_second_hold_to_fall(tmp_path):
    print("datasheet test: a second stretched hold that ends at +FS fails", file=sys.stderr)
    settle_file(tmp_path, [1e-9] * 4, levels=(-0.3, -0.3, 0.3, 0.3))
    with pytest.raises(MeasureError, match="second stretched hold ends at .* not at -FS"):
        settling(Transient.read(tmp_path / "tran.txt"), VDD)


@pytest.mark.parametrize("lows, count", [((LOW, LOW, 40e-9, LOW), 1), ((LOW, LOW, LOW, LOW), 0)])
def test_settling_needs_two_stretched_holds(tmp_path, lows, count):
    print(f"datasheet test: {count} stretched holds fail", file=sys.stderr)
    settle_file(tmp_path, [1e-9] * 4, lows=lows)
    with pytest.raises(MeasureError, match=f"two holds beyond 3e-08 s, the run has {count}$"):
        settling(Transient.read(tmp_path / "tran.txt"), VDD)
    holds_file(tmp_path, tone({}), tone({}))
    with pytest.raises(MeasureError, match="the run has 0$"):
        settling(Transient.read(tmp_path / "tran.txt"), VDD)


def test_gather_reads_every_curve(run):
    print("datasheet test: the curves of a synthetic run", file=sys.stderr)
    data = gather(run)
    assert data["spectrum"][1]["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    assert list(CORNERS) == list(data["settling"]) == list(data["sweep"]) == list(data["figures"]) == FIVE_CORNERS
    frequency, decibels = np.array(data["sweep"]["slow_hot"]).T
    assert frequency == pytest.approx(np.array(SWEEP_BINS) / 4096 * 100e6)
    assert decibels == pytest.approx(60.0, abs=0.1)
    for corner, curve in data["settling"].items():
        print(f"datasheet test: {corner} settles worse {curve['direction']}", file=sys.stderr)
        falling = corner in FALLING_WORSE
        assert curve["direction"] == ("falling" if falling else "rising"), corner
        assert curve["read_error"] == pytest.approx((0.3 if falling else -0.3) * math.exp(-4), rel=0.01), corner


def test_main_writes_four_small_pngs(run, tmp_path, capsys):
    print("datasheet test: four PNGs from a synthetic run", file=sys.stderr)
    out = tmp_path / "doc"
    assert main([str(run), str(out)]) == 0
    err = capsys.readouterr().err
    for name in NAMES:
        image = (out / name).read_bytes()
        assert image[:8] == PNG and len(image) < 100_000
        # Read the width and height from the IHDR chunk
        assert (int.from_bytes(image[16:20], "big"), int.from_bytes(image[20:24], "big")) == (600, 350)
        assert f"datasheet: wrote {out / name}\n" in err
    assert sorted(path.name for path in out.iterdir()) == sorted(NAMES)
    assert "slow_hot falling +5.4" in err and "fast_cold rising -5.5" in err


def remove_corner(run, corner="slow_hot"):
    for path in (run / "spec" / "settle" / corner).iterdir():
        path.unlink()
    (run / "spec" / "settle" / corner).rmdir()


@pytest.mark.parametrize("change, words", [
    (remove_corner, "settle/slow_hot is missing"),
    (lambda run: remove_corner(run, "fast_hot"), "settle/fast_hot is missing"),
    (lambda run: settle_file(run / "spec" / "settle" / "fast_hot", [1e-9] * 4, lows=(LOW, LOW, 40e-9, LOW)),
     "two holds beyond 3e-08 s, the run has 1"),
    (lambda run: (run / "spec" / "model" / "fast_cold" / "figures.json").unlink(), "figures.json is missing"),
    (lambda run: (run / "spec" / "model" / "typ" / "parameters.json").unlink(), "parameters.json is missing"),
    (lambda run: (run / "spec" / "model" / "slow_cold" / "figures.json").write_text('{"sndr_db": 43.1,'), "is not JSON"),
    (lambda run: (run / "spec" / "model" / "typ" / "figures.json").write_text(json.dumps({**FIGURES, "sndr_db": "43"})),
     "no finite number sndr_db"),
    (lambda run: (run / "spec" / "model" / "typ" / "figures.json").write_text('{"sfdr_delta_db": NaN}'), "no finite number"),
    (lambda run: (run / "spec" / "model" / "slow_hot" / "parameters.json").write_text('{"gain": 1}'), "missing parameter field"),
    (lambda run: (run / "spec" / "sfdr" / "typ" / "tran.txt").write_text(" time clk vid vod\n 0 1 x 0\n"), "does not parse"),
])
def test_missing_or_garbled_input_fails_and_writes_nothing(run, tmp_path, capsys, change, words):
    change(run)
    out = tmp_path / "doc"
    assert main([str(run), str(out)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("datasheet: ") and len(err.splitlines()) == 1 and words in err
    assert not out.exists()


def test_module_runs_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.datasheet", str(tmp_path / "absent"), str(tmp_path / "doc")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == ""
    assert done.stderr == f"datasheet: the run folder {tmp_path / 'absent'} is missing\n"
