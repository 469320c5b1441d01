"""Behavioural model of the A-DQS pair: per-path complex gains, offsets and sampled noise."""

import json
import math
import numbers

import numpy as np

from araqsel import spectrum

BOLTZMANN = 1.380649e-23

# I and Q outputs of each sample n mod 4, per SEL, as in the plan's sampling table
SAMPLING = {
    0: (("+I", "+Q"), ("+Q", "-I"), ("-I", "-Q"), ("-Q", "+I")),
    1: (("+I", "+Q"), ("-Q", "+I"), ("-I", "-Q"), ("+Q", "-I")),
}

# a: I channel from the I pins, b: I channel from the Q pins,
# c: Q channel from the Q pins (bank A), d: Q channel from the I pins (bank B)
LETTERS = {("i", "I"): "a", ("i", "Q"): "b", ("q", "Q"): "c", ("q", "I"): "d"}
PATHS = tuple(f"{letter}_{side}" for letter in "abcd" for side in ("plus", "minus"))

OFFSETS = ("i_dc", "i_alt", "q_dc", "q_alt")
NOISES = ("i", "q")
TOP_KEYS = ("sample_rate_hz", "paths", "offset_v", "noise_vrms")

TONE_HZ = 937.5e3
AMPLITUDE_V = 0.4
# longest record that a tone off the 32-sample grid may need to be coherent
LONGEST_RECORD = 4096

# OTA noise in hold on the next stage's capacitors, its own kT/C removed: noise bench at tt,
# ota_noise_i_uv and ota_noise_q_uv in records/noise.txt (an estimate from .noise)
OTA_NOISE_VRMS = {"i": 115.6e-6, "q": 134.5e-6}
SAMPLING_CAPACITANCE_F = 0.5e-12
TEMPERATURE_K = 300.15


class ModelError(ValueError):
    pass


def slots(sel):
    """(n mod 4, output channel, path name, sign, input pair) for every sampling slot."""
    if sel not in SAMPLING:
        raise ModelError(f"sel must be 0 or 1, not {sel!r}")
    entries = []
    for phase, outputs in enumerate(SAMPLING[sel]):
        for channel, entry in zip("iq", outputs):
            sign = 1 if entry[0] == "+" else -1
            source = entry[1]
            name = f"{LETTERS[channel, source]}_{'plus' if sign > 0 else 'minus'}"
            entries.append((phase, channel, name, sign, source))
    return entries


def sampled_noise_vrms(capacitance_f=SAMPLING_CAPACITANCE_F, temperature_k=TEMPERATURE_K):
    """Differential kT/C noise of a pair of sampling capacitors, one per side."""
    if not capacitance_f > 0 or not temperature_k > 0:
        raise ModelError("capacitance and temperature must be positive")
    return math.sqrt(2 * BOLTZMANN * temperature_k / capacitance_f)


def channel_noise_vrms(ota_noise_vrms, capacitance_f=SAMPLING_CAPACITANCE_F,
                       temperature_k=TEMPERATURE_K):
    """Sampled kT/C and the OTA's noise in hold, root-sum-square."""
    return math.hypot(sampled_noise_vrms(capacitance_f, temperature_k), ota_noise_vrms)


def nominal():
    return {
        "sample_rate_hz": 10e6,
        "paths": {name: {"gain": 1.0, "delay_s": 0.0} for name in PATHS},
        "offset_v": dict.fromkeys(OFFSETS, 0.0),
        "noise_vrms": {channel: channel_noise_vrms(OTA_NOISE_VRMS[channel]) for channel in NOISES},
    }


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{where} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ModelError(f"{where} is not finite")
    return float(value)


def _table(value, keys, where):
    if not isinstance(value, dict):
        raise ModelError(f"{where} must be a table, not {value!r}")
    missing = [key for key in keys if key not in value]
    extra = [key for key in value if key not in keys]
    if missing:
        raise ModelError(f"{where} lacks {', '.join(map(str, missing))}")
    if extra:
        raise ModelError(f"{where} holds unknown entries {', '.join(map(str, extra))}")
    return value


def check(parameters):
    _table(parameters, TOP_KEYS, "parameters")
    if _number(parameters["sample_rate_hz"], "sample_rate_hz") <= 0:
        raise ModelError("sample_rate_hz must be positive")
    paths = _table(parameters["paths"], PATHS, "paths")
    for name in PATHS:
        path = _table(paths[name], ("gain", "delay_s"), f"path {name}")
        _number(path["gain"], f"gain of {name}")
        _number(path["delay_s"], f"delay_s of {name}")
    offsets = _table(parameters["offset_v"], OFFSETS, "offset_v")
    for name in OFFSETS:
        _number(offsets[name], f"offset {name}")
    noise = _table(parameters["noise_vrms"], NOISES, "noise_vrms")
    for name in NOISES:
        if _number(noise[name], f"noise {name}") < 0:
            raise ModelError(f"noise {name} must not be negative")


def _direction(direction):
    if direction not in (1, -1):
        raise ModelError(f"direction must be +1 or -1, not {direction!r}")
    return direction


