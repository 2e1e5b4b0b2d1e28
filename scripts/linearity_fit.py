#!/usr/bin/env python3
# Charge gain and linearity fit

import scarf_measure as measure
from scarf_measure import MeasureError

FULL_SCALE_V = 0.8


def read_peaks(path):
    points = []
    for line, fields in measure.read_lines(path):
        if fields[0] != "peak" or len(fields) != 3:
            raise MeasureError(f"{path.name} line {line}: expected peak CHARGE_FC PEAK_V")
        points.append((measure.number(fields[1], path, line), measure.number(fields[2], path, line)))
    if len({charge for charge, _ in points}) < 3:
        raise MeasureError(f"{path.name} needs at least three distinct charges to fit")
    return points


def main():
    parser = measure.ArgumentParser(description="Fit the peak against the input charge.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    folder = measure.run_folder(parser.parse_args().folder)

    points = read_peaks(folder / "linearity_peaks.txt")
    charges = [charge for charge, _ in points]
    print(f"read linearity_peaks.txt ({len(points)} points, {min(charges):g} to {max(charges):g} fC)")

    # Fit a least-squares line with intercept
    mean_charge = sum(charges) / len(points)
    mean_peak = sum(peak for _, peak in points) / len(points)
    spread = sum((charge - mean_charge) ** 2 for charge in charges)
    slope = sum((charge - mean_charge) * (peak - mean_peak) for charge, peak in points) / spread
    intercept = mean_peak - slope * mean_charge

    worst = 0.0
    for charge, peak in points:
        residual = peak - (intercept + slope * charge)
        worst = max(worst, abs(residual))
        print(f"point {charge:g} fC: peak {peak * 1e3:.3f} mV, residual {residual * 1e3:+.4f} mV")
    print(f"fit intercept {intercept * 1e3:+.4f} mV")

    print(f"gain_mv_per_fc = {slope * 1e3:.6g}")
    print(f"nonlinearity_pct = {100 * worst / FULL_SCALE_V:.6g}")


if __name__ == "__main__":
    measure.run(main)
