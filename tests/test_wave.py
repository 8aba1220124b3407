"""Reading wrdata files, clock crossings and held samples (measure.wave)."""

import numpy as np
import pytest

from measure import MeasureError
from measure.wave import Holds, Transient, crossings, find_holds, held_values, read_table, sampled_values, sampling_kick

HEADER = " time              clk               vid               vod\n"


def write(path, text):
    path.write_text(text)
    return path


def test_columns_are_taken_by_name(tmp_path):
    path = write(tmp_path / "t.txt", " time vod clk\n 0 1 2\n 1e-9 3 4\n")
    table = read_table(path, ["clk", "vod"])
    assert list(table["clk"]) == [2, 4] and list(table["vod"]) == [1, 3]


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("", "empty"),
    ("   \n\n", "empty"),
    (HEADER, "no data rows"),
    (HEADER + " 0 0 0\n", "fields"),
    (HEADER + " 0 0 0 0\n 1e-9 0 x1 0\n", "does not parse"),
    (HEADER + " 0 0 0 0\n 1e-9 0 nan 0\n", "NaN"),
    (HEADER + " 0 0 0 0\n 1e-9 0 -inf 0\n", "NaN"),
    (" 0 0 0 0\n 1e-9 0 0 0\n", "not a header"),
    (HEADER + " 1e-9 0 0 0\n 0 0 0 0\n", "goes back"),
    (" time clk vid vid vod\n 0 0 0 0 0\n", "twice"),
    (" time clk vid\n 0 0 0\n", "no column vod"),
])
def test_bad_files_fail(tmp_path, text, words):
    path = tmp_path / "tran.txt"
    if text is not None:
        write(path, text)
    with pytest.raises(MeasureError, match=words):
        Transient.read(path)


def test_further_columns_are_read_by_name(tmp_path):
    path = write(tmp_path / "t.txt", " time clk outcm vid vod\n 0 1.2 0.61 0 0\n 1e-9 0 0.62 0 0\n")
    wave = Transient.read(path, ("outcm",))
    assert list(wave.column("outcm")) == [0.61, 0.62]
    with pytest.raises(MeasureError, match="no column vcmi"):
        wave.column("vcmi")
    with pytest.raises(MeasureError, match="no column sumcm"):
        Transient.read(path, ("outcm", "sumcm"))
    assert Transient.read(path).extra == {}


def test_crossing_times_are_interpolated():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([1.2, 1.2, 0.0, 1.2])
    assert crossings(time, signal, 0.6, falling=True) == pytest.approx([1.5])
    assert crossings(time, signal, 0.3, falling=True) == pytest.approx([1.75])
    assert crossings(time, signal, 0.3, falling=False) == pytest.approx([2.25])


def clocked(points_clk, points_vid, points_vod, extra=()):
    """A transient whose signals are piecewise linear through the given (t, v) points."""
    grid = np.unique(np.concatenate([[p[0] for p in points] for points in (points_clk, points_vid, points_vod)] + [list(extra)]))

    def sample(points):
        t, v = zip(*points)
        return np.interp(grid, t, v)

    return Transient(grid, sample(points_clk), sample(points_vid), sample(points_vod))


def test_holds_begin_on_falling_edges_only():
    # clk: high until 5 ns, falls in 0.1 ns, low 5 ns, rises in 0.1 ns; vid differs at the two edges.
    clk = [(0, 1.2), (5e-9, 1.2), (5.1e-9, 0), (10.1e-9, 0), (10.2e-9, 1.2), (15e-9, 1.2), (15.1e-9, 0), (21e-9, 0)]
    vid = [(0, 0.1), (7e-9, 0.1), (7.5e-9, 0.2), (12e-9, 0.2), (12.5e-9, 0.3), (21e-9, 0.3)]
    wave = clocked(clk, vid, [(0, 0), (21e-9, 0)])
    holds = find_holds(wave, 1.2)
    assert holds.begin == pytest.approx([5.05e-9, 15.05e-9], abs=1e-15)
    assert holds.end[0] == pytest.approx(10.15e-9, abs=1e-15) and holds.end[1] == np.inf
    assert sampled_values(wave, holds) == pytest.approx([0.1, 0.3])


def test_threshold_follows_the_supply():
    # A 1.32 V clock falling linearly from 1.32 V at 5 ns to 0 at 6 ns crosses 0.66 V at 5.5 ns.
    clk = [(0, 1.32), (5e-9, 1.32), (6e-9, 0), (12e-9, 0)]
    wave = clocked(clk, [(0, 0), (12e-9, 0)], [(0, 0), (12e-9, 0)])
    assert find_holds(wave, 1.32).begin == pytest.approx([5.5e-9], abs=1e-15)
    assert find_holds(wave, 1.0).begin == pytest.approx([5e-9 + 1e-9 * 0.82 / 1.32], abs=1e-15)


