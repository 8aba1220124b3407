"""measure.headroom on ngspice `show` tables written in tmp_path, in ngspice's own layout."""

import pytest

from measure import MeasureError
from measure.headroom import headroom, margins
from measure.post import main

PREFIXES = ["n.xh.xa1.", "n.xh.xbias."]


def table(devices, title="PSP103VA: A simulator independent device loaded with OSDI"):
    """One show block: devices is [(name, vds, vdss)]."""
    names = " ".join(f"{name:>21}" for name, _, _ in devices)
    models = " ".join(f"{'sg13g2_lv_nmos_psp':>21}" for _ in devices)
    vds = " ".join(f"{value:>21}" for _, value, _ in devices)
    vdss = " ".join(f"{value:>21}" for _, _, value in devices)
    return f" {title}\n     device {names}\n      model {models}\n        vds {vds}\n       vdss {vdss}\n\n"


CAPS = " Capacitor: Fixed capacitor\n     device c.xh.cwon c.xh.cwop\n      model C C\n        vds ????????? ?????????\n       vdss ????????? ?????????\n\n"


def write(tmp_path, text):
    path = tmp_path / "devices.txt"
    path.write_text(text)
    return path


def test_known_margins_and_worst(tmp_path):
    # PMOS vds are negative in the table; margin = |vds| - |vdss|
    path = write(tmp_path, CAPS + table([("n.xh.xa1.xmt1.nsg13_l", "-0.224", "0.161"),
                                         ("n.xh.xa1.xmnl1.nsg13_", "0.231", "0.155")])
                 + table([("n.xh.xbias.xmnb0.nsg1", "0.467", "0.199"), ("n.xh.xp2p.xmn.nsg13_", "0.001", "0.2")]))
    found = margins(path, PREFIXES)
    assert found == pytest.approx({"n.xh.xa1.xmt1.nsg13_l": 0.063, "n.xh.xa1.xmnl1.nsg13_": 0.076, "n.xh.xbias.xmnb0.nsg1": 0.268})
    figures, worst = headroom(path, PREFIXES)
    assert figures["min_margin_mv"] == pytest.approx(63.0) and figures["devices"] == 3
    assert worst == "n.xh.xa1.xmt1.nsg13_l"  # the switch outside the prefixes is not counted


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(tmp_path, order):
    pair = [("n.xh.xa1.xma.nsg13_lv", "0.30", "0.20"), ("n.xh.xa1.xmb.nsg13_lv", "0.20", "0.25")]
    path = write(tmp_path, table(pair if order == 0 else pair[::-1]))
    figures, worst = headroom(path, PREFIXES)
    assert worst == "n.xh.xa1.xmb.nsg13_lv" and figures["min_margin_mv"] == pytest.approx(-50.0)


def test_missing_and_empty_fail(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        margins(tmp_path / "devices.txt", PREFIXES)
    with pytest.raises(MeasureError, match="empty"):
        margins(write(tmp_path, "\n"), PREFIXES)


def test_garbled_rows_fail(tmp_path):
    text = table([("n.xh.xa1.xma.nsg13_lv", "0.30", "0.20"), ("n.xh.xa1.xmb.nsg13_lv", "0.20", "0.25")])
    with pytest.raises(MeasureError, match="values for 2 devices"):
        margins(write(tmp_path, text.replace("0.25", "")), PREFIXES)
    with pytest.raises(MeasureError, match="has vds"):
        margins(write(tmp_path, text.replace("0.25", "?????????")), PREFIXES)


def test_no_device_under_the_prefixes_fails(tmp_path):
    path = write(tmp_path, CAPS + table([("n.xh.xp2p.xmn.nsg13_", "0.001", "0.2")]))
    with pytest.raises(MeasureError, match="no MOS device"):
        margins(path, PREFIXES)


def test_command_line(tmp_path, capsys):
    write(tmp_path, table([("n.xh.xa1.xma.nsg13_lv", "0.30", "0.20")]))
    assert main(["headroom", "--dir", str(tmp_path), "--prefix", "n.xh.xa1."]) == 0
    assert "min_margin_mv = 100" in capsys.readouterr().out
    assert main(["headroom", "--dir", str(tmp_path / "none"), "--prefix", "n.xh.xa1."]) == 1
