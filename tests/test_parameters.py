"""The model's parameters from a synthetic level bench (model.parameters)."""

from dataclasses import replace
import math

import numpy as np
import pytest

from measure import MeasureError
from measure.wave import Transient
from model.levels import grid
from model.parameters import BOUNDS, DECAY_LEVELS, check_fit, decay_time, from_levels, least_squares, polynomial
from model.trecho_model import Parameters, final_value, settled, start_value

VDD = 1.2
EDGE = 50e-12
SAMPLE = 5e-9
HOLD = 12e-9
STEP = 20e-12
TRUTH = Parameters(offset=-0.8e-3, gain=0.998, pedestal={(2, 0): 2e-4, (3, 0): 4e-4, (0, 1): 0.105, (2, 1): -3e-3},
                   slew_rate=0.05 / 0.4e-9, tau=0.4e-9, settle_time=3.6e-9, noise=0.0, jitter=0.0,
                   start_fraction=0.9, start_delay=0.3e-9, clock=100e6)


def level_bench(truth, holds=None, flat_output=False, sign=1.0, read_error=0.0, misses=None):
    """A level bench's transient: each hold settles as the model says, its error decaying with tau.

    sign multiplies the output. read_error * (v / 0.3)^2 is added to it from 3.5 to 4.5 ns into each
    hold, around the read instant only, a shape that the model's settling cannot take up; misses[k],
    if given, is added there in hold k.
    """
    samples = grid() if holds is None else grid()[:holds]
    time = np.arange(0.0, len(samples) * (SAMPLE + HOLD) + SAMPLE + 2e-9, STEP)
    clk = np.full_like(time, VDD)
    vid = np.zeros_like(time)
    vod = np.zeros_like(time)
    for index, (level, slope) in enumerate(samples):
        begin = index * (SAMPLE + HOLD) + SAMPLE
        end = begin + HOLD
        # Clock low through the hold, edges centred on begin and end
        clk[(time > begin + EDGE / 2) & (time < end - EDGE / 2)] = 0.0
        for edge, falling in ((begin, True), (end, False)):
            near = np.abs(time - edge) <= EDGE / 2
            ramp = 0.5 + (time[near] - edge) / EDGE
            clk[near] = VDD * (1 - ramp if falling else ramp)
        # Input: the sample's line around the hold's start
        window = (time > begin - SAMPLE) & (time <= end)
        vid[window] = level + slope * (time[window] - begin) * 1e9
        # Output: from the start toward the final value
        final = final_value(truth, level, slope)
        start = start_value(truth, level, slope)
        linear = truth.slew_rate * truth.tau
        origin = begin + 4e-9 - truth.settle_time
        hold = (time > begin) & (time <= end)
        elapsed = np.maximum(time[hold] - origin, 0.0)
        error = linear * np.arcsinh(np.sinh((final - start) / linear) * np.exp(-elapsed / truth.tau))
        vod[hold] = sign * (final if flat_output else final - error)
        # Add the error at the read instant
        near = (time > begin + 3.5e-9) & (time < begin + 4.5e-9)
        vod[near] += read_error * (level / 0.3) ** 2 + (0.0 if misses is None else misses[index])
    return Transient(time=time, clk=clk, vid=vid, vod=vod)


# A truth that still settles at the read instant, by up to 0.23 mV. TRUTH's settling there is at most
# 6.3 uV, too little to hold V_lin and K against a 20 uV misfit: its fit runs ln K to its bound.
STILL_SETTLING = replace(TRUTH, slew_rate=0.02 / TRUTH.tau, settle_time=6 * TRUTH.tau)
MISFIT = 20e-6  # V rms


