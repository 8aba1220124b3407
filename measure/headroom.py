"""Vds - Vdsat of every amplifier, CMFB and bias device, from ngspice's `show` table.

The headroom bench writes `show all : vds vdss > devices.txt` at the hold operating point, and the
same table at the swung points (outputs at +-0.3 V differential) to further files. ngspice prints
blocks of columns: a title line (the device type), a `device` row naming up to a few instances
(names cut to 21 characters), a `model` row, then one row a quantity. Only PSP103 (MOS) blocks are
read; a block whose rows do not line up with its names, or a MOS device without both quantities,
fails.

margin = |vds| - |vdss| for each device whose instance path starts with one of the prefixes asked
for (the bench's amplifier, CMFB and bias instances). The cut can give several devices one name
(the input pair's n.xh.xcore.xa1.xmp1a0 stands for xmp1a00 to xmp1a09): such a name keeps the
least margin of its devices.
"""

import math
from pathlib import Path

from measure import MeasureError


def read_show(path, kind="PSP103"):
    """[(device name, {quantity: text})], a pair per column, of the blocks whose title names the kind.

    The kit's MOS devices are PSP103 models loaded with OSDI; resistors and capacitors have blocks
    of their own with other titles.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    devices = []
    for block in text.split("\n\n"):
        rows = [line.split() for line in block.splitlines() if line.strip()]
        start = next((index for index, row in enumerate(rows) if row[0] == "device"), None)
        if start is None:
            continue
        if not any(kind in " ".join(row) for row in rows[:start]):
            continue  # the title lines before the device row name the type ("Capacitor: Fixed capacitor")
        columns = [(name, {}) for name in rows[start][1:]]
        for row in rows[start + 1:]:
            if row[0] == "model":
                continue
            if len(row) != len(columns) + 1:
                raise MeasureError(f"{path}: the row {row[0]} has {len(row) - 1} values for {len(columns)} devices")
            for (_, values), value in zip(columns, row[1:]):
                values[row[0]] = value
        devices += columns
    return devices


def device_margins(path, prefixes):
    """[(device, margin in V)] for each MOS device under the prefixes, in table order."""
    found = []
    for name, values in read_show(path):
        if not name.startswith(tuple(prefixes)):
            continue
        if "vds" not in values or "vdss" not in values:
            raise MeasureError(f"{path}: {name} has no vds or vdss")
        try:
            vds, vdss = float(values["vds"]), float(values["vdss"])
        except ValueError:
            vds = vdss = math.nan
        # refuse text and NaN alike
        if not (math.isfinite(vds) and math.isfinite(vdss)):
            raise MeasureError(f"{path}: {name} has vds {values['vds']!r}, vdss {values['vdss']!r}")
        found.append((name, abs(vds) - abs(vdss)))
    if not found:
        raise MeasureError(f"{path}: no MOS device under {', '.join(prefixes)}")
    return found


def margins(path, prefixes):
    """{device: margin in V} for the MOS devices under the prefixes; a shared name keeps its least."""
    found = {}
    for name, margin in device_margins(path, prefixes):
        found[name] = min(margin, found.get(name, margin))
    return found


def headroom(path, prefixes):
    """min_margin_mv (the least margin), devices (how many names were read), and the worst device's name."""
    found = margins(path, prefixes)
    worst = min(found, key=found.get)
    return {"min_margin_mv": found[worst] * 1e3, "devices": len(found)}, worst


def under(path, prefixes, limit):
    """[(device, margin in V, devices under the name)] of every name whose margin is under limit (V), least first."""
    least, shared = {}, {}
    for name, margin in device_margins(path, prefixes):
        least[name] = min(margin, least.get(name, margin))
        shared[name] = shared.get(name, 0) + 1
    low = [(name, margin, shared[name]) for name, margin in least.items() if margin < limit]
    return sorted(low, key=lambda item: (item[1], item[0]))


def stack(points, prefixes):
    """The least margin of the stack's devices over the operating points.

    points is {label: show table}; every prefix must select at least one device in every table, so
    that a renamed device fails instead of dropping out. Returns {"stack_margin_mv": least}, the
    device and the point's label that set it, and {label: (device, margin in V)}, each point's least.
    """
    if not points:
        raise MeasureError("stack: no operating point given")
    least = {}
    for label, path in points.items():
        try:
            found = margins(path, prefixes)
        except MeasureError as error:
            raise MeasureError(f"stack at {label}: {error}") from None
        for prefix in prefixes:
            if not any(name.startswith(prefix) for name in found):
                raise MeasureError(f"stack at {label}: {path} has no MOS device under {prefix}")
        worst = min(found, key=found.get)
        least[label] = (worst, found[worst])
    label = min(least, key=lambda point: least[point][1])
    device, margin = least[label]
    return {"stack_margin_mv": margin * 1e3}, device, label, least
