#!/usr/bin/env python3
# SCARF long records on the model

import concurrent.futures
import math
import time
from pathlib import Path

import model_bench as bench
import scarf_measure as measure
from scarf_measure import MeasureError

import numpy as np

RATE_HZ = 250e3
RECORD_S = 10e-3
CHARGE_FC = (1.0, 100.0)
NEAR_FC = (1.0, 3.0)
NEAR_S = 4e-3
STEP_S = 1e-9
PILE_UP = 0.05
TRIGGER_WINDOW_NS = 500.0
SURE_FC = 2.0
BASELINE_RATES_KHZ = (25, 50, 100, 250, 500, 1000)
BASELINE_RECORD_S = 2e-3
TRANSISTOR_RECORD_S = 20e-6
QUIET_S = 1e-3
WORKERS = 4


def poisson_hits(rate_hz, length_s, seed, start_s=5e-6, charges=CHARGE_FC):
    # Exponential gaps and uniform charges, from one fixed seed
    generator = np.random.default_rng(seed)
    hits = []
    moment = start_s
    while True:
        moment += generator.exponential(1 / rate_hz)
        if moment > length_s - 1e-6:
            return hits
        hits.append((moment * 1e9, generator.uniform(*charges)))


def read_events(path):
    hits, rises, falls, mean = [], [], [], None
    for line, fields in measure.read_lines(path):
        kind = fields[0]
        if kind == "hit" and len(fields) == 5:
            hits.append(tuple(measure.number(field, path, line) for field in fields[1:]))
        elif kind in ("rise", "fall") and len(fields) == 2:
            moment = measure.number(fields[1], path, line)
            (rises if kind == "rise" else falls).append(moment)
        elif kind == "mean" and len(fields) == 4:
            mean = tuple(measure.number(field, path, line) for field in fields[1:])
        else:
            raise MeasureError(f"{path.name} line {line}: cannot read {' '.join(fields)!r}")
    if mean is None:
        raise MeasureError(f"{path.name} has no closing mean line, so the run did not finish")
    return hits, rises, falls, mean


def pile_up(hits, baseline, volts_per_fc):
    # A hit is piled up when its peak over the quiet baseline is more than 5 % off its charge
    off = [abs((peak - baseline) / (volts_per_fc * charge) - 1) > PILE_UP
           for _, charge, _, peak in hits]
    return sum(off) / len(hits) if hits else math.nan


def last_before(edges, moment):
    index = np.searchsorted(edges, moment)
    return edges[index - 1] if index else -math.inf


def trigger_high(rises, falls, moment):
    # State of trig at a moment, from its last edges
    return last_before(rises, moment) > last_before(falls, moment)


def merged(hits, rises, index):
    # The next hit came before this one's edge, so the pair gave one trigger
    if index + 1 == len(hits):
        return False
    moment, following = hits[index][0], hits[index + 1][0]
    position = np.searchsorted(rises, moment)
    if position == len(rises):
        return False
    rise = rises[position]
    return following < rise <= moment + TRIGGER_WINDOW_NS


def triggers(hits, rises, falls, threshold_fc):
    # Give each rise to the last hit within the window before it, and count per hit. A hit
    # that arrives while trig is still high from an earlier pulse is masked, and one whose
    # next hit arrives before its edge is merged with it; neither is lost.
    counts = [0] * len(hits)
    spurious = 0
    moments = [moment for moment, *_ in hits]
    for rise in rises:
        index = np.searchsorted(moments, rise, side="right") - 1
        if index >= 0 and rise - moments[index] <= TRIGGER_WINDOW_NS:
            counts[index] += 1
        else:
            spurious += 1
    state = []
    for index, (moment, charge, *_) in enumerate(hits):
        if trigger_high(rises, falls, moment):
            state.append("masked")
        elif counts[index] == 0 and merged(hits, rises, index):
            state.append("merged")
        else:
            state.append("free")
    sure = [(count, kind) for count, kind, (_, charge, *_) in zip(counts, state, hits)
            if charge >= SURE_FC]
    near = [count for count, kind, (_, charge, *_) in zip(counts, state, hits)
            if threshold_fc < charge < SURE_FC and kind == "free"]
    free = [count for count, kind, (_, charge, *_) in zip(counts, state, hits)
            if charge > threshold_fc and kind == "free"]
    return {
        "free_hits": len(free),
        "free_missed": sum(count == 0 for count in free),
        "lost": sum(count == 0 and kind == "free" for count, kind in sure),
        "masked": sum(kind == "masked" for _, kind in sure),
        "merged": sum(kind == "merged" for _, kind in sure),
        "double": sum(count > 1 for count in counts),
        "spurious": spurious,
        "sure_hits": len(sure),
        "near_hits": len(near),
        "near_lost": sum(count == 0 for count in near),
    }


