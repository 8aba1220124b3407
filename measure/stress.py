"""Largest voltage across two terminals of any device, over a window of one transient.

The deck writes, after its transient, the expanded netlist with `listing expand > listing.txt` and
every vector with `write stress.raw`.

The listing (ngspice 45, batch mode) begins with a tab and the deck's title, then one card a line,
each as "   NNN : card" with the card's line number in the deck. Subcircuits are expanded: the kit's
sg13_lv_nmos and sg13_lv_pmos are N cards of PSP103 OSDI models, such as
`n.xs.xmn.nsg13_lv_nmos a gs sb 0 xs.xmn:sg13g2_lv_nmos_psp w=...`, and each instance has
its own copies of the kit's `.model` cards, whose `type=+1` or `type=-1` tells n from p (the
kit's ESD clamp nmoscl_2 is an N card named nsg13_lv_pmos with an n-type model, so the name cannot
tell). The kit's cap_cmim becomes a 55 mOhm resistor to an inner node and one C card, whose nodes
are the plates: `c.xs.xcb.c1 xs.xcb.1 xs.bp cmim_core ...`. ngspice cuts a listing line at 4096
characters (the kit's model cards are longer); the fields read here come first on a line.

The raw file is ngspice's binary format: header lines (Title, Date, Command, Plotname, Flags,
No. Variables, No. Points, Variables with one line a vector, Binary:), then the points, each point
every vector as a little-endian float64, time first. Node 0 (gnd) is 0 V.

For each MOS device, its figure is the largest over the window of |Vgd|, |Vgs|, |Vds|, and |Vgb|
only at time points where the channel is not inverted: an NMOS gate not above the lower of drain
and source, a PMOS gate not below the higher. For a capacitor of the kit (a C card that names a
model of kind c, such as cmim_core), the largest |V1 - V2|. A C card with a bare value is an
extracted wire coupling or a bench's load, not a device, and does not count. Resistors and
every other element do not count; an OSDI device of another kind than PSP103 or r3_cmc (the kit's
resistors) fails, so that no new kind of device drops out unseen.
"""

from dataclasses import dataclass
from pathlib import Path
import re

import numpy as np

from measure import MeasureError

GROUND = ("0", "gnd")
MOS_PAIRS = ("gate-drain", "gate-source", "drain-source", "gate-bulk")
PAIRS = {"nmos": MOS_PAIRS, "pmos": MOS_PAIRS, "capacitor": ("plates",)}
MOS_KINDS = ("psp103va", "pspnqs103va")
RESISTOR_KINDS = ("r3_cmc",)
RAW_FIELDS = ("Title", "Date", "Command", "Plotname", "Flags", "No. Variables", "No. Points")
CHUNK_BYTES = 1 << 26  # the window is read this much at a time, so a whole-IP file need not fit in memory

CARD = re.compile(r"\s*\d+ : (.*)")
MODEL_TYPE = re.compile(r"\btype\s*=\s*([+-]?\d+)")


@dataclass(frozen=True)
class Device:
    """A device as the listing names it: kind nmos, pmos or capacitor; nodes (drain, gate, source, bulk) or the plates."""

    name: str
    kind: str
    nodes: tuple

    @property
    def path(self):
        """The instance path: the name without ngspice's letter in front (xs.xmn.nsg13_lv_nmos)."""
        return self.name[2:] if self.name[1:2] == "." else self.name


@dataclass(frozen=True)
class Stress:
    """A device's largest voltage (V), across which pair of terminals, and when (s)."""

    device: str
    value: float
    pair: str
    time: float


@dataclass(frozen=True)
class Raw:
    """A binary raw file: its time points, the column of each node, and the points (read on demand)."""

    path: Path
    time: np.ndarray
    nodes: dict
    data: np.ndarray


def _mos_kind(path, number, name, model, models):
    """nmos or pmos from the model card's type, None for a resistor; fails for any other kind."""
    kind, text = models[model]
    if kind in RESISTOR_KINDS:
        return None
    if kind not in MOS_KINDS:
        raise MeasureError(f"{path}:{number}: {name} is an OSDI device of kind {kind}, not PSP103 or r3_cmc: not read")
    found = MODEL_TYPE.search(text)
    if not found or found.group(1) not in ("1", "+1", "-1"):
        raise MeasureError(f"{path}: the model {model} of {name} has no type=+1 or type=-1")
    return "pmos" if found.group(1) == "-1" else "nmos"


