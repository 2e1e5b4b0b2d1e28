#!/usr/bin/env python3
# SCARF model against the transistors

import math
import os
import re
import subprocess
import time
from pathlib import Path

import model_fit as fit
import scarf_measure as measure
from scarf_measure import MeasureError

HIT_S = 1e-6
STEP_S = 0.1e-9
COMPARE_FC = 10.0
ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCES = [ROOT / "model" / "scarf_channel.sv", ROOT / "model" / "scarf_channel_tb.sv"]
INVERTER = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def environment_path(name):
    text = os.environ.get(name, "")
    if not text:
        raise MeasureError(f"{name} is not set")
    path = Path(text)
    if not path.is_file():
        raise MeasureError(f"{name} names {path}, which does not exist")
    return path


def probed_channel(folder):
    # The channel with its summing node split by a current probe, and a test source there
    text = measure.read_text(ROOT / "cells" / "scarf_channel.spice")
    pattern = re.compile(r"^(xcore in csa_out csa_out) sum ", re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise MeasureError("scarf_channel.spice: cannot find the core's summing node")
    text = pattern.sub(r"\1 sum_core ", text)
    probe = ("vprobe sum_core sum 0\n"
             "itest sum_core 0 pulse(0 {test_charge/4n} 1u 2n 2n 2n 1)\n"
             ".ends scarf_channel")
    if text.count(".ends scarf_channel") != 1:
        raise MeasureError("scarf_channel.spice: cannot find the end of the subcircuit")
    text = text.replace(".ends scarf_channel", probe)
    path = folder / "scarf_channel_probed.spice"
    path.write_text(text, encoding="utf-8")
    return path


def compose(name, folder, header, netlist, probed=None, replacements=None):
    text = measure.read_text(ROOT / "benches" / f"{name}.sp")
    pdk = os.environ.get("PDK_ROOT", "")
    inverter = Path(pdk) / "sky130A" / INVERTER
    if not inverter.is_file():
        raise MeasureError(f"cannot find the standard cells at {inverter}")
    lines = text.splitlines()
    for number, line in enumerate(lines):
        if line == ".include SIGNOFF_HEADER":
            lines[number] = f".include {header}"
        elif line == ".include SIGNOFF_NETLIST":
            lines[number] = f".include {netlist}\n.include {inverter}"
        elif line == ".include PROBED_CHANNEL":
            lines[number] = f".include {probed}"
    text = "\n".join(lines).replace("$ROOT", str(ROOT)) + "\n"
    for key, value in (replacements or {}).items():
        if key not in text:
            raise MeasureError(f"{name}.sp has no {key} to fill in")
        text = text.replace(key, value)
    deck = folder / f"{name}.sp"
    deck.write_text(text, encoding="utf-8")
    return deck


def simulate(deck):
    print(f"running {deck.name}", flush=True)
    started = time.monotonic()
    log = deck.with_suffix(".log")
    with open(log, "w", encoding="utf-8") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                stderr=subprocess.STDOUT)
    text = measure.read_text(log)
    if result.returncode != 0 or re.search(r"^Error|\berror:", text, re.MULTILINE | re.IGNORECASE):
        raise MeasureError(f"{deck.name} failed, see {log}")
    print(f"{deck.name} took {time.monotonic() - started:.1f} s", flush=True)
    return text


def printed(text, name, source):
    found = re.findall(rf"^{name} = (\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{source} printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{source}: {name} = {found[0]} is not a number")
    return value


def model_parameters(core, shaper, baseline, density, disc):
    return {
        "GAIN": core["gain"], "A1": core["a1"], "A2": core["a2"], "EPS": core["eps"],
        "TAUF": core["tau_f"], "RT": shaper["rt"], "TAUS": shaper["tau_s"],
        "TAUZ": shaper["tau_z"], "TAUC": shaper["tau_c"], "BASELINE": baseline,
        "NOISE_DENSITY": density, "DISC_OFFSET": disc["offset"], "HYSTERESIS": disc["hysteresis"],
    }


def write_parameters(path, parameters):
    lines = [f"{name} {value:.9e}" for name, value in parameters.items()]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")


def read_parameters(path):
    parameters = {}
    for line, fields in measure.read_lines(path):
        if len(fields) != 2:
            raise MeasureError(f"{path.name} line {line}: expected NAME VALUE")
        parameters[fields[0]] = measure.number(fields[1], path, line)
    return parameters


