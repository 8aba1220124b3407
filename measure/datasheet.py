"""The datasheet's curves: python3 -m measure.datasheet RUN_FOLDER OUT_FOLDER.

Reads a sign-off run's folder (spec/BENCH/CORNER/) and draws four PNGs into OUT_FOLDER.
datasheet_spectrum.png        spectrum of the held values of the 63/128 tone, transistors at typ
datasheet_settling.png        error of the held output after the worse full-scale step, at every corner
datasheet_sfdr_frequency.png  the model's SFDR against input frequency, the transistors' at 49.22 MHz
datasheet_sndr_corner.png     the model's SNDR with an ideal 7-bit quantizer, at every corner
Every input is read and checked before any curve is drawn. A missing corner or file, or one that
does not parse, prints one line starting with "datasheet:" on stderr, writes nothing and exits with 1.
"""

import argparse
import io
import json
import math
from pathlib import Path
import sys

import numpy as np

from measure import MeasureError, command
from measure.post import SETTLE_END_MARGIN, tone_record
from measure.spectrum import one_sided_power, sfdr
from measure.wave import HOLD_READ, Transient, find_holds
from model.trecho_model import Parameters, sweep_frequency

CORNERS = {"typ": 1.2, "slow_hot": 1.08, "slow_cold": 1.08, "fast_cold": 1.32, "fast_hot": 1.32}  # supply (V)
COLOURS = {"typ": "C0", "slow_hot": "C3", "slow_cold": "C1", "fast_cold": "C2", "fast_hot": "C4"}
CLOCK = 100e6  # Hz
TONE_SKIP, TONE_COUNT, TONE_BIN = 8, 128, 63
STRETCHED = 30e-9  # s, low time above which a settle bench hold is a stretched one
STEPS = (("first", "rising", 1.0), ("second", "falling", -1.0))  # stretched holds in order, the sign each ends at
SETTLE_SPAN, SETTLE_STEP = 12e-9, 10e-12  # s, the settling curve from the hold's start
SETTLE_LIMIT_MV = 2.3  # the settle row's maximum
SETTLE_AXIS_MV = 5.0  # the error axis is clipped here so that the read instant stays readable
SWEEP_BINS = (41, 223, 401, 587, 761, 941, 1123, 1303, 1483, 1667, 1847, 2027)  # primes, 1.0 to 49.5 MHz of 4096
STRETCH_SNDR_DB = 42.0
IDEAL_SNDR_DB = 6.02 * 7 + 1.76  # full-scale tone through an ideal 7-bit quantizer
FIGURE_NAMES = ("sfdr_delta_db", "sndr_db", "model_sfdr_db", "transistor_sfdr_db")


def tone_spectrum(held, tone_bin):
    """dBc of each bin 0 .. N/2 of a coherent tone's held values, and the tone's figures (measure.spectrum.sfdr)."""
    figures = sfdr(held, tone_bin)
    power = one_sided_power(held)
    return 10 * np.log10(np.maximum(power, 1e-30) / power[figures["fund_bin"]]), figures


def settling(wave, vdd):
    """The stretched hold of the worse step: its error from its own final value against time from its start.

    The settle bench stretches two holds, the first after a -FS to +FS step (rising), the second after
    +FS to -FS (falling). A hold's final value is vod SETTLE_END_MARGIN before it ends, as the settle post
    reads it. Returns, for the hold whose error at the read instant is larger in magnitude (the rising one
    if they tie), {"time": s, "error": V} on a 10 ps grid from 0 to SETTLE_SPAN, "direction" ("rising" or
    "falling") and "read_error", the signed error at the read instant.
    """
    holds = find_holds(wave, vdd)
    stretched = np.nonzero(np.isfinite(holds.end) & (holds.end - holds.begin > STRETCHED))[0]
    if stretched.size != len(STEPS):
        raise MeasureError(f"the settle bench stretches two holds beyond {STRETCHED:g} s, the run has {stretched.size}")
    time = np.linspace(0.0, SETTLE_SPAN, round(SETTLE_SPAN / SETTLE_STEP) + 1)
    curves = []
    for index, (ordinal, direction, sign) in zip(stretched, STEPS):
        # Check the level the hold ends at
        begin, end = holds.begin[index], holds.end[index]
        final = float(wave.at(wave.vod, end - SETTLE_END_MARGIN))
        if not sign * final > 0:
            raise MeasureError(f"the {ordinal} stretched hold ends at {final:.4g} V, not at {'+' if sign > 0 else '-'}FS"
                               " (a swapped input or clock)")
        # Take its error from that level
        error = wave.at(wave.vod, begin + time) - final
        curves.append({"time": time, "error": error, "direction": direction,
                       "read_error": float(np.interp(HOLD_READ, time, error))})
    return max(curves, key=lambda curve: abs(curve["read_error"]))


