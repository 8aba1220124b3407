"""Model parameters from the level bench.

The level bench (benches/model/levels.sp, written by model/levels.py) holds each of its samples for
12 ns, and each hold starts from the reset, so each is a step response of the hold loop. For each
stretched hold this reads the sampled level v and slope s (V, V/ns) at the instant the hold begins,
the value at the read instant (4 ns in) and the settled value (0.5 ns before the hold ends), and sets

    pedestal      least squares of the settled values on 1, v, v^2, v^3, s, v s, v^2 s; the model
                  keeps the terms other than 1 and v (the input switch's tracking is in the s terms)
    offset, gain, least squares of the values at the read instant on the model's
    start_fraction,   final = offset + gain v + pedestal(v, s)
    start_delay,      start = start_fraction (v + s start_delay)
    V_lin, K          read  = final - V_lin asinh(sinh((final - start) / V_lin) K)
    tau           the time constant of the full-scale holds' settling: how long their error takes to
                  fall from 15 mV to 2 mV for good (from the last time it is 15 mV or more to the last
                  time it is 2 mV or more), over ln 7.5
    slew_rate = V_lin / tau,  settle_time = -tau ln K

Offset and gain are those at the read instant: they take in the loop's slow linear tail, which
a single pole does not describe and which moves no harmonic. The model's settling depends on V_lin
and K alone; tau only names the time scale.

The fit fails rather than hand the model parameters it cannot trust: an rms misfit at the read
instant above 0.05 LSB of the 7-bit converter (234 uV), a gain outside 0.95 to 1.05 (an inverted
output fits a gain near -1), or a bounded parameter within 1 % of its range from either end, where
the fit stopped at the bound and not at a minimum. The ranges are start_fraction 0 to 2,
start_delay 0 to 2 ns, ln V_lin -30 to 30 and ln K -60 to 0. A start_fraction at 0 is a hold that
settles from the reset (0 V), one at 1 a hold that starts at the sampled value, and one above 1 a
hold that starts beyond its final value, as a loop that overshoots does; a start_delay at 0 is a
start that follows the sampled value without its slope. The fit takes the whole start term, else
the term without its delay, else no start term: the first of the three that the gates pass. Where
the read values cannot tell the start term from the gain (a start near the sampled value), the
whole term can trade with the gain past its gate, and the simpler fit is taken.
"""

import math

import numpy as np

from measure import MeasureError
from measure.post import SETTLE_END_MARGIN
from measure.wave import HOLD_READ, find_holds
from model.trecho_model import CLOCK, PEAK, Parameters, final_value, settled, start_value

STRETCHED = 10e-9               # a hold longer than this is one of the bench's samples
SLOPE_SPAN = 0.2e-9             # the slope is taken over +-this around the hold's start
DECAY_LEVELS = (15e-3, 2e-3)    # V: a single pole's error falls between them in tau ln 7.5 (0.7 % off
                                # it at V_lin = 50 mV); an overshoot is followed to its envelope
TERMS = ((0, 0), (1, 0), (2, 0), (3, 0), (0, 1), (1, 1), (2, 1))
SAMPLES = 15
DELAY_LIMIT = 2e-9              # s, the most that P1c can open after the sampling instant
UNUSED_TAU = 1e-9               # s, a time scale for the fit, which sees only V_lin and K
BOUNDS = {"start_fraction": (0.0, 2.0), "start_delay": (0.0, DELAY_LIMIT), "ln V_lin": (-30.0, 30.0), "ln K": (-60.0, 0.0)}
BOUND_MARGIN = 0.01             # of a range: a fitted value this close to either end failed to fit
LSB = 0.6 / 128                 # V, of the 7-bit converter
RESIDUAL_LIMIT = 0.05 * LSB     # V rms, at the read instant
GAIN_RANGE = (0.95, 1.05)


def samples(wave, vdd):
    """Level (V), slope (V/ns), read and settled values (V) of each stretched hold, its start and the
    instant its settled value is read (s)."""
    holds = find_holds(wave, vdd)
    stretched = holds.select(np.isfinite(holds.end) & (holds.end - holds.begin > STRETCHED))
    if len(stretched) != SAMPLES:
        raise MeasureError(f"the level bench has {len(stretched)} stretched holds, {SAMPLES} expected")
    begin = stretched.begin
    level = wave.at(wave.vid, begin)
    slope = (wave.at(wave.vid, begin + SLOPE_SPAN) - wave.at(wave.vid, begin - SLOPE_SPAN)) / (2 * SLOPE_SPAN * 1e9)
    read = wave.at(wave.vod, begin + HOLD_READ)
    final = wave.at(wave.vod, stretched.end - SETTLE_END_MARGIN)
    return level, slope, read, final, begin, stretched.end - SETTLE_END_MARGIN


