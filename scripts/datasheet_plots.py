#!/usr/bin/env python3
# SCARF datasheet plots

import csv
import json
import re
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import FancyArrowPatch, FancyBboxPatch

import scarf_measure as measure
from scarf_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/scarf.toml"
SIZE = (6, 4)
DPI = 100
MAX_BYTES = 60_000
SOURCE = "extracted core, discriminator and bias tree with the schematic shaper"
CORNER_COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}

plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "savefig.dpi": DPI})


def read_table(path, columns):
    lines = [line for line in measure.read_text(path).splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or any(column not in reader.fieldnames for column in columns):
        raise MeasureError(f"{path.name}: expected the columns {', '.join(columns)}")
    rows = list(reader)
    if not rows:
        raise MeasureError(f"{path.name} holds no rows")
    return rows


def value(row, column, path):
    text = row[column]
    if text == "failed":
        return None
    return measure.number(text, path, 0)


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6, color="0.4", ha="left", va="bottom")


def save(figure, output, name):
    path = output / name
    figure.savefig(path)
    plt.close(figure)
    size = path.stat().st_size
    if size > MAX_BYTES:
        raise MeasureError(f"{path.name} is {size // 1000} kB, more than {MAX_BYTES // 1000} kB")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} ({size // 1000} kB)", flush=True)


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.91, bottom=0.17)
    return figure, axes


# Pulse shapes from the pulse_shape runs of make characterise
def pulse_shapes(build, output):
    runs = build / "pulse_shape" / "spec" / "pulse_shape"
    waves = []
    for folder in runs.glob("tt_q_*") if runs.is_dir() else ():
        match = re.fullmatch(r"tt_q_(\d+)f", folder.name)
        path = folder / "pulse_shape.txt"
        if match and path.is_file():
            waves.append((int(match[1]), path))
    if not waves:
        print(f"skipped pulse_shapes.png: no pulse_shape runs in {runs}, which make characterise leaves")
        return

    figure, axes = new_figure()
    for charge, path in sorted(waves):
        times, values = measure.read_wave(path, ["v(out)"])
        level = measure.value_at(times, values["v(out)"], 0.99e-6)
        axes.plot([(time - 1e-6) * 1e9 for time in times], [(volts - level) * 1e3 for volts in values["v(out)"]],
                  lw=1, label=f"{charge} fC")
    axes.set_xlim(-50, 1000)
    axes.set_xlabel("time after the hit (ns)")
    axes.set_ylabel("out over its baseline (mV)")
    axes.set_title("Pulse shapes at tt, 20 pF detector")
    axes.legend(loc="upper right")
    footer(figure, f"make characterise, pulse_shape bench, {SOURCE}, tt")
    save(figure, output, "pulse_shapes.png")


# ENC, gain and peaking time against detector capacitance
def capacitance(output):
    path = output / "characterisation_cdet.csv"
    rows = read_table(path, ["corner", "cdet_pf", "enc_e", "gain_mv_per_fc", "peaking_ns"])
    plots = (("enc_e", "ENC (e rms)", "ENC against detector capacitance", "noise", "cdet_enc.png"),
             ("gain_mv_per_fc", "gain at 10 fC (mV/fC)", "Charge gain against detector capacitance", "pulse",
              "cdet_gain.png"),
             ("peaking_ns", "peaking time at 10 fC (ns)", "Peaking time against detector capacitance", "pulse",
              "cdet_peaking.png"))
    for column, label, title, bench, name in plots:
        figure, axes = new_figure()
        for corner in dict.fromkeys(row["corner"] for row in rows):
            points = [(value(row, "cdet_pf", path), value(row, column, path)) for row in rows
                      if row["corner"] == corner]
            points = [(x, y) for x, y in points if y is not None]
            axes.plot(*zip(*points), "o-", color=CORNER_COLOURS.get(corner), label=corner)
        axes.set_xlabel("detector capacitance (pF)")
        axes.set_ylabel(label)
        axes.set_title(title)
        axes.legend()
        footer(figure, f"make characterise, {bench} bench, {SOURCE}, tt and ss_hot")
        save(figure, output, name)


# Peaking time and gain at the four corners of a signoff run
def corners(values_path, limits_path, output):
    if not values_path.is_file():
        raise MeasureError(f"no {values_path}, which signoff run signoff/scarf.toml leaves")
    limits = tomllib.loads(measure.read_text(limits_path))
    order = [corner["name"] for corner in limits.get("corner", [])]
    bounds = {row["name"]: (row.get("min"), row.get("max"), row.get("unit", "")) for row in limits.get("spec", [])}
    rows = read_table(values_path, ["row", "where", "value", "unit", "netlist"])

    figure, panels = plt.subplots(1, 2, figsize=SIZE)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.88, bottom=0.2, wspace=0.35)
    for axes, name, title, digits in zip(panels, ("peaking", "gain"), ("Peaking time at 10 fC", "Charge gain"), (1, 2)):
        found = {row["where"]: value(row, "value", values_path) for row in rows if row["row"] == name}
        shown = [corner for corner in order if found.get(corner) is not None]
        if not shown:
            raise MeasureError(f"{values_path.name} has no {name} value at {', '.join(order)}")
        axes.bar(shown, [found[corner] for corner in shown], color=[CORNER_COLOURS.get(c) for c in shown])
        low, high, unit = bounds.get(name, (None, None, ""))
        for limit in (low, high):
            if limit is not None:
                axes.axhline(limit, color="0.3", ls="--", lw=1)
        top = max([found[corner] for corner in shown] + [high or 0])
        axes.set_ylim(0, top * 1.1)
        axes.set_ylabel(unit)
        axes.set_title(title)
        for k, corner in enumerate(shown):
            axes.text(k, found[corner], f"{found[corner]:.{digits}f}", ha="center", va="bottom", fontsize=7)
    figure.suptitle("Over the corners, limits dashed")
    footer(figure, f"{run_name(values_path)}, {SOURCE}")
    save(figure, output, "corners.png")


