#!/usr/bin/env python3
# SCARF datasheet characterisation

import csv
import io
import math
import re
import subprocess
import tomllib
from collections import namedtuple
from pathlib import Path

import scarf_measure as measure
from scarf_measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/scarf.toml"
CHANNEL = "cells/scarf_channel.spice"
NETLIST = "the extracted core, discriminator and bias tree with the schematic shaper"
CORE = "scarf_core"
JOBS = 4

TEST_CHARGE_FC = 10
NOMINAL_LEAK = 1e-9
GAIN_TOLERANCE = 0.05
RIPPLE_MV = 2.0
FULL_SCALE_MV = 800

CDET_PF = (0, 5, 10, 15, 20, 25, 30)
LEAK_NA = (-1000, -300, -100, -30, -10, -3, -1, 0, 1, 10, 30, 50, 100, 300, 1000)
SPACING_NS = (100, 150, 200, 300, 400, 600, 1000)
SHAPE_FC = (1, 2, 5, 10, 20, 50, 100)
LINEARITY_FC = tuple(range(1, 101))

FIGURES = {
    "pulse": ("amplitude_mv", "peaking_ns"),
    "noise": ("enc_e",),
    "double_pulse": ("single_mv", "second_mv", "second_error_pct", "triggers"),
    "pulse_shape": ("amplitude_mv",),
    "leakage_startup": ("amplitude_mv", "baseline_mv", "ripple_mv"),
    "undershoot": ("undershoot_pct",),
}

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

Sweep = namedtuple("Sweep", "name benches corners parameter values")


def spice_text(value, unit):
    return "0" if value == 0 else f"{value:g}{unit}"


LEAK_GRID = tuple(spice_text(value, "n") for value in LEAK_NA)

SWEEPS = (
    Sweep("plain", ("pulse", "noise"), ("tt", "ss_hot"), None, (None,)),
    Sweep("cdet", ("pulse", "noise"), ("tt", "ss_hot"), "cdet",
          tuple(spice_text(value, "p") for value in CDET_PF)),
    Sweep("leakage", ("leakage_startup",), ("tt", "ss_hot"), "leak_ramped", LEAK_GRID),
    Sweep("undershoot", ("undershoot",), ("tt", "ss_hot"), "leak", LEAK_GRID),
    Sweep("double_pulse", ("double_pulse",), ("tt",), "spacing",
          tuple(spice_text(value, "n") for value in SPACING_NS)),
    Sweep("pulse_shape", ("pulse_shape",), ("tt",), "q",
          tuple(spice_text(value, "f") for value in SHAPE_FC)),
    Sweep("linearity", ("pulse",), ("tt",), "q",
          tuple(spice_text(value, "f") for value in LINEARITY_FC)),
)

POINT_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?: (?P<name>\w+)=(?P<value>\S+))?: (?P<rest>.*)$")
FIGURE = re.compile(r"^(\w+)=(\S+)$")
NETLIST_LINE = re.compile(r"^Not a sign-off\. (?P<what>.*); runs in ")


class Point(namedtuple("Point", "bench corner value figures failure log")):
    @property
    def failed(self):
        return self.failure is not None


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def same_number(first, second):
    return abs(first - second) <= 1e-9 * max(abs(first), abs(second), 1e-30)


# Read signoff sim's printout of one sweep, one line a point
def read_points(text, sweep, source="the log"):
    wanted = {(bench, corner, value) for bench in sweep.benches for corner in sweep.corners
              for value in sweep.values}
    points = {}
    netlist = None
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{source} line {number}"
        if match := NETLIST_LINE.match(line):
            netlist = match["what"]
            continue
        match = POINT_LINE.match(line)
        if not match or match["bench"] == "row":
            continue

        # Name the point by the value that was asked for, as signoff rewrites 0 as 0.0
        bench, corner = match["bench"], match["corner"]
        if (match["name"] or None) != sweep.parameter:
            raise MeasureError(f"{where}: expected the parameter {sweep.parameter}, not {match['name']}")
        value = None
        if sweep.parameter:
            printed = spice_number(match["value"])
            value = next((asked for asked in sweep.values if same_number(spice_number(asked), printed)), None)
        key = (bench, corner, value)
        if key not in wanted:
            raise MeasureError(f"{where}: {bench} at {corner} {sweep.parameter}={match['value']} was not asked for")
        if key in points:
            raise MeasureError(f"{where}: {bench} at {corner} {sweep.parameter}={match['value']} appears twice")
        points[key] = read_figures(match["rest"], bench, where)

    missing = sorted(wanted - points.keys(), key=str)
    if missing:
        bench, corner, value = missing[0]
        raise MeasureError(f"{source} has no result for {bench} at {corner}"
                           + (f" {sweep.parameter}={value}" if value else "")
                           + (f" and {len(missing) - 1} more points" if len(missing) > 1 else ""))
    if netlist is None:
        raise MeasureError(f"{source} does not say which netlists were simulated")
    if "Schematic of" in netlist and CORE in re.split(r"[ ,]+", netlist):
        raise MeasureError(f"{source}: {CORE} was simulated from its schematic, not its extraction")
    return [Point(bench, corner, value, *points[bench, corner, value])
            for bench in sweep.benches for corner in sweep.corners for value in sweep.values]


