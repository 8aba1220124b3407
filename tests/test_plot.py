"""measure.plot: the held-output plot of the main job, on a synthetic run."""

import numpy as np

from measure.plot import main
from test_post import holds_file


def test_plot_writes_png_and_prints_sfdr(tmp_path, capsys):
    k = np.arange(136)
    held = 0.3 * np.sin(2 * np.pi * 63 * k / 128 + 0.3) + 0.3e-3 * np.sin(2 * np.pi * 3 * 63 * k / 128)
    holds_file(tmp_path, held, held)
    out = tmp_path / "plots" / "held.png"
    assert main([str(tmp_path / "tran.txt"), str(out), "--skip", "8"]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert "sfdr_db = 60" in capsys.readouterr().out


def test_plot_fails_on_a_missing_or_short_run(tmp_path):
    assert main([str(tmp_path / "tran.txt"), str(tmp_path / "x.png"), "--skip", "8"]) == 1
    held = np.zeros(20)
    holds_file(tmp_path, held, held)
    assert main([str(tmp_path / "tran.txt"), str(tmp_path / "x.png"), "--skip", "8"]) == 1
