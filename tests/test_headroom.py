"""measure.headroom on ngspice `show` tables, and the headroom bench's stack options."""

from pathlib import Path
import re
import shlex
import tomllib

import pytest

from measure import MeasureError
from measure.headroom import device_margins, headroom, margins, stack, under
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


@pytest.mark.parametrize("order", [0, 1])
def test_shared_name_keeps_its_least(tmp_path, order):
    # ngspice's cut gives xmp1a00 and xmp1a01 one name; the worse may come first or last
    pair = [("n.xh.xa1.xmp1a0", "-0.25", "-0.20"), ("n.xh.xa1.xmp1a0", "-0.25", "-0.23")]
    path = write(tmp_path, table(pair if order == 0 else pair[::-1]) + table([("n.xh.xa1.xmnl1.nsg13_", "0.30", "0.27")]))
    assert margins(path, PREFIXES) == pytest.approx({"n.xh.xa1.xmp1a0": 0.020, "n.xh.xa1.xmnl1.nsg13_": 0.030})
    figures, worst = headroom(path, PREFIXES)
    assert worst == "n.xh.xa1.xmp1a0" and figures == {"min_margin_mv": pytest.approx(20.0), "devices": 2}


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
    # a NaN in a shared name's first device must not give way to the second's value
    shared = table([("n.xh.xa1.xmp1a0", "-0.25", "nan"), ("n.xh.xa1.xmp1a0", "-0.25", "-0.20")])
    with pytest.raises(MeasureError, match="has vds"):
        margins(write(tmp_path, shared), PREFIXES)


def test_no_device_under_the_prefixes_fails(tmp_path):
    path = write(tmp_path, CAPS + table([("n.xh.xp2p.xmn.nsg13_", "0.001", "0.2")]))
    with pytest.raises(MeasureError, match="no MOS device"):
        margins(path, PREFIXES)


def test_command_line(tmp_path, capsys):
    write(tmp_path, table([("n.xh.xa1.xma.nsg13_lv", "0.30", "0.20")]))
    assert main(["headroom", "--dir", str(tmp_path), "--prefix", "n.xh.xa1."]) == 0
    assert "min_margin_mv = 100" in capsys.readouterr().out
    assert main(["headroom", "--dir", str(tmp_path / "none"), "--prefix", "n.xh.xa1."]) == 1


# ---- devices under 50 mV ----

def test_under_lists_every_device_least_first(tmp_path):
    # unequal margins, out of order in the table; two instances share a cut name and keep the least
    path = write(tmp_path, table([("n.xh.xa1.xmc.nsg13_lv", "0.260", "0.230"),   # 30 mV
                                  ("n.xh.xa1.xmp1a0", "-0.250", "-0.240"),         # 10 mV
                                  ("n.xh.xa1.xmd.nsg13_lv", "0.300", "0.200"),     # 100 mV, not listed
                                  ("n.xh.xa1.xmp1a0", "-0.250", "-0.210")])        # 40 mV, same name
                 + table([("n.xh.xbias.xmb.nsg13", "0.150", "0.170"),              # -20 mV
                          ("n.xh.xbias.xme.nsg13", "0.299", "0.250"),              # 49 mV
                          ("n.xh.xp2p.xmn.nsg13_", "0.001", "0.2")]))              # outside the prefixes
    low = under(path, PREFIXES, 0.050)
    assert [(name, shared) for name, _, shared in low] == [("n.xh.xbias.xmb.nsg13", 1), ("n.xh.xa1.xmp1a0", 2),
                                                           ("n.xh.xa1.xmc.nsg13_lv", 1), ("n.xh.xbias.xme.nsg13", 1)]
    assert [margin for _, margin, _ in low] == pytest.approx([-0.020, 0.010, 0.030, 0.049])


def test_under_list_in_the_log(tmp_path, capsys):
    write(tmp_path, table([("n.xh.xa1.xma.nsg13_lv", "0.230", "0.200"), ("n.xh.xa1.xmb.nsg13_lv", "0.210", "0.200"),
                           ("n.xh.xa1.xmc.nsg13_lv", "0.300", "0.200")]))
    assert main(["headroom", "--dir", str(tmp_path), "--prefix", "n.xh.xa1."]) == 0
    out, err = capsys.readouterr()
    assert "min_margin_mv = 10" in out
    lines = [line for line in err.splitlines() if " mV  " in line]
    assert len(lines) == 2 and "10.0 mV  n.xh.xa1.xmb.nsg13_lv" in lines[0] and "30.0 mV  n.xh.xa1.xma.nsg13_lv" in lines[1]
    assert "2 device names under 50 mV" in err


# ---- the first stage's stack over three operating points ----

