"""Trecho's behavioural model (model.trecho_model)."""

from dataclasses import asdict, fields, replace
import json
import math
import subprocess
import sys

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import sfdr, sndr
from model.trecho_model import (Parameters, figures, final_value, held_samples, main, quantize, settled, start_value,
                                sweep_frequency)

PEAK = 0.3
STEP = 0.6 / 128
# Settling negligible: V_lin = 100 V, settle_time = 100 tau.
IDEAL = Parameters(offset=0.0, gain=1.0, pedestal={}, slew_rate=1e12, tau=1e-10, settle_time=1e-8, noise=0.0, jitter=0.0,
                   start_fraction=0.0, start_delay=0.0, clock=100e6)
OMEGA = 2 * math.pi * 63 / 128 * 100e6 * 1e-9  # rad/ns of the 128-point tone


def short(parameters, **options):
    return held_samples(parameters, 128, 63, PEAK, noisy=False, **options)


def sine(count, tone_bin, amplitude):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(count) / count)


# Known-answer tones

def test_ideal_record_with_a_spur_at_minus_80_dbc():
    record = short(IDEAL)
    assert record == pytest.approx(sine(128, 63, PEAK), abs=1e-12)
    figures = sfdr(record + sine(128, 10, PEAK * 1e-4), 63)
    assert figures["sfdr_db"] == pytest.approx(80.0, abs=0.1) and figures["spur_bin"] == 10


@pytest.mark.parametrize("factor", [1, 2])
def test_cubic_level_term_gives_hd3_at_minus_60_dbc(factor):
    # c A^3 sin^3 = c A^3 (3 sin - sin 3x) / 4: HD3 / fundamental = (c A^2 / 4) / (1 + 3 c A^2 / 4) = 1e-3.
    ratio = 1e-3
    coefficient = 4 * ratio / (PEAK ** 2 * (1 - 3 * ratio))
    result = sfdr(short(replace(IDEAL, pedestal={(3, 0): factor * coefficient})), 63)
    within = abs(result["hd3_db"] + 60) <= 0.1 and abs(result["sfdr_db"] - 60) <= 0.1
    assert within == (factor == 1)
    assert result["spur_bin"] == 61


@pytest.mark.parametrize("sign", [1, -1])
def test_slope_term_shifts_the_phase_and_adds_no_spur(sign):
    # c s = c A w cos: the fundamental turns by atan(c w), its amplitude grows by sqrt(1 + (c w)^2).
    coefficient = sign * 0.1  # ns
    record = short(replace(IDEAL, pedestal={(0, 1): coefficient}))
    turn = np.angle(np.fft.rfft(record)[63] / np.fft.rfft(short(IDEAL))[63])
    assert turn == pytest.approx(math.atan(coefficient * OMEGA), abs=1e-9)
    result = sfdr(record, 63)
    assert 20 * math.log10(result["fund_vpp"] / 0.6) == pytest.approx(0.0, abs=0.1)
    assert result["fund_vpp"] == pytest.approx(0.6 * math.hypot(1, coefficient * OMEGA), rel=1e-9)
    assert result["sfdr_db"] > 200


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("term, harmonic", [((1, 1), 2), ((2, 1), 3)])
def test_level_times_slope_terms(term, harmonic, sign):
    # v s = A^2 w sin 2x / 2: HD2 = c A w / 2.  v^2 s = A^3 w (cos x - cos 3x) / 4: HD3 = c A^2 w / 4.
    level_power = term[0]
    coefficient = sign * 1e-3 * 2 ** level_power / (PEAK ** level_power * OMEGA)
    record = short(replace(IDEAL, pedestal={term: coefficient}))
    assert sfdr(record, 63)[f"hd{harmonic}_db"] == pytest.approx(-60.0, abs=0.1)
    # Check a swapped sign turns the harmonic over
    swapped = short(replace(IDEAL, pedestal={term: -coefficient}))
    where = {2: 2, 3: 61}[harmonic]
    assert np.fft.rfft(swapped)[where] == pytest.approx(-np.fft.rfft(record)[where], rel=1e-6)


def test_tone_phase_and_slope():
    # Check the level and the slope (V/ns) reach final_value at the phase given.
    parameters = replace(IDEAL, pedestal={(0, 1): 1.0})
    angle = 2 * np.pi * 63 * np.arange(128) / 128 + 0.5
    expected = PEAK * np.sin(angle) + PEAK * OMEGA * np.cos(angle)
    assert short(parameters, phase=0.5) == pytest.approx(expected, abs=1e-12)


