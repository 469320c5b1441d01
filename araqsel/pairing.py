"""Samples of the next-stage sampler, paired into I and Q by the macro's IQ and FRAME outputs."""

from dataclasses import dataclass

import numpy as np

TICK = 6.25e-9
# the next stage opens at the start of tick 12 for I; the channels sampled at the start of tick 5
I_CAPTURE_DELAY = 7 * TICK
# The macro's output is read at its own pins 1 ns before the next stage's nmos
# clock falls, because its pmos gate turns off ahead of that edge and a later
# read carries the next stage's own charge injection.
READ_DELAY = -1.0e-9


class PairingError(ValueError):
    pass


@dataclass
class Pair:
    instant: float
    phase: int
    window: int
    i_value: float
    q_value: float
    i_input: float
    q_input: float


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PairingError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise PairingError(f"{path}: empty table")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise PairingError(f"{path}: unreadable line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise PairingError(f"{path}: {len(header)} names but rows of another width")
    table = {}
    for name in columns:
        matches = [index for index, field in enumerate(header) if field.lower() == name.lower()]
        if len(matches) != 1:
            raise PairingError(f"{path}: no column {name}")
        table[name] = data[:, matches[0]]
    time = table[columns[0]]
    if np.any(np.diff(time) < 0):
        raise PairingError(f"{path}: time runs backwards")
    return table


def falling_edges(time, signal):
    """Times at which signal crosses the middle of its range going down."""
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low <= 0.1:
        raise PairingError("the sampler clock does not switch")
    middle = 0.5 * (low + high)
    above = signal > middle
    indices = np.nonzero(above[:-1] & ~above[1:])[0]
    edges = []
    for index in indices:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        edges.append(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
    return np.array(edges), middle


def pair_samples(table, names, read_delay=READ_DELAY):
    """Pair each I capture with the Q capture that follows it.

    names maps the roles time, clock, output, iq, frame and window to the
    table's columns, and optionally i_input and q_input. The output is read
    read_delay after each falling clock edge (negative: before it).
    """
    time = table[names["time"]]
    edges, middle = falling_edges(time, table[names["clock"]])

    def at(role, when):
        if role not in names:
            return 0.0
        return float(np.interp(when, time, table[names[role]]))

    captures = []
    for edge in edges:
        if edge + read_delay > time[-1]:
            break
        is_i = at("iq", edge) > middle
        captures.append((edge, is_i, at("output", edge + read_delay), at("frame", edge) > middle))

    pairs = []
    phase = None
    index = 0
    while index < len(captures) and not captures[index][1]:
        index += 1
    while index + 1 < len(captures):
        edge, is_i, value, frame = captures[index]
        next_edge, next_is_i, next_value, _ = captures[index + 1]
        if not is_i or next_is_i:
            raise PairingError(f"I and Q captures do not alternate near {edge:.4g} s")
        if phase is None:
            phase = 0 if frame else None
        elif (phase == 0) != frame:
            raise PairingError(f"FRAME out of step near {edge:.4g} s")
        instant = edge - I_CAPTURE_DELAY
        if phase is not None:
            pairs.append(Pair(instant, phase, int(round(at("window", instant))), value, next_value,
                              at("i_input", instant), at("q_input", instant)))
            phase = (phase + 1) % 4
        index += 2
    if phase is None:
        raise PairingError("FRAME never seen")
    return pairs


def record(pairs, window, length):
    """The pairs of one window, as complex output and input sequences."""
    chosen = [pair for pair in pairs if pair.window == window]
    if len(chosen) != length:
        raise PairingError(f"window {window} holds {len(chosen)} pairs, not {length}")
    output = np.array([pair.i_value + 1j * pair.q_value for pair in chosen])
    source = np.array([pair.i_input + 1j * pair.q_input for pair in chosen])
    return output, source
