"""The benches' post command: python3 -m measure.post KIND [options].

Run from the project root after a bench's deck, with SIGNOFF_DIR = the run folder and SIGNOFF_VDD =
the corner's supply (V); --dir and --vdd override them. Prints one figure a line, `name = number`,
on stdout, in the unit its name says. On any input it cannot trust (a missing or empty file, an
unparsed line, a missing column, too few holds, a NaN) it prints no figure, one line starting with
"measure:" on stderr, and exits with 1.

Kinds: function, sfdr, ramp, settle, offset, startup, cmstep (from tran.txt), loop (loop_dm.txt,
loop_cm1.txt, loop_cm2.txt), headroom (devices.txt) and stress (listing.txt, stress.raw). See each
subcommand's --help.
"""

import math
import os
from pathlib import Path
import sys

import numpy as np

from measure import CommandLine, MeasureError, command
from measure.common_mode import distance_at_read, drift, step_recovery
from measure.fit import inl
from measure.headroom import headroom, stack, under
from measure.loop import loop_figures, m2_currents
from measure.spectrum import sfdr
from measure.stress import counted_devices, largest as largest_stress, over, read_raw, worst
from measure.wave import Transient, find_holds, held_values, largest, need_holds, sampled_values, sampling_kick

LOOPS = ("dm", "cm1", "cm2")
SETTLE_END_MARGIN = 0.5e-9  # the final value of a long hold is read this long before the clock rises


def _folder(args):
    place = args.dir or os.environ.get("SIGNOFF_DIR")
    if not place:
        raise MeasureError("SIGNOFF_DIR is not set and no --dir was given")
    return Path(place)


def _vdd(args):
    if args.vdd is not None:
        return args.vdd
    text = os.environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasureError("SIGNOFF_VDD is not set and no --vdd was given")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD = {text!r} is not a number") from None


def _transient(args, extra=()):
    wave = Transient.read(_folder(args) / args.file, extra)
    return wave, find_holds(wave, _vdd(args))


def _millivolts(name, found):
    """{name_mv, name_signed_mv} from a (magnitude, signed) pair in V."""
    magnitude, signed = found
    return {f"{name}_mv": magnitude * 1e3, f"{name}_signed_mv": signed * 1e3}


def _window(holds, skip, count, what):
    """Holds skip+1 .. skip+count (count None: all after the first skip)."""
    if skip < 0:
        raise MeasureError(f"--skip {skip} is negative")
    need = skip + (count if count is not None else 1)
    need_holds(holds, need, what)
    return holds.select(slice(skip, None if count is None else skip + count))


def function(args):
    """Staircase: the worst |held - sampled| after the first --skip holds; with --vcm, the common modes."""
    wave, holds = _transient(args, ("outcm", "sumcm", "vcmi") if args.vcm is not None else ())
    holds = _window(holds, args.skip, None, "function")
    need_holds(holds, args.min_holds, f"function after skipping {args.skip}")
    error = held_values(wave, holds) - sampled_values(wave, holds)
    magnitude, signed = largest(error)
    figures = {"err_mv": magnitude * 1e3, "err_signed_mv": signed * 1e3, "holds": len(holds)}
    if args.kick:
        kick = sampling_kick(_folder(args) / args.kick, holds)
        figures.update({"vcmi_kick_mv": kick["kick_mv"], "vcmi_kick_signed_mv": kick["kick_signed_mv"]})
    if args.vcm is not None:
        figures |= _millivolts("out_cm_err", distance_at_read(wave, holds, "outcm", args.vcm))
        figures |= _millivolts("sum_cm_excursion", distance_at_read(wave, holds, "sumcm", "vcmi"))
    return figures


def tone_record(wave, holds, skip, count):
    """The held values of holds skip+1 .. skip+count of a coherent tone, which must be evenly spaced."""
    holds = _window(holds, skip, count, "sfdr")
    period = np.diff(holds.begin)
    if np.ptp(period) > 0.01 * np.median(period):
        raise MeasureError(f"the holds are not evenly spaced ({period.min():.4g} to {period.max():.4g} s): no coherent record")
    return held_values(wave, holds)