def test_final_value_sums_its_terms():
    parameters = replace(IDEAL, offset=0.01, gain=0.9, pedestal={(0, 1): 0.2, (2, 0): -0.5, (1, 2): 3.0})
    level, slope = np.array([0.1, -0.2]), np.array([0.05, 0.3])
    expected = 0.01 + 0.9 * level + 0.2 * slope - 0.5 * level ** 2 + 3.0 * level * slope ** 2
    assert final_value(parameters, level, slope) == pytest.approx(expected, rel=1e-12)


# Quantizer

@pytest.mark.parametrize("bits", [7, 8])
def test_ideal_quantizer_sndr(bits):
    record = quantize(sine(4096, 1021, 0.2997), bits=bits)
    assert sndr(record, 1021) == pytest.approx(6.02 * bits + 1.76, abs=0.2)


def test_mid_rise_codes_and_clipping():
    inputs = [0.0, -1e-12, 0.99 * STEP, STEP, -STEP, 0.3 - 1e-9, 0.3, 1.0, -0.3 + 1e-9, -0.3, -1.0]
    codes = [0.5, -0.5, 0.5, 1.5, -0.5, 63.5, 63.5, 63.5, -63.5, -63.5, -63.5]
    assert quantize(inputs) == pytest.approx(np.array(codes) * STEP, rel=1e-12)
    assert quantize([1.0, -1.0], bits=8) == pytest.approx([127.5 * 0.6 / 256, -127.5 * 0.6 / 256], rel=1e-12)
    with pytest.raises(MeasureError, match="NaN"):
        quantize([0.1, np.nan])


# Settling

def settling(slew_rate, tau, settle_time):
    return replace(IDEAL, slew_rate=slew_rate, tau=tau, settle_time=settle_time)


@pytest.mark.parametrize("final", [1e-6, -1e-6])
def test_small_step_settles_with_tau(final):
    # V_lin = 0.1 V, so 1 uV is linear: the error is final exp(-5).
    held = settled(settling(1e8, 1e-9, 5e-9), final)
    assert final - held == pytest.approx(final * math.exp(-5), rel=1e-9)


@pytest.mark.parametrize("slew_rate, settle_time", [(1e6, 100e-9), (1e5, 1000e-9)])
@pytest.mark.parametrize("final", [0.3, -0.3])
def test_large_step_slews(slew_rate, settle_time, final):
    # V_lin = 1 mV, then 0.1 mV (sinh(3000) overflows): the output slews 0.1 V and is still on its way.
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        held = settled(settling(slew_rate, 1e-9, settle_time), final)
    assert held == pytest.approx(math.copysign(slew_rate * settle_time, final), abs=1e-12)


@pytest.mark.parametrize("settle_time", [2e-9, 5e-9, 10e-9, 12e-9])
def test_closed_form_matches_the_slewing_equation(settle_time):
    # Integrate dy/dt = SR tanh((final - y) / V_lin) from 0 with RK4, V_lin = 10 mV, through the end of slewing.
    slew_rate, tau = 1e7, 1e-9
    finals = np.array([0.1, -0.1, 0.03, 0.005])
    linear_range = slew_rate * tau
    steps = 2000
    width = settle_time / steps
    output = np.zeros_like(finals)
    for _ in range(steps):
        first = slew_rate * np.tanh((finals - output) / linear_range)
        second = slew_rate * np.tanh((finals - output - width / 2 * first) / linear_range)
        third = slew_rate * np.tanh((finals - output - width / 2 * second) / linear_range)
        fourth = slew_rate * np.tanh((finals - output - width * third) / linear_range)
        output = output + width / 6 * (first + 2 * second + 2 * third + fourth)
    assert settled(settling(slew_rate, tau, settle_time), finals) == pytest.approx(output, abs=1e-9)


def test_settling_error_is_odd_and_zero_at_zero():
    parameters = settling(1e7, 1e-9, 3e-9)
    finals = np.array([1e-5, 3e-3, 0.01, 0.05, 0.3])
    assert settled(parameters, -finals) == pytest.approx(-settled(parameters, finals), rel=1e-12)
    # Check slewing makes the error grow faster than the step
    error = (finals - settled(parameters, finals)) / finals
    assert np.all(np.diff(error) > 0)
    with np.errstate(over="raise", invalid="raise", divide="raise"):
        assert settled(parameters, 0.0) == 0.0


# Noise and jitter

