# SCARF model fitting

import math
import os

# One thread for each run, like every ngspice run
for variable in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

import numpy as np

import scarf_measure as measure
from scarf_measure import MeasureError

# Windows after the hit: the fast part and the residual tail of the core
FAST_S = 1.5e-6
ITERATIONS = 80
NOISE_BAND_HZ = (100.0, 1e9)


def uniform(times, values, start, stop, step):
    times = np.asarray(times, float)
    if start < times[0] or stop > times[-1]:
        raise MeasureError(f"waveform covers {times[0]:g} to {times[-1]:g} s, "
                           f"{start:g} to {stop:g} s is needed")
    grid = np.arange(start, stop, step)
    return grid, np.interp(grid, times, np.asarray(values, float))


def read_block(path, names, start, stop, step, hit_s):
    # Uniform samples of each named trace, less its level just before the hit
    times, values = measure.read_wave(path, names)
    traces = []
    for name in names:
        grid, trace = uniform(times, values[name], start, stop, step)
        quiet = trace[grid < hit_s - 10e-9]
        if len(quiet) < 10:
            raise MeasureError(f"{path.name}: no quiet samples before the hit")
        traces.append(trace - quiet.mean())
    return grid, traces


def respond(transfer, signal, step):
    # Continuous-time response to a sampled input, by FFT with room for the tail
    length = 1
    while length < 4 * len(signal):
        length *= 2
    omega = 2 * math.pi * np.fft.rfftfreq(length, step)
    spectrum = np.fft.rfft(signal, length)
    return np.fft.irfft(transfer(1j * omega) * spectrum, length)[:len(signal)]


def levenberg_marquardt(residual, start, iterations=ITERATIONS):
    parameters = np.array(start, float)
    error = residual(parameters)
    cost = error @ error
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(parameters)))
        for column in range(len(parameters)):
            nudged = parameters.copy()
            step = 1e-6 * max(1.0, abs(parameters[column]))
            nudged[column] += step
            jacobian[:, column] = (residual(nudged) - error) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ error

        # Raise the damping until a step lowers the cost
        while True:
            scaled = normal + damping * np.diag(np.diag(normal) + 1e-30)
            change = np.linalg.solve(scaled, -gradient)
            with np.errstate(all="ignore"):
                trial_error = residual(parameters + change)
                trial_cost = trial_error @ trial_error
            if np.isfinite(trial_cost) and trial_cost < cost:
                gain = cost - trial_cost
                parameters, error, cost = parameters + change, trial_error, trial_cost
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return parameters, cost
        if gain < 1e-12 * cost:
            break
    return parameters, cost


# CSA and pole-zero network
#   Isum(s) = -N [ (1 - eps) / (1 + s a1 + s^2 a2) + eps / (1 + s tauf) ] Idet(s)

def core_transfer(gain, a1, a2, eps, tauf):
    return lambda s: -gain * ((1 - eps) / (1 + a1 * s + a2 * s * s) + eps / (1 + s * tauf))


def cumulative(signal, step):
    return np.concatenate([[0.0], np.cumsum((signal[1:] + signal[:-1]) / 2 * step)])


def fit_core(grid, detector, current, hit_s):
    step = grid[1] - grid[0]
    fast = (grid >= hit_s - 50e-9) & (grid < hit_s + FAST_S)
    tail = grid >= hit_s + FAST_S
    if tail.sum() < 100:
        raise MeasureError("core record is too short for the residual tail")
    charge = cumulative(detector, step)[-1]
    if not charge > 0:
        raise MeasureError("no detector charge in the core record")

    # Start from the integrated equation y + a1 y' + a2 y'' = -G x over the fast window
    once = cumulative(current, step)
    twice = cumulative(once, step)
    input_twice = cumulative(cumulative(detector, step), step)
    design = np.column_stack([once[fast], current[fast], input_twice[fast]])
    solution, *_ = np.linalg.lstsq(design, -twice[fast], rcond=None)
    a1, a2, gain = solution
    area = -once[-1] / charge
    if not (a1 > 0 and a2 > 0 and gain > 0):
        a1, a2, gain = 60e-9, 6e-16, abs(area)
    eps = 1 - gain / area if area > 0 else 0.0

    fast_scale = np.abs(current[fast]).max()
    tail_scale = np.abs(current[tail]).max() or fast_scale

    def residual(p):
        model = respond(core_transfer(math.exp(p[0]), math.exp(p[1]), math.exp(p[2]), p[3],
                                      math.exp(p[4])), detector, step)
        error = model - current
        return np.concatenate([error[fast] / fast_scale, error[tail] / tail_scale])

    best = None
    for tauf in (1e-6, 3e-6, 10e-6):
        start = [math.log(gain), math.log(a1), math.log(a2), eps, math.log(tauf)]
        found, cost = levenberg_marquardt(residual, start)
        if best is None or cost < best[1]:
            best = (found, cost)
    found, cost = best
    gain, a1, a2, eps, tauf = (math.exp(found[0]), math.exp(found[1]), math.exp(found[2]),
                               found[3], math.exp(found[4]))
    error = respond(core_transfer(gain, a1, a2, eps, tauf), detector, step) - current
    return {
        "gain": gain, "a1": a1, "a2": a2, "eps": eps, "tau_f": tauf,
        "fast_error": math.sqrt(np.mean(error[fast] ** 2)) / fast_scale,
        "tail_error": math.sqrt(np.mean(error[tail] ** 2)) / tail_scale,
    }


