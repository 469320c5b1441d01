"""Unity-gain crossing and phase margin of a loop gain from an ngspice AC run."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np


class LoopError(Exception):
    pass


@dataclass
class Margin:
    unity_hz: float
    margin_deg: float
    low_gain_db: float


def read_wrdata(path, columns=("tv", "ti")):
    """Frequency and complex vectors of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise LoopError(f"{path}: {error.strerror}") from error
    if len(lines) < 3:
        raise LoopError(f"{path}: no data")

    header = lines[0]
    wanted = 1 + 2 * len(columns)
    if len(header) != wanted or header[0] != "frequency":
        raise LoopError(f"{path}: header {' '.join(header)!r} is not frequency and {', '.join(columns)}")
    for index, name in enumerate(columns):
        real, imaginary = header[1 + 2 * index], header[2 + 2 * index]
        if real.split(".")[-1] != name or imaginary.split(".")[-1] != name:
            raise LoopError(f"{path}: column {1 + 2 * index} is {real}, expected {name}")

    try:
        table = np.array([[float(field) for field in line] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from error
    if table.ndim != 2 or table.shape[1] != wanted:
        raise LoopError(f"{path}: rows do not all have {wanted} numbers")
    if not np.all(np.isfinite(table)):
        raise LoopError(f"{path}: a value is not finite")

    frequency = table[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequency does not rise")
    vectors = {name: table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index] for index, name in enumerate(columns)}
    return frequency, vectors


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from the voltage and the current injection ratios taken at one break point."""
    voltage_ratio = np.asarray(voltage_ratio)
    current_ratio = np.asarray(current_ratio)
    denominator = voltage_ratio + current_ratio + 2
    if np.any(denominator == 0):
        raise LoopError("voltage and current ratios cancel")
    return (voltage_ratio * current_ratio - 1) / denominator


def phase_margin(frequency, loop):
    """Worst phase margin over every unity crossing of a negative-feedback loop gain."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if frequency.shape != loop.shape or frequency.size < 3:
        raise LoopError("frequency and loop gain must be equal vectors of 3 or more points")

    magnitude = np.abs(loop)
    if np.any(magnitude == 0) or not np.all(np.isfinite(magnitude)):
        raise LoopError("loop gain is zero or not finite")
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) > 90:
        raise LoopError(f"loop gain starts at {phase[0]:.0f} deg, so the feedback is positive at low frequency")
    if gain_db[0] <= 0:
        raise LoopError(f"loop gain starts at {gain_db[0]:.1f} dB and never crosses unity from above")

    above = gain_db > 0
    edges = np.nonzero(above[:-1] != above[1:])[0]
    if edges.size == 0:
        raise LoopError("loop gain stays above unity over the whole sweep")

    margins = []
    for index in edges:
        log_low, log_high = math.log10(frequency[index]), math.log10(frequency[index + 1])
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        unity = 10 ** (log_low + share * (log_high - log_low))
        crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
        margins.append(Margin(unity, 180 + crossing_phase, float(gain_db[0])))
    return min(margins, key=lambda margin: margin.margin_deg)


def margin_of_file(path):
    frequency, vectors = read_wrdata(path)
    return phase_margin(frequency, middlebrook(vectors["tv"], vectors["ti"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files of the voltage and current injection ratios")
    arguments = parser.parse_args(argv)
    try:
        for path in arguments.files:
            margin = margin_of_file(path)
            print(f"{path}: unity {margin.unity_hz / 1e6:.1f} MHz, phase margin {margin.margin_deg:.1f} deg, "
                  f"low-frequency gain {margin.low_gain_db:.1f} dB")
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
