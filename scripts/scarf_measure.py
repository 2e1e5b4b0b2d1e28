# SCARF measurement helpers

import argparse
import bisect
import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):
    # Report bad usage like any other failure, with status 1 and one line
    def error(self, message):
        raise MeasureError(message)


def run(main):
    name = Path(sys.argv[0]).stem
    try:
        main()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def run_folder(argument):
    text = argument or os.environ.get("SIGNOFF_DIR", "")
    if not text:
        raise MeasureError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(text)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} does not exist")
    return folder


def read_text(path):
    try:
        return path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise MeasureError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None


def read_lines(path):
    text = read_text(path)
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if fields and not fields[0].startswith("#"):
            lines.append((number, fields))
    if not lines:
        raise MeasureError(f"{path} is empty")
    return lines


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise MeasureError(f"{path.name} line {line}: {text!r} is not a number")
    return value


def read_wave(path, names):
    lines = read_lines(path)

    # Pick columns by header name
    line, header = lines[0]
    header = [field.lower() for field in header]
    if header[0] != "time":
        raise MeasureError(f"{path.name} line {line}: expected a header starting with time")
    columns = []
    for name in names:
        count = header.count(name.lower())
        if count != 1:
            problem = "has no column" if count == 0 else "has more than one column"
            raise MeasureError(f"{path.name} {problem} {name}")
        columns.append(header.index(name.lower()))

    # Read rows
    times = []
    values = {name: [] for name in names}
    for line, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(
                f"{path.name} line {line}: {len(fields)} fields, the header has {len(header)}")
        row = [number(field, path, line) for field in fields]
        if times and row[0] < times[-1]:
            raise MeasureError(f"{path.name} line {line}: time goes backwards")
        times.append(row[0])
        for name, column in zip(names, columns):
            values[name].append(row[column])

    if len(times) < 2 or times[-1] <= times[0]:
        raise MeasureError(f"{path.name} holds no waveform")
    return times, values


def rising_crossings(times, values, level):
    crossings = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            crossings.append(times[k - 1] + fraction * (times[k] - times[k - 1]))
    return crossings


def value_at(times, values, moment):
    k = bisect.bisect_left(times, moment)
    if k == 0:
        return values[0]
    if k == len(times):
        return values[-1]
    span = times[k] - times[k - 1]
    fraction = (moment - times[k - 1]) / span if span > 0 else 1.0
    return values[k - 1] + fraction * (values[k] - values[k - 1])


def mean_between(times, values, start, stop):
    # Average over time rather than over samples, because ngspice steps are uneven
    first = bisect.bisect_right(times, start)
    last = bisect.bisect_left(times, stop)
    points = [(start, value_at(times, values, start))]
    points += zip(times[first:last], values[first:last])
    points.append((stop, value_at(times, values, stop)))
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))
    return area / (stop - start)