def read_figures(rest, bench, where):
    items = rest.split(", ")
    pairs = [FIGURE.match(item) for item in items]
    if not any(pairs):
        log = re.search(r"; see (\S+)$", rest)
        return None, rest[:log.start()] if log else rest, log and log[1]
    if not all(pairs):
        raise MeasureError(f"{where}: cannot read {rest!r}")
    figures = {}
    for pair in pairs:
        name, text = pair.groups()
        if name in figures:
            raise MeasureError(f"{where}: {name} appears twice")
        # signoff prints a name given twice as a range, which is one number only when both ends agree
        ends = text.split("..")
        try:
            values = [float(end) for end in ends]
        except ValueError:
            raise MeasureError(f"{where}: {name}={text} is not a number") from None
        if len(values) > 2 or not same_number(values[0], values[-1]):
            raise MeasureError(f"{where}: {name}={text} is not one number")
        figures[name] = values[0]
        if not math.isfinite(figures[name]):
            raise MeasureError(f"{where}: {name}={text} is not a number")
    absent = [name for name in FIGURES.get(bench, ()) if name not in figures]
    if absent:
        raise MeasureError(f"{where}: {bench} printed no {', '.join(absent)}")
    return figures, None, None


def by_value(points, bench, corner):
    return {point.value: point for point in points if point.bench == bench and point.corner == corner}


# Round off the last bits so that a point exactly on the band edge counts as inside
def within_band(amplitude, reference, tolerance=GAIN_TOLERANCE):
    return amplitude is not None and round(abs(amplitude / reference - 1), 12) <= tolerance


# Walk away from the nominal leakage on each side, up to the first point outside the band
def leakage_range(amplitudes, nominal=NOMINAL_LEAK, tolerance=GAIN_TOLERANCE):
    reference = amplitudes.get(nominal)
    if reference is None or not reference > 0:
        raise MeasureError(f"no usable amplitude at the nominal leakage {nominal:g} A")
    sides = {}
    for sign in (1, -1):
        grid = sorted((leak for leak in amplitudes if sign * (leak - nominal) > 0), key=lambda leak: sign * leak)
        inside, outside = nominal, None
        for leak in grid:
            if not within_band(amplitudes[leak], reference, tolerance):
                outside = leak
                break
            inside = leak
        sides[sign] = (inside, outside)
    return sides


def figure_by_leak(points, name):
    return {spice_number(value): None if point.failed else point.figures[name] for value, point in points.items()}


def between(figures, low, high):
    return {leak: figure for leak, figure in figures.items() if low <= leak <= high}


# Fit the baseline in mV against the leakage in nA over the points from one limit to the other
def baseline_slope(baselines, sides):
    points = [(leak * 1e9, baseline) for leak, baseline in between(baselines, sides[-1][0], sides[1][0]).items()]
    return line_fit(points)[0] if len(points) >= 3 else None


# Largest undershoot from the nominal leakage to one limit, with where it is and how many runs failed
def largest_undershoot(undershoots, inside, nominal=NOMINAL_LEAK):
    span = between(undershoots, min(inside, nominal), max(inside, nominal))
    ran = {leak: undershoot for leak, undershoot in span.items() if undershoot is not None}
    leak = max(ran, key=ran.get, default=None)
    return leak, ran.get(leak), len(span) - len(ran)


# The least spacing from which every wider spacing is accepted, so a lucky gap does not count
def least_spacing(records, accept):
    least = None
    for spacing in sorted(records, reverse=True):
        record = records[spacing]
        if record is None or not accept(record):
            break
        least = spacing
    return least


