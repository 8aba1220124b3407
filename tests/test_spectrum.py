"""SFDR, SNDR and harmonics of a coherent tone (measure.spectrum)."""

import numpy as np
import pytest

from measure import MeasureError
from measure.spectrum import folded_bin, sfdr, sndr

N = 128
n = np.arange(N)


def tone(bin_, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * n / N + phase)


def test_hd3_at_minus_60_dbc():
    # 0.6 Vpp at 63/128, HD3 (bin 189, folds to 61) at -60 dBc, HD2 (126, folds to 2) at -70 dBc, and DC.
    record = 0.05 + tone(63, 0.3) + tone(189, 0.3e-3, 0.7) + tone(126, 0.3 * 10 ** (-70 / 20), 1.1)
    figures = sfdr(record, 63)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["fund_bin"] == 63 and figures["spur_bin"] == 61
    assert figures["hd3_db"] == pytest.approx(-60.0, abs=0.01)
    assert figures["hd2_db"] == pytest.approx(-70.0, abs=0.01)
    assert figures["fund_vpp"] == pytest.approx(0.6, rel=1e-9)


@pytest.mark.parametrize("low, high", [(20, 40), (40, 20)])
def test_largest_spur_wins_in_either_order(low, high):
    # Spur at bin 10 and bin 30, -low and -high dBc: the larger one sets the SFDR.
    record = tone(63, 0.3) + tone(10, 0.3 * 10 ** (-low / 20)) + tone(30, 0.3 * 10 ** (-high / 20))
    figures = sfdr(record, 63)
    assert figures["sfdr_db"] == pytest.approx(min(low, high), abs=1e-6)
    assert figures["spur_bin"] == (10 if low < high else 30)


def test_nyquist_bin_counts_its_full_power():
    # A component at bin 64 with amplitude a: samples a cos(phi) (-1)^n, mean-square (a cos(phi))^2.
    record = tone(63, 0.3) + 0.003 * np.cos(np.pi * n)
    figures = sfdr(record, 63)
    assert figures["spur_bin"] == 64
    assert figures["sfdr_db"] == pytest.approx(10 * np.log10(0.3 ** 2 / 2 / 0.003 ** 2), abs=1e-6)


def test_dc_is_not_a_spur():
    figures = sfdr(0.2 + tone(63, 0.3) + tone(5, 3e-4), 63)
    assert figures["spur_bin"] == 5 and figures["sfdr_db"] == pytest.approx(60.0, abs=1e-6)


def test_wrong_tone_bin_fails():
    with pytest.raises(MeasureError, match="bin 61, not at bin 63"):
        sfdr(tone(61, 0.3) + tone(3, 1e-4), 63)


def test_folding():
    assert folded_bin(2, 63, 128) == 2 and folded_bin(3, 63, 128) == 61 and folded_bin(1, 63, 128) == 63


def test_too_short_record_fails():
    with pytest.raises(MeasureError, match="at least 8"):
        sfdr(np.ones(4), 1)


def test_sndr_of_a_tone_in_white_noise():
    # 0.3 V peak at bin 1021 of 4096 in 1 mV rms of seeded noise: SNR is 10 log10(0.045 / the noise's mean square).
    count = 4096
    noise = np.random.default_rng(1).normal(0.0, 1e-3, count)
    record = 0.3 * np.sin(2 * np.pi * 1021 * np.arange(count) / count) + noise
    expected = 10 * np.log10(0.3 ** 2 / 2 / np.mean(noise ** 2))
    assert sndr(record, 1021) == pytest.approx(expected, abs=0.2)
    assert sndr(record, 1021) == pytest.approx(46.53, abs=0.2)


@pytest.mark.parametrize("low, high", [(40, 50), (50, 40)])
def test_sndr_sums_every_spur_in_either_order(low, high):
    # Spurs at bin 10 and bin 30, -low and -high dBc: SNDR sums both, SFDR takes the larger.
    record = tone(63, 0.3) + tone(10, 0.3 * 10 ** (-low / 20)) + tone(30, 0.3 * 10 ** (-high / 20), 0.4)
    assert sndr(record, 63) == pytest.approx(-10 * np.log10(1e-4 + 1e-5), abs=1e-6)
    figures = sfdr(record, 63)
    assert figures["sfdr_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["spur_bin"] == (10 if low < high else 30)


def test_sndr_leaves_out_dc_and_weighs_nyquist_fully():
    assert sndr(0.2 + tone(63, 0.3) + tone(5, 3e-4), 63) == pytest.approx(60.0, abs=1e-6)
    record = tone(63, 0.3) + 0.003 * np.cos(np.pi * n)
    assert sndr(record, 63) == pytest.approx(10 * np.log10(0.3 ** 2 / 2 / 0.003 ** 2), abs=1e-6)


@pytest.mark.parametrize("record, expected_bin, words", [
    (tone(61, 0.3) + tone(3, 1e-4), 63, "bin 61, not at bin 63"),
    (tone(63, 1e-4) + tone(3, 0.3), 63, "bin 3, not at bin 63"),
    (np.ones(4), 1, "at least 8"),
    (np.where(n == 5, np.nan, tone(63, 0.3)), 63, "NaN or infinite"),
    (np.where(n == 5, np.inf, tone(63, 0.3)), 63, "NaN or infinite"),
    (np.array([0.0, 1, 0, -1, 0, 1, 0, -1]), 2, "no power"),
])
def test_sndr_bad_records_fail(record, expected_bin, words):
    with pytest.raises(MeasureError, match=words):
        sndr(record, expected_bin)


def test_sfdr_of_a_record_with_a_nan_fails():
    record = np.sin(2 * np.pi * 63 * np.arange(128) / 128)
    record[5] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        sfdr(record, 63)
