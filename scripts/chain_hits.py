#!/usr/bin/env python3
# Whole-channel hit check

import bisect
from collections import namedtuple

import scarf_measure as measure
from scarf_measure import MeasureError

GAIN_V_PER_FC = 0.008
PEAK_TOLERANCE = 0.15
BASELINE_TOLERANCE_V = 0.008
BASELINE_SPAN_S = 200e-9

Hit = namedtuple("Hit", "index time charge port")


def read_hits(path):
    settings = {}
    hits = []
    for line, fields in measure.read_lines(path):
        key = fields[0]
        if key in ("vdd", "baseline", "threshold"):
            if len(fields) != 2 or key in settings:
                raise MeasureError(f"{path.name} line {line}: expected one {key} line with one value")
            settings[key] = measure.number(fields[1], path, line)
        elif key == "hit":
            if len(fields) != 5 or not fields[1].isdigit():
                raise MeasureError(f"{path.name} line {line}: expected hit INDEX TIME_S CHARGE_FC PORT")
            hit = Hit(int(fields[1]), measure.number(fields[2], path, line),
                      measure.number(fields[3], path, line), fields[4])
            if hit.charge <= 0:
                raise MeasureError(f"{path.name} line {line}: charge must be positive")
            if hits and hit.time <= hits[-1].time:
                raise MeasureError(f"{path.name} line {line}: hits are not in time order")
            hits.append(hit)
        else:
            raise MeasureError(f"{path.name} line {line}: unknown line {key!r}")

    missing = [key for key in ("vdd", "baseline", "threshold") if key not in settings]
    if missing:
        raise MeasureError(f"{path.name} has no {' or '.join(missing)} line")
    if not hits:
        raise MeasureError(f"{path.name} lists no hits")
    return settings, hits


def windows(hits, times):
    spans = []
    for number, hit in enumerate(hits):
        last = number == len(hits) - 1
        stop = times[-1] if last else hits[number + 1].time
        first = bisect.bisect_left(times, hit.time)
        end = len(times) if last else bisect.bisect_left(times, stop)
        if not times[0] <= hit.time < times[-1]:
            raise MeasureError(f"hit {hit.index} at {hit.time:g} s lies outside the record")
        if stop - hit.time < BASELINE_SPAN_S or first >= end:
            raise MeasureError(f"hit {hit.index} has a window too short to judge")
        spans.append((hit, stop, last, first, end))
    return spans


def judge(hit, stop, last, first, end, times, out, triggers, baseline):
    # Count triggers and find the peak in the window
    mine = [moment for moment in triggers if hit.time <= moment and (moment < stop or last)]
    count = len(mine)
    peak = max(out[first:end]) - baseline
    expected = GAIN_V_PER_FC * hit.charge
    peak_error = (peak - expected) / expected

    # Average the baseline before the next hit
    end_error = measure.mean_between(times, out, stop - BASELINE_SPAN_S, stop) - baseline

    reasons = []
    if count != 1:
        reasons.append(f"{count} triggers")
    if abs(peak_error) > PEAK_TOLERANCE:
        reasons.append(f"peak {abs(peak_error) * 100:.1f} % {'low' if peak_error < 0 else 'high'}")
    if abs(end_error) > BASELINE_TOLERANCE_V:
        reasons.append(f"end baseline {end_error * 1e3:+.3f} mV")
    verdict = f"bad ({', '.join(reasons)})" if reasons else "ok"
    delay = f" after {(mine[0] - hit.time) * 1e9:.1f} ns" if mine else ""
    print(f"hit {hit.index} at {hit.time * 1e6:.3f} us, {hit.charge:g} fC on {hit.port}: "
          f"{count} trigger{'' if count == 1 else 's'}{delay}, peak {peak * 1e3:.3f} mV "
          f"({peak / GAIN_V_PER_FC:.2f} fC), expected {expected * 1e3:.3f} mV, "
          f"end baseline {end_error * 1e3:+.3f} mV, {verdict}")
    return bool(reasons)


def main():
    parser = measure.ArgumentParser(description="Check every hit of the whole-channel run.")
    parser.add_argument("folder", nargs="?", help="run folder (default: $SIGNOFF_DIR)")
    folder = measure.run_folder(parser.parse_args().folder)

    settings, hits = read_hits(folder / "chain_hits.txt")
    times, columns = measure.read_wave(folder / "chain_wave.txt", ["v(out)", "v(trig)"])
    out = columns["v(out)"]
    baseline = settings["baseline"]
    spans = windows(hits, times)
    print(f"read chain_wave.txt ({len(times)} samples to {times[-1] * 1e6:g} us) and "
          f"chain_hits.txt ({len(hits)} hits, vdd {settings['vdd']:g} V, baseline {baseline:g} V, "
          f"threshold {settings['threshold']:g} V)")

    triggers = measure.rising_crossings(times, columns["v(trig)"], settings["vdd"] / 2)

    # Count each trigger ahead of the first hit as a bad hit
    bad = 0
    for moment in triggers:
        if moment < hits[0].time:
            print(f"trigger at {moment * 1e6:.3f} us before the first hit, bad")
            bad += 1

    for span in spans:
        bad += judge(*span, times, out, triggers, baseline)

    print(f"bad_hits = {bad}")


if __name__ == "__main__":
    measure.run(main)
