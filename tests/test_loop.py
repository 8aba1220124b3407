"""Tian's return ratio and phase margin (measure.loop), on small linear loops solved by nodal analysis."""

import numpy as np
import pytest

from measure import MeasureError
from measure.loop import margins, tian_return_ratio, m2_currents

FREQUENCY = np.logspace(3, 11, 8 * 20 + 1)  # 20 points a decade, as the decks' ac dec 20


class Circuit:
    """Nodal analysis at one frequency: admittances to ground or between nodes, and VCCSs."""

    def __init__(self, nodes):
        self.index = {name: k for k, name in enumerate(nodes)}
        self.y = np.zeros((len(nodes), len(nodes)), dtype=complex)

    def admittance(self, a, b, value):
        for n, m, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if n != "0" and m != "0":
                self.y[self.index[n], self.index[m]] += sign * value

    def vccs(self, into, control, gm):
        """Current gm * V(control) pushed into node `into`."""
        self.y[self.index[into], self.index[control]] -= gm

    def solve_injections(self, xf, xb):
        """Run 1 (a = 1, b = 0) and run 2 (a = 0, b = 1) as the bench does: Vinj xb xf AC a, Iinj 0 xf AC b."""
        size = len(self.index)
        f, b = self.index[xf], self.index[xb]
        runs = []
        for a_inj, b_inj in ((1.0, 0.0), (0.0, 1.0)):
            matrix = np.zeros((size + 1, size + 1), dtype=complex)
            matrix[:size, :size] = self.y
            # i(Vinj) leaves node xb into the source and comes out at xf.
            matrix[b, size] += 1
            matrix[f, size] -= 1
            matrix[size, b], matrix[size, f] = 1, -1  # V(xb) - V(xf) = a
            rhs = np.zeros(size + 1, dtype=complex)
            rhs[f] += b_inj
            rhs[size] = a_inj
            x = np.linalg.solve(matrix, rhs)
            runs.append((x[f], x[b], x[size]))
        (vf1, vb1, i1), (vf2, vb2, i2) = runs
        return dict(vf1=vf1, vb1=vb1, i1=i1, vf2=vf2, vb2=vb2, i2=i2)


def loaded_loop(freq, gm, xf="xf", xb="xb", merged=False):
    """An inverting transconductor (gm, 20 kOhm || 50 fF out) driving a resistive divider with a bridging
    capacitor and the amplifier's input capacitance: the divider loads the output, so loading matters.
    merged: xf and xb are one node and the transconductor is an independent source gm * 1 V."""
    s = 2j * np.pi * freq
    nodes = [xf, "m", "c"] if merged else [xf, xb, "m", "c"]
    circuit = Circuit(nodes)
    xb = xf if merged else xb
    circuit.admittance(xf, "0", 1 / 20e3 + s * 50e-15)
    circuit.admittance(xb, "m", 1 / 10e3 + s * 5e-15)
    circuit.admittance("m", "0", 1 / 10e3 + s * 20e-15)
    circuit.admittance("m", "c", 1 / 2e3)
    circuit.admittance("c", "0", s * 100e-15)
    circuit.admittance(xb, "c", s * 2e-15)
    if merged:
        rhs = np.zeros(len(nodes), dtype=complex)
        rhs[circuit.index[xf]] = -gm * 1.0
        return circuit, rhs
    circuit.vccs(xf, "c", -gm)
    return circuit


def direct_return_ratio(freq, gm):
    """Bode's return ratio of the transconductor: drive it with 1 V of control, loading kept, read V(c)."""
    circuit, rhs = loaded_loop(freq, gm, merged=True)
    v = np.linalg.solve(circuit.y, rhs)
    return -v[circuit.index["c"]] / 1.0


def test_tian_equals_the_direct_return_ratio_with_loading():
    worst = 0.0
    for freq in FREQUENCY[::8]:
        direct = direct_return_ratio(freq, 2e-3)
        tian = tian_return_ratio(**loaded_loop(freq, 2e-3).solve_injections("xf", "xb"))
        worst = max(worst, abs(tian - direct) / abs(direct))
        # The injection's own ratio -V(xf)/V(xb) misses the loading: the test would see a wrong formula.
        injected = loaded_loop(freq, 2e-3).solve_injections("xf", "xb")
        assert abs(-injected["vf1"] / injected["vb1"] - direct) / abs(direct) > 0.01
    assert worst < 1e-6


def test_tian_does_not_depend_on_the_side_called_xf():
    for freq in FREQUENCY[::16]:
        forward = tian_return_ratio(**loaded_loop(freq, 2e-3).solve_injections("xf", "xb"))
        backward = tian_return_ratio(**loaded_loop(freq, 2e-3).solve_injections("xb", "xf"))
        assert abs(forward - backward) < 1e-9 * abs(forward)


def two_pole(freq, gm1, pole1, pole2, gm2=1e-3, r2=1e3):
    """Loop xf -> xb -> gm2 -> node c (r2 || c2, pole 2) -> -gm1 -> xf (20 kOhm || co, with 30 fF loading
    at xb, pole 1). T = gm1 * 20k * gm2 * r2 / ((1 + s/p1)(1 + s/p2)) by hand."""
    s = 2j * np.pi * freq
    ro = 20e3
    circuit = Circuit(["xf", "xb", "c"])
    circuit.admittance("xf", "0", 1 / ro + s * (1 / (2 * np.pi * pole1 * ro) - 30e-15))
    circuit.admittance("xb", "0", s * 30e-15)
    circuit.admittance("c", "0", 1 / r2 + s / (2 * np.pi * pole2 * r2))
    circuit.vccs("c", "xb", gm2)
    circuit.vccs("xf", "c", -gm1)
    return circuit