STACK = ["n.xh.xcore.xa1.xmt1", "n.xh.xcore.xa1.xmp1a", "n.xh.xcore.xa1.xmp1b", "n.xh.xcore.xa1.xmpc1.",
         "n.xh.xcore.xa1.xmpc2.", "n.xh.xcore.xa1.xmnc1.", "n.xh.xcore.xa1.xmnc2.", "n.xh.xcore.xa1.xmnl1.",
         "n.xh.xcore.xa1.xmnl2.", "n.xh.xcore.xa1.xmnl3.", "n.xh.xcore.xa1.xmnl4."]
NAMES = {"tail": "n.xh.xcore.xa1.xmt1a.", "pair_a": "n.xh.xcore.xa1.xmp1a0", "pair_b": "n.xh.xcore.xa1.xmp1b1",
         "pmos_cascode_1": "n.xh.xcore.xa1.xmpc1.", "pmos_cascode_2": "n.xh.xcore.xa1.xmpc2.", "nmos_cascode_1": "n.xh.xcore.xa1.xmnc1.",
         "nmos_cascode_2": "n.xh.xcore.xa1.xmnc2.", "load_1": "n.xh.xcore.xa1.xmnl1.", "load_2": "n.xh.xcore.xa1.xmnl2.",
         "load_3": "n.xh.xcore.xa1.xmnl3.", "load_4": "n.xh.xcore.xa1.xmnl4."}

PMOS = {"tail", "pair_a", "pair_b", "pmos_cascode_1", "pmos_cascode_2"}


def stack_table(margins_mv, extra=()):
    """A show table of the eleven stack names at these margins (mV); PMOS with negative vds."""
    rows = []
    for key, name in NAMES.items():
        margin = margins_mv.get(key, 100.0)
        vdss = 0.200
        vds = vdss + margin * 1e-3
        sign = -1 if key in PMOS else 1
        rows.append((name, f"{sign * vds:.4f}", f"{sign * vdss:.4f}"))
    return table(rows[:6]) + table(rows[6:] + list(extra))


def stack_files(tmp_path, margins):
    """{label: file} of a stack table a point, margins as {label: {key: mV}}."""
    points = {}
    for label, values in margins.items():
        points[label] = tmp_path / f"devices_{label}.txt"
        points[label].write_text(stack_table(values))
    return points


@pytest.mark.parametrize("order", [0, 1])
def test_stack_least_over_three_points(tmp_path, order):
    # each point has its own least device; the overall least is at plus in one order, at minus in the other
    plus = {"load_3": 38.0, "pair_a": 61.0}
    minus = {"nmos_cascode_2": 45.0, "tail": 52.0}
    margins = {"balanced": {"pmos_cascode_1": 70.0, "load_1": 80.0}, "plus": plus if order == 0 else minus,
               "minus": minus if order == 0 else plus}
    found, device, label, least = stack(stack_files(tmp_path, margins), STACK)
    assert found["stack_margin_mv"] == pytest.approx(38.0, abs=0.01)
    assert device == NAMES["load_3"] and label == ("plus" if order == 0 else "minus")
    assert least["balanced"][0] == NAMES["pmos_cascode_1"] and least["balanced"][1] == pytest.approx(0.070, abs=1e-5)
    other = "minus" if order == 0 else "plus"
    assert least[other][0] == NAMES["nmos_cascode_2"] and least[other][1] == pytest.approx(0.045, abs=1e-5)


def test_stack_least_at_the_balanced_point(tmp_path):
    margins = {"balanced": {"pair_b": 21.0}, "plus": {"pair_b": 23.0, "load_4": 22.0}, "minus": {"pmos_cascode_2": 24.0}}
    found, device, label, _ = stack(stack_files(tmp_path, margins), STACK)
    assert (found["stack_margin_mv"], device, label) == (pytest.approx(21.0, abs=0.01), NAMES["pair_b"], "balanced")


def test_worse_device_outside_the_stack_does_not_count(tmp_path):
    # the replica's cascode and a cmfb1 device are worse than the whole stack
    extra = [("n.xh.xcore.xa1.xmncr.", "0.150", "0.190"), ("n.xh.xcore.xa1.xmprp1", "-0.200", "-0.199"),
             ("n.xh.xcore.xc1.xmc3.n", "0.100", "0.200")]
    path = tmp_path / "devices.txt"
    path.write_text(stack_table({"nmos_cascode_1": 44.0}, extra))
    found, device, _, _ = stack({"balanced": path}, STACK)
    assert found["stack_margin_mv"] == pytest.approx(44.0, abs=0.01) and device == NAMES["nmos_cascode_1"]
    figures, worst = headroom(path, ["n.xh.xcore.xa1.", "n.xh.xcore.xc1."])
    assert worst == "n.xh.xcore.xc1.xmc3.n" and figures["min_margin_mv"] == pytest.approx(-100.0)


def test_stack_missing_or_garbled_point_fails(tmp_path):
    points = stack_files(tmp_path, {"balanced": {}, "plus": {}, "minus": {}})
    points["minus"].unlink()
    with pytest.raises(MeasureError, match="missing"):
        stack(points, STACK)
    points["minus"].write_text(stack_table({}).replace("-0.2000", "", 1))
    with pytest.raises(MeasureError, match="values for"):
        stack(points, STACK)
    points["minus"].write_text(stack_table({}).replace("-0.2000", "nan?", 1))
    with pytest.raises(MeasureError, match="has vds"):
        stack(points, STACK)
    with pytest.raises(MeasureError, match="no operating point"):
        stack({}, STACK)


