"""The model's command bench.

Run by sign-off once at each corner (bench `model` in signoff/trecho.toml), from the project root,
with SIGNOFF_HEADER (the corner's models, options, temperature and vdd), SIGNOFF_NETLIST (the
cells, the core extracted) and SIGNOFF_DIR (the run folder) set. At that corner it

1. runs the block benches that set the model's parameters, each in a folder of its own:
   levels (benches/model/levels.sp: offset, gain, pedestal polynomial, slewing and settling),
   noise (benches/noise.sp: input-referred noise) and jitter (benches/model/jitter.sp: aperture
   jitter of the p1e edge);
2. takes the transistors' 128-sample tone (benches/sfdr.sp, the deck of row sfdr), which the
   parameters never see;
3. prints the model's figures and its SFDR against the transistors' as `name = number`.

With --tone it is bench `sfdr` instead: it takes the same tone and prints row sfdr's figures as the
post `measure.post sfdr --skip 8 --count 128` reads them, with the record's tran.txt in the run
folder. Both benches compose the tone's deck alike, and the deck's text with its header's and cells'
contents keys one shared run under build/tone/: whichever bench comes first at a corner simulates,
and the other waits for it and reads its record, so the circuit's longest transient runs once.

It writes parameters.json (the model's parameters at this corner) beside them. Any ngspice error,
missing output or measurement failure ends it with exit status 1 and a line starting "model:".
"""

import fcntl
import hashlib
import json
import math
import os
from pathlib import Path
import re
import shutil
import subprocess
import sys

from measure import MeasureError, command
from measure.clock import jitter
from measure.post import run as post_run, tone_record
from measure.spectrum import sfdr
from measure.wave import Transient, find_holds
from model.parameters import from_levels
from model.trecho_model import CLOCK, Parameters, figures

ROOT = Path(__file__).resolve().parent.parent
TONE_SKIP, TONE_COUNT, TONE_BIN = 8, 128, 63          # as row sfdr's post reads its record
ERROR_LINE = re.compile(r"^.*(\berror\b|simulation\(s\) aborted|timestep too small|singular matrix).*$", re.I | re.M)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", re.M)


def say(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def environment():
    """The run folder, header and netlist that sign-off hands the command."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run this through signoff")
    folder, header, netlist = (Path(os.environ[name]) for name in names[:3])
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def defined(netlist):
    """Names of the subcircuits that the netlist defines."""
    return {words[1].lower() for words in (line.split() for line in netlist.read_text(errors="replace").splitlines())
            if len(words) > 1 and words[0].lower() == ".subckt"}


def inlined(path, cells, seen):
    """A file with its includes written out, each file once, the netlist's cells left out.

    The netlist holds the cells at this corner (the core extracted), so a schematic subcircuit of
    the same name from spice/ must not stand beside it; the other subcircuits there (the core's
    children, which bench-only copies use) stay.
    """
    path = path.resolve()
    if path in seen:
        return []
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    seen.add(path)
    out, skipping = [], None
    for line in path.read_text().splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if skipping:
            if keyword == ".ends":
                skipping = None
            continue
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in cells:
            skipping = words[1]
            continue
        if keyword == ".include" and len(words) == 2:
            out += inlined(path.parent / words[1], cells, seen)
            continue
        out.append(line)
    return out


def deck_text(deck, header, netlist):
    """The deck with the corner's header and cells after its title, and its own includes written out."""
    title, *body = inlined(deck, defined(netlist), set())
    return "\n".join([title, f".include {header}", f".include {netlist}", *body]) + "\n"


def simulate(name, deck, folder, header, netlist):
    """Run one deck in folder/name; return the folder and the log's text."""
    place = folder / name
    place.mkdir(parents=True, exist_ok=True)
    (place / "run.sp").write_text(deck_text(deck, header, netlist))
    say(f"running {deck.name} in {place}")
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT)
    text = (place / "run.log").read_text(errors="replace")
    found = ERROR_LINE.search(text)
    if done.returncode != 0 or found:
        reason = found.group(0).strip() if found else f"exit status {done.returncode}"
        raise MeasureError(f"{name}: ngspice failed ({reason}); see {place / 'run.log'}")
    return place, text


def tone_key(deck, header, netlist):
    """A hash of the tone's deck as simulated: its text with the header's and the cells' contents.

    Comment lines do not count, since sign-off names the bench in its cells file's first line."""
    text = deck_text(deck, header, netlist)
    parts = [text] + [Path(path).read_text(errors="replace") for path in (header, netlist)]
    kept = "\n".join(line for part in parts for line in part.splitlines()
                     if not line.startswith("*") and not line.startswith(".include "))
    return hashlib.sha256(kept.encode()).hexdigest()[:20]