# T-network shaper with its zero and the remaining closed-loop pole
#   Vout(s) = -RT (1 + s tauz) / ((1 + s taus)^2 (1 + s tauc)) Isum(s)

def shaper_transfer(rt, taus, tauz, tauc):
    return lambda s: -rt * (1 + s * tauz) / ((1 + s * taus) ** 2 * (1 + s * tauc))


def fraction(value):
    return 1 / (1 + math.exp(-min(max(value, -500.0), 500.0)))


def shaper_values(p):
    # The zero and the closed-loop pole are held under taus, as in the circuit
    rt, taus = math.exp(p[0]), math.exp(p[1])
    return rt, taus, taus * fraction(p[2]), taus * fraction(p[3])


def fit_shaper(grid, current, voltage, hit_s):
    step = grid[1] - grid[0]
    scale = np.abs(voltage).max()
    charge = cumulative(current, step)[-1]
    if scale == 0 or charge == 0:
        raise MeasureError("no pulse in the shaper record")
    area = cumulative(voltage, step)[-1]
    resistance = abs(area / charge)

    def residual(p):
        return (respond(shaper_transfer(*shaper_values(p)), current, step) - voltage) / scale

    best = None
    for taus, zero, pole in ((20e-9, 0.5, 0.15), (40e-9, 0.5, 0.05), (10e-9, 0.3, 0.5)):
        start = [math.log(resistance), math.log(taus), math.log(zero / (1 - zero)),
                 math.log(pole / (1 - pole))]
        found, cost = levenberg_marquardt(residual, start)
        if best is None or cost < best[1]:
            best = (found, cost)
    rt, taus, tauz, tauc = shaper_values(best[0])
    return {"rt": rt, "tau_s": taus, "tau_z": tauz, "tau_c": tauc,
            "error": math.sqrt(best[1] / len(voltage))}


def chain_transfer(core, shaper):
    first = core_transfer(core["gain"], core["a1"], core["a2"], core["eps"], core["tau_f"])
    second = shaper_transfer(shaper["rt"], shaper["tau_s"], shaper["tau_z"], shaper["tau_c"])
    return lambda s: first(s) * second(s)


def noise_density(transfer, output_rms, band=NOISE_BAND_HZ, points=4000):
    # White input current whose output over the .noise band equals its total
    frequencies = np.logspace(math.log10(band[0]), math.log10(band[1]), points)
    power = np.abs(transfer(2j * math.pi * frequencies)) ** 2
    integral = np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequencies))
    if not integral > 0:
        raise MeasureError("chain transfer has no gain in the noise band")
    return output_rms / math.sqrt(integral)


def pulse_peak(times, values, hit_s):
    # Peak over the baseline, with its time after the charge midpoint
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    before = values[(times > hit_s - 100e-9) & (times < hit_s - 1e-9)]
    after = (times >= hit_s) & (times <= hit_s + 1e-6)
    if len(before) == 0 or not after.any():
        raise MeasureError("waveform does not cover the hit")
    baseline = before.mean()
    index = np.flatnonzero(after)[np.argmax(values[after])]
    return values[index] - baseline, times[index] - hit_s - 4e-9, baseline


def peak_error_pct(model, transistors):
    if not transistors > 0:
        raise MeasureError(f"transistor peak {transistors:g} V is not positive")
    return 100 * abs(model - transistors) / transistors
