"""Bias start-up time, from the start of the supply ramp to the last moment IBIAS is 1% off its final value."""

import os
import sys
from pathlib import Path

import numpy as np

TABLE = "startup.dat"
CURRENT = "i(vmeas)"
RAMP_START = 1e-6
FINAL_WINDOW = 1e-6
BAND = 0.01
# a reference left off reads leakage only, which no band can judge
LEAST_FINAL = 5e-6


class StartupError(Exception):
    pass


def read_record(path):
    """Time and IBIAS columns of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StartupError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) != 2 or names[0] != "time" or names[1].lower() != CURRENT:
        raise StartupError(f"{path.name} has columns {names}, not time and {CURRENT}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise StartupError(f"{path.name} holds a value that is not a number ({error})") from None
    if table.ndim != 2 or table.shape[1] != 2 or len(table) < 3:
        raise StartupError(f"{path.name} holds no usable record")
    time, current = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(table)) or np.any(np.diff(time) <= 0):
        raise StartupError(f"{path.name} has a non-finite value or a time that does not increase")
    return time, current


def final_value(time, current):
    """Time-weighted mean of the last FINAL_WINDOW of the record."""
    start = time[-1] - FINAL_WINDOW
    if start <= RAMP_START:
        raise StartupError(f"the record ends at {time[-1] * 1e6:.3g} us, too short for a final value")
    inside = time >= start
    window_time = np.concatenate(([start], time[inside]))
    window_current = np.concatenate(([np.interp(start, time, current)], current[inside]))
    area = np.sum(np.diff(window_time) * (window_current[1:] + window_current[:-1]) / 2)
    return float(area / FINAL_WINDOW)


def settling_time(time, current):
    """Seconds from the ramp start to the last moment the current is outside the band."""
    if time[0] > RAMP_START or time[-1] <= RAMP_START:
        raise StartupError("the record does not span the start of the supply ramp")
    final = final_value(time, current)
    if final < LEAST_FINAL:
        raise StartupError(f"IBIAS ends at {final * 1e6:.3g} uA, so the reference did not start")
    deviation = np.abs(current / final - 1)
    after = time >= RAMP_START
    outside = np.flatnonzero(after & (deviation > BAND))
    if len(outside) == 0:
        raise StartupError("IBIAS never leaves the band after the ramp starts, so the record is not a start-up")
    last = outside[-1]
    if last == len(time) - 1:
        raise StartupError("IBIAS is still outside the band at the end of the record")
    # the band is crossed between the last sample outside and the next one
    fraction = (deviation[last] - BAND) / (deviation[last] - deviation[last + 1])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return crossing - RAMP_START


def main(argv=None):
    folder = (argv or [None])[0] or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("startup_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 1
    try:
        time, current = read_record(Path(folder) / TABLE)
        seconds = settling_time(time, current)
    except StartupError as error:
        print(f"startup_post: {error}", file=sys.stderr)
        return 1
    print(f"time_us = {seconds * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
