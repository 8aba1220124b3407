"""Behavioural model of Trecho.

A sample taken at t = n / clock + jitter, where the differential input has level v (V) and slope s (V/ns), holds

    final = offset + gain * v + sum over (i, j) of c_ij * v**i * s**j
    start = start_fraction * (v + s * start_delay)
    held  = final - V_lin * asinh(sinh((final - start) / V_lin) * exp(-settle_time / tau)),  V_lin = slew_rate * tau
    read  = held + a normal draw of sigma noise * gain

The third line is the closed form of dy/dt = slew_rate * tanh((final - y) / V_lin) from start over
settle_time: an error much larger than V_lin falls at the slew rate, a small one as exp(-t / tau).
The hold begins from the reset, but when P2 flips the capacitors the output leaps toward the input
that P1c left on their top plates, which is the input start_delay after the sampling instant; start
is where the single-pole settling then takes over. settle_time runs from there to the read instant,
4 ns after the hold begins.
"""

from dataclasses import asdict, dataclass, fields
import json
import math
from numbers import Integral, Real
from pathlib import Path
import sys

import numpy as np

from measure import CommandLine, MeasureError, command
from measure.spectrum import sfdr, sndr

PEAK = 0.3  # V, the 0.6 Vpp differential full scale
CLOCK = 100e6  # Hz, the clock of every bench
SHORT_COUNT, SHORT_BIN = 128, 63
LONG_COUNT, LONG_BIN = 4096, 2017  # 2017 is prime, 49.24 MHz beside the 128-point tone's 49.22 MHz


def _is_finite_number(value):
    return isinstance(value, Real) and not isinstance(value, bool) and math.isfinite(value)


# Take no defaults: a field missing from a file must fail, not read as zero
@dataclass(frozen=True)
class Parameters:
    offset: float  # V, differential output at zero input
    gain: float  # held over sampled (1 + gain error)
    pedestal: dict  # {(i, j): V}, coefficient of level**i * slope**j, level in V, slope in V/ns
    slew_rate: float  # V/s, differential output
    tau: float  # s, single-pole time constant of the hold loop
    settle_time: float  # s, from the moment the output leaves the reset to the read instant
    noise: float  # V rms, input-referred per sample, 0 for none
    jitter: float  # s rms, aperture jitter of the sampling edge, 0 for none
    start_fraction: float  # where the settling starts, as a fraction of the input at P1c's turn-off
    start_delay: float  # s, from the sampling instant to P1c's turn-off
    clock: float  # Hz

    def __post_init__(self):
        # Check the numbers and their signs
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name != "pedestal" and not _is_finite_number(value):
                raise MeasureError(f"parameter {field.name} = {value!r} is not a finite number")
        for name in ("tau", "slew_rate", "settle_time", "clock"):
            if not getattr(self, name) > 0:
                raise MeasureError(f"parameter {name} = {getattr(self, name)!r} must be positive")
        for name in ("noise", "jitter"):
            if getattr(self, name) < 0:
                raise MeasureError(f"parameter {name} = {getattr(self, name)!r} must not be negative")
        # Check the pedestal terms
        if not isinstance(self.pedestal, dict):
            raise MeasureError(f"parameter pedestal must be a dict of {{(i, j): V}}, it is {type(self.pedestal).__name__}")
        for key, value in self.pedestal.items():
            if not (isinstance(key, tuple) and len(key) == 2
                    and all(isinstance(power, Integral) and not isinstance(power, bool) and power >= 0 for power in key)):
                raise MeasureError(f"pedestal key {key!r} is not a pair of non-negative integers")
            if key in ((0, 0), (1, 0)):
                raise MeasureError(f"pedestal key {key} is the offset or the gain: give it there, not in the pedestal")
            if not _is_finite_number(value):
                raise MeasureError(f"pedestal term {key} = {value!r} is not a finite number")
        object.__setattr__(self, "pedestal", {(int(i), int(j)): value for (i, j), value in self.pedestal.items()})

    @classmethod
    def from_json(cls, text):
        """Parameters from a JSON object of the fields, the pedestal a list of [i, j, value] triples."""
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise MeasureError(f"the parameters are not JSON ({error})") from None
        if not isinstance(data, dict):
            raise MeasureError("the parameters are not a JSON object of fields")
        names = [field.name for field in fields(cls)]
        unknown = [name for name in data if name not in names]
        missing = [name for name in names if name not in data]
        if unknown:
            raise MeasureError(f"unknown parameter field {', '.join(unknown)}")
        if missing:
            raise MeasureError(f"missing parameter field {', '.join(missing)}")
        # Turn the triples into the pedestal dict
        terms = data["pedestal"]
        if not isinstance(terms, list) or not all(isinstance(term, list) and len(term) == 3 for term in terms):
            raise MeasureError("parameter pedestal must be a list of [i, j, value] triples")
        pedestal = {}
        for i, j, value in terms:
            if not all(isinstance(power, int) and not isinstance(power, bool) and power >= 0 for power in (i, j)):
                raise MeasureError(f"pedestal key ({i!r}, {j!r}) is not a pair of non-negative integers")
            if (i, j) in pedestal:
                raise MeasureError(f"pedestal term ({i}, {j}) is given twice")
            pedestal[(i, j)] = value
        return cls(**{**data, "pedestal": pedestal})

    def to_json(self):
        data = asdict(self)
        data["pedestal"] = [[i, j, value] for (i, j), value in sorted(self.pedestal.items())]
        return json.dumps(data, indent=2)