def line_fit(points, through_origin=False):
    if len({charge for charge, _ in points}) < 3:
        raise MeasureError("a line fit needs at least three distinct charges")
    if through_origin:
        slope = sum(charge * peak for charge, peak in points) / sum(charge ** 2 for charge, _ in points)
        intercept = 0.0
    else:
        mean_charge = sum(charge for charge, _ in points) / len(points)
        mean_peak = sum(peak for _, peak in points) / len(points)
        spread = sum((charge - mean_charge) ** 2 for charge, _ in points)
        slope = sum((charge - mean_charge) * (peak - mean_peak) for charge, peak in points) / spread
        intercept = mean_peak - slope * mean_charge
    residuals = [peak - intercept - slope * charge for charge, peak in points]
    worst = max(range(len(points)), key=lambda k: (abs(residuals[k]), -points[k][0]))
    return slope, intercept, residuals, worst


# ENC breakdown lines of scripts/noise_breakdown.py
BREAKDOWN_LINE = re.compile(r"^(?P<label>\S.*?)\s+(?P<enc>[\d.]+) e  \(thermal (?P<thermal>[\d.]+), "
                            r"1/f (?P<flicker>[\d.]+)\)$")


def read_breakdown(path):
    rows, total = [], None
    for line in measure.read_text(path).splitlines():
        if match := BREAKDOWN_LINE.match(line):
            rows.append((match["label"], *(float(match[key]) for key in ("enc", "thermal", "flicker"))))
        elif line.startswith("enc_e = "):
            total = measure.number(line.split()[2], path, 0)
    if not rows or not rows[-1][0].startswith("others"):
        raise MeasureError(f"{path} holds no device breakdown ending in an others line")
    if total is None:
        raise MeasureError(f"{path} has no enc_e line")
    return rows, total


# Channel instances of the cells that signoff extracts from their own layout
def renumbered_blocks(config=ROOT / CONFIG, channel=ROOT / CHANNEL):
    cells = tomllib.loads(measure.read_text(config)).get("cell", [])
    drawn = {cell["name"] for cell in cells if "layout" in cell and "extracted" not in cell}
    lines = (line.split() for line in measure.read_text(channel).splitlines())
    return {words[0].lower() for words in lines if len(words) > 1 and words[0][0] in "Xx" and words[-1] in drawn}


def device_label(label, renumbered):
    block = label.split(".")[0]
    return block if block in renumbered else label


# Tables

def csv_text(comment, header, rows):
    buffer = io.StringIO()
    buffer.write(f"# {comment}\n")
    writer = csv.writer(buffer, lineterminator="\n")
    writer.writerow(header)
    writer.writerows(rows)
    return buffer.getvalue()


# signoff prints five significant digits
def printed(value):
    return "failed" if value is None else f"{value:.5g}"


def fixed(value, digits):
    return "failed" if value is None else f"{value:.{digits}f}"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def section(title, text, marker="="):
    return f"{title}\n{marker * len(title)}\n\n{text}\n"


