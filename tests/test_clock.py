"""The jitter bench's log read back (measure.clock)."""

import math

import pytest

from measure import MeasureError
from measure.clock import jitter

# Stage parts chosen so that each jitter is a round number by hand (noise / slope, ns to fs):
#   ckb  1.0 mV / 20 V/ns = 50 fs     n1  2.0 mV / 25 V/ns = 80 fs
#   a1   1.6 mV / 16 V/ns = 100 fs    p1e 2.4 mV / 24 V/ns = 100 fs
# jitter_fs = sqrt(50^2 + 80^2 + 100^2 + 100^2) = sqrt(28900) = 170 fs.
# A factor of 2 anywhere gives 85 or 340; noise and slope swapped gives about 2e10.
SLOPES = {"ckb": 20.0, "n1": -25.0, "a1": 16.0, "p1e": -24.0}
NOISES = {"ckb": 1.0e-3, "n1": 2.0e-3, "a1": 1.6e-3, "p1e": 2.4e-3}
JITTERS = {"ckb": 50.0, "n1": 80.0, "a1": 100.0, "p1e": 100.0}
TOTAL = 170.0


def log(slopes=SLOPES, noises=NOISES, jitters=JITTERS, total=TOTAL, drop=(), replace=None):
    """A run.log as ngspice writes it for the deck, with the figure lines in ngspice's format."""
    lines = [
        "Note: No compatibility mode selected!",
        "Circuit: Trecho jitter at typ",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 615",
        "t_clk               =  3.913377e-10",
        "t_p1e               =  5.836883e-10",
        "s_p1e               =  -2.102776e+10",
        "trip                =  6.211968e-01",
        "trip                =  6.211938e-01",
        "trip_ckb_v = 6.2119380000e-01",
        "trip_n1_v = 6.4474260000e-01",
        "trip_a1_v = 6.2250480000e-01",
        "trip_p1e_v = 6.2391620000e-01",
    ]
    figures = {}
    figures |= {f"slope_{stage}_v_ns": value for stage, value in slopes.items()}
    figures |= {f"noise_{stage}_v": value for stage, value in noises.items()}
    figures |= {f"jitter_{stage}_fs": value for stage, value in jitters.items()}
    figures["jitter_fs"] = total
    for name, value in figures.items():
        if name in drop:
            continue
        text = f"{value:.10e}" if not isinstance(value, str) else value
        if replace and name in replace:
            text = replace[name]
        lines.append(f"{name} = {text}")
    lines += ["Total analysis time (seconds) = 2.76826", "Note: Simulation executed from .control section "]
    return "\n".join(lines) + "\n"


def test_known_answer():
    figures = jitter(log())
    assert figures["jitter_fs"] == pytest.approx(TOTAL, rel=1e-9)
    for stage in SLOPES:
        assert figures[f"jitter_{stage}_fs"] == pytest.approx(JITTERS[stage], rel=1e-9)
        assert figures[f"slope_{stage}_v_ns"] == pytest.approx(abs(SLOPES[stage]), rel=1e-9)
        assert figures[f"noise_{stage}_v"] == pytest.approx(NOISES[stage], rel=1e-9)


def test_a_doubled_total_fails():
    with pytest.raises(MeasureError, match="jitter_fs = 340 but the stages add in power to 170"):
        jitter(log(total=2 * TOTAL))


def test_a_doubled_stage_jitter_fails():
    with pytest.raises(MeasureError, match="jitter_n1_fs = 160 but noise / slope gives 80"):
        jitter(log(jitters=JITTERS | {"n1": 160.0}))


def test_noise_and_slope_swapped_fail():
    # The deck printing the slope as the noise and the other way round: 20 / 1e-3 is no 50 fs.
    swapped = log(slopes=SLOPES | {"ckb": NOISES["ckb"]}, noises=NOISES | {"ckb": SLOPES["ckb"]})
    with pytest.raises(MeasureError, match="jitter_ckb_fs = 50 but noise / slope gives 2e"):
        jitter(swapped)


@pytest.mark.parametrize("signs", [(1, 1, 1, 1), (-1, -1, -1, -1), (1, -1, 1, -1), (-1, 1, -1, 1)])
def test_the_slope_sign_does_not_matter(signs):
    # Falling edges print negative slopes; the magnitude is what counts, whichever sign is printed.
    slopes = {stage: sign * abs(value) for (stage, value), sign in zip(SLOPES.items(), signs)}
    figures = jitter(log(slopes=slopes))
    assert figures["jitter_fs"] == pytest.approx(TOTAL, rel=1e-9)
    assert all(figures[f"slope_{stage}_v_ns"] == pytest.approx(abs(SLOPES[stage])) for stage in SLOPES)


NAMES = [f"slope_{stage}_v_ns" for stage in SLOPES] + [f"noise_{stage}_v" for stage in SLOPES]
NAMES += [f"jitter_{stage}_fs" for stage in SLOPES] + ["jitter_fs"]


@pytest.mark.parametrize("name", NAMES)
def test_a_missing_line_fails(name):
    with pytest.raises(MeasureError, match=f"{name} is missing from the log"):
        jitter(log(drop=(name,)))


def test_a_failed_deck_says_why():
    text = (
        "t_clk               =  3.913377e-10\n"
        "jitter: stage n1 is more than 10 mV off vdd/2 at its trip point\n"
        "jitter: no figures printed\n"
        "Total analysis time (seconds) = 2.0\n"
    )
    said = r"\(the deck says: stage n1 is more than 10 mV off .*\. no figures printed\)"
    with pytest.raises(MeasureError, match=r"slope_ckb_v_ns is missing from the log " + said):
        jitter(text)


def test_an_empty_log_fails():
    with pytest.raises(MeasureError, match="the log is empty"):
        jitter("\n  \n")


@pytest.mark.parametrize("garbled", ["1.6e-3x", "", "1.6e-3 V", "Error: RHS invalid"])
def test_a_garbled_number_fails(garbled):
    with pytest.raises(MeasureError, match="noise_a1_v = .* is not a number"):
        jitter(log(replace={"noise_a1_v": garbled}))


@pytest.mark.parametrize("value", ["nan", "NaN", "inf", "-inf"])
def test_a_non_finite_value_fails(value):
    with pytest.raises(MeasureError, match=f"slope_p1e_v_ns came out {value}"):
        jitter(log(replace={"slope_p1e_v_ns": value}))


def test_a_nan_total_fails():
    with pytest.raises(MeasureError, match="jitter_fs came out nan"):
        jitter(log(total=math.nan))


def test_a_zero_slope_fails():
    with pytest.raises(MeasureError, match="slope_a1_v_ns is zero"):
        jitter(log(slopes=SLOPES | {"a1": 0.0}))


@pytest.mark.parametrize("noise", [0.0, -1.6e-3])
def test_a_noise_that_is_not_positive_fails(noise):
    with pytest.raises(MeasureError, match="noise_a1_v = .* is not positive"):
        jitter(log(noises=NOISES | {"a1": noise}))


def test_a_line_printed_twice_fails():
    text = log() + "noise_p1e_v = 2.4000000000e-03\n"
    with pytest.raises(MeasureError, match="noise_p1e_v is printed 2 times"):
        jitter(text)
