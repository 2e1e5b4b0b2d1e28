#!/usr/bin/env python3
# Start-up settling time

import math

import scarf_measure as measure
from scarf_measure import MeasureError

TAIL_FRACTION = 0.1


def parse_band(text):
    name, _, volts = text.rpartition("=")
    try:
        band = float(volts)
    except ValueError:
        band = math.nan
    if not name or not math.isfinite(band) or band <= 0:
        raise MeasureError(f"--band {text!r} is not NAME=VOLTS with a positive width")
    return name, band


def settling(values, band):
    final = values[-1]
    for k in range(len(values) - 1, -1, -1):
        if abs(values[k] - final) > band:
            return final, k
    return final, None


def main():
    parser = measure.ArgumentParser(description="Settling time of named columns after power-up.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--file", required=True, help="waveform file in the run folder")
    parser.add_argument("--band", action="append", required=True, metavar="NAME=VOLTS",
                        help="column and the half-width of its settling band")
    arguments = parser.parse_args()
    bands = [parse_band(text) for text in arguments.band]
    folder = measure.run_folder(arguments.folder)

    path = folder / arguments.file
    times, columns = measure.read_wave(path, [name for name, _ in bands])
    length = times[-1] - times[0]
    tail = times[-1] - TAIL_FRACTION * length
    print(f"read {path.name} ({len(times)} samples over {length * 1e6:g} us)")

    results = []
    for name, band in bands:
        values = columns[name]
        final, k = settling(values, band)
        settle = 0.0 if k is None else times[k] - times[0]

        # Report a signal still moving in the tail as never settled
        if k is not None and times[k] >= tail:
            print(f"{name} has not settled: {abs(values[k] - final) * 1e3:.3f} mV from its final "
                  f"value at {times[k] * 1e6:.3f} us, within the last {TAIL_FRACTION:.0%} of the record")
            settle = length
        print(f"{name}: final {final:.6f} V, band {band * 1e3:g} mV, settle {settle * 1e6:.3f} us")
        results.append(settle)

    for number, settle in enumerate(results, 1):
        print(f"settle_{number}_us = {settle * 1e6:.6g}")
    print(f"settle_us = {max(results) * 1e6:.6g}")


if __name__ == "__main__":
    measure.run(main)
