"""Spectrum of the held values of a coherent tone: SFDR, SNDR and harmonics.

A plain FFT with no window, as the tone is coherent (an integer number of cycles in the record).
Powers are the mean-square values of the one-sided components, so the Nyquist bin is weighed
like any other bin.
"""

import math

import numpy as np

from measure import MeasureError


def one_sided_power(values):
    """Mean-square power (V^2) of each bin 0 .. N/2 of a real record of N samples."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    if count < 8:
        raise MeasureError(f"a spectrum needs at least 8 samples, it has {count}")
    if not np.all(np.isfinite(values)):
        raise MeasureError("the record holds a NaN or infinite value")
    spectrum = np.fft.rfft(values) / count
    power = 2 * np.abs(spectrum) ** 2
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def _tone(values, expected_bin):
    """Power of each bin, the fundamental's bin (which must be expected_bin), and the power with DC and the fundamental taken out."""
    power = one_sided_power(values)
    fund = int(np.argmax(power[1:])) + 1
    if fund != expected_bin:
        raise MeasureError(f"the fundamental is at bin {fund}, not at bin {expected_bin}: a wrong clock or tone")
    others = power.copy()
    others[0] = 0.0
    others[fund] = 0.0
    return power, fund, others


def folded_bin(harmonic, fundamental, count):
    """The bin of a harmonic of the fundamental bin, folded into the first Nyquist zone."""
    k = (harmonic * fundamental) % count
    return count - k if k > count // 2 else k


def sfdr(values, expected_bin):
    """Figures of a coherent tone's record.

    sfdr_db: fundamental power over the largest other bin, DC excluded. fund_bin, spur_bin.
    hd2_db, hd3_db: harmonic power over fundamental power (dBc, negative), folded.
    fund_vpp: peak-to-peak amplitude of the fundamental.
    Fails if the largest non-DC bin is not expected_bin, or a figure would be infinite.
    """
    count = len(values)
    power, fund, others = _tone(values, expected_bin)
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise MeasureError("the spectrum has no spur above zero power: the record cannot be a simulated tone")
    figures = {
        "sfdr_db": 10 * math.log10(power[fund] / others[spur]),
        "fund_bin": fund,
        "spur_bin": spur,
    }
    for harmonic in (2, 3):
        where = folded_bin(harmonic, fund, count)
        if where in (0, fund):
            raise MeasureError(f"harmonic {harmonic} folds onto bin {where}: choose a tone bin prime to {count}")
        if power[where] <= 0:
            raise MeasureError(f"harmonic {harmonic} has zero power: the record cannot be a simulated tone")
        figures[f"hd{harmonic}_db"] = 10 * math.log10(power[where] / power[fund])
    figures["fund_vpp"] = 2 * math.sqrt(2 * power[fund])
    return figures


def sndr(values, expected_bin):
    """Signal to noise and distortion of a coherent tone's record (dB).

    The fundamental's power over the summed power of every other bin, DC excluded.
    Fails on a NaN or infinite value, if the largest non-DC bin is not expected_bin, or if the other bins hold no power.
    """
    power, fund, others = _tone(values, expected_bin)
    noise = others.sum()
    if noise <= 0:
        raise MeasureError("the bins besides the fundamental and DC hold no power: the record cannot be a simulated tone")
    return 10 * math.log10(power[fund] / noise)
