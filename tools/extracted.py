#!/usr/bin/env python3
"""Writes the netlist that signoff simulates for a drawn RF block.

Magic extracts a multi-finger transistor as one device per finger. The kit's RF model
(rfmode = 1) is fitted to the whole multi-finger device, whose gate resistance and
capacitance depend on the finger count, and finger by finger it runs with the wrong values
and takes minutes per analysis. Each schematic transistor is therefore rebuilt from its
extracted fingers (total width, finger count and junction areas from the layout) with the
schematic's rfmode, while every other line, the wiring capacitance among them, is kept.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
WIDTH_TOLERANCE = 0.01


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"'{text}' is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"'{text}' has an unknown scale")
    return float(match.group(1)) * scale[suffix]


def joined_lines(path):
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def transistor(fields):
    """Name, nets, model and parameters of an instance line, or None for anything else."""
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    parameters = {}
    for item in fields[6:]:
        name, equals, text = item.partition("=")
        if not equals:
            raise NetlistError(f"'{item}' in {fields[0]} is not name=value")
        parameters[name.lower()] = text
    return fields[0], fields[1:5], fields[5], parameters


def subcircuit(path, cell):
    """The lines of one subcircuit, from its .subckt line to its .ends."""
    lines = joined_lines(path)
    start = next((index for index, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise NetlistError(f"{path}: no subcircuit {cell}")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise NetlistError(f"{path}: subcircuit {cell} has no .ends")
    return lines[start:end + 1]


def key(nets, model, parameters):
    drain, gate, source, bulk = nets
    return model, gate, bulk, frozenset((drain, source)), round(value(parameters["l"]) * 1e9)


def rebuild(schematic_path, extracted_path, cell):
    schematic = {}
    for line in subcircuit(schematic_path, cell)[1:-1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        device = transistor(fields)
        if device:
            name, nets, model, parameters = device
            identity = key(nets, model, parameters)
            if identity in schematic:
                raise NetlistError(f"{name} and {schematic[identity][0]} are parallel, so fingers can't be assigned")
            schematic[identity] = device

    lines = subcircuit(extracted_path, cell)
    fingers = {identity: [] for identity in schematic}
    kept = [lines[0]]
    for line in lines[1:-1]:
        fields = line.split()
        device = transistor(fields) if fields else None
        if not device:
            kept.append(line)
            continue
        identity = key(device[1], device[2], device[3])
        if identity not in fingers:
            raise NetlistError(f"{extracted_path}: {device[0]} on {' '.join(device[1])} has no schematic device")
        fingers[identity].append(device)

    rebuilt = []
    for identity, (name, nets, model, parameters) in schematic.items():
        found = fingers[identity]
        if not found:
            raise NetlistError(f"{extracted_path}: no finger of {name}")
        drain, gate, source, bulk = nets
        width = sum(value(finger[3]["w"]) for finger in found)
        if abs(width / value(parameters["w"]) - 1) > WIDTH_TOLERANCE:
            raise NetlistError(f"{name}: {width * 1e6:.4g} um of fingers, {parameters['w']} in the schematic")
        if len(found) != int(parameters.get("ng", "1")):
            raise NetlistError(f"{name}: {len(found)} fingers, ng={parameters.get('ng', '1')} in the schematic")

        # a finger drawn the other way round brings its drain area to the source side
        areas = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for _, finger_nets, _, finger in found:
            same = finger_nets[0] == drain
            areas["ad"] += value(finger["ad" if same else "as"])
            areas["as"] += value(finger["as" if same else "ad"])
            areas["pd"] += value(finger["pd" if same else "ps"])
            areas["ps"] += value(finger["ps" if same else "pd"])
        # pre_layout stays 1: its longer overlap adds 35 fF to m1's cgd, against 3 fF of
        # gate-to-strip fringe that magic extracts, so dropping it reads about 0.5 dB low on nf
        rebuilt.append(f"{name} {drain} {gate} {source} {bulk} {model} w={width * 1e6:.6g}u "
                       f"l={parameters['l']} ng={len(found)} ad={areas['ad']:.6g} as={areas['as']:.6g} "
                       f"pd={areas['pd']:.6g} ps={areas['ps']:.6g} pre_layout=1 "
                       f"rfmode={parameters.get('rfmode', '0')}")

    return [f"* {cell}, from the extraction by tools/extracted.py: fingers joined into the "
            "schematic's devices, wiring capacitance kept"] + kept[:1] + rebuilt + kept[1:] + [lines[-1]]


def main(argv):
    if len(argv) != 5:
        print("usage: extracted.py CELL SCHEMATIC EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    cell, schematic, extracted, output = argv[1:]
    try:
        for path in (schematic, extracted):
            if not Path(path).is_file():
                raise NetlistError(f"{path}: missing")
        lines = rebuild(schematic, extracted, cell)
    except NetlistError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
