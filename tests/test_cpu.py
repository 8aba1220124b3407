"""CPU time of a sign-off run by bench (measure.cpu) on run folders written in tmp_path."""

import pytest

from measure import MeasureError
from measure.cpu import bench_times, report


def log(folder, path, text):
    run = folder / "spec" / path
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def test_times_add_up_by_bench(tmp_path):
    log(tmp_path, "sfdr/typ", "x = 1\nTotal analysis time (seconds) = 700.5\n")
    log(tmp_path, "sfdr/slow_cold", "Total analysis time (seconds) = 20\n")
    log(tmp_path, "offset/typ/s1", "Total analysis time (seconds) = 3.25\nTotal analysis time (seconds) = 1.75\n")
    times = bench_times(tmp_path)
    assert times["sfdr"][:2] == (2, pytest.approx(720.5))
    assert times["offset"][:2] == (1, pytest.approx(5.0))
    assert report(tmp_path)[-1].split()[1:3] == ["3", "725.5"]


def test_a_run_without_the_time_line_is_named_untimed(tmp_path):
    log(tmp_path, "bootsw/typ", "no time here\n")
    log(tmp_path, "loop/typ", "Total analysis time (seconds) = 6\n")
    times = bench_times(tmp_path)
    assert times["bootsw"] == (1, 0.0, ["bootsw/typ"])
    assert "1 untimed" in " ".join(report(tmp_path))


def test_a_garbled_time_is_not_read_as_a_number(tmp_path):
    log(tmp_path, "loop/typ", "Total analysis time (seconds) = six\n")
    assert bench_times(tmp_path)["loop"][2] == ["loop/typ"]


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        bench_times(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(MeasureError, match="no run.log"):
        bench_times(tmp_path)