def _outputs(parameters, sel, tone_hz, amplitude_v, count, direction, generator):
    rate = float(parameters["sample_rate_hz"])
    index = np.arange(count)
    time = index / rate
    channels = {"i": np.zeros(count), "q": np.zeros(count)}

    for phase, channel, name, sign, source in slots(sel):
        chosen = index % 4 == phase
        path = parameters["paths"][name]
        angle = 2 * np.pi * tone_hz * (time[chosen] - float(path["delay_s"]))
        pins = {"I": amplitude_v * np.cos(angle), "Q": direction * amplitude_v * np.sin(angle)}
        channels[channel][chosen] = sign * float(path["gain"]) * pins[source]

    # bank A holds the even samples of the Q channel, bank B the odd ones
    alternate = np.where(index % 2 == 0, 1.0, -1.0)
    offsets = parameters["offset_v"]
    channels["i"] += offsets["i_dc"] + alternate * offsets["i_alt"]
    channels["q"] += offsets["q_dc"] + alternate * offsets["q_alt"]

    if generator is not None:
        for channel in "iq":
            channels[channel] += generator.normal(0.0, parameters["noise_vrms"][channel], count)
    return channels["i"] + 1j * channels["q"]


def _generator(noise_seed):
    return None if noise_seed is None else np.random.default_rng(noise_seed)


def outputs(parameters, sel, tone_hz, amplitude_v, count, direction=+1, noise_seed=None):
    """Complex output samples (i + j q) for the quadrature tone of the given direction."""
    check(parameters)
    _number(tone_hz, "tone_hz")
    _number(amplitude_v, "amplitude_v")
    if not isinstance(count, numbers.Integral) or count < 1:
        raise ModelError(f"count must be a positive integer, not {count!r}")
    return _outputs(parameters, sel, tone_hz, amplitude_v, int(count), _direction(direction),
                    _generator(noise_seed))


def _pair(parameters, sel, tone_hz, amplitude_v, count, noise_seed):
    # one generator serves both records, so their noise differs
    if sel not in SAMPLING:
        raise ModelError(f"sel must be 0 or 1, not {sel!r}")
    generator = _generator(noise_seed)
    wanted = 1 if sel == 0 else -1
    return (_outputs(parameters, sel, tone_hz, amplitude_v, count, wanted, generator),
            _outputs(parameters, sel, tone_hz, amplitude_v, count, -wanted, generator))


def records(parameters, sel, tone_hz=TONE_HZ, amplitude_v=AMPLITUDE_V, noise_seed=None):
    """The wanted and image records of the dqs bench, 32 samples each."""
    check(parameters)
    _number(tone_hz, "tone_hz")
    _number(amplitude_v, "amplitude_v")
    return _pair(parameters, sel, tone_hz, amplitude_v, spectrum.RECORD, noise_seed)


def coherent_record(parameters, tone_hz):
    """Shortest record (a multiple of 32) holding whole cycles of tone_hz, and the tone's bin."""
    rate = float(parameters["sample_rate_hz"])
    tone = _number(tone_hz, "tone_hz")
    if not 0 < tone < rate / 2:
        raise ModelError(f"the tone must lie between 0 and fs/2, not at {tone:g} Hz")
    if math.isclose(tone, rate / 4, rel_tol=1e-9):
        raise ModelError("a tone at fs/4 lands at DC, on the offsets")
    for length in range(spectrum.RECORD, LONGEST_RECORD + 1, spectrum.RECORD):
        cycles = tone * length / rate
        if abs(cycles - round(cycles)) < 1e-6:
            return length, int(round(cycles))
    raise ModelError(f"{tone:g} Hz is not coherent within {LONGEST_RECORD} samples")


def wanted_index(sel, length, tone_bin):
    """Output bin of the wanted tone: the input bin moved down by fs/4 for SEL 0, its mirror for SEL 1."""
    shifted = tone_bin - length // 4
    return shifted if sel == 0 else -shifted


def image_rejection_db(parameters, sel, tone_hz=TONE_HZ, noise_seed=None):
    check(parameters)
    length, tone_bin = coherent_record(parameters, tone_hz)
    wanted, image = _pair(parameters, sel, tone_hz, AMPLITUDE_V, length, noise_seed)
    if length == spectrum.RECORD and tone_bin == 3:
        return float(spectrum.image_rejection_db(wanted, image, sel))
    return float(spectrum.image_rejection_at_db(wanted, image, wanted_index(sel, length, tone_bin)))


def worst_image_rejection_db(parameters, noise_seed=None):
    """The lower image rejection of SEL 0 and SEL 1, and that SEL."""
    figures = [(image_rejection_db(parameters, sel, noise_seed=noise_seed), sel) for sel in (0, 1)]
    return min(figures, key=lambda entry: entry[0])


def image_leak_v(parameters, sel, tone_hz=TONE_HZ, amplitude_v=AMPLITUDE_V):
    """Root-sum-square amplitude of both image products for the image tone, noise-free."""
    check(parameters)
    _number(amplitude_v, "amplitude_v")
    length, tone_bin = coherent_record(parameters, tone_hz)
    _, image = _pair(parameters, sel, tone_hz, amplitude_v, length, None)
    index = wanted_index(sel, length, tone_bin)
    power = spectrum.record_bin_power(image, index) + spectrum.record_bin_power(image, -index)
    return math.sqrt(power)


def load(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from error
    check(parameters)
    return parameters


def dump(parameters, path):
    check(parameters)
    with open(path, "w") as handle:
        json.dump(parameters, handle, indent=2, sort_keys=True)
        handle.write("\n")