def two_pole_gain(gm1, pole1, pole2):
    return np.array([tian_return_ratio(**two_pole(f, gm1, pole1, pole2).solve_injections("xf", "xb")) for f in FREQUENCY])


def test_two_pole_loop_margin():
    # PM = 180 - atan(fu/p1) - atan(fu/p2) = 60 deg with atan(fu/p1) = 85, atan(fu/p2) = 35 deg at fu = 100 MHz;
    # then |T(fu)| = 1 needs T0 = 1 / (cos 85 * cos 35).
    fu = 100e6
    pole1, pole2 = fu / np.tan(np.radians(85)), fu / np.tan(np.radians(35))
    t0 = 1 / (np.cos(np.radians(85)) * np.cos(np.radians(35)))
    figures = margins(FREQUENCY, two_pole_gain(t0 / 20e3, pole1, pole2))
    assert figures["pm_deg"] == pytest.approx(60.0, abs=0.5)
    assert figures["ugf_hz"] == pytest.approx(fu, rel=0.01)
    assert figures["t0_db"] == pytest.approx(20 * np.log10(t0), abs=0.01)


def test_phase_is_unwrapped_past_minus_180():
    # Three equal poles at 1 MHz and T0 = 1000: the phase at |T| = 1 is beyond -180, so the margin is negative.
    gain = 1000 / (1 + 1j * FREQUENCY / 1e6) ** 3
    fu = 1e6 * np.sqrt(1000 ** (2 / 3) - 1)
    figures = margins(FREQUENCY, gain)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(fu / 1e6)), abs=0.5)
    assert figures["pm_deg"] < -45  # a wrapped phase would give +287 deg


def test_positive_loop_fails():
    fu = 100e6
    gain = two_pole_gain(-14.0 / 20e3, fu / 11.43, fu / 0.7)
    assert gain[0].real < 0
    with pytest.raises(MeasureError, match="positive feedback"):
        margins(FREQUENCY, gain)


def test_loop_that_never_crosses_one_fails():
    with pytest.raises(MeasureError, match="never crosses 1"):
        margins(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))
    with pytest.raises(MeasureError, match="never crosses 1"):
        margins(FREQUENCY, 1e6 / (1 + 1j * FREQUENCY / 1e9))


# M2's current from the operating point's table of device currents

def ids_table(devices):
    """One `show all : ids` block of PSP103 devices: devices is [(name, ids)], names cut to 21."""
    names = " ".join(f"{name[:21]:>21}" for name, _ in devices)
    models = " ".join(f"{'xh.xcore.m:sg':>21}" for _ in devices)
    values = " ".join(f"{value:>21}" for _, value in devices)
    return (" Resistor: Simple linear resistor\n     device r.xh.rdp\n      model R\n        ids ?\n\n"
            f" PSP103VA: A simulator independent device loaded with OSDI\n     device {names}\n      model {models}\n"
            f"        ids {values}\n\n")


EXTRACTED = ("n.xh.xcore.xxa2_xmp2a.nsg13_lv_pmos", "n.xh.xcore.xxa2_xmp2b.nsg13_lv_pmos")
SCHEMATIC = ("n.xh.xcore.xa2.xmp2a.nsg13_lv_pmos", "n.xh.xcore.xa2.xmp2b.nsg13_lv_pmos")
REPLICAS = [("n.xh.xcore.xxa2_xmp2ra.nsg13_lv_pmos", "-0.00015"), ("n.xh.xcore.xa2.xmp2ra.nsg13_lv_pmos", "-0.00015")]


@pytest.mark.parametrize("names", [EXTRACTED, SCHEMATIC], ids=["extracted", "schematic"])
def test_m2_currents_are_read_by_name(tmp_path, names):
    path = tmp_path / "m2.txt"
    path.write_text(ids_table(REPLICAS + [(names[0], "-0.0016"), (names[1], "0.0014")]))
    found = m2_currents(path)
    print(f"read {found}")
    assert found == {"m2p_current_ma": pytest.approx(1.6), "m2n_current_ma": pytest.approx(1.4)}


@pytest.mark.parametrize("p, n, side", [("0.0018", "0.0015", "m2p"), ("0.0015", "0.0018", "m2n"),
                                        ("0.0012", "0.0015", "m2p"), ("0.0015", "0.0012", "m2n")])
def test_m2_off_its_design_fails(tmp_path, p, n, side):
    path = tmp_path / "m2.txt"
    path.write_text(ids_table([(EXTRACTED[0], p), (EXTRACTED[1], n)]))
    with pytest.raises(MeasureError, match=f"{side} carries .* more than 15 % off"):
        m2_currents(path)


def test_m2_at_the_edges_of_its_tolerance(tmp_path):
    path = tmp_path / "m2.txt"
    path.write_text(ids_table([(EXTRACTED[0], "0.001724"), (EXTRACTED[1], "0.001276")]))
    assert m2_currents(path)["m2p_current_ma"] == pytest.approx(1.724)


@pytest.mark.parametrize("text, words", [
    (None, "missing"),
    ("", "empty"),
    ("garbled", "0 devices named"),
    (ids_table([(EXTRACTED[0], "0.0015")]), "0 devices named n.xh.xcore.xa2.xmp2b."),
    (ids_table([(EXTRACTED[0], "0.0015"), (EXTRACTED[1], "0.0015"), (SCHEMATIC[1], "0.0015")]), "2 devices named"),
    (ids_table([(EXTRACTED[0], "abc"), (EXTRACTED[1], "0.0015")]), "m2p's ids reads 'abc'"),
], ids=["missing", "empty", "garbled", "one side", "twice", "not a number"])
def test_a_bad_m2_table_fails(tmp_path, text, words):
    path = tmp_path / "m2.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(MeasureError, match=words):
        m2_currents(path)
