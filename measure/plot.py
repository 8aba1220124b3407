"""The held-output plot of the main job: python3 -m measure.plot TRAN.txt OUT.png --skip N --count M.

Top: the differential output vod against time with the held values marked at their read instants
(4 ns after each clk falling edge); bottom: the spectrum of the held values (dBc, no window).
Fails, like the posts, on a file it cannot trust.
"""

import argparse
from pathlib import Path
import sys

import numpy as np

from measure import MeasureError
from measure.spectrum import one_sided_power, sfdr
from measure.wave import Transient, find_holds, held_values


def plot(tran, out, skip, count, vdd, tone_bin):
    wave = Transient.read(tran)
    holds = find_holds(wave, vdd)
    if len(holds) < skip + count:
        raise MeasureError(f"too few holds: the plot needs {skip + count}, the run has {len(holds)}")
    holds = holds.select(slice(skip, skip + count))
    held = held_values(wave, holds)
    figures = sfdr(held, tone_bin)
    power = one_sided_power(held)
    dbc = 10 * np.log10(np.maximum(power, 1e-30) / power[figures["fund_bin"]])

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(7, 6))
    shown = (wave.time >= holds.begin[0] - 10e-9) & (wave.time <= holds.begin[min(15, count - 1)] + 6e-9)
    top.plot(wave.time[shown] * 1e9, wave.vod[shown], lw=0.8, label="vod (outp - outn)")
    first = slice(0, min(16, count))
    top.plot(holds.read[first] * 1e9, held[first], "o", ms=4, label="held value, 4 ns after clk falls")
    top.set_xlabel("time (ns)")
    top.set_ylabel("V")
    top.legend(loc="upper right", fontsize=8)
    top.set_title("Held differential output, 63/128 tone, first 16 holds of the record")
    bottom.bar(np.arange(len(dbc)), dbc - dbc.min(), bottom=dbc.min(), width=0.8)
    bottom.set_xlabel("bin (of 128 held samples)")
    bottom.set_ylabel("dBc")
    bottom.set_title(f"Spectrum of the held values: SFDR {figures['sfdr_db']:.1f} dB")
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=80)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.plot", description=__doc__.split("\n\n")[0])
    parser.add_argument("tran")
    parser.add_argument("out")
    parser.add_argument("--skip", type=int, required=True)
    parser.add_argument("--count", type=int, default=128)
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--bin", type=int, default=63)
    args = parser.parse_args(argv)
    try:
        figures = plot(args.tran, args.out, args.skip, args.count, args.vdd, args.bin)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    print(f"sfdr_db = {figures['sfdr_db']:.6g}")
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
