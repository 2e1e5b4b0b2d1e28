#!/usr/bin/env python3
# ENC breakdown by device

import math
import re

import scarf_measure as measure
from scarf_measure import MeasureError

TOTAL = "onoise_total"
SHOWN = 15
TOLERANCE = 0.02

# BSIM devices name their generators with a dot, every other device with an underscore
THERMAL = {".id", "_thermal"}
FLICKER = {".1overf", "_1overf"}

# Strip the device inside each PDK subcircuit to leave its instance path
PDK_LEAF = re.compile(r"\.(?:[a-z]sky130_fd_pr__[^.]+|x0\.rbody|x0\.rhead)$")


def read_entries(path):
    entries = {}
    for line, fields in measure.read_lines(path):
        if not fields[0].startswith(TOTAL):
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise MeasureError(f"{path.name} line {line}: expected NAME = VALUE")
        name = fields[0][len(TOTAL):]
        if name and name[0] not in "._":
            raise MeasureError(f"{path.name} line {line}: unknown entry {fields[0]}")
        if name in entries:
            raise MeasureError(f"{path.name} line {line}: {fields[0]} appears twice")
        value = measure.number(fields[2], path, line)
        if value < 0:
            raise MeasureError(f"{path.name} line {line}: {fields[0]} is negative")
        entries[name] = value

    if "" not in entries:
        raise MeasureError(f"{path.name} has no {TOTAL}")
    if entries[""] == 0:
        raise MeasureError(f"{path.name} gives {TOTAL} as zero")
    return entries


def read_gain(path):
    gains = []
    for line, fields in measure.read_lines(path):
        if fields[0] != "volts_per_electron" or len(fields) != 2:
            raise MeasureError(f"{path.name} line {line}: expected volts_per_electron VALUE")
        gains.append(measure.number(fields[1], path, line))
    if len(gains) != 1:
        raise MeasureError(f"{path.name} has more than one volts_per_electron line")
    if gains[0] <= 0:
        raise MeasureError(f"{path.name}: volts_per_electron must be positive, not {gains[0]:g}")
    return gains[0]


# A name is a generator only when the name before its suffix has an entry of its own
def split_generator(name, entries):
    cut = name.rfind(name[0])
    if cut > 0 and "." not in name[cut + 1:] and name[:cut] in entries:
        return name[:cut], name[cut:]
    return name, None


def instance(name):
    path = PDK_LEAF.sub("", name[1:])

    # Drop the device letter that ngspice puts in front of a flattened subcircuit path
    path = re.sub(r"^[a-z]\.", "", path)
    return path.removeprefix("xchan.")


def main():
    parser = measure.ArgumentParser(description="Break the noise bench ENC down by device.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    folder = measure.run_folder(parser.parse_args().folder)

    entries = read_entries(folder / "noise_devices.txt")
    volts_per_electron = read_gain(folder / "noise_gain.txt")

    # Sum powers per instance to put a resistor body and head on one row
    devices = {}
    for name, value in entries.items():
        if not name:
            continue
        parent, generator = split_generator(name, entries)
        powers = devices.setdefault(instance(parent), [0.0, 0.0, 0.0])
        if generator is None:
            powers[0] += value ** 2
        elif generator in THERMAL:
            powers[1] += value ** 2
        elif generator in FLICKER:
            powers[2] += value ** 2
    print(f"read noise_devices.txt ({len(entries)} output noise entries, {len(devices)} devices) "
          f"and noise_gain.txt ({volts_per_electron:.4g} V per electron)")

    # Check the devices against the simulator total
    total = entries[""]
    summed = math.sqrt(sum(powers[0] for powers in devices.values()))
    apart = abs(summed - total) / total
    if apart > TOLERANCE:
        raise MeasureError(
            f"devices add up to {summed * 1e3:.4g} mV but {TOTAL} is {total * 1e3:.4g} mV "
            f"({apart:.1%} apart), so noise_devices.txt is incomplete or garbled")

    # Rank by ENC and fold the tail into one row
    ranked = sorted(devices.items(), key=lambda item: (-item[1][0], item[0]))
    rest = [sum(powers[k] for _, powers in ranked[SHOWN:]) for k in range(3)]
    rows = ranked[:SHOWN] + [(f"others ({len(ranked[SHOWN:])} devices)", rest)]
    width = max(len(label) for label, _ in rows)
    for label, powers in rows:
        device, thermal, flicker = (math.sqrt(power) / volts_per_electron for power in powers)
        print(f"{label:<{width}}  {device:7.1f} e  (thermal {thermal:.1f}, 1/f {flicker:.1f})")

    print(f"devices in quadrature {summed * 1e3:.4f} mV against {TOTAL} {total * 1e3:.4f} mV "
          f"({apart:.2%} apart)")
    print(f"enc_e = {total / volts_per_electron:.6g}")


if __name__ == "__main__":
    measure.run(main)