class Characterisation:
    def __init__(self, build, output, reused):
        self.build = build
        self.output = output
        self.reused = reused
        self.commands = []
        self.failures = []
        self.fatal = 0
        self.sections = []
        self.summary = []

    def run(self, sweep):
        folder = self.build / sweep.name
        log = self.build / f"{sweep.name}.log"
        shown_folder = folder.relative_to(ROOT) if folder.is_relative_to(ROOT) else folder
        command = ["signoff", "sim", CONFIG, *sweep.benches, "--corner", ",".join(sweep.corners),
                   "-j", str(JOBS), "--out", str(shown_folder)]
        if sweep.parameter:
            command += ["--at", f"{sweep.parameter}={','.join(sweep.values)}"]
        shown = " ".join(command[:-1] + [f"{sweep.parameter}={sweep.values[0]},...,{sweep.values[-1]}"]
                         if sweep.parameter and len(sweep.values) > 20 else command)
        self.commands.append(shown)

        if sweep.name in self.reused:
            print(f"== {sweep.name}: reading {log}", flush=True)
        else:
            print(f"== {sweep.name}: {len(sweep.benches) * len(sweep.corners) * len(sweep.values)} runs, "
                  f"{shown}", flush=True)
            self.build.mkdir(parents=True, exist_ok=True)
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            log.write_text(result.stdout + result.stderr)
            if result.returncode not in (0, 1):
                last = (result.stdout + result.stderr).strip().splitlines() or ["no output"]
                raise MeasureError(f"{sweep.name}: signoff stopped with status {result.returncode}: {last[-1]}")
        points = read_points(measure.read_text(log), sweep, log.name)
        for point in points:
            if point.failed:
                setting = f" {sweep.parameter}={point.value}" if sweep.parameter else ""
                print(f"   {point.bench} {point.corner}{setting}: failed, {point.failure}", flush=True)
        return folder, points

    def fail(self, sweep, points, excused=()):
        for point in points:
            if point.failed:
                setting = f" {sweep.parameter}={point.value}" if sweep.parameter else ""
                past = (point.bench, point.corner, point.value) in excused
                # in rests near 0.6 V, so tens of volts there can only be a false operating point
                level = input_level(point.log)
                self.failed(f"{point.bench} at {point.corner}{setting}: {point.failure}"
                            + (f" (its run.log has in at {level:.3g} V before the hit, a false operating point)"
                               if level is not None and abs(level) > 10 else "")
                            + (", past the first point outside the band, so the limit stands" if past else ""),
                            fatal=not past)

    def failed(self, text, fatal=True):
        self.failures.append(text)
        self.fatal += fatal

    def write(self, name, text):
        path = self.output / name
        path.write_text(text)
        print(f"   wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}", flush=True)

    def comment(self, corners):
        return f"generated by make characterise from {NETLIST}, at {' and '.join(corners)}"

    # Detector capacitance, and the plain runs that its 20 pF point must repeat
    def capacitance(self):
        plain_sweep, sweep = SWEEPS[0], SWEEPS[1]
        plain_folder, plain = self.run(plain_sweep)
        _, points = self.run(sweep)
        self.fail(plain_sweep, plain)
        self.fail(sweep, points)

        rows, figures, repeated = [], {}, True
        for corner in sweep.corners:
            pulses, noises = by_value(points, "pulse", corner), by_value(points, "noise", corner)
            for value, capacitance in zip(sweep.values, CDET_PF):
                pulse, noise = pulses[value], noises[value]
                enc = None if noise.failed else noise.figures["enc_e"]
                gain = None if pulse.failed else pulse.figures["amplitude_mv"] / TEST_CHARGE_FC
                peaking = None if pulse.failed else pulse.figures["peaking_ns"]
                rows.append([corner, capacitance, fixed(enc, 1), fixed(gain, 3), fixed(peaking, 1)])
                figures[corner, capacitance] = (fixed(enc, 0), fixed(gain, 3), fixed(peaking, 1))

            # The 20 pF point and the plain run must print the same figures
            for bench in sweep.benches:
                swept = by_value(points, bench, corner)["20p"]
                alone = by_value(plain, bench, corner)[None]
                if swept.failed or alone.failed or swept.figures != alone.figures:
                    repeated = False
                    self.failed(f"{bench} at {corner}: the 20 pF point does not repeat the plain run")
                else:
                    print(f"   {bench} {corner}: 20 pF point equals the plain run", flush=True)

        self.summary.append(["ENC at 20 pF (e rms)", *(figures[corner, 20][0] for corner in sweep.corners)])
        shown = [[f"{capacitance}", *(figures[corner, capacitance][k] for k in range(3) for corner in sweep.corners)]
                 for capacitance in CDET_PF]
        header = ["Cdet (pF)"] + [f"{name} {corner}" for name in ("ENC (e rms)", "Gain (mV/fC)", "Peaking (ns)")
                                  for corner in sweep.corners]
        self.write("characterisation_cdet.csv", csv_text(
            self.comment(sweep.corners), ["corner", "cdet_pf", "enc_e", "gain_mv_per_fc", "peaking_ns"], rows))
        self.sections.append(section("Detector capacitance", (
            "ENC comes from the ``noise`` bench (an estimate from ``.noise``), and gain and peaking time from "
            f"the ``pulse`` bench at {TEST_CHARGE_FC} fC, with ``cdet`` set by ``--at``. "
            + ("The 20 pF points print the same figures as plain runs of both benches at both corners. "
               if repeated else "The 20 pF points do not repeat the plain runs (see Failures). ")
            + "The data is in ``doc/characterisation_cdet.csv``.\n\n" + rst_table(header, shown))))
        return plain_folder

    def leakage(self):
        sweep, undershoot_sweep = SWEEPS[2], SWEEPS[3]
        _, points = self.run(sweep)
        _, undershoot_points = self.run(undershoot_sweep)
        rows, changes, limits, excused, slopes = [], {}, [], set(), {}
        for corner in sweep.corners:
            pulses = by_value(points, "leakage_startup", corner)
            hits = by_value(undershoot_points, "undershoot", corner)
            ripples, heights = figure_by_leak(pulses, "ripple_mv"), figure_by_leak(pulses, "amplitude_mv")
            baselines, undershoots = figure_by_leak(pulses, "baseline_mv"), figure_by_leak(hits, "undershoot_pct")

            # A point whose out still moves before the hit has no gain to speak of
            amplitudes = {leak: height if height is None or ripples[leak] <= RIPPLE_MV else math.nan
                          for leak, height in heights.items()}
            sides = leakage_range(amplitudes)
            reference = amplitudes[NOMINAL_LEAK]
            slopes[corner] = baseline_slope(baselines, sides)

            # A failed run past the first point outside the band does not move the limit
            for sign, (inside, outside) in sides.items():
                if outside is not None and amplitudes[outside] is not None:
                    for value, point in [*pulses.items(), *hits.items()]:
                        if point.failed and sign * (spice_number(value) - outside) > 0:
                            excused.add((point.bench, point.corner, value))
                side = "into in" if sign > 0 else "out of in"
                reason = ""
                if outside is not None and amplitudes[outside] is None:
                    reason = " (run failed)"
                elif outside is not None and math.isnan(amplitudes[outside]):
                    reason = f" (out moves by {ripples[outside]:.0f} mV)"
                leak, undershoot, failures = largest_undershoot(undershoots, inside)
                deepest = "failed" if leak is None else f"{undershoot:.3g} at {leak_text(leak)}"
                limits.append([corner, side, leak_text(inside),
                               "none in the grid" if outside is None else leak_text(outside) + reason,
                               deepest + (f", {failures} failed run{'s' * (failures > 1)}" if failures else "")])

            for value, leak_na in zip(sweep.values, LEAK_NA):
                leak = spice_number(value)
                amplitude, ripple, undershoot = heights[leak], ripples[leak], undershoots[leak]
                change = None if amplitude is None else 100 * (amplitude / reference - 1)
                if change is None:
                    within = "failed"
                elif ripple > RIPPLE_MV:
                    within = "no, out not settled"
                else:
                    within = "yes" if within_band(amplitude, reference) else "no"
                rows.append([corner, leak_na, printed(amplitude), fixed(change, 2), printed(ripple), within,
                             printed(baselines[leak]), printed(undershoot)])
                changes[corner, leak_na] = (printed(amplitude), fixed(change, 2), printed(ripple),
                                            printed(undershoot))
        self.fail(sweep, points, excused)
        self.fail(undershoot_sweep, undershoot_points, excused)

        self.write("characterisation_leakage.csv", csv_text(
            self.comment(sweep.corners),
            ["corner", "leak_na", "amplitude_mv", "change_pct", "ripple_mv", "within_5pct", "baseline_mv",
             "undershoot_pct"], rows))

        # Summary rows
        by_side = {(limit[0], limit[1]): limit for limit in limits}
        slope_texts = {corner: "too few points" if slope is None else f"{slope:.3f}"
                       for corner, slope in slopes.items()}
        side_rows = {side: [by_side[corner, side] for corner in sweep.corners] for side in ("into in", "out of in")}
        for side, row in side_rows.items():
            self.summary.append([f"Leakage {side}, last point inside 5 %",
                                 *(limit[2] + (", the next run failed" if limit[3].endswith("(run failed)") else "")
                                   for limit in row)])
        self.summary.append(["Baseline shift with leakage, fitted inside 5 % (mV/nA)",
                             *(slope_texts[corner] for corner in sweep.corners)])
        for side, row in side_rows.items():
            self.summary.append([f"Undershoot after 100 fC, largest up to the limit {side} (% of peak)",
                                 *(limit[4] for limit in row)])

        shown = [[f"{leak_na}", *(changes[corner, leak_na][k] for corner in sweep.corners for k in range(4))]
                 for leak_na in LEAK_NA]
        header = ["Leak (nA)"] + [f"{name} {corner}" for corner in sweep.corners
                                  for name in ("Amplitude (mV)", "Change (%)", "Spread of out (mV)",
                                               "Undershoot (%)")]
        failed = any("failed" in row for row in rows)
        self.sections.append(section("Leakage current", (
            f"The ``leakage_startup`` bench powers the channel up with the leakage rising alongside the "
            f"supply, into ``in`` (negative values flow out of it), and gives the {TEST_CHARGE_FC} fC "
            f"amplitude of a hit 200 us later at each grid point. The change is taken against the "
            f"nominal 1 nA at the same corner. A point where ``out`` spreads over more than "
            f"{RIPPLE_MV:g} mV in the 50 us before the hit has not settled and counts as outside. The band is "
            f"{100 * GAIN_TOLERANCE:g} %, and each side's limit is the last grid point before the first one "
            "outside it.\n\n"
            "The ``undershoot`` bench starts from an operating point with ``leak`` set by ``--at``, sends "
            "100 fC at 1 us, and gives how far ``out`` falls under its baseline afterwards, in % of the peak. "
            "The table below gives the largest undershoot between 1 nA and each side's limit, and where it "
            "occurs.\n\n"
            + rst_table(["Corner", "Leakage", "Last point inside 5 %", "First point outside",
                         "Largest undershoot (%)"], limits)
            + "\nThe baseline of ``out`` (``baseline_mv`` of ``leakage_startup``) follows the leakage because Mf "
            "carries it. A straight line fitted over the points from one limit to the other gives "
            + " and ".join(f"{slope_texts[corner]} mV per nA at {corner}" if slopes[corner] is not None
                           else f"no slope at {corner} (fewer than three points)" for corner in sweep.corners)
            + ". Set ``vth`` from the baseline that you measure with the detector connected. The baseline and "
            "undershoot of every point are in ``doc/characterisation_leakage.csv`` along with the table "
            "below.\n\n"
            + rst_table(header, shown)
            + ("\nA failed run is marked failed, and the Failures section gives its reason. A failed "
               "``leakage_startup`` run counts as outside the band.\n" if failed else ""))))

    def double_pulse(self):
        sweep = SWEEPS[4]
        _, points = self.run(sweep)
        self.fail(sweep, points)
        records = {spacing: None if point.failed else point.figures
                   for spacing, point in zip(SPACING_NS, (by_value(points, "double_pulse", "tt")[value]
                                                          for value in sweep.values))}
        two = least_spacing(records, lambda record: round(record["triggers"]) == 2)
        close = least_spacing(records, lambda record: within_band(record["second_mv"], record["single_mv"]))

        rows, shown = [], []
        for spacing, record in records.items():
            if record is None:
                rows.append([spacing, "failed", "failed", "failed", "failed"])
                shown.append([f"{spacing}", "failed", "failed", "failed"])
                continue
            rows.append([spacing, f"{record['triggers']:.0f}", printed(record["single_mv"]),
                         printed(record["second_mv"]), f"{record['second_error_pct']:.2f}"])
            shown.append([f"{spacing}", f"{record['triggers']:.0f}", f"{record['second_mv']:.2f}",
                          f"{record['second_error_pct']:+.2f}"])
        self.write("characterisation_double_pulse.csv", csv_text(
            self.comment(sweep.corners),
            ["spacing_ns", "triggers", "single_mv", "second_mv", "second_error_pct"], rows))
        single = next((record["single_mv"] for record in records.values() if record), None)
        self.sections.append(section("Double-pulse resolution", (
            f"The ``double_pulse`` bench sends two {TEST_CHARGE_FC} fC hits ``spacing`` apart at tt, with the "
            "threshold 8 mV over the baseline. The error compares the second peak over the baseline with a "
            f"single hit in the same run ({fixed(single, 2)} mV). Triggers counts the rising edges of "
            "``trig``. The data is in ``doc/characterisation_double_pulse.csv``.\n\n"
            + rst_table(["Spacing (ns)", "Triggers", "Second peak (mV)", "Error (%)"], shown)
            + "\n"
            + rst_table(["Resolution", "Least spacing (ns)"], [
                ["two triggers", no_grid(two)],
                [f"second peak within {100 * GAIN_TOLERANCE:g} %", no_grid(close)],
            ])
            + "\nEach least spacing is the smallest one from which every wider spacing in the grid also passes.\n")))
        self.summary.append(["Double pulse, least spacing for two triggers (ns)", no_grid(two), "not run"])
        self.summary.append(["Double pulse, least spacing for the second peak within 5 % (ns)", no_grid(close),
                             "not run"])
        return two, close

    def linearity(self, shape_amplitudes):
        sweep = SWEEPS[6]
        _, points = self.run(sweep)
        self.fail(sweep, points)
        pulses = by_value(points, "pulse", "tt")
        charged = [(charge, pulses[value]) for charge, value in zip(LINEARITY_FC, sweep.values)]
        usable = [(charge, point.figures["amplitude_mv"]) for charge, point in charged if not point.failed]

        fits = {}
        for origin in (False, True):
            slope, intercept, residuals, worst = line_fit(usable, through_origin=origin)
            fits[origin] = (slope, intercept, dict(zip((charge for charge, _ in usable), residuals)),
                            usable[worst][0], 100 * abs(residuals[worst]) / FULL_SCALE_MV)

        rows = []
        for charge, point in charged:
            if point.failed:
                rows.append([charge, "failed", "failed", "failed"])
                continue
            rows.append([charge, printed(point.figures["amplitude_mv"]), f"{fits[False][2][charge]:+.3f}",
                         f"{fits[True][2][charge]:+.3f}"])
        self.write("characterisation_linearity.csv", csv_text(
            self.comment(sweep.corners),
            ["charge_fc", "amplitude_mv", "residual_mv", "residual_origin_mv"], rows))

        # The pulse shapes must be the pulses of this sweep
        for charge, amplitude in shape_amplitudes.items():
            point = pulses[spice_text(charge, "f")]
            if not point.failed and not same_number(point.figures["amplitude_mv"], amplitude):
                self.failed(f"pulse_shape at {charge} fC gives {amplitude:g} mV, "
                            f"the pulse bench {point.figures['amplitude_mv']:g} mV")

        table = [[title, f"{slope:.4f}", f"{intercept:+.3f}", f"{charge:g}", f"{worst:.3f}"]
                 for title, (slope, intercept, _, charge, worst) in
                 (("least squares with intercept", fits[False]), ("through the origin", fits[True]))]
        self.sections.append(section("Linearity", (
            "The ``pulse`` bench runs at every charge from 1 to 100 fC in 1 fC steps at tt, and its "
            "``amplitude_mv`` is fitted with a straight line. The first fit is the one that "
            "``scripts/linearity_fit.py`` applies to the ``linearity`` bench, and the second is forced "
            "through the origin. Nonlinearity is the largest residual in % of the 800 mV full scale. The "
            "amplitudes and both residuals are in ``doc/characterisation_linearity.csv``.\n\n"
            + rst_table(["Fit", "Gain (mV/fC)", "Intercept (mV)", "Worst at (fC)", "Nonlinearity (%)"], table))))
        self.summary.append(["Nonlinearity, 1 to 100 fC in 1 fC steps (% of 800 mV)", f"{fits[False][4]:.3f}",
                             "not run"])
        return fits

    def shapes(self):
        sweep = SWEEPS[5]
        folder, points = self.run(sweep)
        self.fail(sweep, points)
        amplitudes = {}
        for charge, value in zip(SHAPE_FC, sweep.values):
            point = by_value(points, "pulse_shape", "tt")[value]
            if point.failed:
                continue
            wave = folder / "spec" / "pulse_shape" / f"tt_q_{value}" / "pulse_shape.txt"
            if not wave.is_file():
                self.failed(f"pulse_shape at {value}: no waveform in {wave}")
            amplitudes[charge] = point.figures["amplitude_mv"]
        return amplitudes

    def breakdown(self, plain_folder):
        path = plain_folder / "spec" / "noise" / "ss_hot" / "post.log"
        rows, total = read_breakdown(path)
        renumbered = renumbered_blocks()
        table = [[device_label(label, renumbered), f"{enc:.1f}", f"{thermal:.1f}", f"{flicker:.1f}"]
                 for label, enc, thermal, flicker in rows]
        self.write("characterisation_enc_devices.csv", csv_text(
            self.comment(["ss_hot"]) + f", 20 pF, total {total:.1f} e rms",
            ["device", "enc_e", "thermal_e", "flicker_e"], table))
        self.sections.append(section("ENC by device", (
            "This is the per-device output of ``scripts/noise_breakdown.py`` for the plain ``noise`` run at "
            f"ss_hot with 20 pF, whose total is {total:.1f} e rms. ``make layout`` names each device of the "
            "extracted core after the schematic device that it stands for, with its block in front "
            "(``xcore.xcsa_xm1`` is ``xm1`` in ``xcsa``). The segments of a series resistor are numbered "
            "along it (``xcsa_xrb1_1`` to ``xcsa_xrb1_40``), and copies merged into one device carry the name "
            "that they share (``xpz_xmpz``). "
            + (f"``signoff`` extracts {', '.join(f'``{block}``' for block in sorted(renumbered))} from its "
               "own layout and renumbers the devices, so those rows name the block only. " if renumbered else "")
            + "The data is in ``doc/characterisation_enc_devices.csv``.\n\n"
            + rst_table(["Device", "ENC (e rms)", "Thermal (e rms)", "1/f (e rms)"], table))))

    def report(self, head):
        failures = ("Every simulation gave its figures.\n" if not self.failures else
                    "\n".join(f"* {failure}" for failure in self.failures) + "\n"
                    + (f"\n``make characterise`` ends with an error because of the {self.fatal} failures "
                       "that are not past a limit.\n" if self.fatal else ""))
        commands = "\n".join(f"   {command}" for command in self.commands)
        summary = rst_table(["Figure", *SWEEPS[1].corners], self.summary)
        text = head + summary + "\n" + "".join(self.sections) + section("Plots", (
            "``make plots`` runs ``scripts/datasheet_plots.py``, which draws these tables into PNG files in "
            "``doc/``. The pulse shapes come from the ``pulse_shape`` runs in ``build/characterise/`` and are "
            "drawn only when those runs are present. The corner plot reads "
            "``build/signoff/scarf/spec/values.csv``, which ``signoff run signoff/scarf.toml`` leaves, and "
            "names that file in its footer. The baseline plot is drawn once ``doc/records_baseline.csv`` "
            "(columns ``rate_khz`` and ``baseline_shift_mv``) is there.\n\n"
            + rst_table(["File", "Contents"], [
                ["``block_diagram.png``", "the channel's blocks and signals"],
                ["``pulse_shapes.png``", "``out`` for 1 to 100 fC at tt"],
                ["``cdet_enc.png``, ``cdet_gain.png``, ``cdet_peaking.png``",
                 "ENC, gain and peaking time against detector capacitance at tt and ss_hot"],
                ["``corners.png``", "peaking time and gain at the four corners"],
                ["``enc_devices.png``", "ENC by device at ss_hot"],
                ["``baseline_rate.png``", "baseline shift against hit rate"],
            ]))) \
            + section("Commands", f"``make characterise`` ran these, one after the other, from the project's "
                      f"root. Each runs at most {JOBS} simulations at a time.\n\n::\n\n{commands}\n") \
            + section("Failures", failures)
        self.write("characterisation.rst", text)


