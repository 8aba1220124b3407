"""Level and slope bench writer.

Writes benches/model/levels.sp, the deck from which the model takes its offset, gain, pedestal
polynomial and settling: the whole circuit samples a grid of differential input levels, each
crossing the sampling instant with one of three slopes, and holds each sample for a stretched hold
so that both the value at the read instant and the settled value can be read.

    python3 -m model.levels            # writes benches/model/levels.sp
"""

from pathlib import Path
import sys

LEVELS = (-0.3, -0.225, -0.15, -0.075, 0.0, 0.075, 0.15, 0.225, 0.3)   # V differential, full scale +-0.3 V
SLOPED_LEVELS = (-0.3, 0.0, 0.3)            # levels also taken with a slope
SLOPE = 0.09                                # V/ns differential; a 0.6 Vpp tone at 49.2 MHz peaks at 0.093
SAMPLE_TIME = 5.0                           # ns, clk high (sampling), as in every bench
HOLD_TIME = 12.0                            # ns, clk low: read at 4 ns, settled value 0.5 ns before the end
WARMUP_CYCLES = 2                           # ordinary 10 ns cycles at zero input first
RAMP_BEFORE = 2.0                           # ns of straight line before the sampling edge (tracking settles)
RAMP_AFTER = 1.0                            # ns of it after the edge (past P1c's turn-off)
EDGE = 0.1                                  # ns, input jumps, placed at mid-hold
COMMON_MODE = 0.6
DECK = Path(__file__).resolve().parent.parent / "benches" / "model" / "levels.sp"


def grid():
    """The (level, slope) of each stretched sample: every level flat, some also rising and falling."""
    samples = []
    for level in LEVELS:
        samples.append((level, 0.0))
        if level in SLOPED_LEVELS:
            samples += [(level, -SLOPE), (level, SLOPE)]
    return samples


def timeline():
    """Clock edges (ns) and the input's corner points (ns, V differential)."""
    clock, inputs, time, hold = [], [(0.0, 0.0)], 0.0, 5.0
    for _ in range(WARMUP_CYCLES):
        clock.append((time, time + SAMPLE_TIME))
        time += 10.0
    for level, slope in grid():
        fall = time + SAMPLE_TIME
        start, end = level - slope * RAMP_BEFORE, level + slope * RAMP_AFTER
        # jump to the line's start in the middle of the previous hold
        jump = time - hold / 2
        inputs += [(jump, inputs[-1][1]), (jump + EDGE, start)]
        inputs += [(fall - RAMP_BEFORE, start), (fall + RAMP_AFTER, end)]
        clock.append((time, fall))
        time, hold = fall + HOLD_TIME, HOLD_TIME
    return clock, inputs, time


def pwl(points):
    words = []
    for time, value in points:
        words.append(f"{time:g}n {value if isinstance(value, str) else format(value, '.6g')}")
    lines, line = [], "+"
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = "+"
        line += " " + word
    lines.append(line)
    return "\n".join(lines)


def deck():
    clock, inputs, stop = timeline()
    rise = 0.05
    clock_points = []
    for high, low in clock:
        clock_points += [(high, 0.0), (high + rise, "{vdd}"), (low - rise, "{vdd}"), (low, 0.0)]
    # end the last hold with a rising edge, so that its end is known
    clock_points += [(stop, 0.0), (stop + rise, "{vdd}")]
    stop += 1.0
    clock_text = pwl(clock_points)
    positive = [(time, COMMON_MODE + value / 2) for time, value in inputs] + [(stop, COMMON_MODE + inputs[-1][1] / 2)]
    negative = [(time, COMMON_MODE - value / 2) for time, value in inputs] + [(stop, COMMON_MODE - inputs[-1][1] / 2)]
    table = "\n".join(f"*   {index:2d}  {level:+.3f} V  {slope:+.3f} V/ns" for index, (level, slope) in enumerate(grid()))
    return f"""Trecho model levels: held output against sampled level and slope, stretched holds
* Written by model/levels.py (python3 -m model.levels); edit that script, not this deck.
* The whole circuit on transistors at the corner's supply, set up as in the function bench.
* {WARMUP_CYCLES} ordinary cycles at zero input, then {len(grid())} samples, each with clk high for {SAMPLE_TIME:g} ns and low
* for {HOLD_TIME:g} ns. Around each sampling edge the differential input is a straight line through
* the sample's level with its slope, from {RAMP_BEFORE:g} ns before the edge to {RAMP_AFTER:g} ns after it; it jumps to
* the next line's start at mid-hold with {EDGE * 1000:g} ps edges. Sample, level, slope:
{table}
* Every hold starts from the reset, so each is also a step response of the hold loop. The model
* reads the value 4 ns into each hold and the settled value 0.5 ns before its end.
* Simulated time: {stop:g} ns.
.include ../../spice/trecho.spice
.include ../lib/rig.spice
.include ../lib/clkdrv.spice

Vdd vdd 0 {{vdd}}
Vddl vddl 0 {{vdd}}
XDUT vdd 0 inp inn outp outn clk ibias vcm 0 trecho
XRIG outp outn vcm ibias vddl rig
.include ../lib/opstart.spice
Vck ck0 0 pwl(
{clock_text})
XCK ck0 clk vddl 0 clkdrv
Vip sp 0 pwl(
{pwl(positive)})
Vin sn 0 pwl(
{pwl(negative)})
Rsp sp inp 50
Rsn sn inn 50

.control
save v(clk) v(inp) v(inn) v(outp) v(outn)
tran 100p {stop:g}n
let clk = v(clk)
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tran.txt clk vid vod
* CPU time of this run, for the CI's table
rusage time
.endc
.end
"""


def main():
    DECK.parent.mkdir(parents=True, exist_ok=True)
    DECK.write_text(deck())
    print(f"levels: wrote {DECK} ({len(grid())} samples)", file=sys.stderr)


if __name__ == "__main__":
    main()
