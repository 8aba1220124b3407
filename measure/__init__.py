"""Trecho's measurement code: turns the files the benches write into the figures sign-off judges.

wave      reading ngspice wrdata files, clock edges, held samples
spectrum  SFDR and harmonics of the held values
fit       best-fit line and INL
loop      loop gain from Tian's double injection, phase margin
headroom  Vds - Vdsat from ngspice's show table
cpu       ngspice CPU time of a sign-off run, by bench
post      the command line, python3 -m measure.post KIND
"""


class MeasureError(Exception):
    """An input that cannot give a trustworthy figure: the post prints it and exits non-zero."""
