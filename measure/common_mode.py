"""Common-mode readings of the transient benches.

The benches write the outputs' common mode (outp + outn)/2 as the column outcm; the function bench
also writes the summing nodes' mean (sump + sumn)/2 as sumcm, and vcmi; the cmstep bench writes its
kick source as kick. Each reading takes its columns from a measure.wave.Transient read with them,
and returns volts.
"""

import numpy as np

from measure import MeasureError
from measure.wave import crossings, largest

STEP_EARLY = 0.5e-9  # a step may cross its midpoint this long before the hold begins
STEP_LATE = 1e-9  # and this long after
STEP_LEAD = 0.1e-9  # a step's height is taken against the common mode this long before its midpoint
STEP_WINDOW = 0.5e-9  # and is the common mode's extreme this long after its midpoint


def distance_at_read(wave, holds, name, reference):
    """Column name minus reference at each hold's read instant: the largest, as (magnitude, signed).

    reference is a value in V, or the name of another column read at the same instants.
    """
    if not len(holds):
        raise MeasureError(f"no hold to read {name} at")
    values = wave.at(wave.column(name), holds.read)
    if isinstance(reference, str):
        values = values - wave.at(wave.column(reference), holds.read)
    else:
        values = values - reference
    return largest(values)


def drift(wave, holds, name, margin):
    """Change of column name from each hold's read instant to margin before its end: the largest, as
    (magnitude, signed). Every hold must end, and end more than margin after its read instant."""
    if not len(holds):
        raise MeasureError(f"no hold to read the drift of {name} in")
    final = holds.end - margin
    if not np.all(np.isfinite(holds.end)) or np.any(final <= holds.read):
        raise MeasureError(f"a hold ends less than {margin:g} s after its read instant, or not at all: no drift of {name}")
    signal = wave.column(name)
    return largest(wave.at(signal, final) - wave.at(signal, holds.read))


def step_recovery(wave, holds, name, kick, after, margin, long):
    """Recovery of column name from the steps of column kick, one up and one down, each at the start of a
    stretched hold (low for longer than long), and in one stretched hold without a step.

    A step's instant is where kick crosses the midpoint of its range; it must lie from STEP_EARLY before to
    STEP_LATE after a stretched hold begins. Returns, in V:
    rise_err, fall_err: |name(step + after) - name(hold's end - margin)| of the up and the down step;
    quiet_err: the same reading in the first stretched hold without a step, at the steps' mean delay
    from their holds' beginnings plus after;
    rise_step, fall_step: the step's height, the extreme of name within STEP_WINDOW after the midpoint
    (the highest for the up step, the lowest for the down step) less name STEP_LEAD before it, signed.
    """
    if after <= 0:
        raise MeasureError(f"the recovery time {after:g} s is not positive")
    signal, source = wave.column(name), wave.column(kick)
    span = np.ptp(source)
    if not span > 0:
        raise MeasureError(f"{kick} never steps")
    level = source.min() + span / 2
    edges = {"rise": crossings(wave.time, source, level, falling=False),
             "fall": crossings(wave.time, source, level, falling=True)}
    for direction, found in edges.items():
        if len(found) != 1:
            raise MeasureError(f"{kick} has {len(found)} {direction}s through its midpoint, not one")
    stretched = np.nonzero(np.isfinite(holds.end) & (holds.end - holds.begin > long))[0]
    figures, delays, stepped = {}, [], set()
    for direction, (edge,) in edges.items():
        near = [k for k in stretched if holds.begin[k] - STEP_EARLY <= edge <= holds.begin[k] + STEP_LATE]
        if len(near) != 1:
            raise MeasureError(f"the {direction} of {kick} at {edge:.6g} s is not at the start of a hold longer than {long:g} s")
        hold = near[0]
        final = holds.end[hold] - margin
        if edge + after > final:
            raise MeasureError(f"the hold of the {direction} at {edge:.6g} s ends before its recovery can be read")
        settled = wave.at(signal, final)[()]
        figures[f"{direction}_err"] = abs(wave.at(signal, edge + after)[()] - settled)
        figures[f"{direction}_step"] = _height(wave, signal, edge, direction == "rise")
        delays.append(edge - holds.begin[hold])
        stepped.add(hold)
    quiet = [k for k in stretched if k not in stepped]
    if not quiet:
        raise MeasureError(f"no hold longer than {long:g} s without a step of {kick}")
    hold = quiet[0]
    read, final = holds.begin[hold] + np.mean(delays) + after, holds.end[hold] - margin
    if read > final:
        raise MeasureError(f"the hold without a step at {holds.begin[hold]:.6g} s ends before its reading")
    figures["quiet_err"] = abs(wave.at(signal, read)[()] - wave.at(signal, final)[()])
    return figures


def _height(wave, signal, edge, rising):
    """The extreme of signal from edge to edge + STEP_WINDOW less its value STEP_LEAD before edge."""
    before = wave.at(signal, edge - STEP_LEAD)[()]
    inside = (wave.time > edge) & (wave.time < edge + STEP_WINDOW)
    values = np.concatenate([wave.at(signal, [edge, edge + STEP_WINDOW]), signal[inside]])
    return (values.max() if rising else values.min()) - before