def final_value(parameters, level, slope):
    """offset + gain * level + sum of c_ij * level**i * slope**j (level in V, slope in V/ns)."""
    level = np.asarray(level, dtype=float)
    slope = np.asarray(slope, dtype=float)
    value = parameters.offset + parameters.gain * level
    for (i, j), coefficient in parameters.pedestal.items():
        value = value + coefficient * level ** i * slope ** j
    return value


def start_value(parameters, level, slope):
    """start_fraction * (level + slope * start_delay): where the single-pole settling starts."""
    return parameters.start_fraction * (np.asarray(level, dtype=float) + np.asarray(slope, dtype=float) * parameters.start_delay * 1e9)


def settled(parameters, final, start=0.0):
    """The output read after settle_time, from start (default the reset at 0 V) toward final, slewing then settling."""
    final = np.asarray(final, dtype=float)
    step = final - np.asarray(start, dtype=float)
    linear_range = parameters.slew_rate * parameters.tau
    ratio = np.abs(step) / linear_range
    # Take z = log(sinh|x| * exp(-t / tau)) in logs, as sinh overflows past |x| = 710
    safe = np.where(ratio > 0, ratio, 1.0)
    exponent = safe - math.log(2) + np.log(-np.expm1(-2 * safe)) - parameters.settle_time / parameters.tau
    # Take asinh(exp(z)) on each side of z = 0 without overflow
    above = np.maximum(exponent, 0.0)
    below = np.minimum(exponent, 0.0)
    remaining = np.where(exponent > 0, above + np.log1p(np.sqrt(1 + np.exp(-2 * above))), np.arcsinh(np.exp(below)))
    return final - np.sign(step) * linear_range * np.where(ratio > 0, remaining, 0.0)


def held_samples(parameters, count, cycles, amplitude, phase=0.0, seed=1, noisy=True):
    """The model's record of a coherent tone of amplitude V peak at cycles / count of the clock."""
    if count < 8 or not 0 < cycles < count / 2:
        raise MeasureError(f"a record of {count} samples needs count >= 8 and 0 < cycles < {count / 2:g}, it has cycles {cycles}")
    random = np.random.default_rng(seed)
    # Draw the sampling instants
    instants = np.arange(count) / parameters.clock
    if noisy:
        instants = instants + random.normal(0.0, parameters.jitter, count)
    # Take the tone's level and slope there
    angular = 2 * math.pi * cycles / count * parameters.clock
    level = amplitude * np.sin(angular * instants + phase)
    slope = amplitude * angular * np.cos(angular * instants + phase) * 1e-9
    # Hold, settle and add the noise
    held = settled(parameters, final_value(parameters, level, slope), start_value(parameters, level, slope))
    if noisy:
        held = held + random.normal(0.0, parameters.noise * abs(parameters.gain), count)
    return held


def quantize(values, bits=7, full_scale=0.6):
    """Ideal mid-rise quantizer over +-full_scale / 2: the centre of each code, the end codes clipped."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("the quantizer's input holds a NaN or infinite value")
    step = full_scale / 2 ** bits
    code = np.clip(np.floor(values / step), -2 ** (bits - 1), 2 ** (bits - 1) - 1)
    return (code + 0.5) * step


def figures(parameters, seed=1):
    """SFDR of the noiseless 128-point tone; SFDR and SNDR of the 4096-point tone, noisy and quantized to 7 bits."""
    short = held_samples(parameters, SHORT_COUNT, SHORT_BIN, PEAK, noisy=False)
    long = held_samples(parameters, LONG_COUNT, LONG_BIN, PEAK, seed=seed, noisy=True)
    quantized = quantize(long)
    tone = sfdr(short, SHORT_BIN)
    return {
        "sfdr_db": tone["sfdr_db"],
        "hd2_db": tone["hd2_db"],
        "hd3_db": tone["hd3_db"],
        "sfdr_4096_db": sfdr(quantized, LONG_BIN)["sfdr_db"],
        "sndr_db": sndr(quantized, LONG_BIN),
        "sndr_unquantized_db": sndr(long, LONG_BIN),
    }


def sweep_frequency(parameters, bins, count=4096, seed=1):
    """[(frequency Hz, SFDR dB)] of the noiseless, unquantized 0.6 Vpp tone at each bin."""
    return [(tone_bin / count * parameters.clock,
             sfdr(held_samples(parameters, count, tone_bin, PEAK, seed=seed, noisy=False), tone_bin)["sfdr_db"])
            for tone_bin in bins]


def main(argv=None):
    parser = CommandLine(prog="model", description="Print Trecho's figures from the behavioural model, one `name = number` a line.")
    parser.add_argument("--parameters", required=True, help="JSON file of the Parameters fields, pedestal as [i, j, value] triples")
    parser.add_argument("--seed", type=int, default=1, help="seed of the noise and jitter draws")

    def work():
        args = parser.parse_args(argv)
        path = Path(args.parameters)
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        print(f"model: reading {path}", file=sys.stderr)
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise MeasureError(f"{path} cannot be read ({error.strerror})") from None
        parameters = Parameters.from_json(text)
        print(f"model: figures of the 128- and 4096-point tones, seed {args.seed}", file=sys.stderr)
        for name, value in figures(parameters, args.seed).items():
            print(f"{name} = {value:.6g}")

    return command("model", work)


if __name__ == "__main__":
    sys.exit(main())
