"""Trecho's measurement code: turns the files the benches write into the figures sign-off judges.

wave      reading ngspice wrdata files, clock edges, held samples
spectrum  SFDR and harmonics of the held values
fit       best-fit line and INL
loop      loop gain from Tian's double injection, phase margin
headroom  Vds - Vdsat from ngspice's show table
stress    largest voltage across two terminals of any device, from a listing and a raw file
clock     aperture jitter of the sampling edge from the jitter bench's log
cpu       ngspice CPU time of a sign-off run, by bench
datasheet the datasheet's curves from a sign-off run
post      the command line, python3 -m measure.post KIND
"""

import argparse
import sys


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure: the post prints it and exits non-zero."""


class CommandLine(argparse.ArgumentParser):
    """argparse that reports a wrong command line as a MeasureError, so that it fails like any input."""

    def error(self, message):
        raise MeasureError(f"{self.prog}: {message}")


def command(prefix, work):
    """Run work(); report any failure as one line "prefix: ..." on stderr. Returns the exit status."""
    try:
        work()
    except MeasureError as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    except Exception as error:  # a crash is a failure, reported in one line like any other
        print(f"{prefix}: internal failure, {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0
