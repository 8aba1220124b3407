"""Aperture jitter of the sampling edge, from the jitter bench's log.

benches/model/jitter.sp prints `name = number` lines for each stage of the clock path to p1e
(ckb, n1, a1, p1e). slope_STAGE_v_ns is the slope of the stage's output at its vdd/2 crossing on
the sampling edge in V/ns, signed, so a falling edge is negative. noise_STAGE_v is the rms noise of
that output at the stage's trip point in V, jitter_STAGE_fs their ratio in fs, and jitter_fs the
stages added in power. jitter() reads them back, takes each slope's magnitude, works the jitter out
again from the slopes and noises, and fails on any line it cannot trust, or on printed jitters that
disagree with it.
"""

import math
import re

from measure import MeasureError

STAGES = ("ckb", "n1", "a1", "p1e")
AGREEMENT = 1e-4  # relative: the deck prints at least six digits
FEMTOSECONDS_PER_NANOSECOND = 1e6


def _values(text):
    """{name: [value text, ...]} of every `name = value` line."""
    found = {}
    for match in re.finditer(r"^[ \t]*([A-Za-z_][A-Za-z0-9_]*)[ \t]*=[ \t]*(.*?)[ \t]*$", text, re.M):
        found.setdefault(match.group(1), []).append(match.group(2))
    return found


def _reasons(text):
    """The deck's own failure lines, for the message."""
    lines = [line.strip() for line in text.splitlines()]
    lines = [line.removeprefix("jitter:").strip() for line in lines if line.startswith("jitter:")]
    return f" (the deck says: {'. '.join(lines)})" if lines else ""


def _number(found, name, text):
    """The one finite value printed for name."""
    if name not in found:
        raise MeasureError(f"jitter: {name} is missing from the log{_reasons(text)}")
    if len(found[name]) > 1:
        raise MeasureError(f"jitter: {name} is printed {len(found[name])} times")
    raw = found[name][0]
    try:
        value = float(raw)
    except ValueError:
        raise MeasureError(f"jitter: {name} = {raw!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"jitter: {name} came out {raw}")
    return value


def _agrees(printed, computed):
    return abs(printed - computed) <= AGREEMENT * abs(computed)


def jitter(text):
    """{figure: value} from the log: per stage its slope magnitude (V/ns), noise (V) and jitter
    (fs), and jitter_fs. Raises MeasureError on a missing, repeated, garbled or non-finite line,
    a zero slope, a noise that is not positive, or printed jitters that disagree with the parts."""
    if not text.strip():
        raise MeasureError("jitter: the log is empty")
    found = _values(text)
    figures, power = {}, 0.0
    for stage in STAGES:
        slope = abs(_number(found, f"slope_{stage}_v_ns", text))
        noise = _number(found, f"noise_{stage}_v", text)
        if slope == 0:
            raise MeasureError(f"jitter: slope_{stage}_v_ns is zero")
        if noise <= 0:
            raise MeasureError(f"jitter: noise_{stage}_v = {noise:g} is not positive")
        # divide V by V/ns, then ns to fs
        stage_jitter = noise / slope * FEMTOSECONDS_PER_NANOSECOND
        printed = _number(found, f"jitter_{stage}_fs", text)
        if not _agrees(printed, stage_jitter):
            raise MeasureError(f"jitter: jitter_{stage}_fs = {printed:g} but noise / slope gives {stage_jitter:g}")
        figures |= {f"slope_{stage}_v_ns": slope, f"noise_{stage}_v": noise, f"jitter_{stage}_fs": stage_jitter}
        power += stage_jitter**2
    total = math.sqrt(power)
    printed = _number(found, "jitter_fs", text)
    if not _agrees(printed, total):
        raise MeasureError(f"jitter: jitter_fs = {printed:g} but the stages add in power to {total:g}")
    figures["jitter_fs"] = total
    return figures
