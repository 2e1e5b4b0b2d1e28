#!/usr/bin/env python3
# SCARF core netlist from Magic's extraction

import argparse
import collections
import re
import sys

MOSFET = re.compile(r"sky130_fd_pr__[np]fet_01v8$")


def read_lines(path):
    lines = []
    with open(path) as netlist:
        for line in netlist:
            line = line.split("$")[0].rstrip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def parse_device(line):
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    return words[0], nodes[:-1], nodes[-1], values


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.e]+)([a-z]?)", text.lower())
    return float(match[1]) * scale.get(match[2], 1.0)


# Devices of each block of the top cell, by block (xcsa gives csa)
def schematic_blocks(paths):
    cells, top, body = {}, None, None
    for path in paths:
        for line in read_lines(path):
            words = line.split()
            if words[0].lower() == ".subckt":
                top = top or words[1]
                body = cells[words[1]] = []
            elif words[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(line)
    blocks = {}
    for line in cells[top]:
        words = line.split()
        if words[-1] in cells:
            devices = (parse_device(device) for device in cells[words[-1]])
            blocks[words[0].lower().removeprefix("x")] = {name.lower(): values for name, _, _, values in devices}
    return blocks


# The schematic devices that a drawn name stands for: xname itself, or its numbered copies
def schematic_devices(drawn, blocks):
    stem = "x" + drawn.lower()
    found = []
    for block, devices in blocks.items():
        copies = sorted((name for name in devices if re.fullmatch(re.escape(stem) + r"_?\d+", name)),
                        key=lambda name: int(re.search(r"\d+$", name)[0]))
        if stem in devices or copies:
            found.append((block, [stem] if stem in devices else copies))
    if len(found) != 1:
        sys.exit(f"the drawn device {drawn} stands for {len(found)} schematic devices or sets of copies")
    return found[0]


# Terminals that a device line and an .ext device line share, with the body left out
def terminals(model, nodes):
    if MOSFET.match(model):
        return (nodes[1], *sorted((nodes[0], nodes[2])))
    if "__res_" in model:
        return tuple(sorted(nodes[:2]))
    return tuple(nodes[:2])


# Points of the extracted devices, by model and terminals
def ext_points(path):
    points = collections.defaultdict(list)
    with open(path) as ext:
        for number, line in enumerate(ext, 1):
            match = re.match(r"device (\w+) (\S+) (-?\d+) (-?\d+) ", line)
            if line.startswith("device ") and not match:
                sys.exit(f"{path} line {number}: cannot read the device")
            if not match:
                continue
            kind, model, x, y = match.groups()

            # put the terminals in netlist order, past the substrate and a resistor's body
            nets = re.findall(r'"([^"]*)"', line)
            nodes = {"msubckt": nets[2:3] + nets[1:2] + nets[3:4], "rsubckt": nets[2:4]}.get(kind, nets[1:3])
            points[model, terminals(model, nodes)].append((int(x), int(y)))
    return points


def read_cells(path):
    cells = []
    with open(path) as listing:
        for number, line in enumerate(listing, 1):
            if not re.fullmatch(r"\S+_\S+( -?\d+){4}", line.strip()):
                sys.exit(f"{path} line {number}: expected a cell name and four coordinates")
            name, *box = line.split()
            cells.append((name, *map(int, box)))
    return cells


# Name of the drawn device that holds every point of a key (row_name_copy)
def drawn_device(key, points, cells):
    if key not in points:
        sys.exit(f"{' '.join(key[1])}: no {key[0]} in the .ext file has these terminals")
    found = set()
    for x, y in points[key]:
        holders = [name for name, x1, y1, x2, y2 in cells if x1 <= x <= x2 and y1 <= y <= y2]
        if not holders:
            sys.exit(f"{' '.join(key[1])}: an extracted {key[0]} lies outside every drawn cell")
        found.update(name.split("_")[1] for name in holders)
    if len(found) != 1:
        sys.exit(f"{' '.join(key[1])}: the extracted {key[0]} lies in the cells of {len(found)} drawn devices "
                 f"({' '.join(sorted(found))})")
    return found.pop()


# Schematic name of every device line. A series resistor's segments are numbered from the left,
# where the drawing puts its first end, and a merged set of copies takes the name that they share.
def device_names(devices, points, cells, blocks):
    names, dummies, drawn = {}, 0, collections.defaultdict(list)
    for index, (_, nodes, model, _) in enumerate(devices):
        if len(set(nodes[:3 if MOSFET.match(model) else 2])) == 1:
            dummies += 1
            names[index] = (f"Xdummy{dummies}", None)
            continue
        key = (model, terminals(model, nodes))
        drawn[drawn_device(key, points, cells)].append((min(points[key]), index))

    for name, lines in drawn.items():
        block, schematic = schematic_devices(name, blocks)
        lines = [index for _, index in sorted(lines)]
        if len(schematic) == 1 and len(lines) == 1:
            labels = schematic
        elif len(schematic) == 1:
            labels = [f"{schematic[0]}_{k}" for k in range(1, len(lines) + 1)]
        elif len(lines) == len(schematic):
            labels = schematic
        elif len(lines) == 1:
            labels = [re.sub(r"_?\d+$", "", schematic[0])]
        else:
            sys.exit(f"the drawn device {name} extracts as {len(lines)} devices for "
                     f"{len(schematic)} schematic ones")
        alone = blocks[block][schematic[0]] if len(schematic) == 1 and len(lines) == 1 else None
        names.update((index, (f"X{block}_{label}", alone)) for index, label in zip(lines, labels))
    return names


def group_key(nodes, model, values):
    drain, gate, source, body = nodes
    return (model, tuple(sorted((drain, source))), gate, body, values["w"], values["l"])


# Junction areas and perimeters of every finger, summed on each node of its group
def finger_totals(lines):
    totals = collections.defaultdict(lambda: collections.defaultdict(float))
    counts = collections.Counter()
    for line in lines:
        if not line[0] in "Xx":
            continue
        _, nodes, model, values = parse_device(line)
        if not MOSFET.match(model):
            continue
        key = group_key(nodes, model, values)
        counts[key] += 1
        for node, area, perimeter in ((nodes[0], "ad", "pd"), (nodes[2], "as", "ps")):
            totals[key][node, "a"] += number(values[area])
            totals[key][node, "p"] += number(values[perimeter])
    return totals, counts


def node_name(node):
    return node.replace("#", "").replace("/", "_")


def convert(merged, fingers, ports, points, cells, blocks):
    totals, counts = finger_totals(fingers)
    devices, capacitors = [], []
    for line in merged:
        first = line.split()[0].lower()
        if first.startswith("x"):
            devices.append(parse_device(line))
        elif first.startswith("c"):
            name, a, b, value = line.split()[:4]
            capacitors.append((name, node_name(a), node_name(b), value))
        elif first not in (".subckt", ".ends", ".end"):
            sys.exit(f"cannot read the extracted line {line}")

    names = device_names(devices, points, cells, blocks)
    out, nodes_on_devices = [], set()
    for index, (_, raw, model, values) in enumerate(devices):
        name, schematic = names[index]
        nodes = [node_name(node) for node in raw]
        nodes_on_devices.update(nodes)
        if MOSFET.match(model):
            key = group_key(raw, model, values)
            copies = int(number(values.pop("m", "1")))
            if counts[key] != copies:
                sys.exit(f"{name}: Magic merged {copies} fingers, the finger netlist has {counts[key]}")
            drain, source = raw[0], raw[2]
            if drain == source:
                area = totals[key][drain, "a"] / (2 * copies)
                perimeter = totals[key][drain, "p"] / (2 * copies)
                values.update(ad=f"{area:.6g}", **{"as": f"{area:.6g}"}, pd=f"{perimeter:.6g}", ps=f"{perimeter:.6g}")
            else:
                values.update(ad=f"{totals[key][drain, 'a'] / copies:.6g}", pd=f"{totals[key][drain, 'p'] / copies:.6g}")
                values.update(**{"as": f"{totals[key][source, 'a'] / copies:.6g}"}, ps=f"{totals[key][source, 'p'] / copies:.6g}")
            # The merged device draws the mismatch of the schematic device that it stands for.
            # Fingers that stand for separate schematic devices draw it as one wide device.
            finger = number(values["w"])
            mult = copies
            if schematic is not None:
                mult = number(schematic["w"]) * number(schematic.get("mult", "1")) / finger
            if copies > 1:
                values["m"] = str(copies)
            if abs(mult - 1) > 1e-6:
                values["mult"] = f"{mult:.6g}"
        words = [name, *nodes, model, *(f"{key}={value}" for key, value in values.items())]
        out.append(" ".join(words))

    # wiring capacitance, and a leak to ground for metal that no device holds
    out += [f"{name} {a} {b} {value}" for name, a, b, value in capacitors]
    loose = sorted({node for _, a, b, _ in capacitors for node in (a, b)} - nodes_on_devices - set(ports))
    out += [f"Rfloat{n} {node} vss 1e15" for n, node in enumerate(loose)]
    return out


def main():
    parser = argparse.ArgumentParser(description="merge Magic's extracted core into the netlist that is simulated")
    parser.add_argument("merged")
    parser.add_argument("fingers")
    parser.add_argument("ext", help="Magic's .ext file of the flattened core")
    parser.add_argument("cells", help="each drawn cell with its outline, in the .ext file's units")
    parser.add_argument("output")
    parser.add_argument("schematic", nargs="+", help="the core's schematic files, the top cell's first")
    args = parser.parse_args()

    with open(args.schematic[0]) as schematic:
        head = next(line for line in schematic if line.lower().startswith(".subckt"))
    name, *ports = head.split()[1:]
    body = convert(read_lines(args.merged), read_lines(args.fingers), ports, ext_points(args.ext),
                   read_cells(args.cells), schematic_blocks(args.schematic))
    missing = [port for port in ports if not any(f" {port} " in f" {line} " for line in body)]
    if missing:
        sys.exit(f"the extraction has no net for the ports {' '.join(missing)}")
    with open(args.output, "w") as output:
        output.write(f"* {name}, extracted by Magic with parallel fingers merged and named after the schematic\n")
        output.write(f".subckt {name} {' '.join(ports)}\n")
        output.write("\n".join(body) + "\n")
        output.write(f".ends {name}\n")
    devices = sum(1 for line in body if line[0] in "Xx")
    print(f"wrote {args.output}: {devices} devices, {len(body) - devices} wiring elements")


if __name__ == "__main__":
    main()