def read_text(path):
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise MeasureError(f"{path} cannot be read ({error.strerror})") from None


def read_figures(path):
    """The model bench's figures.json: a JSON object with a finite number under each of FIGURE_NAMES."""
    try:
        data = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path} is not JSON ({error})") from None
    if not isinstance(data, dict):
        raise MeasureError(f"{path} is not a JSON object of figures")
    for name in FIGURE_NAMES:
        value = data.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path} has no finite number {name} (it has {value!r})")
    return data


def within(path, step, *arguments):
    """step(*arguments), its failure named after the file it reads."""
    try:
        return step(*arguments)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise MeasureError(f"{folder} is missing (the run has no {bench} bench at {corner})")
    return folder


def gather(run):
    """Read and check every input of the run: the data of the four curves."""
    run = Path(run)
    if not run.is_dir():
        raise MeasureError(f"the run folder {run} is missing")
    # Take the record of the typ tone
    path = corner_folder(run, "sfdr", "typ") / "tran.txt"
    wave = Transient.read(path)
    held = within(path, tone_record, wave, find_holds(wave, CORNERS["typ"]), TONE_SKIP, TONE_COUNT)
    data = {"spectrum": within(path, tone_spectrum, held, TONE_BIN), "settling": {}, "sweep": {}, "figures": {}}
    # Read each corner's settle run and model
    for corner, vdd in CORNERS.items():
        path = corner_folder(run, "settle", corner) / "tran.txt"
        data["settling"][corner] = within(path, settling, Transient.read(path), vdd)
        folder = corner_folder(run, "model", corner)
        parameters = within(folder / "parameters.json", Parameters.from_json, read_text(folder / "parameters.json"))
        data["figures"][corner] = read_figures(folder / "figures.json")
        data["sweep"][corner] = within(folder / "parameters.json", sweep_frequency, parameters, SWEEP_BINS)
    return data


