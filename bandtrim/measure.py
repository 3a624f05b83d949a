"""Frequency, code, settling and current measurements on ngspice waveforms."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

TARGET_HZ = 12e6


class MeasurementError(RuntimeError):
    """A waveform that cannot give the figure asked of it."""


# READING
def read_waveforms(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into {name: array}.

    The first column is time. Every name asked for must be present, every row complete and
    every value finite, otherwise MeasurementError.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such waveform file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: empty waveform file ({len(lines)} lines)")

    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise MeasurementError(f"{path}: no column {', '.join(missing)} (columns: {' '.join(header)})")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in '{line[:80]}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path}: time does not increase")

    columns = {"time": time}
    for name in names:
        columns[name] = data[:, header.index(name)]
    return columns


# EDGES AND FREQUENCY
def crossings(time, signal, level, rising=True):
    """Times where signal crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    else:
        index = np.nonzero((signal[:-1] > 0) & (signal[1:] <= 0))[0]
    share = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + share * (time[index + 1] - time[index])


def frequency(time, signal, level, start=None, stop=None, rising=True, least_edges=3):
    """Mean frequency from the edges in [start, stop]: edges minus one, over their span."""
    edges = crossings(time, signal, level, rising)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < least_edges:
        raise MeasurementError(f"{len(edges)} edges between {start} and {stop} s, need {least_edges}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def error_pct(measured_hz, target_hz=TARGET_HZ):
    """Unsigned frequency error in percent."""
    return abs(measured_hz - target_hz) / target_hz * 100


# CODE AND STATE
def logic_level(time, signal, at, threshold):
    """The logic value of signal at a time, by linear interpolation."""
    if not time[0] <= at <= time[-1]:
        raise MeasurementError(f"time {at} s lies outside the waveform ({time[0]} to {time[-1]} s)")
    return int(np.interp(at, time, signal) > threshold)


def code_at(time, bits, at, threshold):
    """Decode a bus given most significant bit first."""
    code = 0
    for bit in bits:
        code = 2 * code + logic_level(time, bit, at, threshold)
    return code


def first_rise(time, signal, threshold):
    edges = crossings(time, signal, threshold, rising=True)
    if len(edges) == 0:
        raise MeasurementError("the signal never rises")
    return edges[0]


def settle_time(edges, start, done, target_hz=TARGET_HZ, tolerance=0.03):
    """Later of done and the start of the first period after which every period stays in band.

    Times count from start (enable). The last period must be in band, otherwise the clock
    never settled and MeasurementError is raised.
    """
    edges = np.asarray(edges, dtype=float)
    if len(edges) < 3:
        raise MeasurementError(f"{len(edges)} clock edges, need 3 or more to judge settling")
    periods = np.diff(edges)
    target = 1 / target_hz
    outside = np.nonzero(np.abs(periods - target) > tolerance * target)[0]
    if len(outside) and outside[-1] == len(periods) - 1:
        raise MeasurementError("the last clock period lies outside the band: the clock never settled")
    settled = edges[outside[-1] + 1] if len(outside) else edges[0]
    return max(settled, done) - start


def average(time, signal, start, stop):
    """Time average of signal over [start, stop] on a non-uniform time grid."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError(f"window {start} to {stop} s lies outside the waveform ({time[0]} to {time[-1]} s)")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    values = np.interp(grid, time, signal)
    return np.trapezoid(values, grid) / (stop - start)


# CORNERS
def worst(results, key=abs):
    """The (name, value) pair with the largest key of its value, whatever the order given."""
    results = list(results)
    if not results:
        raise MeasurementError("no results to pick the worst from")
    return max(results, key=lambda item: (key(item[1]), item[0]))


def spread_pct(values):
    """Peak-to-peak spread of values as a share of their mean, in percent."""
    values = np.asarray(list(values), dtype=float)
    if len(values) < 2:
        raise MeasurementError("a spread needs two values or more")
    return (values.max() - values.min()) / values.mean() * 100


# POST SCRIPTS
def post(bench, filename, figures):
    """Print a bench's figures as 'name = value' from the waveform it left in SIGNOFF_DIR."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        result = figures(folder / filename, vdd)
    except MeasurementError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if isinstance(value, MeasurementError):
            print(f"{bench}: {name} not measured: {value}", file=sys.stderr)
        else:
            print(f"{name} = {value:.6g}")
    return 0


# COMMAND BENCHES
def ngspice(deck, folder, name, timeout=1200, env=None):
    """Run one deck in folder and return its log. A non-zero exit, an error line or a failed measure is an error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True,
                            timeout=timeout)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*(error|fatal)\b|simulation\(s\) aborted|measure.*failed", log, re.I | re.M):
        raise MeasurementError(f"ngspice failed on {name}, see {name}.log")
    return log


def values(path, names):
    """name = number lines from a file the deck wrote; every name asked for must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: not written")
    found = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise MeasurementError(f"{path}: '{line}' is not a number") from None
    missing = [name for name in names if name not in found or not np.isfinite(found[name])]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    return found


def command(bench, compute):
    """Print a command bench's figures as 'name = value'; a failure goes to stderr with exit 1."""
    try:
        result = compute()
    except (KeyError, MeasurementError, subprocess.TimeoutExpired) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
