"""Vds - Vdsat of every amplifier, CMFB and bias device, from ngspice's `show` table.

The headroom bench writes `show all : vds vdss > devices.txt` at the hold operating point. ngspice
prints blocks of columns: a title line (the device type), a `device` row naming up to a few
instances (names cut to 21 characters), a `model` row, then one row a quantity. Only PSP103 (MOS)
blocks are read; a block whose rows do not line up with its names, or a MOS device without both
quantities, fails.

margin = |vds| - |vdss| for each device whose instance path starts with one of the prefixes asked
for (the bench's amplifier, CMFB and bias instances).
"""

from pathlib import Path

from measure import MeasureError


def read_show(path, kind="PSP103"):
    """{device name: {quantity: text}} of the blocks of a `show` table whose title names the kind.

    The kit's MOS devices are PSP103 models loaded with OSDI; resistors and capacitors have blocks
    of their own with other titles.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise MeasureError(f"{path} is empty")
    devices = {}
    for block in text.split("\n\n"):
        rows = [line.split() for line in block.splitlines() if line.strip()]
        start = next((index for index, row in enumerate(rows) if row[0] == "device"), None)
        if start is None:
            continue
        if not any(kind in " ".join(row) for row in rows[:start]):
            continue  # the title lines before the device row name the type ("Capacitor: Fixed capacitor")
        names = rows[start][1:]
        for row in rows[start + 1:]:
            if row[0] == "model":
                continue
            if len(row) != len(names) + 1:
                raise MeasureError(f"{path}: the row {row[0]} has {len(row) - 1} values for {len(names)} devices")
            for name, value in zip(names, row[1:]):
                devices.setdefault(name, {})[row[0]] = value
    return devices


def margins(path, prefixes):
    """{device: margin in V} for the MOS devices under the prefixes."""
    found = {}
    for name, values in read_show(path).items():
        if not name.startswith(tuple(prefixes)):
            continue
        if "vds" not in values or "vdss" not in values:
            raise MeasureError(f"{path}: {name} has no vds or vdss")
        try:
            vds, vdss = float(values["vds"]), float(values["vdss"])
        except ValueError:
            raise MeasureError(f"{path}: {name} has vds {values['vds']!r}, vdss {values['vdss']!r}") from None
        found[name] = abs(vds) - abs(vdss)
    if not found:
        raise MeasureError(f"{path}: no MOS device under {', '.join(prefixes)}")
    return found


def headroom(path, prefixes):
    """min_margin_mv (the least margin), devices (how many were read), and the worst device's name."""
    found = margins(path, prefixes)
    worst = min(found, key=found.get)
    return {"min_margin_mv": found[worst] * 1e3, "devices": len(found)}, worst