def draw(data):
    """The four figures as {file name: PNG bytes}."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    images = {}

    def save(name, figure, axes, title, grid="both"):
        axes.set_title(title, fontsize=9)
        axes.grid(True, axis=grid, lw=0.3, color="0.85")
        figure.tight_layout()
        buffer = io.BytesIO()
        figure.savefig(buffer, format="png", dpi=100)
        pyplot.close(figure)
        images[name] = buffer.getvalue()

    # Draw the spectrum of the typ tone
    dbc, tone = data["spectrum"]
    megahertz = np.arange(len(dbc)) * CLOCK / TONE_COUNT / 1e6
    floor = max(10 * math.floor(dbc.min() / 10), -160)
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.vlines(megahertz, floor, np.maximum(dbc, floor), lw=1.5, color="C0", label="held values, 128 points, no window")
    spur = tone["spur_bin"]
    axes.axhline(dbc[spur], ls="--", lw=0.8, color="C3",
                 label=f"largest spur ({megahertz[spur]:.2f} MHz), SFDR {tone['sfdr_db']:.1f} dB")
    axes.plot(megahertz[spur], dbc[spur], "v", color="C3")
    axes.set(xlabel="frequency (MHz)", ylabel="power (dBc)", xlim=(-1, megahertz[-1] + 1), ylim=(floor, 10))
    axes.legend(loc="lower left", fontsize=7)
    save("datasheet_spectrum.png", figure, axes,
         f"Spectrum of the held output, {TONE_BIN / TONE_COUNT * CLOCK / 1e6:.2f} MHz 0.6 Vpp tone\n"
         "transistors, core extracted, typ")

    # Draw the settling at every corner
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    axes.axhspan(-SETTLE_LIMIT_MV, SETTLE_LIMIT_MV, color="0.9", label=f"settle limit, {SETTLE_LIMIT_MV} mV at 4 ns")
    axes.axvline(HOLD_READ * 1e9, ls=":", color="k", lw=1, label="read instant, 4 ns")
    for corner, curve in data["settling"].items():
        axes.plot(curve["time"] * 1e9, curve["error"] * 1e3, lw=1.2, color=COLOURS[corner],
                  label=f"{corner}, {curve['direction']}, {curve['read_error'] * 1e3:+.2f} mV at 4 ns")
    axes.set(xlabel="time from the hold's start (ns)", ylabel="vod minus its final value (mV)",
             xlim=(0, SETTLE_SPAN * 1e9), ylim=(-SETTLE_AXIS_MV, SETTLE_AXIS_MV))
    axes.legend(loc="upper right", fontsize=7)
    save("datasheet_settling.png", figure, axes,
         f"Settling of a full-scale step in hold, the worse direction, axis clipped at {SETTLE_AXIS_MV:g} mV\n"
         "transistors, core extracted, every corner")

    # Draw the SFDR against frequency
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    for corner, sweep in data["sweep"].items():
        frequency, decibels = np.array(sweep).T
        axes.plot(frequency / 1e6, decibels, "-", lw=1.2, color=COLOURS[corner], label=corner)
        axes.plot(TONE_BIN / TONE_COUNT * CLOCK / 1e6, data["figures"][corner]["transistor_sfdr_db"], "o",
                  color=COLOURS[corner])
    axes.plot([], [], "o", color="0.4", label="transistors, 49.22 MHz")
    axes.set(xlabel="input frequency (MHz)", ylabel="SFDR (dB)", xlim=(0, 52))
    axes.legend(loc="lower left", fontsize=7)
    save("datasheet_sfdr_frequency.png", figure, axes,
         "SFDR against input frequency, 0.6 Vpp tone\nmodel lines, transistor points (extracted core)")

    # Draw the SNDR of each corner
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    corners = list(data["figures"])
    sndr = [data["figures"][corner]["sndr_db"] for corner in corners]
    bars = axes.bar(corners, sndr, width=0.6, color=[COLOURS[corner] for corner in corners])
    axes.bar_label(bars, fmt="%.2f dB", label_type="center", color="white", fontsize=8)
    axes.axhline(STRETCH_SNDR_DB, color="k", lw=1, label=f"stretch row, {STRETCH_SNDR_DB:g} dB minimum")
    axes.axhline(IDEAL_SNDR_DB, color="k", lw=1, ls="--", label=f"ideal 7-bit quantizer, {IDEAL_SNDR_DB:.1f} dB")
    axes.set(xlabel="corner", ylabel="SNDR (dB)", ylim=(min(30, min(sndr) - 3), max(47, max(sndr) + 3)))
    axes.legend(loc="lower right", fontsize=7)
    save("datasheet_sndr_corner.png", figure, axes,
         "SNDR at each corner, model with an ideal 7-bit quantizer\n4096-point 49.24 MHz 0.6 Vpp tone", grid="y")
    return images


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.datasheet", description=__doc__.split("\n\n")[0])
    parser.add_argument("run", help="the sign-off run's out folder, holding spec/BENCH/CORNER/")
    parser.add_argument("out", help="the folder to write the PNGs into")
    args = parser.parse_args(argv)

    def work():
        data = gather(args.run)
        print(f"datasheet: read {args.run}, typ tone SFDR {data['spectrum'][1]['sfdr_db']:.2f} dB", file=sys.stderr)
        errors = ", ".join(f"{corner} {curve['direction']} {curve['read_error'] * 1e3:+.3f} mV"
                           for corner, curve in data["settling"].items())
        print(f"datasheet: settling error at 4 ns, {errors}", file=sys.stderr)
        images = draw(data)
        out = Path(args.out)
        try:
            out.mkdir(parents=True, exist_ok=True)
            for name, image in images.items():
                (out / name).write_bytes(image)
                print(f"datasheet: wrote {out / name}", file=sys.stderr)
        except OSError as error:
            raise MeasureError(f"{error.filename} cannot be written ({error.strerror})") from None

    return command("datasheet", work)


if __name__ == "__main__":
    sys.exit(main())
