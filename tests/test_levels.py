"""The level bench's writer (model.levels) and the deck it wrote."""

import pytest

from model.levels import DECK, HOLD_TIME, LEVELS, SLOPE, deck, grid, timeline


def test_the_committed_deck_is_the_writers_output():
    print("levels: comparing", DECK)
    assert DECK.read_text() == deck(), "benches/model/levels.sp differs from its writer: run python3 -m model.levels"


def test_the_grid_spans_levels_and_both_slopes():
    samples = grid()
    assert {level for level, _ in samples} == set(LEVELS)
    assert {slope for _, slope in samples} == {-SLOPE, 0.0, SLOPE}
    assert len(samples) == 15


def test_each_sample_crosses_its_level_at_the_falling_edge():
    clock, inputs, _ = timeline()
    times = [time for time, _ in inputs]
    assert times == sorted(times)
    for (rise, fall), (level, slope) in zip(clock[2:], grid()):
        assert fall - rise == pytest.approx(5.0)
        # Interpolate the input at the falling edge and just after it
        for offset, expected in ((0.0, level), (0.5, level + slope * 0.5)):
            instant = fall + offset
            for (t0, v0), (t1, v1) in zip(inputs, inputs[1:]):
                if t0 <= instant <= t1 and t1 > t0:
                    assert v0 + (v1 - v0) * (instant - t0) / (t1 - t0) == pytest.approx(expected, abs=1e-12)
                    break
            else:
                pytest.fail(f"the input has no segment at {instant} ns")


def test_the_holds_are_stretched():
    clock, _, stop = timeline()
    lows = [next_rise - fall for (_, fall), (next_rise, _) in zip(clock, clock[1:])]
    assert lows[2:] == [pytest.approx(HOLD_TIME)] * (len(clock) - 3)
