"""ngspice CPU time of a sign-off run, summed by bench.

Each bench deck ends its .control block with `rusage time`, which prints
`Total analysis time (seconds) = X` (ngspice's CPU time in its analyses) into the run's log. A run
folder is spec/BENCH/CORNER (and one more level for mismatch samples) under the run's out folder.
Runs whose log has no such line are counted and named as untimed.
"""

import argparse
import re
import sys
from pathlib import Path

from measure import MeasureError

TIME_LINE = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def bench_times(folder):
    """{bench: (runs, cpu seconds, untimed run folders)} for the run logs under folder/spec."""
    spec = Path(folder) / "spec"
    if not spec.is_dir():
        raise MeasureError(f"{spec} is missing: no sign-off run to read")
    benches = {}
    for log in sorted(spec.glob("*/**/run.log")):
        bench = log.relative_to(spec).parts[0]
        runs, seconds, untimed = benches.get(bench, (0, 0.0, []))
        found = TIME_LINE.findall(log.read_text(errors="replace"))
        if found:
            seconds += sum(float(value) for value in found)
        else:
            untimed = untimed + [str(log.parent.relative_to(spec))]
        benches[bench] = (runs + 1, seconds, untimed)
    if not benches:
        raise MeasureError(f"{spec} holds no run.log")
    return benches


def report(folder):
    """Lines of the table: bench, runs, CPU seconds, core-minutes; then the total."""
    benches = bench_times(folder)
    lines = [f"{'bench':12s} {'runs':>5s} {'cpu s':>9s} {'core-min':>9s}"]
    total = 0.0
    for bench, (runs, seconds, untimed) in sorted(benches.items()):
        total += seconds
        note = f"  ({len(untimed)} untimed: the deck prints no analysis time)" if untimed else ""
        lines.append(f"{bench:12s} {runs:5d} {seconds:9.1f} {seconds / 60:9.2f}{note}")
    lines.append(f"{'total':12s} {sum(b[0] for b in benches.values()):5d} {total:9.1f} {total / 60:9.2f}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="out folders of sign-off runs, e.g. build/signoff/trecho")
    args = parser.parse_args(argv)
    try:
        for folder in args.folders:
            print(f"ngspice CPU time of {folder}:")
            for line in report(folder):
                print("  " + line)
    except MeasureError as error:
        print(f"cpu: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