def unabsorbed(truth, rms):
    """A miss per hold at the read instant, rms in size, that no parameter of the read fit can take up.

    They are +-1 alternating from hold to hold, less its projection on the derivatives of the read
    values with respect to offset, gain, start_fraction, start_delay, ln V_lin and ln K at truth,
    scaled to rms. Truth then stays a stationary point of the fit of its read values plus these
    misses, with an rms residual of rms.
    """
    level, slope = np.array(grid()).T
    linear, ratio = math.log(truth.slew_rate * truth.tau), -truth.settle_time / truth.tau
    point = np.array([truth.offset, truth.gain, truth.start_fraction, truth.start_delay, linear, ratio])

    def read(x):
        offset, gain, fraction, delay, log_linear, log_ratio = x
        trial = replace(truth, offset=offset, gain=gain, start_fraction=fraction, start_delay=delay,
                        slew_rate=math.exp(log_linear) / truth.tau, settle_time=-truth.tau * log_ratio)
        return settled(trial, final_value(trial, level, slope), start_value(trial, level, slope))

    # Take each derivative by central differences
    steps = np.array([1e-6, 1e-6, 1e-6, 1e-12, 1e-6, 1e-6])
    columns = [(read(point + step * unit) - read(point - step * unit)) / (2 * step) for step, unit in zip(steps, np.eye(6))]
    basis, _ = np.linalg.qr(np.column_stack([column / np.linalg.norm(column) for column in columns]))
    # Project the alternating signs off them
    pattern = (-1.0) ** np.arange(len(level))
    misses = pattern - basis @ (basis.T @ pattern)
    return misses * rms / np.sqrt(np.mean(misses ** 2))


def test_the_fit_gives_back_the_parameters():
    found, residual = from_levels(level_bench(TRUTH), VDD)
    assert residual < 1e-6
    assert found["offset"] == pytest.approx(TRUTH.offset, abs=3e-6)
    assert found["gain"] == pytest.approx(TRUTH.gain, abs=1e-5)
    for term, value in TRUTH.pedestal.items():
        assert found["pedestal"][term] == pytest.approx(value, rel=0.02, abs=2e-6)
    assert found["tau"] == pytest.approx(TRUTH.tau, rel=0.01)
    assert found["start_fraction"] == pytest.approx(TRUTH.start_fraction, rel=0.02)
    assert found["start_delay"] == pytest.approx(TRUTH.start_delay, rel=0.05)
    linear = found["slew_rate"] * found["tau"]
    assert linear == pytest.approx(TRUTH.slew_rate * TRUTH.tau, rel=0.05)
    assert math.exp(-found["settle_time"] / found["tau"]) == pytest.approx(math.exp(-TRUTH.settle_time / TRUTH.tau), rel=0.05)


def test_a_known_misfit_is_the_residual():
    # U7: the residual is the rms misfit, neither halved nor dropped
    misses = unabsorbed(STILL_SETTLING, MISFIT)
    print(f"checking a misfit of {MISFIT * 1e6:.1f} uV rms, misses {np.round(misses * 1e6, 1)} uV")
    found, residual = from_levels(level_bench(STILL_SETTLING, misses=misses), VDD)
    print(f"the fit's residual: {residual * 1e6:.4f} uV rms")
    assert residual == pytest.approx(MISFIT, abs=0.5e-6)
    # Check the misses moved no parameter
    assert found["offset"] == pytest.approx(STILL_SETTLING.offset, abs=0.1e-6)
    assert found["gain"] == pytest.approx(STILL_SETTLING.gain, abs=1e-6)
    assert found["start_fraction"] == pytest.approx(STILL_SETTLING.start_fraction, rel=1e-4)
    assert found["start_delay"] == pytest.approx(STILL_SETTLING.start_delay, rel=1e-4)
    assert found["slew_rate"] * found["tau"] == pytest.approx(STILL_SETTLING.slew_rate * STILL_SETTLING.tau, rel=1e-4)
    assert found["settle_time"] / found["tau"] == pytest.approx(STILL_SETTLING.settle_time / STILL_SETTLING.tau, rel=1e-4)


def test_a_doubled_cubic_term_is_seen():
    doubled = Parameters(**{**TRUTH.__dict__, "pedestal": {**TRUTH.pedestal, (3, 0): 8e-4}})
    found, _ = from_levels(level_bench(doubled), VDD)
    assert found["pedestal"][(3, 0)] == pytest.approx(8e-4, rel=0.02)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_slope_term_keeps_its_sign(sign):
    flipped = Parameters(**{**TRUTH.__dict__, "pedestal": {**TRUTH.pedestal, (0, 1): sign * 0.105}})
    found, _ = from_levels(level_bench(flipped), VDD)
    assert found["pedestal"][(0, 1)] == pytest.approx(sign * 0.105, rel=0.01)