def shared_tone(folder, header, netlist):
    """The tone's run folder, simulated here or taken from the bench that ran it first at this corner.

    The shared runs live in $TRECHO_TONE_STORE, build/tone unless set."""
    deck = ROOT / "benches" / "sfdr.sp"
    store = Path(os.environ.get("TRECHO_TONE_STORE") or ROOT / "build" / "tone")
    store.mkdir(parents=True, exist_ok=True)
    key = tone_key(deck, header, netlist)
    with open(store / f"{key}.lock", "w") as lock:
        # Wait while another bench runs the same deck
        fcntl.flock(lock, fcntl.LOCK_EX)
        place = store / key
        if (place / "done").is_file():
            say(f"tone taken from {place}, run by the bench that came first")
            return place
        shutil.rmtree(place, ignore_errors=True)
        simulated, _ = simulate("tone", deck, folder, header, netlist)
        shutil.copytree(simulated, place)
        (place / "done").write_text("complete\n")
        return place


def printed(text, name, what):
    """The last `name = number` that a deck printed."""
    values = [value for key, value in VALUE_LINE.findall(text) if key == name]
    if not values:
        raise MeasureError(f"{what} printed no {name}")
    value = float(values[-1])
    if not math.isfinite(value):
        raise MeasureError(f"{what} printed {name} = {values[-1]}")
    return value


def difference(model_db, transistor_db):
    """|model - transistors|, in dB."""
    return abs(model_db - transistor_db)


def transistor_tone(place, vdd):
    """SFDR of the transistors' record, read as row sfdr's post reads it."""
    wave = Transient.read(place / "tran.txt")
    return sfdr(tone_record(wave, find_holds(wave, vdd), TONE_SKIP, TONE_COUNT), TONE_BIN)


def run():
    folder, header, netlist, vdd = environment()
    benches = ROOT / "benches"

    # Set the parameters from the block benches
    place, _ = simulate("levels", benches / "model" / "levels.sp", folder, header, netlist)
    found, residual = from_levels(Transient.read(place / "tran.txt"), vdd)
    say(f"level bench fitted with an rms residual of {residual * 1e6:.1f} uV at the read instant")
    _, text = simulate("noise", benches / "noise.sp", folder, header, netlist)
    noise = printed(text, "vn_in_uv", "the noise bench") * 1e-6
    _, text = simulate("jitter", benches / "model" / "jitter.sp", folder, header, netlist)
    aperture = jitter(text)["jitter_fs"] * 1e-15
    say(f"noise {noise * 1e6:.1f} uV rms input-referred, aperture jitter {aperture * 1e15:.1f} fs rms")
    parameters = Parameters(noise=noise, jitter=aperture, clock=CLOCK, **found)
    (folder / "parameters.json").write_text(parameters.to_json())
    say(f"parameters: {parameters}")

    # Run the model
    model = figures(parameters)

    # Take the transistors' tone
    place = shared_tone(folder, header, netlist)
    transistors = transistor_tone(place, vdd)

    # Print the figures
    results = {
        "sfdr_delta_db": difference(model["sfdr_db"], transistors["sfdr_db"]),
        "sndr_db": model["sndr_db"],
        "model_sfdr_db": model["sfdr_db"],
        "transistor_sfdr_db": transistors["sfdr_db"],
        "model_hd2_db": model["hd2_db"],
        "transistor_hd2_db": transistors["hd2_db"],
        "model_hd3_db": model["hd3_db"],
        "transistor_hd3_db": transistors["hd3_db"],
        "model_sfdr_4096_db": model["sfdr_4096_db"],
        "fit_rms_uv": residual * 1e6,
        "model_sndr_unquantized_db": model["sndr_unquantized_db"],
    }
    (folder / "figures.json").write_text(json.dumps(results, indent=1) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


def tone():
    """Bench sfdr: the shared tone's record into the run folder, and row sfdr's figures."""
    folder, header, netlist, vdd = environment()
    place = shared_tone(folder, header, netlist)
    shutil.copyfile(place / "tran.txt", folder / "tran.txt")
    found = post_run(["sfdr", "--dir", str(folder), "--vdd", f"{vdd!r}", "--skip", str(TONE_SKIP),
                      "--count", str(TONE_COUNT), "--bin", str(TONE_BIN)])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


def main(argv=()):
    argv = list(argv)
    if argv == ["--tone"]:
        return command("model", tone)
    if argv:
        print(f"model: unknown arguments {' '.join(argv)} (only --tone)", file=sys.stderr)
        return 1
    return command("model", run)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