def read_listing(path):
    """[Device] of every MOS device and capacitor in the expanded listing, in its order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise MeasureError(f"{path} is empty")
    if not lines[0].startswith("\t"):
        raise MeasureError(f"{path}: the first line is not ngspice's title line (a tab, then the title)")
    # Sort the cards into models and elements
    models, elements = {}, []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        card = CARD.fullmatch(line)
        words = card.group(1).split() if card else []
        if not words:
            raise MeasureError(f"{path}:{number}: not a listing line: {line[:80]!r}")
        head = words[0].lower()
        if head == ".model":
            if len(words) < 3:
                raise MeasureError(f"{path}:{number}: a .model card without name and kind: {line[:80]!r}")
            models[words[1]] = (words[2].lower(), card.group(1))
        elif head[0] in "nmc":
            elements.append((number, words))
    # Read the devices
    devices, names = [], set()
    for number, words in elements:
        name, letter = words[0], words[0][0].lower()
        if name in names:
            raise MeasureError(f"{path}:{number}: {name} is listed twice")
        names.add(name)
        if letter == "m":
            raise MeasureError(f"{path}:{number}: {name} is a built-in MOSFET, not the kit's PSP103: not read")
        if letter == "c":
            if len(words) < 4:
                raise MeasureError(f"{path}:{number}: the capacitor {name} has no two plates and value")
            # Count the kit's capacitors only: a bare value is an extracted wire or a bench's load
            if words[3] in models and models[words[3]][0] == "c":
                devices.append(Device(name, "capacitor", tuple(words[1:3])))
            continue
        position = next((index for index, word in enumerate(words[1:], 1) if word in models), None)
        if position is None:
            raise MeasureError(f"{path}:{number}: {name} names no model that the listing defines")
        kind = _mos_kind(path, number, name, words[position], models)
        if kind is None:
            continue
        if position != 5:
            raise MeasureError(f"{path}:{number}: the MOS device {name} has {position - 1} nodes, not 4")
        devices.append(Device(name, kind, tuple(words[1:5])))
    return devices


def _raw_header(path, stream):
    """({field: text}, [(name, type)]) of the header, up to and with its Binary: line."""
    fields, variables = {}, None
    while True:
        line = stream.readline(65536)
        if not line:
            raise MeasureError(f"{path}: the header ends before its Binary: line")
        text = line.decode("latin-1").rstrip("\n")
        if text == "Binary:":
            break
        if text == "Values:":
            raise MeasureError(f"{path} is an ASCII raw file; the deck must write it in binary (ngspice's default)")
        name, colon, value = text.partition(":")
        if not colon or name not in RAW_FIELDS + ("Variables",):
            raise MeasureError(f"{path}: an unknown header line {text[:80]!r}")
        if name != "Variables":
            fields[name] = value.strip()
            continue
        # Read one line a vector: index, name, type
        count = _count(path, fields, "No. Variables")
        variables = []
        for index in range(count):
            words = stream.readline(65536).decode("latin-1").split()
            if len(words) != 3 or words[0] != str(index):
                raise MeasureError(f"{path}: vector {index} of {count} is not 'index name type': {words}")
            variables.append((words[1].lower(), words[2].lower()))
    if variables is None:
        raise MeasureError(f"{path}: the header has no Variables")
    return fields, variables


def _count(path, fields, name):
    """The header's count under name, at least 1."""
    text = fields.get(name)
    if text is None or not text.isdigit() or int(text) < 1:
        raise MeasureError(f"{path}: the header's {name} is {text!r}, not a count")
    return int(text)


def read_raw(path):
    """The Raw of a binary raw file of real data, such as ngspice's `write` of a transient."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open("rb") as stream:
        fields, variables = _raw_header(path, stream)
        start = stream.tell()
    # Check the header against the data
    if fields.get("Flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: Flags is {fields.get('Flags')!r}, not real")
    points = _count(path, fields, "No. Points")
    if variables[0] != ("time", "time"):
        raise MeasureError(f"{path}: the first vector is {variables[0][0]}, not time: not a transient")
    size = path.stat().st_size - start
    if size != points * len(variables) * 8:
        raise MeasureError(f"{path}: {size} bytes of data for {points} points of {len(variables)} vectors "
                           f"({'short' if size < points * len(variables) * 8 else 'more than one plot'})")
    data = np.memmap(path, dtype="<f8", mode="r", offset=start, shape=(points, len(variables)))
    time = np.array(data[:, 0])
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: the time vector is not finite and in order")
    # Name the node of each voltage
    nodes = {}
    for column, (name, kind) in enumerate(variables[1:], 1):
        if kind == "voltage":
            nodes[name[2:-1] if name.startswith("v(") and name.endswith(")") else name] = column
    return Raw(path, time, nodes, data)


def _pairs(kind, terminals):
    """Each pair's |voltage| as (points, pairs, devices); a gate-bulk pair while inverted is -inf."""
    if kind == "capacitor":
        first, second = terminals
        return np.abs(first - second)[:, None, :]
    drain, gate, source, bulk = terminals
    if kind == "nmos":
        off = gate <= np.minimum(drain, source)
    else:
        off = gate >= np.maximum(drain, source)
    gate_bulk = np.where(off, np.abs(gate - bulk), -np.inf)
    return np.stack([np.abs(gate - drain), np.abs(gate - source), np.abs(drain - source), gate_bulk], axis=1)