def test_noise_rms_and_seeds():
    parameters = replace(IDEAL, noise=1e-3, gain=0.8)
    quiet = held_samples(parameters, 4096, 1021, PEAK, noisy=False)
    noisy = held_samples(parameters, 4096, 1021, PEAK, seed=7)
    assert np.std(noisy - quiet) == pytest.approx(0.8e-3, rel=0.05)
    assert np.array_equal(noisy, held_samples(parameters, 4096, 1021, PEAK, seed=7))
    assert not np.allclose(noisy, held_samples(parameters, 4096, 1021, PEAK, seed=8))


def test_jitter_snr():
    # Only jitter, 1 ps rms, on the 49.24 MHz tone: SNR = -20 log10(2 pi f sigma).
    frequency = 2017 / 4096 * 100e6
    record = held_samples(replace(IDEAL, jitter=1e-12), 4096, 2017, PEAK)
    assert sndr(record, 2017) == pytest.approx(-20 * math.log10(2 * math.pi * frequency * 1e-12), abs=0.5)


# Figures and sweep

def test_figures_of_a_cubic_model_with_noise():
    coefficient = 4e-3 / (PEAK ** 2 * (1 - 3e-3))
    result = figures(replace(IDEAL, pedestal={(3, 0): coefficient}, noise=1e-3))
    assert list(result) == ["sfdr_db", "hd2_db", "hd3_db", "sfdr_4096_db", "sndr_db", "sndr_unquantized_db"]
    assert result["sfdr_db"] == pytest.approx(60.0, abs=0.1)
    # Check noise 1e-3 / 0.045 and distortion 1e-6 of the fundamental's power add
    assert result["sndr_unquantized_db"] == pytest.approx(-10 * math.log10(1e-6 / 0.045 + 1e-6), abs=0.3)
    assert result["sndr_db"] < result["sndr_unquantized_db"]


def test_sweep_frequency_of_a_level_times_slope_term():
    # HD2 of c v s grows with frequency: twice the frequency, 6 dB less SFDR.
    points = sweep_frequency(replace(IDEAL, pedestal={(1, 1): 0.01}), [513, 1025])
    assert [frequency for frequency, _ in points] == pytest.approx([513 / 4096 * 1e8, 1025 / 4096 * 1e8])
    assert points[0][1] - points[1][1] == pytest.approx(20 * math.log10(1025 / 513), abs=0.1)


# Garbled or missing inputs

@pytest.mark.parametrize("changes, words", [
    ({"offset": math.nan}, "offset = nan is not a finite number"),
    ({"tau": math.inf}, "tau = inf is not a finite number"),
    ({"gain": "1"}, "gain = '1' is not a finite number"),
    ({"tau": -1e-9}, "tau = -1e-09 must be positive"),
    ({"clock": 0.0}, "clock = 0.0 must be positive"),
    ({"noise": -1e-4}, "noise = -0.0001 must not be negative"),
    ({"pedestal": {(1, 0): 0.1}}, r"\(1, 0\) is the offset or the gain"),
    ({"pedestal": {(0, 0): 0.1}}, r"\(0, 0\) is the offset or the gain"),
    ({"pedestal": {(-1, 2): 0.1}}, "not a pair of non-negative integers"),
    ({"pedestal": {(1.5, 0): 0.1}}, "not a pair of non-negative integers"),
    ({"pedestal": {(3,): 0.1}}, "not a pair of non-negative integers"),
    ({"pedestal": {(3, 0): math.nan}}, r"\(3, 0\) = nan is not a finite number"),
    ({"pedestal": [(3, 0, 0.1)]}, "must be a dict"),
])
def test_bad_parameters_fail(changes, words):
    with pytest.raises(MeasureError, match=words):
        replace(IDEAL, **changes)


def test_json_round_trip():
    parameters = replace(IDEAL, offset=1e-3, pedestal={(3, 0): 0.04, (1, 1): -0.002}, jitter=2e-13, start_fraction=0.9,
                         start_delay=0.3e-9)
    assert Parameters.from_json(parameters.to_json()) == parameters


@pytest.mark.parametrize("name", [field.name for field in fields(Parameters)])
def test_a_missing_field_fails_and_is_named(tmp_path, capsys, name):
    with pytest.raises(TypeError, match=f"'{name}'"):
        Parameters(**{key: value for key, value in asdict(IDEAL).items() if key != name})
    data = json.loads(IDEAL.to_json())
    del data[name]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    assert main(["--parameters", str(path)]) == 1
    out, err = capsys.readouterr()
    print(f"without {name}: {err.strip()}")
    assert out == "" and err.splitlines()[-1] == f"model: missing parameter field {name}"