def sfdr_kind(args):
    """Coherent tone: spectrum of the held values of holds skip+1 .. skip+count."""
    wave, holds = _transient(args)
    return sfdr(tone_record(wave, holds, args.skip, args.count), args.bin)


def ramp(args):
    """Slow ramp: best-fit line of held against sampled values over holds skip+1 .. skip+count."""
    wave, holds = _transient(args)
    holds = _window(holds, args.skip, args.count, "ramp")
    return inl(sampled_values(wave, holds), held_values(wave, holds))


def settle(args):
    """Stretched holds: |vod(begin + 4 ns) - vod(end - 0.5 ns)|, worst overall and per direction of the step;
    with --cm-drift, the same change of the output common mode."""
    if args.long <= 4e-9 + SETTLE_END_MARGIN:
        raise MeasureError(f"--long {args.long:g} s leaves no time between the read instant and the final value")
    wave, holds = _transient(args, ("outcm",) if args.cm_drift else ())
    held = held_values(wave, holds)
    long = np.nonzero(np.isfinite(holds.end) & (holds.end - holds.begin > args.long))[0]
    if not long.size:
        raise MeasureError(f"no hold is longer than {args.long:g} s")
    if long[0] == 0:
        raise MeasureError("the first hold is long and has no previous held value to tell its direction")
    final = wave.at(wave.vod, holds.end[long] - SETTLE_END_MARGIN)
    error = np.abs(held[long] - final)
    step = held[long] - held[long - 1]
    up, down = error[step > 0], error[step < 0]
    if not up.size or not down.size:
        raise MeasureError(f"the long holds step {'only down' if not up.size else 'only up'}: both directions are needed")
    figures = {"err_mv": error.max() * 1e3, "err_up_mv": up.max() * 1e3, "err_dn_mv": down.max() * 1e3, "long_holds": len(long)}
    if args.cm_drift:
        figures |= _millivolts("out_cm_drift", drift(wave, holds.select(long), "outcm", SETTLE_END_MARGIN))
    return figures


def offset(args):
    """Inputs at common mode: mean held value after the first --skip holds (signed); with --vcm, the output
    common mode's worst distance from it at the same holds."""
    wave, holds = _transient(args, ("outcm",) if args.vcm is not None else ())
    holds = _window(holds, args.skip, None, "offset")
    need_holds(holds, args.min_holds, f"offset after skipping {args.skip}")
    figures = {"vos_mv": float(np.mean(held_values(wave, holds))) * 1e3, "holds": len(holds)}
    if args.vcm is not None:
        figures |= _millivolts("out_cm_err", distance_at_read(wave, holds, "outcm", args.vcm))
    return figures


def cmstep(args):
    """Output common-mode steps at the start of stretched holds: |CM(step + --after) - CM(hold's end - 0.5 ns)|."""
    wave, holds = _transient(args, ("outcm", "kick"))
    found = step_recovery(wave, holds, "outcm", "kick", args.after, SETTLE_END_MARGIN, args.long)
    return {f"{name}_mv": value * 1e3 for name, value in found.items()}


def startup(args):
    """Start ending at --after: error of the --nth hold that begins after it against --vid.

    With --settled M, also the distance of the --nth hold from the M-th, the value it settles to."""
    if args.nth < 1:
        raise MeasureError(f"--nth {args.nth} must be at least 1")
    if args.settled is not None and args.settled <= args.nth:
        raise MeasureError(f"--settled {args.settled} must come after --nth {args.nth}")
    wave, holds = _transient(args)
    holds = holds.select(holds.begin > args.after)
    last = args.nth if args.settled is None else args.settled
    need_holds(holds, last, f"startup after {args.after:g} s")
    held = held_values(wave, holds.select(slice(args.nth - 1, args.nth)))[0]
    figures = {"err_mv": abs(held - args.vid) * 1e3, "held_mv": held * 1e3}
    if args.settled is not None:
        settled = held_values(wave, holds.select(slice(args.settled - 1, args.settled)))[0]
        figures["settled_err_mv"] = abs(held - settled) * 1e3
        figures["settled_mv"] = settled * 1e3
    return figures