def test_polynomial_of_a_known_surface():
    level = np.array([-0.3, -0.15, 0.0, 0.15, 0.3, -0.3, 0.0, 0.3, -0.3, 0.0, 0.3])
    slope = np.array([0.0] * 5 + [0.09] * 3 + [-0.09] * 3)
    final = 0.001 + 0.99 * level + 0.01 * level ** 3 + 0.1 * slope - 0.002 * level ** 2 * slope
    found = polynomial(level, slope, final)
    assert found[(0, 0)] == pytest.approx(0.001) and found[(1, 0)] == pytest.approx(0.99)
    assert found[(3, 0)] == pytest.approx(0.01) and found[(0, 1)] == pytest.approx(0.1)
    assert found[(2, 1)] == pytest.approx(-0.002) and abs(found[(2, 0)]) < 1e-12


def test_least_squares_finds_a_line():
    x = np.linspace(0.0, 1.0, 11)
    found, cost = least_squares(lambda p: p[0] + p[1] * x, [0.0, 0.0], 2.0 - 3.0 * x)
    assert found == pytest.approx([2.0, -3.0], abs=1e-6) and cost < 1e-12


def test_a_missing_hold_fails():
    with pytest.raises(MeasureError, match="stretched holds"):
        from_levels(level_bench(TRUTH, holds=14), VDD)


def test_no_slope_fails():
    with pytest.raises(MeasureError, match="span every term"):
        polynomial(np.array([-0.3, 0.0, 0.3] * 3), np.zeros(9), np.zeros(9))


def test_an_output_that_does_not_settle_fails():
    with pytest.raises(MeasureError, match="does not decay"):
        from_levels(level_bench(TRUTH, flat_output=True), VDD)


# Gates of the fit

LIMIT = 0.05 * 0.6 / 128  # V rms, 0.05 LSB of the 7-bit converter
GOOD = {name: (low + high) / 2 for name, (low, high) in BOUNDS.items()}


@pytest.mark.parametrize("residual, passes", [(0.98 * LIMIT, True), (1.02 * LIMIT, False), (math.nan, False)])
def test_the_residual_gate(residual, passes):
    print(f"checking a residual of {residual * 1e6:.1f} uV against {LIMIT * 1e6:.1f} uV")
    if passes:
        check_fit(0.998, residual, GOOD)
    else:
        with pytest.raises(MeasureError, match="misses the values at the read instant"):
            check_fit(0.998, residual, GOOD)


@pytest.mark.parametrize("gain, passes", [(0.951, True), (1.049, True), (0.949, False), (1.051, False), (-0.998, False),
                                          (math.nan, False)])
def test_the_gain_gate(gain, passes):
    print(f"checking a gain of {gain}")
    if passes:
        check_fit(gain, 1e-6, GOOD)
    else:
        with pytest.raises(MeasureError, match=f"gain {gain:.4g} lies outside 0.95 to 1.05"):
            check_fit(gain, 1e-6, GOOD)


@pytest.mark.parametrize("name", list(BOUNDS))
@pytest.mark.parametrize("position, passes", [(0.005, False), (0.015, True), (0.985, True), (0.995, False)])
def test_the_bound_gate(name, position, passes):
    low, high = BOUNDS[name]
    value = low + position * (high - low)
    print(f"checking {name} = {value:.4g}, {position:.1%} of its range")
    if passes:
        check_fit(0.998, 1e-6, {**GOOD, name: value})
    else:
        with pytest.raises(MeasureError, match=f"{name} = .* lies within 1 % of a bound"):
            check_fit(0.998, 1e-6, {**GOOD, name: value})


@pytest.mark.parametrize("bench, words", [
    (lambda: level_bench(TRUTH), None),
    (lambda: level_bench(TRUTH, sign=-1.0), "gain -0.998 lies outside"),
    (lambda: level_bench(TRUTH, read_error=2e-3), "misses the values at the read instant"),
    (lambda: level_bench(Parameters(**{**TRUTH.__dict__, "start_fraction": 1.99})), "start_fraction = 1.99 lies within 1 %"),
    (lambda: level_bench(Parameters(**{**TRUTH.__dict__, "start_delay": 1.99e-9})), "start_delay = 1.99e-09 lies within 1 %"),
], ids=["truth", "negated", "read error", "fraction near 2", "delay near 2 ns"])
def test_the_fit_is_gated(bench, words):
    print(f"checking the fit {'passes' if words is None else 'fails with ' + repr(words)}")
    if words is None:
        found, residual = from_levels(bench(), VDD)
        assert residual < 1e-6 and found["gain"] == pytest.approx(0.998, abs=1e-5)
    else:
        with pytest.raises(MeasureError, match=words):
            from_levels(bench(), VDD)