def polynomial(level, slope, final):
    """Coefficients of TERMS from the settled values."""
    basis = np.column_stack([level ** i * slope ** j for i, j in TERMS])
    # Scale the columns so that the solve is well conditioned
    scale = np.max(np.abs(basis), axis=0)
    if np.any(scale == 0):
        raise MeasureError("the level bench does not span every term of the pedestal (a column is zero)")
    solution, _, rank, _ = np.linalg.lstsq(basis / scale, final, rcond=None)
    if rank < len(TERMS):
        raise MeasureError(f"the pedestal fit has rank {rank}, {len(TERMS)} needed")
    return {term: float(value) for term, value in zip(TERMS, solution / scale)}


def least_squares(function, start, target, rounds=200):
    """Levenberg-Marquardt with a forward-difference Jacobian: (x, sum of squared residuals)."""
    x = np.array(start, dtype=float)
    residual = function(x) - target
    cost, damping = residual @ residual, 1e-3
    for _ in range(rounds):
        jacobian = np.empty((len(target), len(x)))
        for index in range(len(x)):
            shifted = x.copy()
            shifted[index] += 1e-7 * max(abs(x[index]), 1e-3)
            jacobian[:, index] = (function(shifted) - function(x)) / (shifted[index] - x[index])
        normal, gradient = jacobian.T @ jacobian, jacobian.T @ residual
        # Raise the damping until a step lowers the cost
        while damping < 1e12:
            trial = x + np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            trial_residual = function(trial) - target
            trial_cost = trial_residual @ trial_residual
            if np.isfinite(trial_cost) and trial_cost < cost:
                x, residual, cost, damping = trial, trial_residual, trial_cost, damping / 3
                break
            damping *= 4
        else:
            break
    return x, cost


def logistic(value, limit):
    """A number in (0, limit) from any real number: keeps the fit inside physical bounds."""
    return limit / (1 + math.exp(-max(min(value, 500.0), -500.0)))


def clamped(value, name):
    """value held within BOUNDS[name]."""
    low, high = BOUNDS[name]
    return max(min(value, high), low)


def bounded(x):
    """{name: value} of the fitted parameters that the fit holds within BOUNDS; a part of the start
    term that the fit dropped is -inf in the vector and absent here."""
    _, _, fraction, delay, log_linear, log_ratio = x
    values = {"ln V_lin": clamped(log_linear, "ln V_lin"), "ln K": clamped(log_ratio, "ln K")}
    if math.isfinite(fraction):
        values["start_fraction"] = logistic(fraction, BOUNDS["start_fraction"][1])
    if math.isfinite(fraction) and math.isfinite(delay):
        values["start_delay"] = logistic(delay, BOUNDS["start_delay"][1])
    return values


def trial_parameters(x, pedestal):
    """Parameters of the fit vector [offset, gain, fraction, delay, log V_lin, log K]."""
    offset, gain = x[:2]
    values = bounded(x)
    linear, ratio = math.exp(values["ln V_lin"]), math.exp(values["ln K"])
    return Parameters(offset=offset, gain=gain, pedestal=pedestal, slew_rate=linear / UNUSED_TAU, tau=UNUSED_TAU,
                      settle_time=max(-UNUSED_TAU * math.log(ratio), 1e-30), noise=0.0, jitter=0.0,
                      start_fraction=values.get("start_fraction", 0.0), start_delay=values.get("start_delay", 0.0),
                      clock=CLOCK)


def inner_range(name):
    """BOUNDS[name] drawn in by BOUND_MARGIN of its span at each end: where a fitted value can be trusted."""
    low, high = BOUNDS[name]
    margin = BOUND_MARGIN * (high - low)
    return low + margin, high - margin


def check_fit(gain, residual, values):
    """Fail on a gain outside GAIN_RANGE, a residual (V rms) above RESIDUAL_LIMIT, or a value of bounded() near a bound."""
    # Negate each test so that a NaN fails too
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise MeasureError(f"the level fit's gain {gain:.4g} lies outside {GAIN_RANGE[0]:g} to {GAIN_RANGE[1]:g}")
    if not residual <= RESIDUAL_LIMIT:
        raise MeasureError(f"the level fit misses the values at the read instant by {residual * 1e6:.1f} uV rms, "
                           f"more than 0.05 LSB ({RESIDUAL_LIMIT * 1e6:.1f} uV)")
    for name, value in values.items():
        low, high = BOUNDS[name]
        inner_low, inner_high = inner_range(name)
        if not inner_low <= value <= inner_high:
            raise MeasureError(f"the level fit's {name} = {value:.4g} lies within 1 % of a bound of its range {low:g} to {high:g}")