def _window(raw, start, stop):
    """The first and past-the-last rows of the time points from start to stop (s; None: the end)."""
    if stop is not None and stop < start:
        raise MeasureError(f"the window ends ({stop:g} s) before it begins ({start:g} s)")
    first = int(np.searchsorted(raw.time, start, "left"))
    last = len(raw.time) if stop is None else int(np.searchsorted(raw.time, stop, "right"))
    if last <= first:
        end = "the end" if stop is None else f"{stop:g} s"
        raise MeasureError(f"{raw.path}: no time point from {start:g} s to {end} "
                           f"(the run is {raw.time[0]:g} to {raw.time[-1]:g} s)")
    return first, last


def _column(raw, device, node):
    """The raw file's column of a node of the device; None for ground."""
    if node.lower() in GROUND:
        return None
    if node.lower() not in raw.nodes:
        raise MeasureError(f"{raw.path}: node {node} of {device.name} is not in the raw file")
    return raw.nodes[node.lower()]


def largest(devices, raw, start, stop=None):
    """([Stress] of each device in the order given, time points read) over the points from start to stop (s).

    stop None is the end of the run. Among equal values, the earliest time point, then the first
    pair of gate-drain, gate-source, drain-source, gate-bulk, is kept.
    """
    first, last = _window(raw, start, stop)
    # Map each terminal to a column of the block read; ground is the block's last column, of zeros
    columns = [[_column(raw, device, node) for node in device.nodes] for device in devices]
    used = sorted({column for terminals in columns for column in terminals if column is not None})
    position = {column: index for index, column in enumerate(used)}
    groups = {}
    for index, (device, terminals) in enumerate(zip(devices, columns)):
        groups.setdefault(device.kind, ([], []))
        groups[device.kind][0].append(index)
        groups[device.kind][1].append([len(used) if column is None else position[column] for column in terminals])
    groups = {kind: (members, np.array(terminals).T) for kind, (members, terminals) in groups.items()}
    best = {kind: (np.full(len(members), -np.inf), np.zeros(len(members), int), np.zeros(len(members), int))
            for kind, (members, _) in groups.items()}
    # Read the window a block of rows at a time
    rows = max(1, CHUNK_BYTES // (8 * (raw.data.shape[1] + 4 * len(devices))))
    for begin in range(first, last, rows):
        end = min(begin + rows, last)
        block = np.zeros((end - begin, len(used) + 1))
        block[:, :-1] = raw.data[begin:end, used]
        bad = ~np.isfinite(block)
        if bad.any():
            row, column = np.argwhere(bad)[0]
            node = next(name for name, index in raw.nodes.items() if index == used[column])
            raise MeasureError(f"{raw.path}: node {node} is {block[row, column]} at {raw.time[begin + row]:g} s")
        for kind, (members, terminals) in groups.items():
            values = _pairs(kind, [block[:, terminal] for terminal in terminals])
            pairs = values.shape[1]
            flat = values.reshape(-1, len(members))
            index = np.argmax(flat, axis=0)
            found = flat[index, np.arange(len(members))]
            value, pair, row = best[kind]
            better = found > value
            value[better] = found[better]
            pair[better] = index[better] % pairs
            row[better] = begin + index[better] // pairs
    # Gather the devices back in their order
    found = [None] * len(devices)
    for kind, (members, _) in groups.items():
        value, pair, row = best[kind]
        for slot, index in enumerate(members):
            found[index] = Stress(devices[index].name, float(value[slot]), PAIRS[kind][pair[slot]], float(raw.time[row[slot]]))
    return found, last - first


def counted_devices(listing, prefixes=()):
    """([Device] under the prefixes, in listing order; devices in the listing).

    A prefix matches the start of a device's instance path (xs.xmn.nsg13_lv_nmos) or of its name
    (n.xs.xmn.nsg13_lv_nmos); no prefix counts every device.
    """
    devices = read_listing(listing)
    counted = [device for device in devices if not prefixes or device.path.startswith(tuple(prefixes))
               or device.name.startswith(tuple(prefixes))]
    if not counted:
        where = f"under {', '.join(prefixes)}" if prefixes else "at all"
        raise MeasureError(f"{listing}: no MOS device or capacitor {where}")
    return counted, len(devices)


def device_stress(listing, raw, start, stop=None, prefixes=()):
    """([Stress] of each device under the prefixes, in listing order; devices in the listing; time points read)."""
    counted, listed = counted_devices(listing, prefixes)
    found, points = largest(counted, read_raw(raw), start, stop)
    return found, listed, points


def worst(found):
    """The Stress of the largest value; the first in the list among equals."""
    return max(found, key=lambda item: item.value)


def over(found, level):
    """[Stress] of every device over level (V), worst first; equals keep their order."""
    return sorted((item for item in found if item.value > level), key=lambda item: -item.value)
