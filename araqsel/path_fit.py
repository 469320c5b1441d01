"""Gain, timing and offset of every sampling path from the path-fit frames of one record."""

import numpy as np

from araqsel import model

NO_INPUT, RAMP_I, RAMP_Q = 1, 2, 3
RAMP_FRAMES = {"I": RAMP_I, "Q": RAMP_Q}
FIT_SEL = 0
SAMPLES_PER_FRAME = 4

# a pair counts as idle below 0.1 mV
IDLE_LEVEL = 1e-4
# the ramp must move by at least this many volts per second
LEAST_SLOPE = 1e5
# the ramp inputs may stray from a straight line by this much
RAMP_STRAIGHTNESS = 1e-4


class FitError(ValueError):
    pass


def _input(pair, source):
    return pair.i_input if source == "I" else pair.q_input


def _output(pair, channel):
    return pair.i_value if channel == "i" else pair.q_value


def frames(pairs):
    """Pairs of the frame without input, by n mod 4, and of each ramp frame, in time order."""
    none = [pair for pair in pairs if pair.window == NO_INPUT]
    phases = sorted(pair.phase for pair in none)
    if phases != list(range(SAMPLES_PER_FRAME)):
        raise FitError(f"the frame without input holds the samples {phases}, not one of each n mod 4")
    chosen = {NO_INPUT: {pair.phase: pair for pair in none}}
    for window in RAMP_FRAMES.values():
        inside = sorted((pair for pair in pairs if pair.window == window), key=lambda pair: pair.instant)
        phases = sorted(pair.phase for pair in inside)
        if phases != sorted(2 * list(range(SAMPLES_PER_FRAME))):
            raise FitError(f"ramp frame {window} holds the samples {phases}, not two of each n mod 4")
        chosen[window] = inside
    return chosen


def _check_idle(frame, sources, name):
    for pair in frame:
        for source in sources:
            if abs(_input(pair, source)) > IDLE_LEVEL:
                raise FitError(f"{name}: the {source} pins carry {_input(pair, source):.4g} V and should be idle")


def ramp_slope(frame, source):
    """Slope of one input pair over a ramp frame, in V/s, from a straight-line fit."""
    instants = np.array([pair.instant for pair in frame])
    levels = np.array([_input(pair, source) for pair in frame])
    slope, intercept = np.polyfit(instants, levels, 1)
    if abs(slope) < LEAST_SLOPE:
        raise FitError(f"ramp frame: the {source} pins move at {slope:.4g} V/s, no ramp")
    if np.max(np.abs(levels - (slope * instants + intercept))) > RAMP_STRAIGHTNESS:
        raise FitError(f"ramp frame: the {source} pins do not follow a straight line")
    return float(slope)


def fit(pairs):
    """Model parameters of one record, and the offset of every slot.

    Each slot's output is sign * gain * v(t - delay) + offset. The frame without
    input gives the offset. Each ramp frame takes every slot of its pair twice, four
    samples apart, so the two outputs give the gain and their lag the delay.
    """
    chosen = frames(pairs)
    _check_idle(chosen[NO_INPUT].values(), "IQ", "frame without input")
    _check_idle(chosen[RAMP_I], "Q", "I ramp frame")
    _check_idle(chosen[RAMP_Q], "I", "Q ramp frame")
    slopes = {source: ramp_slope(chosen[window], source) for source, window in RAMP_FRAMES.items()}

    paths = {}
    slot_offsets = {"i": [0.0] * SAMPLES_PER_FRAME, "q": [0.0] * SAMPLES_PER_FRAME}
    for phase, channel, name, sign, source in model.slots(FIT_SEL):
        offset = _output(chosen[NO_INPUT][phase], channel)
        slot_offsets[channel][phase] = offset

        first, second = (pair for pair in chosen[RAMP_FRAMES[source]] if pair.phase == phase)
        inputs = np.array([_input(first, source), _input(second, source)])
        outputs = np.array([_output(first, channel), _output(second, channel)]) - offset
        gain = (outputs[1] - outputs[0]) / (sign * (inputs[1] - inputs[0]))
        delay = float(np.mean(inputs - outputs / (sign * gain))) / slopes[source]

        paths[name] = {"gain": float(gain), "delay_s": delay}

    alternation = np.array([1, -1, 1, -1])
    offsets = {}
    for channel in "iq":
        values = np.array(slot_offsets[channel])
        offsets[f"{channel}_dc"] = float(np.mean(values))
        offsets[f"{channel}_alt"] = float(np.mean(alternation * values))

    parameters = model.nominal()
    parameters["paths"] = paths
    parameters["offset_v"] = offsets
    model.check(parameters)
    return parameters, slot_offsets


def path_differences(parameters, tone_hz):
    """Complex gains of a, b, c and d at one tone, each the mean of its two signs."""
    gains = {}
    for path in "abcd":
        values = []
        for side in ("plus", "minus"):
            entry = parameters["paths"][f"{path}_{side}"]
            values.append(entry["gain"] * np.exp(-2j * np.pi * tone_hz * entry["delay_s"]))
        gains[path] = np.mean(values)
    return gains