def json_with(**changes):
    data = json.loads(IDEAL.to_json())
    data.update(changes)
    return json.dumps({name: value for name, value in data.items() if value is not None})


@pytest.mark.parametrize("text, words", [
    ("{offset: 0", "not JSON"),
    ("[1, 2]", "not a JSON object"),
    (json_with(tau=None), "missing parameter field tau"),
    (json_with(tua=1e-9), "unknown parameter field tua"),
    (json_with(tau="1e-9"), "tau = '1e-9' is not a finite number"),
    (json_with(offset=True), "offset = True is not a finite number"),
    (json_with(pedestal=[[3, 0]]), r"list of \[i, j, value\] triples"),
    (json_with(pedestal={"3,0": 0.1}), r"list of \[i, j, value\] triples"),
    (json_with(pedestal=[[3, 0, 0.1], [3, 0, 0.2]]), "given twice"),
    (json_with(pedestal=[[3, 0, "0.1"]]), "is not a finite number"),
    (json_with(pedestal=[[1, 0, 0.1]]), "is the offset or the gain"),
    (json_with(pedestal=[[[3], 0, 0.1]]), "not a pair of non-negative integers"),
    (json_with(pedestal=[[3.0, 0, 0.1]]), "not a pair of non-negative integers"),
    (json_with(offset=math.nan), "offset = nan"),
])
def test_bad_json_fails(text, words):
    with pytest.raises(MeasureError, match=words):
        Parameters.from_json(text)


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text(replace(IDEAL, pedestal={(3, 0): 0.0445}).to_json())
    assert main(["--parameters", str(path)]) == 0
    out, err = capsys.readouterr()
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert list(printed) == ["sfdr_db", "hd2_db", "hd3_db", "sfdr_4096_db", "sndr_db", "sndr_unquantized_db"]
    assert float(printed["sfdr_db"]) == pytest.approx(60.0, abs=0.1)
    assert all(line.startswith("model: ") for line in err.splitlines())


@pytest.mark.parametrize("text, argv, words", [
    (None, None, "is missing"),
    ("not json", None, "not JSON"),
    ('{"offset": 0}', None, "missing parameter field"),
    ("{}", [], "--parameters"),
])
def test_main_fails_on_a_missing_or_garbled_file(tmp_path, capsys, text, argv, words):
    path = tmp_path / "parameters.json"
    if text is not None:
        path.write_text(text)
    assert main(["--parameters", str(path)] if argv is None else argv) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("model: ")
    assert all(line.startswith("model: ") for line in err.splitlines()) and words in err.splitlines()[-1]


def test_module_runs_from_the_command_line(tmp_path):
    done = subprocess.run([sys.executable, "-m", "model.trecho_model", "--parameters", str(tmp_path / "absent.json")],
                          capture_output=True, text=True)
    assert done.returncode == 1 and done.stdout == "" and done.stderr == f"model: {tmp_path / 'absent.json'} is missing\n"


@pytest.mark.parametrize("count, cycles", [(128, 64), (128, 100), (128, 0), (4, 1)])
def test_held_samples_bad_tone_fails(count, cycles):
    with pytest.raises(MeasureError, match="count >= 8 and 0 < cycles"):
        held_samples(IDEAL, count, cycles, PEAK)


def test_sndr_of_a_record_with_nan_fails():
    record = held_samples(IDEAL, 128, 63, PEAK)
    record[7] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sndr(record, 63)


# Settling from the start value

@pytest.mark.parametrize("start, final", [(0.1, 0.3), (0.3, 0.1)])
def test_small_steps_settle_from_the_start_value(start, final):
    parameters = replace(IDEAL, slew_rate=1e12, tau=1e-10, settle_time=3e-10)
    held = settled(parameters, final, start)
    # V_lin is 100 V here, so the step is linear to a few parts in 1e7 of the error
    assert held == pytest.approx(final - (final - start) * math.exp(-3.0), abs=2e-8)


def test_start_value_of_level_and_slope():
    parameters = replace(IDEAL, start_fraction=0.9, start_delay=0.3e-9)
    assert start_value(parameters, 0.2, 0.1) == pytest.approx(0.9 * (0.2 + 0.1 * 0.3))
    assert start_value(parameters, -0.2, -0.1) == pytest.approx(-0.9 * (0.2 + 0.1 * 0.3))
    assert start_value(IDEAL, 0.2, 0.1) == 0.0
