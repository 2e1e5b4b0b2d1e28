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


# Mismatch width of each schematic MOSFET (width times mult), by model, length and total width
def schematic_widths(paths):
    widths = collections.defaultdict(set)
    for path in paths:
        for line in read_lines(path):
            if line[0] not in "Xx":
                continue
            _, _, model, values = parse_device(line)
            if MOSFET.match(model):
                w, l = number(values["w"]), number(values["l"])
                copies, mult = number(values.get("m", "1")), number(values.get("mult", "1"))
                widths[model, round(l, 4), round(w * copies, 3)].add(round(w * mult, 3))
    return widths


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


def convert(merged, fingers, ports, widths):
    totals, counts = finger_totals(fingers)
    out, nodes_on_devices, capacitors = [], set(), []
    for line in merged:
        first = line.split()[0].lower()
        if first in (".subckt", ".ends", ".end"):
            continue
        if first.startswith("c"):
            name, a, b, value = line.split()[:4]
            capacitors.append((name, node_name(a), node_name(b), value))
            continue
        name, nodes, model, values = parse_device(line)
        nodes = [node_name(node) for node in nodes]
        nodes_on_devices.update(nodes)
        if MOSFET.match(model):
            raw = parse_device(line)[1]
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
            found = widths.get((model, round(number(values["l"]), 4), round(finger * copies, 3)), set())
            mult = next(iter(found)) / finger if len(found) == 1 else copies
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
    parser.add_argument("output")
    parser.add_argument("schematic", nargs="+", help="the core's schematic files, the top cell's first")
    args = parser.parse_args()

    with open(args.schematic[0]) as schematic:
        head = next(line for line in schematic if line.lower().startswith(".subckt"))
    name, *ports = head.split()[1:]
    body = convert(read_lines(args.merged), read_lines(args.fingers), ports, schematic_widths(args.schematic))
    missing = [port for port in ports if not any(f" {port} " in f" {line} " for line in body)]
    if missing:
        sys.exit(f"the extraction has no net for the ports {' '.join(missing)}")
    with open(args.output, "w") as output:
        output.write(f"* {name}, extracted by Magic with parallel fingers merged\n")
        output.write(f".subckt {name} {' '.join(ports)}\n")
        output.write("\n".join(body) + "\n")
        output.write(f".ends {name}\n")
    devices = sum(1 for line in body if line[0] in "Xx")
    print(f"wrote {args.output}: {devices} devices, {len(body) - devices} wiring elements")


if __name__ == "__main__":
    main()