def test_stack_device_dropped_from_a_point_fails(tmp_path):
    points = stack_files(tmp_path, {"balanced": {}, "plus": {}})
    points["plus"].write_text(stack_table({}).replace(NAMES["pmos_cascode_2"], "n.xh.xcore.xa1.xmpcr."))
    with pytest.raises(MeasureError, match="no MOS device under n.xh.xcore.xa1.xmpc2."):
        stack(points, STACK)


def test_stack_command_line(tmp_path, capsys):
    stack_files(tmp_path, {"balanced": {"tail": 47.0}, "plus": {"pair_a": 46.0}, "minus": {"load_2": 48.0}})
    options = ["headroom", "--dir", str(tmp_path), "--file", "devices_balanced.txt", "--prefix", "n.xh.xcore.xa1."]
    options += [word for prefix in STACK for word in ("--stack-prefix", prefix)]
    points = ["--stack-point", "balanced=devices_balanced.txt", "--stack-point", "plus_full_scale=devices_plus.txt",
              "--stack-point", "minus_full_scale=devices_minus.txt"]
    assert main(options + points) == 0
    out, err = capsys.readouterr()
    assert "stack_margin_mv = 46\n" in out and "min_margin_mv = 47\n" in out
    assert f"stack_margin_mv is 46.0 mV, at {NAMES['pair_a']}, at plus_full_scale" in err
    # a point whose table the deck did not write (swing not reached) fails, and prints no figure
    (tmp_path / "devices_minus.txt").unlink()
    assert main(options + points) == 1
    out, err = capsys.readouterr()
    assert out == "" and "missing" in err
    # one of the pair of options alone fails
    assert main(options) == 1 and "go together" in capsys.readouterr().err
    assert main(options[:7] + points) == 1 and "go together" in capsys.readouterr().err


# ---- the bench's stack prefixes on the circuit and on an ngspice table ----

ROOT = Path(__file__).resolve().parents[1]
EXPECTED = ({f"xmt1{side}" for side in "abcd"} | {f"xmp1{side}{index:02d}" for side in "ab" for index in range(16)}
            | {"xmpc1", "xmpc2", "xmnc1", "xmnc2"} | {f"xmnl{index}" for index in range(1, 5)})


def bench_options(option):
    """The values of an option of the headroom bench's post command."""
    post = tomllib.loads((ROOT / "signoff" / "trecho_schematic.toml").read_text())["bench"]
    words = shlex.split(next(bench["post"] for bench in post if bench["name"] == "headroom"))
    return [words[index + 1] for index, word in enumerate(words) if word == option]


def test_bench_prefixes_select_exactly_the_stack():
    # every device of trecho_ota1 as ngspice names it in the headroom bench, cut to 21 characters
    devices = {}
    for line in (ROOT / "spice" / "trecho_ota1.spice").read_text().splitlines():
        if line.upper().startswith("XM"):
            instance, model = line.split()[0].lower(), line.split()[5]
            devices[instance] = f"n.xh.xcore.xa1.{instance}.n{model}"[:21]
    assert len(devices) == 58 and EXPECTED <= set(devices)
    prefixes = tuple(bench_options("--stack-prefix"))
    chosen = {instance for instance, name in devices.items() if name.startswith(prefixes)}
    assert chosen == EXPECTED


def test_bench_prefixes_on_an_ngspice_table():
    # the typical corner's balanced table from the headroom bench
    path = ROOT / "tests" / "cases" / "headroom_typ_devices.txt"
    prefixes = bench_options("--stack-prefix")
    names = {name for name, _ in device_margins(path, prefixes)}
    assert len(device_margins(path, prefixes)) == 44 and len(names) == 16
    assert not any(replica in name for name in names for replica in ("xmtr", "xmpr", "xmpcr", "xmncr", "xmnlr"))
    figures, worst = headroom(path, bench_options("--prefix"))
    assert worst == "n.xh.xcore.xa1.xmncr." and figures["min_margin_mv"] == pytest.approx(-40.147, abs=0.001)
    found, device, _, _ = stack({"balanced": path}, prefixes)
    assert found["stack_margin_mv"] == pytest.approx(46.09, abs=0.01) and device.startswith("n.xh.xcore.xa1.xmt1")


def test_bench_points_are_the_tables_the_deck_writes():
    deck = (ROOT / "benches" / "headroom.sp").read_text()
    written = set(re.findall(r"^\s*show all : vds vdss > (\S+)$", deck, re.MULTILINE))
    points = dict(point.split("=") for point in bench_options("--stack-point"))
    assert set(points.values()) == written == {"devices.txt", "devices_plus.txt", "devices_minus.txt"}