def loop(args):
    """Phase margin, unity-gain frequency and low-frequency gain of each loop asked for."""
    asked = [name.strip() for name in args.only.split(",")] if args.only else list(LOOPS)
    unknown = [name for name in asked if name not in LOOPS]
    if unknown or not asked:
        raise MeasureError(f"--only takes a comma list of {', '.join(LOOPS)}, not {args.only!r}")
    folder, figures = _folder(args), {}
    for name in asked:
        path = folder / f"loop_{name}.txt"
        try:
            found = loop_figures(path)
        except MeasureError as error:
            raise MeasureError(f"loop {name}: {error}") from None
        figures |= {f"pm_{name}_deg": found["pm_deg"], f"ugf_{name}_hz": found["ugf_hz"], f"t0_{name}_db": found["t0_db"]}
    # Check M2's current at the operating point
    if args.m2:
        figures |= m2_currents(folder / args.m2)
    return figures


def _stack_points(args):
    """{label: show table} from the --stack-point LABEL=FILE options."""
    points = {}
    for text in args.stack_point or []:
        label, _, name = text.partition("=")
        if not label or not name:
            raise MeasureError(f"--stack-point {text!r} is not LABEL=FILE")
        if label in points:
            raise MeasureError(f"--stack-point {label} is given twice")
        points[label] = _folder(args) / name
    return points


def headroom_kind(args):
    """Hold operating point: the least Vds - Vdsat of the amplifier, CMFB and bias devices.

    Lists on stderr every device under --under mV, least first. With --stack-prefix and
    --stack-point, also the least margin of the stack's devices over those points.
    """
    # check the stack's options before reading anything
    points = _stack_points(args)
    if bool(points) != bool(args.stack_prefix):
        raise MeasureError("--stack-prefix and --stack-point go together")
    path = _folder(args) / args.file
    figures, worst = headroom(path, args.prefix)
    print(f"headroom: the least margin is {figures['min_margin_mv']:.1f} mV, at {worst}", file=sys.stderr)
    # list every device name under the limit
    low = under(path, args.prefix, args.under * 1e-3)
    print(f"headroom: {len(low)} device names under {args.under:g} mV, least first:", file=sys.stderr)
    for name, margin, shared in low:
        print(f"headroom:   {margin * 1e3:8.1f} mV  {name}" + f" ({shared} devices)" * (shared > 1), file=sys.stderr)
    # take the stack's least over the operating points
    if points:
        found, device, label, least = stack(points, args.stack_prefix)
        for point, (name, margin) in least.items():
            print(f"headroom: the stack's least margin at {point} is {margin * 1e3:.1f} mV, at {name}", file=sys.stderr)
        print(f"headroom: stack_margin_mv is {found['stack_margin_mv']:.1f} mV, at {device}, at {label}", file=sys.stderr)
        figures |= found
    return figures


def _stress_report(found, listed, points, args, start, stop, label, level):
    """Print on stderr what was counted, the worst device and every device over the level."""
    where = f" under {', '.join(args.prefix)}" if args.prefix else ""
    end = "the end" if stop is None else f"{stop:g} s"
    print(f"{label}: counted {len(found)} of the {listed} MOS devices and capacitors in {args.listing}{where}; "
          f"{points} time points of {args.raw}, {start:g} s to {end}", file=sys.stderr)
    highest = worst(found)
    print(f"{label}: the largest is {highest.value:.4f} V, {highest.pair} of {highest.device} at {highest.time * 1e9:.3f} ns",
          file=sys.stderr)
    # list every device over the level
    high = over(found, level)
    if not high:
        print(f"{label}: no device is over {level:g} V", file=sys.stderr)
    else:
        print(f"{label}: {len(high)} device{'s' * (len(high) > 1)} over {level:g} V, worst first:", file=sys.stderr)
    for item in high:
        print(f"{label}:   {item.value:.4f} V  {item.pair:<12}  {item.time * 1e9:9.3f} ns  {item.device}", file=sys.stderr)
    return highest