# Level of in that the pulse bench measures before the hit, from a run that signoff voided
def input_level(log):
    path = ROOT / log if log else None
    if path is None or not path.is_file():
        return None
    match = re.search(r"(?m)^vin\s+=\s+(\S+)", path.read_text(errors="replace"))
    try:
        return float(match[1]) if match else None
    except ValueError:
        return None


def no_grid(spacing):
    return "none in the grid" if spacing is None else f"{spacing}"


def leak_text(leak):
    return f"{leak * 1e9:g} nA"


def main():
    parser = measure.ArgumentParser(description="Run the datasheet sweeps and write their tables.")
    parser.add_argument("--build", default="build/characterise", help="folder for the runs and their logs")
    parser.add_argument("--output", default="doc", help="folder for the tables")
    parser.add_argument("--reuse", action="store_true", help="read the logs of earlier runs, simulate nothing")
    parser.add_argument("--rerun", nargs="+", default=[], choices=[sweep.name for sweep in SWEEPS],
                        help="simulate only these sweeps and read the logs of the others")
    args = parser.parse_args()
    build, output = ROOT / args.build, ROOT / args.output
    if not output.is_dir():
        raise MeasureError(f"output folder {output} does not exist")

    reused = {sweep.name for sweep in SWEEPS if args.reuse or args.rerun and sweep.name not in args.rerun}
    work = Characterisation(build, output, reused)
    plain_folder = work.capacitance()
    work.leakage()
    two, close = work.double_pulse()
    amplitudes = work.shapes()
    fits = work.linearity(amplitudes)
    work.breakdown(plain_folder)

    title = "SCARF characterisation"
    head = (f"{'=' * len(title)}\n{title}\n{'=' * len(title)}\n\n"
            f"These tables come from ``make characterise``, which runs ``scripts/characterise.py``. Every "
            f"run simulates {NETLIST}, with the core from ``make layout``. Corners are tt (1.8 V, 27 C) and "
            "ss_hot (1.62 V, 85 C, resistors and capacitors high). Each table names its corners. The detector "
            "is 20 pF with 1 nA of leakage into ``in`` unless a table sweeps one of them.\n\n")
    work.report(head)

    print(f"double pulse: two triggers from {two} ns, second peak within 5 % from {close} ns")
    print(f"linearity: {fits[False][4]:.3f} % with intercept, {fits[True][4]:.3f} % through the origin")
    for failure in work.failures:
        print(f"   failed: {failure}", flush=True)
    if work.fatal:
        raise MeasureError(f"{work.fatal} runs or checks failed; they are listed in "
                           f"{args.output}/characterisation.rst")
    print("characterise: every figure needed was found")


if __name__ == "__main__":
    measure.run(main)
