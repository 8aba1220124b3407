"""measure.stress and the post's stress kind, on listings and raw files written in tmp_path."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError
from measure import stress as stress_module
from measure.post import main
from measure.stress import device_stress, over, read_listing, read_raw, worst

CASES = Path(__file__).resolve().parent / "cases"
TIME = np.arange(101) * 100 / 1e12  # 0 to 10 ns in 0.1 ns steps; 2e-9 is a point exactly
NMOS, PMOS, CAPACITOR = "n.xa.xmn.nsg13_lv_nmos", "n.xa.xmp.nsg13_lv_pmos", "c.xa.xcb.c1"


def mos(path, kind, drain, gate, source, bulk):
    """The model card and the device card of the kit's MOS device at an instance path, as the listing shows them."""
    model = f"{path}:sg13g2_lv_{kind}_psp"
    return [f".model {model} psp103va type={'+1' if kind == 'nmos' else '-1'} level=103.60 tr=27.0 dta=0.0",
            f"n.{path}.nsg13_lv_{kind} {drain} {gate} {source} {bulk} {model} w=    1.000000000000000e-06     "
            f"l=    1.300000000000000e-07     nf=    1.000000000000000e+00"]


def cmim(path, top, bottom):
    """The kit's cap_cmim at an instance path: its series resistor and its capacitor."""
    return [f"r.{path}.r1 {top} {path}.1 r=55m",
            f"c.{path}.c1 {path}.1 {bottom} cmim_core l=    1.000000000000000e+01     w=    1.000000000000000e+01     scale=1"]


def write_listing(folder, cards):
    """listing.txt as `listing expand` writes it: a tab and the title, a blank line, then numbered cards."""
    cards = [".model cmim_core c (tc1=3.6e-6 tc2=2e-9 tnom=27 cj=    1.500000000000000e-15     cjsw=40e-18)",
             "vdd vdd 0    1.200000000000000e+00   "] + cards + [".option seed=1", ".end"]
    lines = ["\t* stress bench", ""] + [f"{number:>6} : {card}" for number, card in enumerate(cards, 100)]
    (folder / "listing.txt").write_text("\n".join(lines) + "\n")