def fit_read(level, slope, read, pedestal, offset, gain, start=("start_fraction", "start_delay")):
    """Best fit vector over a fixed set of starting points (deterministic), and its rms residual.
    start names the parts of the start term that the fit takes; the others are -inf in the vector."""

    def full(x):
        x = list(x)
        fraction = x.pop(2) if "start_fraction" in start else -math.inf
        delay = x.pop(2) if "start_delay" in start else -math.inf
        return x[:2] + [fraction, delay] + x[2:]

    def model(x):
        parameters = trial_parameters(full(x), pedestal)
        return settled(parameters, final_value(parameters, level, slope), start_value(parameters, level, slope))

    best = None
    for fraction in (0.05, 0.5, 0.95) if "start_fraction" in start else (None,):
        for linear in (0.003, 0.03, 0.3):
            for ratio in (1e-4, 1e-2):
                guess = [offset, gain]
                if "start_fraction" in start:
                    guess.append(math.log(fraction / (1 - fraction)))
                if "start_delay" in start:
                    guess.append(0.0)
                x, cost = least_squares(model, guess + [math.log(linear), math.log(ratio)], read)
                if best is None or cost < best[1]:
                    best = (x, cost)
    x, cost = best
    return full(x), math.sqrt(cost / len(read))


def at_lower_bound(values, name):
    """True if values[name] lies within BOUND_MARGIN of the lower end of its range."""
    return name in values and values[name] < inner_range(name)[0]


def last_time_above(time, error, level):
    """The last time |error| is at level or more, between samples; fails if it still is at the end."""
    above = np.flatnonzero(np.abs(error) >= level)
    if len(above) == 0:
        return time[0]
    last = above[-1]
    if last == len(time) - 1:
        raise MeasureError(f"the error is still {level * 1e3:g} mV or more at the end of the hold")
    # Interpolate |error| between the last sample at the level or above and the next one
    first, second = abs(error[last]), abs(error[last + 1])
    return time[last] + (first - level) / (first - second) * (time[last + 1] - time[last])


def decay_time(wave, begin, final, level, end):
    """Time constant of the full-scale flat holds' settling, from DECAY_LEVELS."""
    taus = []
    for start, settled_value, value, stop in zip(begin, final, level, end):
        if abs(abs(value) - PEAK) > 0.01:
            continue
        inside = (wave.time > start) & (wave.time <= stop)
        time, error = wave.time[inside], wave.vod[inside] - settled_value
        try:
            upper, lower = (last_time_above(time, error, threshold) for threshold in DECAY_LEVELS)
        except MeasureError as failure:
            raise MeasureError(f"the hold at {start:.4g} s does not decay: {failure}") from None
        if not lower > upper:
            raise MeasureError(f"the hold at {start:.4g} s does not decay from {DECAY_LEVELS[0] * 1e3:g} mV "
                               f"to {DECAY_LEVELS[1] * 1e3:g} mV")
        taus.append((lower - upper) / math.log(DECAY_LEVELS[0] / DECAY_LEVELS[1]))
    if not taus:
        raise MeasureError("the level bench has no full-scale flat hold to take the decay time from")
    return float(np.mean(taus))


def from_levels(wave, vdd):
    """Keyword arguments of Parameters (all but noise and jitter), and the fit's rms residual (V)."""
    level, slope, read, final, begin, end = samples(wave, vdd)
    coefficients = polynomial(level, slope, final)
    offset, gain = coefficients.pop((0, 0)), coefficients.pop((1, 0))
    # Take the whole start term, else drop its delay, else the whole term: the first fit that the
    # gates pass. A part that stopped at its physical lower end fails the bound gate, and so does a
    # start term that trades with the gain where the read values cannot tell them apart.
    failures = []
    for start in (("start_fraction", "start_delay"), ("start_fraction",), ()):
        x, residual = fit_read(level, slope, read, coefficients, offset, gain, start=start)
        fitted = trial_parameters(x, coefficients)
        try:
            check_fit(fitted.gain, residual, bounded(x))
            break
        except MeasureError as failure:
            failures.append(f"with {' and '.join(start) or 'no start term'}: {failure}")
    else:
        raise MeasureError("; ".join(failures))
    flat = np.abs(slope) < 0.01
    tau = decay_time(wave, begin[flat], final[flat], level[flat], end[flat])
    linear = fitted.slew_rate * fitted.tau
    found = {
        "offset": float(fitted.offset),
        "gain": float(fitted.gain),
        "pedestal": coefficients,
        "slew_rate": linear / tau,
        "tau": tau,
        "settle_time": fitted.settle_time / fitted.tau * tau,
        "start_fraction": fitted.start_fraction,
        "start_delay": fitted.start_delay,
    }
    return found, float(residual)