# A whole signoff run leaves report.json beside spec/, and signoff sim empties the folder first
def run_name(values_path):
    report = values_path.parent.parent / "report.json"
    if not report.is_file():
        return f"signoff sim on {CONFIG}"
    try:
        verdict = json.loads(measure.read_text(report))["verdict"]
    except (ValueError, KeyError):
        raise MeasureError(f"cannot read the verdict in {report}") from None
    return f"signoff run {CONFIG}, verdict {verdict}"


# ENC by device at ss_hot, the largest first
def enc_devices(output):
    path = output / "characterisation_enc_devices.csv"
    rows = read_table(path, ["device", "enc_e", "thermal_e", "flicker_e"])
    total = re.search(r"total ([\d.]+) e rms", measure.read_text(path).splitlines()[0])

    figure, axes = new_figure()
    figure.subplots_adjust(left=0.24)
    labels = [row["device"].removeprefix("xcore.") for row in rows][::-1]
    totals = [value(row, "enc_e", path) for row in rows][::-1]
    thermal = [value(row, "thermal_e", path) for row in rows][::-1]
    flicker = [value(row, "flicker_e", path) for row in rows][::-1]
    places = range(len(rows))
    axes.barh([place + 0.2 for place in places], thermal, height=0.4, color="tab:blue", label="thermal")
    axes.barh([place - 0.2 for place in places], flicker, height=0.4, color="tab:orange", label="1/f")
    axes.plot(totals, list(places), "k|", ms=9, mew=1.5, label="device, both in quadrature")
    axes.set_yticks(list(places), labels, fontsize=7)
    axes.set_xlabel("ENC share (e rms)")
    axes.set_title("ENC by device at ss_hot, 20 pF" + (f", {float(total[1]):.0f} e rms in all" if total else ""))
    axes.legend(loc="lower right")
    footer(figure, f"make characterise, noise bench and noise_breakdown.py, {SOURCE}, ss_hot")
    save(figure, output, "enc_devices.png")


# Baseline shift against hit rate, from the model's records at each corner
def baseline_rate(output):
    path = output / "records_baseline.csv"
    rows = read_table(path, ["corner", "rate_khz", "baseline_shift_mv"])
    figure, axes = new_figure()
    for corner in dict.fromkeys(row["corner"] for row in rows):
        points = sorted((value(row, "rate_khz", path), value(row, "baseline_shift_mv", path))
                        for row in rows if row["corner"] == corner)
        axes.plot(*zip(*points), "o-", color=CORNER_COLOURS.get(corner), label=corner)
    axes.set_xscale("log")
    axes.set_xlabel("average hit rate (kHz)")
    axes.set_ylabel("level of out under each hit (mV)")
    axes.set_title("Baseline shift against hit rate, 1 to 100 fC")
    axes.legend()
    footer(figure, "make records, real-number model fitted on the extracted core")
    save(figure, output, "baseline_rate.png")


