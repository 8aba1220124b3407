"""Common-mode readings (measure.common_mode) on synthetic transients."""

import numpy as np
import pytest

from measure import MeasureError
from measure.common_mode import distance_at_read, drift, step_recovery
from measure.wave import HOLD_READ, Transient, find_holds
from test_post import EDGE, LOW, VDD, clock

MARGIN = 0.5e-9


def transient(clk, columns):
    """A Transient through every breakpoint of clk and of the columns (name: (t, v) points), on a fine grid."""
    stop = clk[-1][0]
    grid = np.unique(np.concatenate([[t for t, _ in points] for points in [clk, *columns.values()]] + [np.arange(0, stop, 0.05e-9)]))
    grid = grid[grid <= stop]

    def sample(points):
        return np.interp(grid, *zip(*points))

    zero = np.zeros_like(grid)
    return Transient(grid, sample(clk), zero, zero, {name: sample(points) for name, points in columns.items()})


def plateaus(base, instants, values, stop, width=0.2e-9):
    """base, with value v on a plateau of +-width around each instant."""
    points = [(0.0, base)]
    for t, v in zip(instants, values):
        points += [(t - 1.5 * width, base), (t - width, v), (t + width, v), (t + 1.5 * width, base)]
    return points + [(stop, base)]


@pytest.mark.parametrize("first, second, worst", [(12e-3, -20e-3, -20e-3), (-20e-3, 12e-3, -20e-3), (20e-3, -12e-3, 20e-3)])
def test_distance_from_a_value_is_read_at_the_read_instant(first, second, worst):
    clk, begins, _ = clock([LOW] * 4)
    stop = clk[-1][0]
    reads = begins + HOLD_READ
    # A 0.3 V spike 1 ns into each hold must not count: only the read instant does.
    outcm = plateaus(0.6, np.concatenate([reads, begins + 1e-9]), [0.604, first + 0.6, 0.599, second + 0.6] + [0.9] * 4, stop)
    wave = transient(clk, {"outcm": outcm})
    holds = find_holds(wave, VDD)
    assert len(holds) == 4
    magnitude, signed = distance_at_read(wave, holds, "outcm", 0.6)
    assert magnitude == pytest.approx(abs(worst), abs=1e-9)
    assert signed == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(7e-3, -3e-3, 7e-3), (-3e-3, 7e-3, 7e-3), (3e-3, -7e-3, -7e-3)])
def test_distance_from_a_column_is_this_column_less_that_one(first, second, worst):
    clk, begins, _ = clock([LOW] * 3)
    stop = clk[-1][0]
    reads = begins + HOLD_READ
    vcmi = [(0.0, 0.45), (stop, 0.45 + 1e6 * stop)]  # moves 1 mV a ns
    excursion = plateaus(0.0, reads, [first, 1e-3, second], stop)
    grid = np.unique(np.concatenate([[t for t, _ in excursion], np.arange(0, stop, 0.05e-9)]))
    sumcm = list(zip(grid, np.interp(grid, *zip(*vcmi)) + np.interp(grid, *zip(*excursion))))
    wave = transient(clk, {"sumcm": sumcm, "vcmi": vcmi})
    magnitude, signed = distance_at_read(wave, find_holds(wave, VDD), "sumcm", "vcmi")
    assert magnitude == pytest.approx(abs(worst), abs=1e-9) and signed == pytest.approx(worst, abs=1e-9)


def test_distance_needs_its_columns_and_a_hold():
    clk, begins, _ = clock([LOW] * 2)
    wave = transient(clk, {"outcm": [(0.0, 0.6), (clk[-1][0], 0.6)]})
    holds = find_holds(wave, VDD)
    with pytest.raises(MeasureError, match="no column sumcm"):
        distance_at_read(wave, holds, "sumcm", 0.48)
    with pytest.raises(MeasureError, match="no column vcmi"):
        distance_at_read(wave, holds, "outcm", "vcmi")
    with pytest.raises(MeasureError, match="no hold"):
        distance_at_read(wave, holds.select(slice(0, 0)), "outcm", 0.6)


def drift_wave(changes, lows):
    """outcm 0.6 V at each hold's read instant and 0.6 V + change at 0.5 ns before its end, linear between;
    a 50 mV jump in the last 0.4 ns of each hold must not count."""
    clk, begins, ends = clock(lows)
    points = [(0.0, 0.6)]
    for begin, end, change in zip(begins, ends, changes):
        points += [(begin + HOLD_READ, 0.6), (end - MARGIN, 0.6 + change), (end - 0.4e-9, 0.6 + change),
                   (end - 0.35e-9, 0.65 + change), (end, 0.65 + change), (end + 1e-9, 0.6)]
    return transient(clk, {"outcm": points + [(clk[-1][0], 0.6)]})