def model_run(folder, parameters, hits, length_s, noise, seed, **options):
    folder.mkdir(parents=True, exist_ok=True)
    seconds = bench.run_model(folder, parameters, hits, length_s * 1e9, step_s=STEP_S,
                              noise=noise, seed=seed, wave=False, **options)
    return seconds, read_events(folder / "model_events.txt")


def transistor_record(run, folder, hits, length_s):
    # Whole channel on the first hits of the record, as a PWL detector current
    points = ["0 0"]
    for moment, charge in hits:
        top = charge * 1e-15 / 4e-9
        start = moment * 1e-9
        points += [f"{start:.12e} 0", f"{start + 2e-9:.12e} {top:.6e}",
                   f"{start + 4e-9:.12e} {top:.6e}", f"{start + 6e-9:.12e} 0"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = bench.compose("model_record", folder, run / "header.spice", run / "cells.spice",
                         replacements={"PWL_POINTS": "\n+ ".join(points),
                                       "RECORD_STOP": f"{length_s:.6e}"})
    started = time.monotonic()
    bench.simulate(deck)
    seconds = time.monotonic() - started
    times, values = measure.read_wave(folder / "record_out.txt", ["v(out)"])
    return seconds, times, values["v(out)"]


def amplitudes(times, values, hits, window_ns=250.0):
    # Peak within the window after each hit, over the level before the first hit
    times = np.asarray(times)
    values = np.asarray(values)
    quiet = values[times < hits[0][0] * 1e-9 - 1e-9]
    if len(quiet) == 0:
        raise MeasureError("record has no quiet start")
    baseline = quiet[-200:].mean()
    found = []
    for moment, _ in hits:
        inside = (times >= moment * 1e-9) & (times <= (moment + window_ns) * 1e-9)
        if not inside.any():
            raise MeasureError(f"record does not cover the hit at {moment:g} ns")
        found.append(values[inside].max() - baseline)
    return found


def corner_records(run, seed):
    run = run.resolve()
    parameters = bench.read_parameters(run / "model_parameters.txt")
    for name in ("BASELINE", "HYSTERESIS", "GAIN", "RT"):
        if name not in parameters:
            raise MeasureError(f"{run / 'model_parameters.txt'} has no {name}")
    output_noise = bench.printed(measure.read_text(run / "model_noise.log"), "output_noise_uv",
                                 "model_noise") * 1e-6
    work = run / "records"
    hits = poisson_hits(RATE_HZ, RECORD_S, seed)
    near = poisson_hits(RATE_HZ, NEAR_S, seed + 2, charges=NEAR_FC)
    lone = [(5000.0 + 10000.0 * k, float(charge)) for k, charge in enumerate(range(1, 101))]
    open_loop = dict(parameters, HYSTERESIS=0.0)
    jobs = {
        "clean": (work / "clean", parameters, hits, RECORD_S, False),
        "noisy": (work / "noisy", parameters, hits, RECORD_S, True),
        "no_hysteresis": (work / "no_hysteresis", open_loop, hits, RECORD_S, True),
        "quiet": (work / "quiet", parameters, [], QUIET_S, True),
        "near": (work / "near", parameters, near, NEAR_S, True),
        "near_no_hysteresis": (work / "near_no_hysteresis", open_loop, near, NEAR_S, True),
        "linearity": (work / "linearity", parameters, lone, 1.01e-3, False),
    }
    for rate in BASELINE_RATES_KHZ:
        jobs[f"rate_{rate}"] = (work / f"rate_{rate}", parameters,
                                poisson_hits(rate * 1e3, BASELINE_RECORD_S, seed + rate),
                                BASELINE_RECORD_S, False)
    first = [hit for hit in hits if hit[0] < TRANSISTOR_RECORD_S * 1e9 - 1000]

    print(f"{run.name}: {len(hits)} hits in {RECORD_S * 1e3:g} ms, {len(jobs)} model runs and"
          f" {len(first)} hits on transistors", flush=True)
    results = {"output_noise": output_noise, "first": first}
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = {name: pool.submit(model_run, folder, values, record, length, noise, seed + 1)
                   for name, (folder, values, record, length, noise) in jobs.items()}
        futures["transistors"] = pool.submit(transistor_record, run, work / "transistors", first,
                                             TRANSISTOR_RECORD_S)
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except MeasureError as error:
                # keep the model's results when the transistor record fails
                if name != "transistors":
                    raise
                results[name] = str(error)
            print(f"{run.name}: {name} done", flush=True)
    return parameters, hits, results


def level_under_hits(hits, baseline):
    return float(np.median([level - baseline for _, _, level, _ in hits])) if hits else math.nan


def summary(parameters, hits, results):
    baseline = parameters["BASELINE"]

    # gain of a lone hit from the linearity record, and the worst point off its line
    _, (lone, _, _, _) = results["linearity"]
    charges = np.array([charge for _, charge, _, _ in lone])
    heights = np.array([peak - baseline for _, _, _, peak in lone])
    volts_per_fc = float(np.sum(charges * heights) / np.sum(charges ** 2))
    worst_line = float(np.max(np.abs(heights - volts_per_fc * charges))) / 0.8 * 100

    seconds, (clean, _, _, (mean_out, _, _)) = results["clean"]
    _, (noisy, rises, falls, _) = results["noisy"]
    _, (_, open_rises, open_falls, _) = results["no_hysteresis"]
    _, (_, quiet_rises, _, (_, quiet_rms, _)) = results["quiet"]
    _, (near, near_rises, near_falls, _) = results["near"]
    _, (_, near_open_rises, near_open_falls, _) = results["near_no_hysteresis"]

    values = {
        "hits": len(hits),
        "volts_per_fc": volts_per_fc,
        "linearity_pct": worst_line,
        "level_mv": level_under_hits(clean, baseline) * 1e3,
        "mean_shift_mv": (mean_out - baseline) * 1e3,
        "pile_up_pct": 100 * pile_up(clean, baseline, volts_per_fc),
        "triggers": triggers(noisy, rises, falls, 1.0),
        "triggers_open": triggers(noisy, open_rises, open_falls, 1.0),
        "near": triggers(near, near_rises, near_falls, 1.0),
        "near_open": triggers(near, near_open_rises, near_open_falls, 1.0),
        "quiet_rms_uv": quiet_rms * 1e6,
        "output_noise_uv": results["output_noise"] * 1e6,
        "quiet_triggers": len(quiet_rises),
        "model_seconds": seconds,
        "rates": [],
    }
    for rate in BASELINE_RATES_KHZ:
        _, (rate_hits, _, _, _) = results[f"rate_{rate}"]
        values["rates"].append((rate, level_under_hits(rate_hits, baseline) * 1e3))

    # model against the transistors on the first hits of the same record
    transistors = results["transistors"]
    if isinstance(transistors, str):
        values["record_failure"] = transistors
        return values
    transistor_seconds, times, trace = transistors
    first = results["first"]
    real = amplitudes(times, trace, first)
    model = [peak - baseline for _, _, _, peak in clean[:len(first)]]
    values["record_hits"] = len(first)
    values["record_error_pct"] = max(100 * abs(m - r) / abs(r) for m, r in zip(model, real))
    values["transistor_seconds"] = transistor_seconds
    values["speed_ratio"] = (transistor_seconds / TRANSISTOR_RECORD_S) / (seconds / RECORD_S)
    return values


def report(corners, command):
    lines = [
        "SCARF long records on the model",
        "===============================",
        "",
        f"Generated by ``{command}`` (``scripts/model_records.py``). Do not edit by hand.",
        "",
        "Each corner's model takes its parameters from the ``model`` bench's block runs at that",
        "corner, on the extracted core, discriminator and bias tree with the schematic shaper.",
        f"The record holds Poisson hits at {RATE_HZ / 1e3:g} kHz on average for"
        f" {RECORD_S * 1e3:g} ms,",
        f"with charges spread evenly from {CHARGE_FC[0]:g} to {CHARGE_FC[1]:g} fC, from a fixed"
        " seed. The threshold is",
        "1 fC over the baseline. A hit is piled up when its peak over the quiet baseline is more",
        f"than {100 * PILE_UP:g} % off its charge. The noise is an estimate from ``.noise``:"
        " white input current",
        "whose output total equals that of the transistors at the corner.",
        "",
        "Each rising edge of ``trig`` is given to the last hit within"
        f" {TRIGGER_WINDOW_NS:g} ns before it. A hit that",
        "arrives while ``trig`` is still high from an earlier pulse is masked, and one whose next",
        "hit arrives before its edge is merged with it. A lost trigger is any other hit of",
        f"{SURE_FC:g} fC or more without an edge, a double trigger a hit with more than one, and a",
        "spurious trigger an edge with no hit before it in the window. The near-threshold record",
        f"holds hits of {NEAR_FC[0]:g} to {NEAR_FC[1]:g} fC at the same rate for"
        f" {NEAR_S * 1e3:g} ms.",
        "",
    ]
    header = ["Figure"] + [name for name, _ in corners]
    rows = [
        ("Hits in the record", lambda v: f"{v['hits']}"),
        ("Gain of a lone hit (mV/fC)", lambda v: f"{v['volts_per_fc'] * 1e3:.3f}"),
        ("Baseline shift, median level of out under each hit (mV)",
         lambda v: f"{v['level_mv']:.3f}"),
        ("Mean of out over the record, over the baseline (mV)",
         lambda v: f"{v['mean_shift_mv']:.2f}"),
        ("Hits piled up (%)", lambda v: f"{v['pile_up_pct']:.2f}"),
        ("Hits of 2 fC or more, noise on", lambda v: f"{v['triggers']['sure_hits']}"),
        ("... lost (no trigger, trig low at arrival)", lambda v: f"{v['triggers']['lost']}"),
        ("... masked (trig still high from an earlier pulse)",
         lambda v: f"{v['triggers']['masked']}"),
        ("... merged (the next hit came before their edge)",
         lambda v: f"{v['triggers']['merged']}"),
        ("Double triggers, noise on", lambda v: f"{v['triggers']['double']}"),
        ("Spurious triggers, noise on", lambda v: f"{v['triggers']['spurious']}"),
        ("Hits of 1 to 2 fC with trig low at arrival, without a trigger",
         lambda v: f"{v['triggers']['near_lost']} of {v['triggers']['near_hits']}"),
        ("Double triggers, noise on, no hysteresis", lambda v: f"{v['triggers_open']['double']}"),
        ("Spurious triggers, noise on, no hysteresis",
         lambda v: f"{v['triggers_open']['spurious']}"),
        (f"Hits of {NEAR_FC[0]:g} to {NEAR_FC[1]:g} fC, noise on, trig low at arrival",
         lambda v: f"{v['near']['free_hits']}"),
        ("... without a trigger", lambda v: f"{v['near']['free_missed']}"),
        ("... double triggers", lambda v: f"{v['near']['double']}"),
        ("... double triggers without hysteresis", lambda v: f"{v['near_open']['double']}"),
        (f"Output noise of the model, {QUIET_S * 1e3:g} ms without hits (uV rms)",
         lambda v: f"{v['quiet_rms_uv']:.0f}"),
        ("Output noise of the transistors, .noise (uV rms)",
         lambda v: f"{v['output_noise_uv']:.0f}"),
        (f"Triggers in {QUIET_S * 1e3:g} ms without hits", lambda v: f"{v['quiet_triggers']}"),
        ("Linear model's worst point off its line, 1 to 100 fC (% of 800 mV)",
         lambda v: f"{v['linearity_pct']:.4f}"),
        ("Model against transistors, first hits of the record (worst %)",
         lambda v: (f"{v['record_error_pct']:.2f} ({v['record_hits']} hits)"
                    if "record_error_pct" in v else f"failed: {v['record_failure']}")),
        ("Model run time for the record (s)", lambda v: f"{v['model_seconds']:.0f}"),
        (f"Transistor run time for {TRANSISTOR_RECORD_S * 1e6:g} us (s)",
         lambda v: f"{v['transistor_seconds']:.0f}" if "transistor_seconds" in v else "failed"),
        ("Model speed over the transistors (times)",
         lambda v: f"{v['speed_ratio']:.0f}" if "speed_ratio" in v else "failed"),
    ]
    table = [header] + [[label] + [cell(values) for _, values in corners] for label, cell in rows]
    lines += rst_table(table)
    lines += [
        "",
        "Baseline shift (median level of ``out`` under each hit) against the average rate,",
        f"same charges, {BASELINE_RECORD_S * 1e3:g} ms records without noise:",
        "",
    ]
    table = [["Rate (kHz)"] + [f"{name} shift (mV)" for name, _ in corners]]
    for index, rate in enumerate(BASELINE_RATES_KHZ):
        table.append([f"{rate}"] + [f"{values['rates'][index][1]:.2f}" for _, values in corners])
    lines += rst_table(table)
    return "\n".join(lines) + "\n"


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = " ".join("=" * width for width in widths)
    body = [" ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()
            for row in rows]
    return [rule, body[0], rule, *body[1:], rule]


def main():
    parser = measure.ArgumentParser(description="Run the long records on the fitted model.")
    parser.add_argument("runs", nargs="+", help="model bench run folders, one a corner")
    parser.add_argument("--output", required=True, help="report to write")
    parser.add_argument("--baseline-csv", required=True, help="baseline shift table to write")
    parser.add_argument("--command", default="make records")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    # Record a corner that fails in the report too, then fail at the end
    corners, failures = [], []
    for text in arguments.runs:
        run = Path(text)
        try:
            if not run.is_dir():
                raise MeasureError(f"run folder {run} does not exist")
            parameters, hits, results = corner_records(run, arguments.seed)
            values = summary(parameters, hits, results)
        except (MeasureError, OSError) as error:
            failures.append((run.name, str(error)))
            print(f"{run.name} failed: {error}", flush=True)
            continue
        corners.append((run.name, values))
        for key, value in values.items():
            print(f"{run.name} {key}: {value}")
        if "record_failure" in values:
            failures.append((run.name, values["record_failure"]))

    text = report(corners, arguments.command) if corners else "SCARF long records on the model\n"
    if failures:
        text += "\nFailed runs:\n\n" + "".join(f"* {name}: {reason}\n" for name, reason in failures)
    Path(arguments.output).write_text(text, encoding="utf-8")
    lines = [f"# generated by {arguments.command}, model runs without noise",
             "corner,rate_khz,baseline_shift_mv"]
    for name, values in corners:
        lines += [f"{name},{rate},{shift:.4f}" for rate, shift in values["rates"]]
    Path(arguments.baseline_csv).write_text("\n".join(lines) + "\n", encoding="utf-8")
    print(f"wrote {arguments.output} and {arguments.baseline_csv}")
    if failures:
        raise MeasureError(f"{len(failures)} corner(s) failed")


if __name__ == "__main__":
    measure.run(main)