def write_raw(folder, nodes, header=None, tail=b""):
    """stress.raw as ngspice's `write` writes a transient: nodes is {node: values on TIME}; header edits the header lines."""
    names = ["time"] + [f"v({node})" for node in nodes] + ["i(vdd)"]
    kinds = ["time"] + ["voltage"] * len(nodes) + ["current"]
    lines = ["Title: * stress bench", "Date: Sat Dec 26 04:44:59  2026", "Command: ngspice-45, Build Thu Jan  1 00:00:01 UTC 1970",
             "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {len(TIME)}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))] + ["Binary:"]
    for old, new in (header or {}).items():
        lines = [new if line == old else line for line in lines]
    data = np.column_stack([TIME] + [np.broadcast_to(np.asarray(values, float), TIME.shape) for values in nodes.values()]
                           + [np.zeros_like(TIME)])
    (folder / "stress.raw").write_bytes(("\n".join(lines) + "\n").encode() + data.astype("<f8").tobytes() + tail)


def step(base, value, start_ns, end_ns):
    """base on TIME, value from start_ns up to end_ns."""
    wave = np.full(TIME.shape, float(base))
    wave[(TIME >= start_ns * 1e-9 - 1e-15) & (TIME < end_ns * 1e-9 - 1e-15)] = value
    return wave


def known_bench(folder):
    """An NMOS, a PMOS and a MIM capacitor with known answers (V, pair, ns):
    NMOS 1.45 gate-source at 2; PMOS 1.55 gate-source at 6; capacitor 1.2 at 8."""
    write_listing(folder, mos("xa.xmn", "nmos", "a", "g", "b", "0") + mos("xa.xmp", "pmos", "pd", "z", "t", "t")
                  + cmim("xa.xcb", "top", "xa.bp") + ["r.xa.r2 a b 1k"])
    write_raw(folder, {"a": 0.9, "g": step(0.0, 1.75, 2, 4), "b": 0.3, "pd": 0.1, "z": step(1.2, -0.35, 6, 7), "t": 1.2,
                       "top": 1.0, "xa.xcb.1": 1.0, "xa.bp": step(0.0, -0.2, 8, 9), "vdd": 1.2})


def by_device(found):
    return {item.device: item for item in found}


def test_known_answer_nmos_pmos_capacitor(tmp_path):
    known_bench(tmp_path)
    found, listed, points = device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", 0.0)
    assert (listed, points) == (3, 101)  # the resistors are not counted
    found = by_device(found)
    assert found[NMOS].value == pytest.approx(1.45, abs=1e-3) and found[NMOS].pair == "gate-source"
    assert found[NMOS].time == pytest.approx(2e-9)
    assert found[PMOS].value == pytest.approx(1.55, abs=1e-3) and found[PMOS].pair == "gate-source"
    assert found[PMOS].time == pytest.approx(6e-9)
    assert found[CAPACITOR].value == pytest.approx(1.2, abs=1e-3) and found[CAPACITOR].pair == "plates"
    assert found[CAPACITOR].time == pytest.approx(8e-9)
    assert worst(found.values()).device == PMOS


def test_gate_bulk_counts_only_while_not_inverted(tmp_path):
    # uncounted, each gate-bulk pair would read 1.7 V (2.0 V for the third)
    write_listing(tmp_path, mos("xa.xmn", "nmos", "nd", "ng", "0", "sub") + mos("xa.xmp", "pmos", "pd", "pg", "vdd", "nw")
                  + mos("xa.xme", "nmos", "ed", "eg", "es", "sube"))
    write_raw(tmp_path, {"nd": 0.4, "ng": step(0.2, -0.3, 3, 4), "sub": -1.5, "pd": 0.8, "pg": step(1.0, 1.5, 5, 6), "vdd": 1.2,
                         "nw": 2.7, "ed": 0.5, "eg": step(1.0, 0.2, 7, 8), "es": 0.2, "sube": -1.0})
    found = by_device(device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", 0.0)[0])
    # NMOS gate below both; PMOS gate above both; NMOS gate equal to its source (not above it: counted)
    for name, time in ((NMOS, 3e-9), (PMOS, 5e-9), ("n.xa.xme.nsg13_lv_nmos", 7e-9)):
        assert (found[name].value, found[name].pair, found[name].time) == (pytest.approx(1.2, abs=1e-3), "gate-bulk", pytest.approx(time))


@pytest.mark.parametrize("order", [0, 1])
def test_worst_device_in_both_orders(tmp_path, order):
    cards = [cmim("xa.xca", "p", "0"), cmim("xa.xcb", "q", "0")]
    write_listing(tmp_path, sum(cards if order == 0 else cards[::-1], []))
    write_raw(tmp_path, {"p": 0.8, "q": -0.9, "xa.xca.1": 0.8, "xa.xcb.1": -0.9})
    found = device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", 0.0)[0]
    assert worst(found).device == "c.xa.xcb.c1" and worst(found).value == pytest.approx(0.9, abs=1e-3)
    assert [item.device for item in over(found, 0.5)] == ["c.xa.xcb.c1", "c.xa.xca.c1"]


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("block", ["whole", "seven rows"])
def test_worst_time_in_both_orders(tmp_path, monkeypatch, order, block):
    # peaks of 0.70 V and 0.75 V at 2 and 6 ns; seven-row blocks put them in different blocks
    if block == "seven rows":
        monkeypatch.setattr(stress_module, "CHUNK_BYTES", 8 * (4 + 4) * 7)  # 4 vectors, 1 device
    first, second = (0.70, 0.75) if order == 0 else (0.75, 0.70)
    write_listing(tmp_path, cmim("xa.xcb", "top", "0"))
    wave = step(0.0, first, 2, 2.1) + step(0.0, second, 6, 6.1)
    write_raw(tmp_path, {"top": wave, "xa.xcb.1": wave})
    item = device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", 0.0)[0][0]
    assert item.value == pytest.approx(0.75, abs=1e-6) and item.time == pytest.approx(6e-9 if order == 0 else 2e-9)


@pytest.mark.parametrize("start, stop, value, time", [(2.1e-9, None, 0.5, 6e-9), (0.0, 2e-9, 1.0, 2e-9),
                                                      (2e-9, 2e-9, 1.0, 2e-9), (0.0, 1.9e-9, 0.1, 0.0)])
def test_window_limits(tmp_path, start, stop, value, time):
    # 1.0 V at 2 ns and 0.5 V at 6 ns over 0.1 V; both ends of the window are included
    write_listing(tmp_path, cmim("xa.xcb", "top", "0"))
    wave = step(0.1, 1.0, 2, 2.1) + step(0.0, 0.4, 6, 6.1)
    write_raw(tmp_path, {"top": wave, "xa.xcb.1": wave})
    item = device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", start, stop)[0][0]
    assert item.value == pytest.approx(value, abs=1e-6) and item.time == pytest.approx(time)


def test_prefix_selects_devices(tmp_path):
    # the plate xc.xcb.1 is not in the raw file: it fails only when xc counts
    write_listing(tmp_path, mos("xa.xmn", "nmos", "a", "g", "0", "0") + mos("xb.xmn", "nmos", "a", "h", "0", "0")
                  + cmim("xb.xcb", "a", "0") + cmim("xc.xcb", "gone", "0"))
    write_raw(tmp_path, {"a": 0.5, "g": 1.3, "h": 0.9, "xb.xcb.1": 0.5})
    listing, raw = tmp_path / "listing.txt", tmp_path / "stress.raw"
    found = device_stress(listing, raw, 0.0, prefixes=["xb."])[0]
    assert [item.device for item in found] == ["n.xb.xmn.nsg13_lv_nmos", "c.xb.xcb.c1"]
    assert worst(found).value == pytest.approx(0.9, abs=1e-6)
    assert [item.device for item in device_stress(listing, raw, 0.0, prefixes=["n.xb."])[0]] == ["n.xb.xmn.nsg13_lv_nmos"]
    assert worst(device_stress(listing, raw, 0.0, prefixes=["xb.", "xa."])[0]).value == pytest.approx(1.3, abs=1e-6)
    with pytest.raises(MeasureError, match="no MOS device or capacitor under xd."):
        device_stress(listing, raw, 0.0, prefixes=["xd."])
    with pytest.raises(MeasureError, match="node xc.xcb.1 of c.xc.xcb.c1 is not in the raw file"):
        device_stress(listing, raw, 0.0)


def garble_listing(folder):
    text = (folder / "listing.txt").read_text()
    (folder / "listing.txt").write_text(text.replace("   102 : ", "   102 ; "))


def garble_header(folder):
    data = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(data.replace(b"No. Points: 101", b"No. Points: many"))


def cut_data(folder):
    data = (folder / "stress.raw").read_bytes()
    (folder / "stress.raw").write_bytes(data[:-8])


def drop_node(folder):
    write_raw(folder, {"a": 0.9, "g": 0.0, "b": 0.3, "pd": 0.1, "z": 1.2, "top": 1.0, "xa.xcb.1": 1.0, "xa.bp": 0.0})


def put_nan(folder):
    write_raw(folder, {"a": 0.9, "g": step(0.0, np.nan, 5, 5.1), "b": 0.3, "pd": 0.1, "z": 1.2, "t": 1.2, "top": 1.0,
                       "xa.xcb.1": 1.0, "xa.bp": 0.0})


@pytest.mark.parametrize("spoil, start, stop, message", [
    (lambda folder: (folder / "listing.txt").unlink(), 0.0, None, "listing.txt is missing"),
    (lambda folder: (folder / "stress.raw").unlink(), 0.0, None, "stress.raw is missing"),
    (garble_listing, 0.0, None, "not a listing line"),
    (garble_header, 0.0, None, "No. Points is 'many'"),
    (cut_data, 0.0, None, "short"),
    (drop_node, 0.0, None, "node t of n.xa.xmp.nsg13_lv_pmos is not in the raw file"),
    (lambda folder: None, 2.05e-9, 2.08e-9, "no time point"),
    (lambda folder: None, 11e-9, None, "no time point"),
    (lambda folder: None, 3e-9, 2e-9, "ends .* before it begins"),
    (put_nan, 0.0, None, "node g is nan at 5e-09 s"),
], ids=["missing listing", "missing raw", "garbled listing line", "garbled raw header", "short raw data",
        "node missing from the raw", "empty window", "window after the run", "window backwards", "nan"])
def test_bad_input_fails(tmp_path, spoil, start, stop, message):
    known_bench(tmp_path)
    spoil(tmp_path)
    with pytest.raises(MeasureError, match=message):
        device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", start, stop)


def test_unknown_device_kinds_fail(tmp_path):
    # an OSDI device of another kind, and a MOS card whose model has no type, must not drop out
    write_listing(tmp_path, [".model xa.xv:varactor mosvar type=+1", "n.xa.xv.nvar a g 0 0 xa.xv:varactor w=1e-6"])
    with pytest.raises(MeasureError, match="kind mosvar, not PSP103"):
        read_listing(tmp_path / "listing.txt")
    write_listing(tmp_path, [".model xa.xmn:sg13g2_lv_nmos_psp psp103va level=103.60", "n.xa.xmn.nsg13_lv_nmos a g 0 0 xa.xmn:sg13g2_lv_nmos_psp"])
    with pytest.raises(MeasureError, match="no type"):
        read_listing(tmp_path / "listing.txt")


def test_bare_capacitors_are_wiring(tmp_path):
    # an extracted coupling with 1.8 V across it counts for nothing; the MIM beside it does
    write_listing(tmp_path, cmim("xa.xcb", "top", "xa.bp") + ["c.xdut.xcore.cw82 boost 0 6.187e-17"])
    write_raw(tmp_path, {"top": 1.0, "xa.xcb.1": 1.0, "xa.bp": 0.1, "boost": 1.8})
    found, listed, _ = device_stress(tmp_path / "listing.txt", tmp_path / "stress.raw", 0.0)
    assert listed == 1 and [item.device for item in found] == ["c.xa.xcb.c1"] and found[0].value == pytest.approx(0.9)


def test_ngspice_files():
    # written by ngspice 45 from cases/stress_tiny.sp (its stress.raw kept as stress_tiny_raw.bin: *.raw is ignored)
    devices = read_listing(CASES / "stress_tiny_listing.txt")
    assert [(device.name, device.kind, device.nodes) for device in devices] == [
        ("n.xdut.xinner.xmn.nsg13_lv_nmos", "nmos", ("out", "in", "0", "0")),
        ("n.xdut.xinner.xmp.nsg13_lv_pmos", "pmos", ("out", "in", "vdd", "vdd")),
        ("c.xdut.xinner.xc.c1", "capacitor", ("xdut.xinner.xc.1", "0"))]  # c2 and ctop are bare values
    raw = read_raw(CASES / "stress_tiny_raw.bin")
    assert len(raw.time) == 124 and raw.time[-1] == pytest.approx(2e-9)
    assert {"in", "out", "vdd", "xdut.xinner.xc.1"} <= set(raw.nodes)
    # read v(out) apart, from the 14 vectors after the header
    data = (CASES / "stress_tiny_raw.bin").read_bytes()
    points = np.frombuffer(data[data.index(b"Binary:\n") + 8:], "<f8").reshape(124, 14)
    found = by_device(device_stress(CASES / "stress_tiny_listing.txt", CASES / "stress_tiny_raw.bin", 0.0)[0])
    assert found["c.xdut.xinner.xc.c1"].value == pytest.approx(np.abs(points[:, raw.nodes["xdut.xinner.xc.1"]]).max(), abs=1e-12)
    assert found["n.xdut.xinner.xmp.nsg13_lv_pmos"].value == pytest.approx(1.2, abs=1e-3)


def test_command_line(tmp_path, capsys):
    known_bench(tmp_path)
    options = ["stress", "--dir", str(tmp_path), "--vdd", "1.2", "--from", "0"]
    assert main(options) == 0
    out, err = capsys.readouterr()
    assert out == "vmax_stress_v = 1.55\nstress_margin_mv = -350\n"
    assert "counted 3 of the 3 MOS devices and capacitors in listing.txt; 101 time points of stress.raw" in err
    assert "the largest is 1.5500 V, gate-source of n.xa.xmp.nsg13_lv_pmos at 6.000 ns" in err
    listed = [line.split() for line in err.splitlines() if line.startswith("stress:   ")]
    assert "2 devices over 1.2 V, worst first:" in err and [words[-1] for words in listed] == [PMOS, NMOS]
    assert main(options + ["--over", "2"]) == 0 and "no device is over 2 V" in capsys.readouterr().err
    # a prefix, a window and a missing raw file
    assert main(options[:-1] + ["4.5e-9", "--to", "8e-9", "--prefix", "xa.xcb."]) == 0
    assert capsys.readouterr().out == "vmax_stress_v = 1.2\nstress_margin_mv = 0\n"
    (tmp_path / "stress.raw").unlink()
    assert main(options) == 1
    out, err = capsys.readouterr()
    assert out == "" and err.startswith("measure: ") and "stress.raw is missing" in err


def test_command_line_before_a_step(tmp_path, capsys):
    # the PMOS's 1.55 V comes at 6 ns and the NMOS's 1.45 V at 2 ns: before 5 ns only the NMOS's counts
    known_bench(tmp_path)
    options = ["stress", "--dir", str(tmp_path), "--vdd", "1.2", "--from", "5e-9", "--before", "5e-9"]
    assert main(options) == 0
    out, err = capsys.readouterr()
    assert out == ("vmax_stress_v = 1.55\nstress_margin_mv = -350\n"
                   "vmax_operation_v = 1.45\noperation_margin_mv = -250\n")
    assert "stress in operation: the largest is 1.4500 V, gate-source of n.xa.xmn.nsg13_lv_nmos at 2.000 ns" in err
    # a step before the run's start has no window in operation
    assert main(options[:-2] + ["--before=-1e-9"]) == 1 and "ends" in capsys.readouterr().err