def stress_kind(args):
    """Largest voltage across two terminals of any device over --from .. --to: vmax_stress_v, stress_margin_mv.

    Reads the expanded netlist (`listing expand > listing.txt`) and the binary raw file (`write
    stress.raw`) that the deck writes after its transient. The pairs are gate-drain, gate-source,
    drain-source, a capacitor's plates, and gate-bulk while the channel is not inverted; resistors
    do not count. Lists on stderr the worst device and every device over --over V, worst first.
    With --before T, the same over the run's start to T, in operation before a step, as
    vmax_operation_v and operation_margin_mv.
    """
    vdd = _vdd(args)
    level = vdd if args.over is None else args.over
    folder = _folder(args)
    # Read the listing and the raw file once for both windows
    counted, listed = counted_devices(folder / args.listing, args.prefix or ())
    raw = read_raw(folder / args.raw)
    found, points = largest_stress(counted, raw, args.start, args.stop)
    highest = _stress_report(found, listed, points, args, args.start, args.stop, "stress", level)
    figures = {"vmax_stress_v": highest.value, "stress_margin_mv": (vdd - highest.value) * 1e3}
    if args.before is not None:
        found, points = largest_stress(counted, raw, 0.0, args.before)
        highest = _stress_report(found, listed, points, args, 0.0, args.before, "stress in operation", level)
        figures.update({"vmax_operation_v": highest.value, "operation_margin_mv": (vdd - highest.value) * 1e3})
    return figures


