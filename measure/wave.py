"""Reading the benches' wrdata files, finding the holds on the clock, and reading held samples.

Files are written by ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`: one header
line of column names, then rows of whitespace-separated numbers, the scale first. Every row must
parse and every value must be finite; columns are taken by their header names.

Clock convention at the IP's pin: high = sampling, low = hold. A hold begins at each falling
crossing of VDD/2 (crossing time interpolated linearly) and ends at the next rising crossing.
"""

from dataclasses import dataclass, field
import math
from pathlib import Path

import numpy as np

from measure import MeasureError

HOLD_READ = 4e-9  # the held value is read this long after the hold begins


def read_table(path, columns):
    """Return {name: float array} for the named columns of a wrdata file (the first column is the scale).

    Fails on a missing or empty file, a row that does not parse or has the wrong number of fields,
    a non-finite value anywhere, a missing or twice-named requested column, or a scale that goes back.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasureError(f"{path} is empty")
    header = numbered[0][1]
    if any(_is_number(word) for word in header):
        raise MeasureError(f"{path}: line {numbered[0][0]} is not a header of column names")
    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(header):
            raise MeasureError(f"{path}: line {number} has {len(words)} fields, the header names {len(header)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}: line {number} does not parse as numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise MeasureError(f"{path}: line {number} holds a NaN or infinite value")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path} has a header but no data rows")
    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) < 0):
        first = int(np.argmax(np.diff(data[:, 0]) < 0)) + 1
        raise MeasureError(f"{path}: the scale {header[0]} goes back after data row {first}")
    table = {}
    for name in columns:
        found = [index for index, word in enumerate(header) if word == name]
        if not found:
            raise MeasureError(f"{path} has no column {name} (it has {' '.join(header)})")
        if len(found) > 1:
            raise MeasureError(f"{path} names column {name} twice (a complex vector?)")
        table[name] = data[:, found[0]]
    return table


def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


@dataclass
class Transient:
    """A transient file of a bench: time (s), clk (V), vid and vod (V, differential at the IP's pins),
    and in extra the further columns asked for by name (V)."""

    time: np.ndarray
    clk: np.ndarray
    vid: np.ndarray
    vod: np.ndarray
    extra: dict = field(default_factory=dict)

    @classmethod
    def read(cls, path, extra=()):
        table = read_table(path, ["time", "clk", "vid", "vod", *extra])
        if len(table["time"]) < 2 or table["time"][-1] <= table["time"][0]:
            raise MeasureError(f"{path} spans no time")
        return cls(table["time"], table["clk"], table["vid"], table["vod"], {name: table[name] for name in extra})

    def column(self, name):
        """A further column read with the file; fails if it was not asked for."""
        if name not in self.extra:
            raise MeasureError(f"the transient has no column {name} (read: {' '.join(self.extra) or 'none'})")
        return self.extra[name]

    def at(self, signal, times):
        """Linear interpolation of a signal at the given times; fails outside the simulated span."""
        times = np.asarray(times, dtype=float)
        if times.size and (times.min() < self.time[0] or times.max() > self.time[-1]):
            raise MeasureError(f"a read instant lies outside the simulated time {self.time[0]:.6g} to {self.time[-1]:.6g} s")
        return np.interp(times, self.time, signal)


def crossings(time, signal, level, falling):
    """Interpolated times where the signal crosses level, downward (falling) or upward.

    A falling crossing is a step from >= level to < level; a rising one from < level to >= level.
    """
    above = signal >= level
    if falling:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    y0, y1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - y0) * (t1 - t0) / (y1 - y0)


@dataclass
class Holds:
    """The counted holds: begin (s), end (s, inf where the run stops before the clock rises) and read instant."""

    begin: np.ndarray
    end: np.ndarray
    read: np.ndarray

    def __len__(self):
        return len(self.begin)

    def select(self, index):
        return Holds(self.begin[index], self.end[index], self.read[index])


def find_holds(wave, vdd, read_delay=HOLD_READ):
    """The holds of a transient: each falling crossing of vdd/2 on clk.

    A hold counts only if clk stays low at least until its read instant (begin + read_delay) and the
    run reaches that instant.
    """
    if not vdd > 0:
        raise MeasureError(f"the supply {vdd} V is not positive")
    level = vdd / 2
    falls = crossings(wave.time, wave.clk, level, falling=True)
    rises = crossings(wave.time, wave.clk, level, falling=False)
    following = np.searchsorted(rises, falls, side="right")
    ends = np.array([rises[k] if k < len(rises) else math.inf for k in following], dtype=float)
    reads = falls + read_delay
    counted = (ends >= reads) & (reads <= wave.time[-1])
    return Holds(falls[counted], ends[counted], reads[counted])


def held_values(wave, holds):
    """vod at each hold's read instant."""
    return wave.at(wave.vod, holds.read)


def sampled_values(wave, holds):
    """vid at the instant each hold begins."""
    return wave.at(wave.vid, holds.begin)


def need_holds(holds, count, what):
    """Fail unless there are at least count holds."""
    if len(holds) < count:
        raise MeasureError(f"too few holds: {what} needs {count}, the run has {len(holds)}")


def largest(values):
    """The value of largest magnitude: (its magnitude, the value with its sign)."""
    values = np.asarray(values, dtype=float)
    worst = values[int(np.argmax(np.abs(values)))]
    return abs(worst), worst


def sampling_kick(path, holds):
    """vcmi at each sampling instant against its hold value, for the given holds:
    {"kick_mv": largest |difference|, "kick_signed_mv": its sign}.

    The file has columns time, p1s_on and vcmi, where p1s_on is P1s's gate minus (its source vcmi
    plus the corner's threshold): the sampling instant is where p1s_on falls through 0 (P1s off),
    and the hold value is vcmi where p1s_on last rose through 0 before it (P1s on, the end of the
    hold before). Each hold must have one such falling crossing between 0.2 ns before and 1.5 ns
    after it begins, and a rising crossing before that.
    """
    table = read_table(path, ["time", "p1s_on", "vcmi"])
    time, p1s_on, vcmi = table["time"], table["p1s_on"], table["vcmi"]
    falls = crossings(time, p1s_on, 0.0, falling=True)
    rises = crossings(time, p1s_on, 0.0, falling=False)
    differences = []
    for begin in holds.begin:
        near = falls[(falls >= begin - 0.2e-9) & (falls <= begin + 1.5e-9)]
        if len(near) != 1:
            raise MeasureError(f"{path}: {len(near)} P1s turn-off instants near the hold at {begin:.6g} s, not one")
        before = rises[rises < near[0]]
        if not len(before):
            raise MeasureError(f"{path}: no P1s turn-on before the sampling instant at {near[0]:.6g} s")
        differences.append(np.interp(near[0], time, vcmi) - np.interp(before[-1], time, vcmi))
    if not differences:
        raise MeasureError(f"{path}: no hold to read")
    magnitude, signed = largest(differences)
    return {"kick_mv": magnitude * 1e3, "kick_signed_mv": signed * 1e3}