@pytest.mark.parametrize("name", ["start_delay", "start_fraction"])
def test_a_start_part_at_its_physical_end_is_dropped(name):
    print(f"checking that a bench with {name} = 0 fits again without it and passes")
    bench = level_bench(Parameters(**{**TRUTH.__dict__, name: 0.0}))
    found, residual = from_levels(bench, VDD)
    assert found[name] == 0.0 and residual < 1e-6
    assert found["gain"] == pytest.approx(0.998, abs=1e-5)
    if name == "start_delay":
        assert found["start_fraction"] == pytest.approx(TRUTH.start_fraction, abs=1e-3)


# The start term beyond the sampled value, and the settling's time constant

def test_a_start_beyond_the_sample_is_given_back():
    # An overshooting loop starts its hold beyond the final value: start_fraction above 1
    beyond = Parameters(**{**TRUTH.__dict__, "start_fraction": 1.3})
    print("checking that start_fraction 1.3 comes back")
    found, residual = from_levels(level_bench(beyond), VDD)
    assert residual < 1e-6 and found["start_fraction"] == pytest.approx(1.3, rel=0.02)


def ringing_hold(tau, period, peak):
    """Time and error of a hold whose error rings down as peak exp(-t/tau) cos(2 pi t / period)."""
    time = np.arange(0.0, 12e-9, 5e-12)
    return time, peak * np.exp(-time / tau) * np.cos(2 * np.pi * time / period)


def last_above_by_scan(time, error, level):
    """The last instant |error| >= level, on a grid 100 times finer (a known answer by brute force)."""
    fine = np.linspace(time[0], time[-1], 100 * len(time))
    return fine[np.flatnonzero(np.abs(np.interp(fine, time, error)) >= level)[-1]]


@pytest.mark.parametrize("peak", [0.3, -0.3])
def test_the_decay_follows_a_ringing_envelope(peak):
    time, error = ringing_hold(0.5e-9, 1.6e-9, peak)
    wave = Transient(time=time, clk=np.zeros_like(time), vid=np.full_like(time, peak), vod=error + peak)
    upper, lower = (last_above_by_scan(time, error, level) for level in DECAY_LEVELS)
    expected = (lower - upper) / math.log(DECAY_LEVELS[0] / DECAY_LEVELS[1])
    found = decay_time(wave, [time[0] - 1e-12], [peak], [peak], [time[-1]])
    print(f"checking a ringing hold: {found * 1e9:.4f} ns against {expected * 1e9:.4f} ns by scan")
    assert found == pytest.approx(expected, rel=2e-3)
    # the envelope's own decay is slower than the first crossing of 2 mV would say
    first_below = time[np.flatnonzero(np.abs(error) < DECAY_LEVELS[1])[0]]
    assert lower > first_below + 0.5e-9


def test_the_decay_of_a_single_pole():
    time = np.arange(0.0, 12e-9, 5e-12)
    error = 0.3 * np.exp(-time / 0.4e-9)
    wave = Transient(time=time, clk=np.zeros_like(time), vid=np.full_like(time, 0.3), vod=error + 0.3)
    found = decay_time(wave, [time[0] - 1e-12], [0.3], [0.3], [time[-1]])
    print(f"checking a single pole of 0.4 ns: {found * 1e9:.4f} ns")
    assert found == pytest.approx(0.4e-9, rel=1e-3)


def test_a_hold_still_off_at_its_end_fails():
    time = np.arange(0.0, 12e-9, 5e-12)
    error = 0.3 * np.exp(-time / 4e-9)
    wave = Transient(time=time, clk=np.zeros_like(time), vid=np.full_like(time, 0.3), vod=error + 0.3)
    with pytest.raises(MeasureError, match="does not decay: the error is still 2 mV or more at the end"):
        decay_time(wave, [time[0] - 1e-12], [0.3], [0.3], [time[-1]])