def box(axes, x, y, width, height, text, colour="#dde8f4"):
    axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.05", fc=colour, ec="0.2", lw=1))
    axes.text(x + width / 2, y + height / 2, text, ha="center", va="center", fontsize=7.5)


def arrow(axes, start, end, text=None, place=(0, 0.15), style="-|>"):
    axes.add_patch(FancyArrowPatch(start, end, arrowstyle=style, mutation_scale=9, lw=1, color="0.2"))
    if text:
        axes.text((start[0] + end[0]) / 2 + place[0], (start[1] + end[1]) / 2 + place[1], text,
                  ha="center", va="bottom", fontsize=7, style="italic")


def block_diagram(output):
    figure = plt.figure(figsize=SIZE)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.set_xlim(0, 12)
    axes.set_ylim(0, 8)
    axes.axis("off")

    # Signal path
    box(axes, 0.2, 4.0, 1.4, 1.0, "detector\nCdet, leakage", "#eeeeee")
    box(axes, 2.4, 4.0, 1.4, 1.0, "CSA")
    box(axes, 4.7, 3.6, 2.0, 1.8, "pole-zero\nMpz (8) || Cpz\nMf gate replica")
    box(axes, 7.5, 4.0, 1.5, 1.0, "shaper\nT-network")
    box(axes, 9.9, 2.2, 1.6, 1.0, "discriminator")
    arrow(axes, (1.65, 4.5), (2.35, 4.5), "in", place=(-0.2, 0.05))
    arrow(axes, (3.85, 4.5), (4.65, 4.5), "csa_out", place=(-0.05, -0.45))
    arrow(axes, (6.75, 4.5), (7.45, 4.5), "sum")
    arrow(axes, (9.05, 4.5), (11.6, 4.5), "out", place=(0.6, 0.05))
    arrow(axes, (9.6, 4.5), (9.6, 2.7), style="-")
    arrow(axes, (9.6, 2.7), (9.85, 2.7))
    arrow(axes, (11.55, 2.7), (11.95, 2.7), "trig", place=(0, 0.1))
    arrow(axes, (10.7, 1.5), (10.7, 2.15), "vth", place=(0.35, -0.35))

    # CSA feedback and the test capacitor, both on in
    box(axes, 2.4, 5.9, 1.4, 0.8, "Mf || Cf", "#f4ecdd")
    arrow(axes, (4.3, 4.5), (4.3, 6.3), style="-")
    arrow(axes, (4.3, 6.3), (3.85, 6.3))
    arrow(axes, (2.35, 6.3), (2.05, 6.3), style="-")
    arrow(axes, (2.05, 6.3), (2.05, 4.55))
    box(axes, 1.45, 2.5, 1.2, 0.6, "Ctest", "#f4ecdd")
    arrow(axes, (2.05, 3.15), (2.05, 4.45))
    arrow(axes, (0.5, 2.8), (1.4, 2.8), "inj", place=(-0.2, 0.05))
    axes.plot([2.05, 4.3, 9.6], [4.5, 4.5, 4.5], "o", ms=3, color="0.2")

    # Bias tree and its branches
    box(axes, 2.4, 0.6, 6.6, 0.9, "bias tree, R-C filtered per branch", "#e4f0e0")
    arrow(axes, (1.2, 1.05), (2.35, 1.05), "iref")
    for x, top in ((3.1, 3.95), (5.7, 3.55), (8.25, 3.95)):
        arrow(axes, (x, 1.55), (x, top))
    arrow(axes, (9.05, 1.05), (10.2, 1.05), style="-")
    arrow(axes, (10.2, 1.05), (10.2, 2.15))

    axes.text(6, 7.6, "SCARF channel", ha="center", fontsize=10, weight="bold")
    save(figure, output, "block_diagram.png")


def main():
    parser = measure.ArgumentParser(description="Draw the datasheet figures from the characterisation tables.")
    parser.add_argument("--output", default="doc", help="folder of the tables and the figures")
    parser.add_argument("--build", default="build/characterise", help="folder of the characterisation runs")
    parser.add_argument("--values", default="build/signoff/scarf/spec/values.csv",
                        help="values.csv of a signoff run, for the corner plot")
    parser.add_argument("--limits", default="signoff/scarf.limits.toml")
    args = parser.parse_args()
    output = ROOT / args.output

    block_diagram(output)
    capacitance(output)
    enc_devices(output)
    pulse_shapes(ROOT / args.build, output)
    corners(ROOT / args.values, ROOT / args.limits, output)
    baseline_rate(output)


if __name__ == "__main__":
    measure.run(main)