def run_model(folder, parameters, hits, stop_ns, step_s=STEP_S, noise=False, seed=1, wave=True,
              tag="model"):
    # Compile with this corner's parameters, then run the hit list
    binary = folder / f"{tag}.vvp"
    overrides = []
    for name, value in parameters.items():
        if name == "NOISE_DENSITY" and not noise:
            value = 0.0
        overrides.append(f"-Pscarf_channel_tb.{name}={value:.9e}")
    overrides += [f"-Pscarf_channel_tb.DT={step_s:.6e}", f"-Pscarf_channel_tb.SEED={seed}"]
    compile_command = ["iverilog", "-g2012", "-o", str(binary), *overrides, *map(str, MODEL_SOURCES)]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")

    hit_file = folder / f"{tag}_hits.txt"
    hit_file.write_text("".join(f"{t:.4f} {q:.6f}\n" for t, q in hits), encoding="utf-8")
    arguments = [f"+hits={hit_file.name}", f"+stop_ns={stop_ns}", f"+events={tag}_events.txt"]
    if wave:
        arguments.append(f"+wave={tag}_wave.txt")
    started = time.monotonic()
    result = subprocess.run(["vvp", "-n", binary.name, *arguments], cwd=folder,
                            capture_output=True, text=True)
    seconds = time.monotonic() - started
    if result.returncode != 0 or "$finish called" not in result.stdout + result.stderr:
        raise MeasureError(f"model run failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return seconds


def read_model_wave(path):
    times, values = [], []
    for line, fields in measure.read_lines(path):
        if len(fields) != 3:
            raise MeasureError(f"{path.name} line {line}: expected TIME_NS OUT TRIG")
        times.append(measure.number(fields[0], path, line) * 1e-9)
        values.append(measure.number(fields[1], path, line))
    return times, values


def main():
    parser = measure.ArgumentParser(description="Fit the model at one corner and compare it.")
    parser.parse_args()
    folder = measure.run_folder(None)
    header = environment_path("SIGNOFF_HEADER")
    netlist = environment_path("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    print(f"model fit at {corner} in {folder}")
    probed = probed_channel(folder)

    # Core with the real shaper on its summing node
    simulate(compose("model_core", folder, header, netlist, probed))
    grid, (detector, current) = fit.read_block(
        folder / "model_core.txt", ["i(vdetector)", "i(v.xchan.vprobe)"], 0.55e-6, 15.9e-6,
        STEP_S * 2, HIT_S)
    core = fit.fit_core(grid, detector, current, HIT_S)
    times, values = measure.read_wave(folder / "model_core.txt", ["v(out)"])
    baseline = measure.mean_between(times, values["v(out)"], 0.8e-6, 0.99e-6)

    # Shaper with the pole-zero branch on its input
    simulate(compose("model_shaper", folder, header, netlist, probed))
    grid, (current, voltage) = fit.read_block(
        folder / "model_shaper.txt", ["i(v.xchan.vprobe)", "v(out)"], 0.55e-6, 3.9e-6, STEP_S, HIT_S)
    shaper = fit.fit_shaper(grid, current, voltage, HIT_S)

    # Discriminator trip points at the baseline plus 8 mV
    text = simulate(compose("model_disc", folder, header, netlist,
                            replacements={"VTH_LEVEL": f"{baseline + 0.008:.6f}"}))
    trip_up = printed(text, "trip_up_mv", "model_disc")
    trip_down = printed(text, "trip_down_mv", "model_disc")
    disc = {"offset": trip_up * 1e-3, "hysteresis": (trip_up - trip_down) * 1e-3}

    # Output noise, then the white input current that gives it through the fitted chain
    text = simulate(compose("model_noise", folder, header, netlist, probed))
    output_noise = printed(text, "output_noise_uv", "model_noise") * 1e-6
    density = fit.noise_density(fit.chain_transfer(core, shaper), output_noise)

    parameters = model_parameters(core, shaper, baseline, density, disc)
    write_parameters(folder / "model_parameters.txt", parameters)
    for name, value in parameters.items():
        print(f"model {name} {value:.6g}")
    print(f"core fit error {100 * core['fast_error']:.3f} % (fast), "
          f"{100 * core['tail_error']:.2f} % (tail); shaper fit error {100 * shaper['error']:.3f} %")

    # Whole channel on transistors, then the model, on the same 10 fC hit
    simulate(compose("model_channel", folder, header, netlist, probed))
    times, values = measure.read_wave(folder / "model_channel.txt", ["v(out)"])
    transistor_peak, transistor_time, _ = fit.pulse_peak(times, values["v(out)"], HIT_S)
    run_model(folder, parameters, [(HIT_S * 1e9, COMPARE_FC)], 3000)
    times, values = read_model_wave(folder / "model_wave.txt")
    model_peak, model_time, _ = fit.pulse_peak(times, values, HIT_S)

    print(f"a1_ns = {core['a1'] * 1e9:.4g}")
    print(f"a2_ns2 = {core['a2'] * 1e18:.4g}")
    print(f"pz_residual_pct = {100 * core['eps']:.4g}")
    print(f"tau_f_us = {core['tau_f'] * 1e6:.4g}")
    print(f"shaper_tau_s_ns = {shaper['tau_s'] * 1e9:.4g}")
    print(f"shaper_tau_c_ns = {shaper['tau_c'] * 1e9:.4g}")
    print(f"transistor_amplitude_mv = {transistor_peak * 1e3:.5g}")
    print(f"model_amplitude_mv = {model_peak * 1e3:.5g}")
    print(f"transistor_peak_time_ns = {transistor_time * 1e9:.4g}")
    print(f"model_peak_time_ns = {model_time * 1e9:.4g}")
    print(f"peak_error_pct = {fit.peak_error_pct(model_peak, transistor_peak):.4g}")


if __name__ == "__main__":
    measure.run(main)
