"""Loop gain by Tian's double injection at one break point, and its phase margin.

The bench breaks the loop between xf (driven by the forward path) and xb (feeding back) with
    Vinj xb xf AC a     so V(xb) = V(xf) + a; i = i(Vinj) enters the source at xb, leaves at xf
    Iinj 0 xf AC b      pushes b into xf
and runs twice: run 1 a = 1, b = 0; run 2 a = 0, b = 1. The file holds V(xf), V(xb) and i of both.

The rest of the circuit is a linear two-port at (xf, xb). With Jf, Jb the currents into it at xf
and xb (Jf = i + b, Jb = -i), the two runs give its admittance matrix Y, and Tian's return ratio
is T = (y12 + y21) / (y11 + y22): closed loop = A / (1 + T), T real and positive at low frequency
for negative feedback. For a loop with one controlled source that the break cuts, T is that
source's return ratio with every loading kept; T does not depend on which side is called xf.
"""

import math

import numpy as np

from measure import MeasureError
from measure.headroom import read_show
from measure.wave import read_table

COLUMNS = ["vf1_re", "vf1_im", "vb1_re", "vb1_im", "i1_re", "i1_im",
           "vf2_re", "vf2_im", "vb2_re", "vb2_im", "i2_re", "i2_im"]

# wrdata prints 9 significant digits; the injected voltage must show within this share of the node voltages.
INJECTION_TOLERANCE = 1e-5


def read_injections(path):
    """Frequency and the six phasors {vf1, vb1, i1, vf2, vb2, i2} of a loop file, injections checked."""
    table = read_table(path, ["frequency", *COLUMNS])
    frequency = table["frequency"]
    if len(frequency) < 2 or frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequencies must be positive and rise, with at least two points")
    phasors = {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in ("vf1", "vb1", "i1", "vf2", "vb2", "i2")}
    for run, injected in (("1", 1.0), ("2", 0.0)):
        vf, vb = phasors["vf" + run], phasors["vb" + run]
        scale = np.maximum(1.0, np.maximum(np.abs(vf), np.abs(vb)))
        if np.any(np.abs(vb - vf - injected) > INJECTION_TOLERANCE * scale):
            raise MeasureError(f"{path}: in run {run}, V(xb) - V(xf) is not {injected:g}: the injection is not the one this post reads")
    return frequency, phasors


def tian_return_ratio(vf1, vb1, i1, vf2, vb2, i2):
    """T from the phasors of run 1 (a = 1, b = 0) and run 2 (a = 0, b = 1)."""
    jf1, jb1 = i1, -i1
    jf2, jb2 = i2 + 1.0, -i2
    # Y = J V^-1 with V = [[vf1, vf2], [vb1, vb2]]; the common factor 1/det(V) cancels in T.
    y12_y21 = jf2 * vf1 - jf1 * vf2 + jb1 * vb2 - jb2 * vb1
    y11_y22 = jf1 * vb2 - jf2 * vb1 + jb2 * vf1 - jb1 * vf2
    if np.any(y11_y22 == 0):
        raise MeasureError("the break point has no admittance to ground in the injections")
    return y12_y21 / y11_y22


def margins(frequency, gain):
    """t0_db (|T| at the lowest frequency), ugf_hz (first |T| = 1) and pm_deg (180 + phase of T there).

    The phase is unwrapped from its value at the lowest frequency; between points, log |T| and the
    phase are interpolated linearly in log frequency. Fails on positive feedback (real T <= 0 at
    the lowest frequency) or when |T| does not fall through 1 in the band.
    """
    frequency, gain = np.asarray(frequency, dtype=float), np.asarray(gain, dtype=complex)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("the loop gain is not finite at some frequency")
    if gain[0].real <= 0:
        raise MeasureError(f"real(T) is {gain[0].real:.4g} at {frequency[0]:.4g} Hz, not positive: positive feedback (a loop wired with the wrong sign)")
    magnitude = np.abs(gain)
    if magnitude[0] < 1:
        raise MeasureError(f"|T| is {magnitude[0]:.4g} at the lowest frequency: it never crosses 1 in the band")
    below = np.nonzero(magnitude < 1)[0]
    if not below.size:
        raise MeasureError(f"|T| stays above 1 up to {frequency[-1]:.4g} Hz: it never crosses 1 in the band")
    k = below[0] - 1
    log_f, log_m = np.log(frequency), np.log(magnitude)
    share = log_m[k] / (log_m[k] - log_m[k + 1])
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return {
        "t0_db": 20 * math.log10(magnitude[0]),
        "ugf_hz": math.exp(log_f[k] + share * (log_f[k + 1] - log_f[k])),
        "pm_deg": 180 + phase[k] + share * (phase[k + 1] - phase[k]),
    }


def loop_figures(path):
    """margins() of the loop file at path."""
    frequency, phasors = read_injections(path)
    return margins(frequency, tian_return_ratio(**phasors))


# M2, the second stage's PMOS, as ngspice's `show` names it in the hold benches (names cut to 21
# characters): the schematic's instance, or the extraction's device after the fingers are merged
M2_NAMES = {"m2p": ("n.xh.xcore.xa2.xmp2a.", "n.xh.xcore.xxa2_xmp2a"),
            "m2n": ("n.xh.xcore.xa2.xmp2b.", "n.xh.xcore.xxa2_xmp2b")}
M2_DESIGN = 1.5e-3   # A, each side
M2_TOLERANCE = 0.15  # of the design


def m2_currents(path):
    """m2p_current_ma and m2n_current_ma from a `show all : ids` table; fails unless each side's M2
    is there once and carries its design current within M2_TOLERANCE."""
    devices = read_show(path)
    figures = {}
    for side, names in M2_NAMES.items():
        found = [values.get("ids") for name, values in devices if name in names]
        if len(found) != 1:
            raise MeasureError(f"{path}: {len(found)} devices named {' or '.join(names)}, one expected")
        try:
            current = abs(float(found[0]))
        except (TypeError, ValueError):
            raise MeasureError(f"{path}: {side}'s ids reads {found[0]!r}") from None
        if not math.isfinite(current):
            raise MeasureError(f"{path}: {side}'s ids is not finite")
        figures[f"{side}_current_ma"] = current * 1e3
    for side in M2_NAMES:
        current = figures[f"{side}_current_ma"] * 1e-3
        if abs(current - M2_DESIGN) > M2_TOLERANCE * M2_DESIGN:
            raise MeasureError(f"{side} carries {current * 1e3:.3f} mA, more than {M2_TOLERANCE * 100:.0f} % off its "
                               f"{M2_DESIGN * 1e3:g} mA design")
    return figures