@pytest.mark.parametrize("first, second, worst", [(5e-3, -9e-3, -9e-3), (-9e-3, 5e-3, -9e-3), (9e-3, -5e-3, 9e-3)])
def test_drift_is_the_change_from_the_read_instant_to_the_final_value(first, second, worst):
    wave = drift_wave([first, second], [40e-9, 40e-9])
    magnitude, signed = drift(wave, find_holds(wave, VDD), "outcm", MARGIN)
    assert magnitude == pytest.approx(abs(worst), abs=1e-9) and signed == pytest.approx(worst, abs=1e-9)


def test_drift_needs_an_ended_hold_long_enough():
    wave = drift_wave([5e-3], [40e-9])
    holds = find_holds(wave, VDD)
    open_ended = holds.select(slice(0, 1))
    open_ended.end = np.array([np.inf])
    with pytest.raises(MeasureError, match="ends less than"):
        drift(wave, open_ended, "outcm", MARGIN)
    with pytest.raises(MeasureError, match="ends less than"):
        drift(wave, holds, "outcm", 36.5e-9)
    with pytest.raises(MeasureError, match="no column kick"):
        drift(wave, holds, "kick", MARGIN)


STRETCH = 20e-9
DELAY = 0.07e-9  # the kick crosses its midpoint this long after the hold begins
KICK_EDGE = 20e-12


def step_wave(rise_err, fall_err, quiet_err, height=(50e-3, -50e-3), order=("quiet", "rise", "fall"), kick=None,
              before=0.6, delays=None, ramp=None):
    """Two ordinary holds, then three stretched ones, undisturbed, stepped up and stepped down in the given order.

    In each stretched hold outcm settles to 0.6 V; from 1 ns before the hold begins to the step instant
    (begin + the hold's delay, DELAY unless delays names it) it is before; 3 ns after the step instant
    it is 0.6 V + the hold's error; a step jumps by its height within the kick's edge and falls back
    within 0.3 ns. With ramp (V/s), outcm in the undisturbed hold runs instead on a straight line of
    that slope through the whole hold, reaching 0.6 V at MARGIN before its end.
    Returns the transient and the step instants.
    """
    clk, begins, ends = clock([LOW, LOW, STRETCH, STRETCH, STRETCH])
    stop = clk[-1][0]
    errors = {"quiet": quiet_err, "rise": rise_err, "fall": fall_err}
    delays = {"quiet": DELAY, "rise": DELAY, "fall": DELAY, **(delays or {})}
    level = 1.0 if order.index("fall") < order.index("rise") else 0.0
    outcm, kick_points, instants = [(0.0, 0.6)], [(0.0, level)], {}
    for name, begin, end in zip(order, begins[2:], ends[2:]):
        t = begin + delays[name]
        instants[name] = t
        jump = {"quiet": 0.0, "rise": height[0], "fall": height[1]}[name]
        if name == "quiet" and ramp is not None:
            outcm += [(begin, 0.6 + ramp * (end - MARGIN - begin)), (end, 0.6 - ramp * MARGIN)]
        else:
            outcm += [(begin - 2e-9, 0.6), (begin - 1e-9, before), (t - KICK_EDGE / 2, before),
                      (t + KICK_EDGE / 2, before + jump), (t + 0.3e-9, 0.6 + errors[name]),
                      (t + 3e-9, 0.6 + errors[name]), (end - MARGIN - 2e-9, 0.6), (end, 0.6)]
        if name != "quiet":
            after = 1.0 if name == "rise" else 0.0
            kick_points += [(t - KICK_EDGE / 2, level), (t + KICK_EDGE / 2, after)]
            level = after
    outcm.append((stop, 0.6))
    kick_points.append((stop, level))
    return transient(clk, {"outcm": outcm, "kick": kick if kick is not None else kick_points}), instants


@pytest.mark.parametrize("order", [("quiet", "rise", "fall"), ("fall", "quiet", "rise")])
@pytest.mark.parametrize("rise_err, fall_err", [(2e-3, -5e-3), (-5e-3, 2e-3)])
def test_step_recovery_reads_each_direction_3ns_after_its_step(order, rise_err, fall_err):
    wave, _ = step_wave(rise_err, fall_err, 1.5e-3, height=(48e-3, -53e-3), order=order)
    found = step_recovery(wave, find_holds(wave, VDD), "outcm", "kick", 3e-9, MARGIN, 15e-9)
    assert found["rise_err"] == pytest.approx(abs(rise_err), abs=1e-9)
    assert found["fall_err"] == pytest.approx(abs(fall_err), abs=1e-9)
    assert found["quiet_err"] == pytest.approx(1.5e-3, abs=1e-9)
    assert found["rise_step"] == pytest.approx(48e-3, abs=1e-9)
    assert found["fall_step"] == pytest.approx(-53e-3, abs=1e-9)