def parser():
    top = CommandLine(prog="measure.post", description=__doc__.split("\n\n")[0])
    kinds = top.add_subparsers(dest="kind", required=True, parser_class=CommandLine)

    def kind(name, handler, transient=True):
        sub = kinds.add_parser(name, help=handler.__doc__.split("\n")[0], description=handler.__doc__)
        sub.set_defaults(handler=handler)
        sub.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
        if transient:
            sub.add_argument("--vdd", type=float, help="supply in V, sets the clock threshold vdd/2 (default: $SIGNOFF_VDD)")
            sub.add_argument("--file", default="tran.txt", help="transient file in the run folder (default: tran.txt)")
        return sub

    sub = kind("function", function)
    sub.add_argument("--skip", type=int, required=True, help="holds to skip at the start")
    sub.add_argument("--min-holds", type=int, default=16, help="fewest holds after the skip (default 16, one a level)")
    sub.add_argument("--kick", help="file of p1s_on and vcmi in the run folder: also print vcmi's error at each sampling instant")
    sub.add_argument("--vcm", type=float, help="the outputs' common-mode target (V): also print, from the columns outcm, sumcm and vcmi, "
                     "out_cm_err_mv (outcm - vcm) and sum_cm_excursion_mv (sumcm - vcmi), largest at the read instants, and signed")
    sub = kind("sfdr", sfdr_kind)
    sub.add_argument("--skip", type=int, required=True, help="holds to skip at the start")
    sub.add_argument("--count", type=int, default=128, help="holds in the record (default 128)")
    sub.add_argument("--bin", type=int, default=63, help="bin the tone must land in (default 63)")
    sub = kind("ramp", ramp)
    sub.add_argument("--skip", type=int, required=True, help="holds to skip at the start")
    sub.add_argument("--count", type=int, default=128, help="holds in the ramp (default 128)")
    sub = kind("settle", settle)
    sub.add_argument("--long", type=float, default=30e-9, help="low time (s) above which a hold is a stretched one (default 30e-9)")
    sub.add_argument("--cm-drift", action="store_true", help="also print out_cm_drift_mv, the largest change of the column outcm "
                     "from the read instant to the final value of a stretched hold, and signed")
    sub = kind("offset", offset)
    sub.add_argument("--skip", type=int, required=True, help="holds to skip at the start")
    sub.add_argument("--min-holds", type=int, default=1, help="fewest holds after the skip (default 1)")
    sub.add_argument("--vcm", type=float, help="the outputs' common-mode target (V): also print out_cm_err_mv, the largest "
                     "distance of the column outcm from it at the read instants, and signed")
    sub = kind("cmstep", cmstep)
    sub.add_argument("--after", type=float, default=3e-9, help="time (s) after each step at which its recovery is read (default 3e-9)")
    sub.add_argument("--long", type=float, default=15e-9, help="low time (s) above which a hold is a stretched one (default 15e-9)")
    sub = kind("startup", startup)
    sub.add_argument("--after", type=float, required=True, help="time (s) at which the supply ramp ends")
    sub.add_argument("--nth", type=int, default=20, help="which hold after the ramp to read (default 20)")
    sub.add_argument("--vid", type=float, required=True, help="the bench's constant differential input (V)")
    sub.add_argument("--settled", type=int, help="a later hold, read as the settled value: also print settled_err_mv, "
                     "the --nth hold's distance from it")
    sub = kind("headroom", headroom_kind, transient=False)
    sub.add_argument("--file", default="devices.txt", help="ngspice show table in the run folder (default: devices.txt)")
    sub.add_argument("--prefix", action="append", required=True, help="instance path of devices that count (repeat)")
    sub.add_argument("--under", type=float, default=50.0, help="list on stderr every device under this margin, mV (default 50)")
    sub.add_argument("--stack-prefix", action="append", help="instance path of a stack device (repeat); with --stack-point, "
                     "print stack_margin_mv, the least margin of these devices over the points")
    sub.add_argument("--stack-point", action="append", help="LABEL=FILE: an operating point's show table in the run folder (repeat)")
    sub = kind("stress", stress_kind, transient=False)
    sub.add_argument("--vdd", type=float, help="supply in V, for the margin and the default --over (default: $SIGNOFF_VDD)")
    sub.add_argument("--raw", default="stress.raw", help="binary raw file of the transient in the run folder (default: stress.raw)")
    sub.add_argument("--listing", default="listing.txt", help="ngspice's `listing expand` in the run folder (default: listing.txt)")
    sub.add_argument("--from", dest="start", type=float, required=True, help="start of the window, s")
    sub.add_argument("--to", dest="stop", type=float, help="end of the window, s (default: the end of the run)")
    sub.add_argument("--prefix", action="append", help="instance path of devices that count, such as xdut.xcore. (repeat; "
                     "default every device)")
    sub.add_argument("--before", type=float, help="also the same figures over the run's start to this time (s), in operation "
                     "before a step: vmax_operation_v, operation_margin_mv")
    sub.add_argument("--over", type=float, help="list on stderr every device over this voltage, V (default: the supply)")
    sub = kind("loop", loop, transient=False)
    sub.add_argument("--only", help="comma list of the loops to read, of dm, cm1, cm2 (default all three)")
    sub.add_argument("--m2", help="show table of ids at the operating point: M2's current, checked against its design")
    return top


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def run(argv=None):
    """Parse, measure, and return {name: value}; raises MeasureError."""
    args = parser().parse_args(argv)
    with np.errstate(divide="raise", invalid="raise", over="raise", under="ignore"):
        try:
            figures = args.handler(args)
        except FloatingPointError as error:
            raise MeasureError(f"{args.kind}: arithmetic failed ({error})") from None
    for name, value in figures.items():
        if not math.isfinite(float(value)):
            raise MeasureError(f"{args.kind}: {name} came out {value}")
    return figures


def main(argv=None):
    def work():
        for name, value in run(argv).items():
            print(f"{name} = {_format(value)}")

    return command("measure", work)


if __name__ == "__main__":
    sys.exit(main())
