#!/usr/bin/env python3
"""Writes the netlist that signoff simulates for a drawn RF block.

Magic extracts a multi-finger transistor as one device per finger. The kit's RF model
(rfmode = 1) is fitted to the whole multi-finger device, whose gate resistance and
capacitance depend on the finger count, and finger by finger it runs with the wrong values
and takes minutes per analysis. Each schematic transistor is therefore rebuilt from its
extracted fingers (total width, finger count and junction areas from the layout) with the
schematic's rfmode, while every other line, the wiring capacitance among them, is kept.

A cell built of blocks (the assembly) is extracted flat, with a block's inner net n of
instance x named x_n. Its schematic is then flattened the same way, from the files given
after the cell's own; --rebuild names the blocks whose transistors are joined (the rf ones),
and the others keep Magic's fingers. Magic extracts no ESD diode, so the schematic's diodes
are written back into the netlist, on their nets; --bare writes the schematic without them,
for Magic's match.
"""

import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# kit subcircuits that Magic does not extract
UNEXTRACTED = ("diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv")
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


def definitions(paths):
    """Every subcircuit of the files: name to (ports, body lines)."""
    found = {}
    for path in paths:
        for line in joined_lines(path):
            fields = line.split()
            if len(fields) >= 2 and fields[0].lower() == ".subckt":
                name = fields[1].lower()
                if name in found:
                    raise NetlistError(f"{path}: subcircuit {name} is defined twice")
                found[name] = ([field for field in fields[2:] if "=" not in field], subcircuit(path, name)[1:-1])
    return found


def instance_target(fields):
    """The subcircuit an x line instantiates: its last field that is not name=value."""
    names = [field for field in fields[1:] if "=" not in field]
    return names[-1].lower() if names else None


def flattened(paths, cell):
    """The cell's device lines with the blocks expanded: instance x's inner net n becomes x_n and
    its device d becomes x_d, as in Magic's flat extraction."""
    found = definitions(paths)
    if cell not in found:
        raise NetlistError(f"{paths[0]}: no subcircuit {cell}")

    def expand(name, prefix, nets, depth):
        if depth > 8:
            raise NetlistError(f"{cell}: blocks nest deeper than 8")
        ports, body = found[name]
        lines = []
        for line in body:
            fields = line.split()
            if not fields or fields[0].startswith("*") or fields[0].startswith("."):
                continue
            target = instance_target(fields) if fields[0].lower().startswith("x") else None
            # nets are the fields before the last one that is not name=value (model or value)
            plain = [index for index, field in enumerate(fields) if index > 0 and "=" not in field]
            rename = [nets.get(field, f"{prefix}{field}") if index in plain[:-1] else field
                      for index, field in enumerate(fields) if index > 0]
            if target in found:
                inner_ports, _ = found[target]
                actual = [nets.get(fields[index], f"{prefix}{fields[index]}") for index in plain[:-1]]
                if len(actual) != len(inner_ports):
                    raise NetlistError(f"{fields[0]}: {len(actual)} nets for the {len(inner_ports)} ports of {target}")
                lines += expand(target, f"{prefix}{fields[0]}_", dict(zip(inner_ports, actual)), depth + 1)
            else:
                lines.append(" ".join([f"{prefix}{fields[0]}"] + rename))
        return lines

    ports, _ = found[cell]
    return expand(cell, "", {port: port for port in ports}, 0)


def key(nets, model, parameters):
    drain, gate, source, bulk = nets
    return model, gate, bulk, frozenset((drain, source)), round(value(parameters["l"]) * 1e9)


def rebuild(schematic_paths, extracted_path, cell, blocks=None):
    """The extracted cell with its transistors joined again. blocks, when given, names the
    instances whose transistors are joined; every other transistor keeps Magic's fingers."""
    if isinstance(schematic_paths, (str, Path)):
        schematic_paths = [schematic_paths]
    schematic, others, restored = {}, {}, []
    for line in flattened(schematic_paths, cell):
        fields = line.split()
        if instance_target(fields) in UNEXTRACTED:
            restored.append(line)
            continue
        device = transistor(fields)
        if not device:
            continue
        name, nets, model, parameters = device
        identity = key(nets, model, parameters)
        if blocks is not None and not any(name.startswith(f"{block}_") for block in blocks):
            others[identity] = parameters.get("rfmode", "0")
            continue
        if identity in schematic:
            raise NetlistError(f"{name} and {schematic[identity][0]} are parallel, so fingers can't be assigned")
        schematic[identity] = device
    if blocks is not None and not schematic:
        raise NetlistError(f"{cell}: no transistor in {', '.join(blocks)}")
    shared = set(others) & set(schematic)
    if shared:
        name = schematic[next(iter(shared))][0]
        raise NetlistError(f"{name} is parallel to a transistor outside {', '.join(blocks)}, so fingers can't be assigned")

    lines = subcircuit(extracted_path, cell)
    fingers = {identity: [] for identity in schematic}
    kept = [lines[0]]
    for line in lines[1:-1]:
        fields = line.split()
        if fields and instance_target(fields) in UNEXTRACTED:
            raise NetlistError(f"{extracted_path}: {fields[0]} is a {instance_target(fields)}, which Magic does not extract")
        device = transistor(fields) if fields else None
        if not device:
            kept.append(line)
            continue
        identity = key(device[1], device[2], device[3])
        if identity not in fingers:
            if identity in others:
                # a finger kept as Magic drew it takes its rfmode from the schematic, whatever
                # the extraction gave it
                kept.append(" ".join([field for field in fields if not field.lower().startswith("rfmode=")]
                                     + [f"rfmode={others[identity]}"]))
                continue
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

    if restored:
        restored = ["* diodes as in the schematic, which Magic does not extract"] + restored
    return [f"* {cell}, from the extraction by tools/extracted.py: fingers joined into the "
            "schematic's devices, wiring capacitance kept"] + kept[:1] + rebuilt + restored + kept[1:] + [lines[-1]]


def bare(schematic_path, output):
    """The schematic without the devices that Magic does not extract, for Magic's match."""
    lines = []
    for line in joined_lines(schematic_path):
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and instance_target(fields) in UNEXTRACTED:
            continue
        lines.append(line)
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(f"* {Path(schematic_path).name} without its diodes, written by tools/extracted.py --bare\n"
                            + "\n".join(lines) + "\n")


USAGE = ("usage: extracted.py CELL SCHEMATIC[,SCHEMATIC...] EXTRACTED OUTPUT [--rebuild BLOCK,...]\n"
         "       extracted.py --bare SCHEMATIC OUTPUT")


def main(argv):
    arguments = argv[1:]
    try:
        if arguments[:1] == ["--bare"]:
            if len(arguments) != 3:
                print(USAGE, file=sys.stderr)
                return 2
            if not Path(arguments[1]).is_file():
                raise NetlistError(f"{arguments[1]}: missing")
            bare(arguments[1], arguments[2])
            return 0
        blocks = None
        if "--rebuild" in arguments:
            index = arguments.index("--rebuild")
            if index + 1 >= len(arguments) or not arguments[index + 1].strip(","):
                print(USAGE, file=sys.stderr)
                return 2
            blocks = [block for block in arguments[index + 1].split(",") if block]
            del arguments[index:index + 2]
        if len(arguments) != 4:
            print(USAGE, file=sys.stderr)
            return 2
        cell, schematics, extracted, output = arguments
        schematics = schematics.split(",")
        for path in schematics + [extracted]:
            if not Path(path).is_file():
                raise NetlistError(f"{path}: missing")
        lines = rebuild(schematics, extracted, cell, blocks)
    except NetlistError as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 1
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