@pytest.mark.parametrize("order", [("quiet", "rise", "fall"), ("fall", "quiet", "rise")])
@pytest.mark.parametrize("before", [0.62, 0.58])
def test_step_height_is_taken_against_the_common_mode_just_before_it(order, before):
    # U10: the common mode sits off 0.6 V before each step, so 0.6 V is no reference
    wave, _ = step_wave(2e-3, -5e-3, 1.5e-3, height=(48e-3, -53e-3), order=order, before=before)
    found = step_recovery(wave, find_holds(wave, VDD), "outcm", "kick", 3e-9, MARGIN, 15e-9)
    assert found["rise_step"] == pytest.approx(48e-3, abs=1e-9)
    assert found["fall_step"] == pytest.approx(-53e-3, abs=1e-9)
    # Check the recoveries, read against the settled 0.6 V
    assert found["rise_err"] == pytest.approx(2e-3, abs=1e-9) and found["fall_err"] == pytest.approx(5e-3, abs=1e-9)


@pytest.mark.parametrize("order", [("quiet", "rise", "fall"), ("rise", "fall", "quiet")])
@pytest.mark.parametrize("ramp", [0.5e6, -0.5e6])
def test_quiet_hold_is_read_at_the_steps_mean_delay(order, ramp):
    # U10: the undisturbed hold ramps, so only the steps' mean delay gives this reading
    delays = {"rise": 0.1e-9, "fall": 0.7e-9}
    wave, _ = step_wave(2e-3, -5e-3, 0.0, order=order, delays=delays, ramp=ramp)
    found = step_recovery(wave, find_holds(wave, VDD), "outcm", "kick", 3e-9, MARGIN, 15e-9)
    # Read 3 ns after the steps' mean delay of 0.4 ns; a hold lasts STRETCH plus one clock edge
    expected = abs(ramp) * (STRETCH + EDGE - MARGIN - 0.4e-9 - 3e-9)
    assert found["quiet_err"] == pytest.approx(expected, abs=1e-9)
    assert found["rise_err"] == pytest.approx(2e-3, abs=1e-9) and found["fall_err"] == pytest.approx(5e-3, abs=1e-9)


def test_step_recovery_is_read_at_the_time_asked():
    wave, _ = step_wave(2e-3, 2e-3, 2e-3)
    found = step_recovery(wave, find_holds(wave, VDD), "outcm", "kick", 0.2e-9, MARGIN, 15e-9)
    # 0.2 ns after the step the common mode is on its way back from the 50 mV jump.
    expected = 2e-3 + (50e-3 - 2e-3) * (0.3e-9 - 0.2e-9) / (0.3e-9 - KICK_EDGE / 2)
    assert found["rise_err"] == pytest.approx(expected, rel=1e-6)


def test_step_recovery_fails_on_a_bad_kick():
    wave, instants = step_wave(2e-3, 2e-3, 2e-3)
    holds = find_holds(wave, VDD)
    stop = wave.time[-1]
    with pytest.raises(MeasureError, match="never steps"):
        step_recovery(step_wave(2e-3, 2e-3, 2e-3, kick=[(0.0, 0.3), (stop, 0.3)])[0], holds, "outcm", "kick", 3e-9, MARGIN, 15e-9)
    twice = [(0.0, 0.0), (instants["rise"], 0.0), (instants["rise"] + KICK_EDGE, 1.0), (instants["rise"] + 5e-9, 1.0),
             (instants["rise"] + 5.1e-9, 0.0), (instants["rise"] + 6e-9, 0.0), (instants["rise"] + 6.1e-9, 1.0),
             (instants["fall"], 1.0), (instants["fall"] + KICK_EDGE, 0.0), (stop, 0.0)]
    with pytest.raises(MeasureError, match="2 rises"):
        step_recovery(step_wave(2e-3, 2e-3, 2e-3, kick=twice)[0], holds, "outcm", "kick", 3e-9, MARGIN, 15e-9)
    late = [(0.0, 0.0), (instants["rise"] + 2e-9, 0.0), (instants["rise"] + 2e-9 + KICK_EDGE, 1.0),
            (instants["fall"], 1.0), (instants["fall"] + KICK_EDGE, 0.0), (stop, 0.0)]
    with pytest.raises(MeasureError, match="not at the start"):
        step_recovery(step_wave(2e-3, 2e-3, 2e-3, kick=late)[0], holds, "outcm", "kick", 3e-9, MARGIN, 15e-9)
    with pytest.raises(MeasureError, match="ends before"):
        step_recovery(wave, holds, "outcm", "kick", 19.8e-9, MARGIN, 15e-9)
    with pytest.raises(MeasureError, match="not positive"):
        step_recovery(wave, holds, "outcm", "kick", 0.0, MARGIN, 15e-9)


def test_step_recovery_needs_an_undisturbed_stretched_hold():
    clk, begins, ends = clock([LOW, LOW, STRETCH, STRETCH])
    stop = clk[-1][0]
    rise, fall = begins[2] + DELAY, begins[3] + DELAY
    kick = [(0.0, 0.0), (rise, 0.0), (rise + KICK_EDGE, 1.0), (fall, 1.0), (fall + KICK_EDGE, 0.0), (stop, 0.0)]
    wave = transient(clk, {"outcm": [(0.0, 0.6), (stop, 0.6)], "kick": kick})
    with pytest.raises(MeasureError, match="without a step"):
        step_recovery(wave, find_holds(wave, VDD), "outcm", "kick", 3e-9, MARGIN, 15e-9)