@pytest.mark.parametrize("before, after", [(3e-9, 5e-9), (3.95e-9, 4.05e-9)])
def test_held_value_is_read_4ns_after_the_hold_begins(before, after):
    # Hold begins at 5.05 ns; vod changes at +before (to 0.2) and +after (to 0.3), each in 10 ps.
    b = 5.05e-9
    clk = [(0, 1.2), (5e-9, 1.2), (5.1e-9, 0), (12e-9, 0), (12.1e-9, 1.2), (13e-9, 1.2)]
    vod = [(0, 0.1), (b + before, 0.1), (b + before + 10e-12, 0.2), (b + after - 10e-12, 0.2), (b + after, 0.3), (13e-9, 0.3)]
    extra = np.linspace(0, 13e-9, 37)  # uneven against the edges
    wave = clocked(clk, [(0, 0), (13e-9, 0)], vod, extra)
    holds = find_holds(wave, 1.2)
    assert len(holds) == 1 and held_values(wave, holds) == pytest.approx([0.2])


def test_hold_shorter_than_the_read_delay_does_not_count():
    # First low time 3 ns (< 4 ns): not a hold; second low time 6 ns: a hold.
    clk = [(0, 1.2), (1e-9, 1.2), (1.1e-9, 0), (4.1e-9, 0), (4.2e-9, 1.2), (8e-9, 1.2), (8.1e-9, 0), (14.1e-9, 0),
           (14.2e-9, 1.2), (15e-9, 1.2)]
    wave = clocked(clk, [(0, 0), (15e-9, 0)], [(0, 0), (15e-9, 0)])
    assert find_holds(wave, 1.2).begin == pytest.approx([8.05e-9], abs=1e-15)


def test_hold_cut_by_the_end_of_the_run_does_not_count():
    clk = [(0, 1.2), (5e-9, 1.2), (5.1e-9, 0), (8e-9, 0)]
    wave = clocked(clk, [(0, 0), (8e-9, 0)], [(0, 0), (8e-9, 0)])
    assert len(find_holds(wave, 1.2)) == 0


def test_reading_outside_the_run_fails():
    wave = clocked([(0, 0), (5e-9, 0)], [(0, 0), (5e-9, 0)], [(0, 0), (5e-9, 0)])
    with pytest.raises(MeasureError, match="outside"):
        wave.at(wave.vod, [6e-9])


def kick_file(path, kicks, late=0.3e-9):
    """p1s_on and vcmi over len(kicks) cycles of 10 ns: p1s_on rises through 0 at 0.5 ns and falls through
    0 `late` after the hold begins at 5.2 ns; vcmi is 0.3 V in hold and 0.3 V + kicks[k] from 0.7 ns to
    the sampling instant."""
    rows, begins = [], []
    for k, kick in enumerate(kicks):
        start = 10e-9 * k
        fall = start + 5.2e-9 + late
        begins.append(start + 5.2e-9)
        for t, p1s_on, vcmi in ((start, -0.5, 0.3), (start + 0.5e-9, -0.5, 0.3), (start + 0.55e-9, 0.5, 0.3),
                             (start + 0.7e-9, 0.5, 0.3 + kick),
                             (fall - 0.1e-9, 0.5, 0.3 + kick), (fall + 0.1e-9, -0.5, 0.3 + kick),
                             (start + 9e-9, -0.5, 0.3)):
            rows.append(f"{t:.12e} {p1s_on:.12e} {vcmi:.12e}")
    write(path, " time p1s_on vcmi\n" + "\n".join(rows) + "\n")
    return Holds(np.array(begins), np.array(begins) + 5e-9, np.array(begins) + 4e-9)


@pytest.mark.parametrize("kicks, worst", [([2e-3, -7e-3], -7.0), ([-7e-3, 2e-3], -7.0), ([0.5e-3, 3e-3], 3.0)])
def test_kick_is_the_largest_change_at_the_sampling_instant(tmp_path, kicks, worst):
    holds = kick_file(tmp_path / "vcmi.txt", kicks)
    kick = sampling_kick(tmp_path / "vcmi.txt", holds)
    assert kick["kick_signed_mv"] == pytest.approx(worst, abs=1e-6)
    assert kick["kick_mv"] == pytest.approx(abs(worst), abs=1e-6)


def test_kick_needs_a_sampling_edge_at_each_hold(tmp_path):
    holds = kick_file(tmp_path / "vcmi.txt", [1e-3, 1e-3], late=2e-9)
    with pytest.raises(MeasureError, match="turn-off instants"):
        sampling_kick(tmp_path / "vcmi.txt", holds)


def test_kick_fails_on_a_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        sampling_kick(tmp_path / "vcmi.txt", Holds(np.array([5e-9]), np.array([10e-9]), np.array([9e-9])))
