# Trecho core extraction with fingers merged

"""Give each schematic MOS instance of trecho_core its extracted fingers back as one device.

    python3 layout/merge_fingers.py EXTRACTED SCHEMATIC_FOLDER OUTPUT
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

TOP = "trecho_core"
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale letter (2.5u, 0.76p, 84)."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise MergeError(f"'{text}' is not a number")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def split_device(line):
    """Name, nodes, model and {parameter: text} of an X line."""
    words = line.split()
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    positional = [word for word in words if "=" not in word]
    return positional[0], positional[1:-1], positional[-1], parameters


def read_subcircuits(folder):
    """{name: (ports, [lines])} of every .subckt in the folder's .spice files."""
    subcircuits = {}
    for path in sorted(Path(folder).glob("*.spice")):
        current = None
        for line in logical_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                current = words[1]
                subcircuits[current] = (words[2:], [])
            elif words[0].lower() == ".ends":
                current = None
            elif current and not words[0].startswith("."):
                subcircuits[current][1].append(line)
    if TOP not in subcircuits:
        raise MergeError(f"{folder} has no subcircuit {TOP}")
    return subcircuits


def schematic_instances(folder):
    """The MOS instances of trecho_core, one level down, with nets named as Magic names them."""
    subcircuits = read_subcircuits(folder)
    ports, lines = subcircuits[TOP]
    instances = []
    for line in lines:
        name, nodes, cell, _ = split_device(line)
        if cell not in subcircuits:
            continue
        child_ports, child_lines = subcircuits[cell]
        if len(child_ports) != len(nodes):
            raise MergeError(f"{name}: {len(nodes)} nodes for the {len(child_ports)} ports of {cell}")
        outer = dict(zip(child_ports, nodes))
        for child_line in child_lines:
            device, terminals, model, parameters = split_device(child_line)
            if model not in MOS_MODELS:
                continue
            nets = [outer.get(net, f"{name}_{net}").lower() for net in terminals]
            fingers = int(parameters.get("ng", "1"))
            instances.append({"name": f"{name}_{device}".lower(), "model": model, "nets": nets,
                              "l": value(parameters["l"]), "finger": value(parameters["w"]) / fingers,
                              "fingers": fingers})
    return instances


def key(model, nets, length, finger):
    """Fingers that may belong to one device: model, length, finger width, gate, bulk, source and drain."""
    drain, gate, source, bulk = nets
    return (model, round(length * 1e9), round(finger * 1e9), gate, bulk, tuple(sorted((drain, source))))


def merge(extracted, folder, output):
    """Write output: one device per schematic instance, widths, junction areas and perimeters summed,
    ng the finger count; separate instances stay separate (each keeps its own mismatch draw); every
    other line copied. Fails where a group's finger count differs from the schematic's."""
    instances = schematic_instances(folder)
    wanted = defaultdict(list)
    for instance in instances:
        wanted[key(instance["model"], instance["nets"], instance["l"], instance["finger"])].append(instance)

    lines = logical_lines(extracted)
    header = next((line for line in lines if line.lower().startswith(f".subckt {TOP} ")), None)
    if header is None:
        raise MergeError(f"{extracted} has no subcircuit {TOP}")
    found, kept = defaultdict(list), []
    for line in lines:
        if line.lower().startswith((".subckt", ".ends")):
            continue
        words = line.split()
        if words[0][0] in "Xx" and any(model in words for model in MOS_MODELS):
            name, nets, model, parameters = split_device(line)
            if len({net.lower() for net in nets[:3]}) == 1:
                kept.append(line)  # a drawn dummy, gate, drain and source on one net: no schematic instance
                continue
            found[key(model, [net.lower() for net in nets], value(parameters["l"]), value(parameters["w"]))].append(
                (nets, parameters))
        else:
            kept.append(line)

    if set(found) != set(wanted):
        missing = sorted(set(wanted) - set(found), key=str)[:3]
        extra = sorted(set(found) - set(wanted), key=str)[:3]
        raise MergeError(f"groups differ: in the schematic only {missing}, in the extraction only {extra}")
    devices = []
    for group, owners in wanted.items():
        fingers = found[group]
        if len(fingers) != sum(owner["fingers"] for owner in owners):
            raise MergeError(f"group {group}: {len(fingers)} extracted fingers for "
                             f"{sum(owner['fingers'] for owner in owners)} in the schematic")
        start = 0
        for owner in owners:
            mine, start = fingers[start:start + owner["fingers"]], start + owner["fingers"]
            drain, gate, source, bulk = owner["nets"]
            totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0, "w": 0.0}
            for nets, parameters in mine:
                flipped = nets[0].lower() != drain
                totals["ad"] += value(parameters["as" if flipped else "ad"])
                totals["as"] += value(parameters["ad" if flipped else "as"])
                totals["pd"] += value(parameters["ps" if flipped else "pd"])
                totals["ps"] += value(parameters["pd" if flipped else "ps"])
                totals["w"] += value(parameters["w"])
            devices.append(f"X{owner['name']} {drain} {gate} {source} {bulk} {owner['model']} "
                           f"ad={totals['ad']:.6g} pd={totals['pd']:.6g} as={totals['as']:.6g} "
                           f"ps={totals['ps']:.6g} w={totals['w']:.6g} l={owner['l']:.6g} "
                           f"ng={owner['fingers']} pre_layout=0")

    text = [f"* {TOP}, extracted by Magic, fingers merged by layout/merge_fingers.py (generated)", header]
    text += devices + kept + [f".ends {TOP}"]
    Path(output).write_text("\n".join(text) + "\n")
    return len(instances), sum(len(fingers) for fingers in found.values())


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    extracted, folder, output = argv
    print(f"merge_fingers: reading {extracted} and the schematic in {folder}")
    try:
        devices, fingers = merge(extracted, folder, output)
    except (MergeError, OSError, KeyError, ValueError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    print(f"merge_fingers: {fingers} extracted fingers into {devices} devices; wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
