"""Path gains of the core bench and the image rejection that they leave."""

import os
import sys

import numpy as np

from araqsel import model, pairing, spectrum

TABLE = "core.dat"
NAMES = {
    "time": "time",
    "clock": "v(sclk)",
    "output": "v(outp)-v(outn)",
    "iq": "v(iq)",
    "frame": "v(frame)",
    "window": "v(window)",
    "i_input": "v(ind)",
    "q_input": "v(qnd)",
    "vcm": "v(vcm)",
}
I_PINS, Q_PINS, NO_INPUT = 1, 2, 3
SAMPLES_PER_FRAME = 4
# 937.5 kHz at 10 MS/s is bin 3 of 32
TONE_BIN = 3
# a pair counts as driven from 10 mV, and as idle below 0.1 mV
LEAST_LEVEL = 10e-3
IDLE_LEVEL = 1e-4
# the frames start once VCM is within 1 mV of its final level, so a larger drift means they came too early
VCM_DRIFT = 1e-3

SAMPLING = model.SAMPLING
PATHS = model.LETTERS
GAIN_NAMES = tuple(f"gain_{name}" for name in model.PATHS)


class CoreError(ValueError):
    pass


def slots(sel):
    """(n mod 4, output channel, gain name, sign, input pair) for every sampling slot."""
    if sel not in SAMPLING:
        raise CoreError(f"sel must be 0 or 1, not {sel!r}")
    return [(phase, channel, f"gain_{name}", sign, source)
            for phase, channel, name, sign, source in model.slots(sel)]


def frames(pairs):
    """The four samples of each frame, by window and n mod 4."""
    chosen = {}
    for window in (I_PINS, Q_PINS, NO_INPUT):
        inside = [pair for pair in pairs if pair.window == window]
        phases = sorted(pair.phase for pair in inside)
        if phases != list(range(SAMPLES_PER_FRAME)):
            raise CoreError(f"frame {window} holds the samples {phases}, not one of each n mod 4")
        chosen[window] = {pair.phase: pair for pair in inside}
    return chosen


def check_inputs(frame, driven, window):
    for pair in frame.values():
        levels = {"I": pair.i_input, "Q": pair.q_input}
        for source, level in levels.items():
            if source == driven:
                if abs(level) < LEAST_LEVEL:
                    raise CoreError(f"frame {window}: the {source} pins carry {level:.4g} V, no level")
            elif abs(level) > IDLE_LEVEL:
                raise CoreError(f"frame {window}: the {source} pins carry {level:.4g} V and should be idle")


def check_start_up(table, chosen):
    instants = [pair.instant for frame in chosen.values() for pair in frame.values()]
    levels = np.interp(instants, table[NAMES["time"]], table[NAMES["vcm"]])
    drift = float(np.max(levels) - np.min(levels))
    if drift > VCM_DRIFT:
        raise CoreError(f"VCM moves by {1e3 * drift:.1f} mV over the frames, so start-up has not settled")


def output(pair, channel):
    return pair.i_value if channel == "i" else pair.q_value


def fit(pairs, sel):
    """Per-slot gains with the offsets of the frame without input removed.

    Also returns the largest output of a slot whose own input pair is idle, as a
    fraction of the level on the other pair.
    """
    chosen = frames(pairs)
    check_inputs(chosen[NO_INPUT], None, NO_INPUT)
    check_inputs(chosen[I_PINS], "I", I_PINS)
    check_inputs(chosen[Q_PINS], "Q", Q_PINS)

    gains = {}
    idle = 0.0
    for phase, channel, name, sign, source in slots(sel):
        offset = output(chosen[NO_INPUT][phase], channel)
        for window, driven in ((I_PINS, "I"), (Q_PINS, "Q")):
            pair = chosen[window][phase]
            level = pair.i_input if driven == "I" else pair.q_input
            value = output(pair, channel) - offset
            if driven == source:
                gains[name] = value / (sign * level)
            else:
                idle = max(idle, abs(value / level))
    return gains, idle


def records(gains, sel):
    """32-sample outputs for the wanted and the image tone that the per-slot gains give."""
    index = np.arange(spectrum.RECORD)
    angle = 2 * np.pi * TONE_BIN * index / spectrum.RECORD
    wanted_sign = 1 if sel == 0 else -1

    def record(q_sign):
        pins = {"I": np.cos(angle), "Q": q_sign * np.sin(angle)}
        channels = {"i": np.zeros(spectrum.RECORD), "q": np.zeros(spectrum.RECORD)}
        for phase, channel, name, sign, source in slots(sel):
            chosen = index % SAMPLES_PER_FRAME == phase
            channels[channel][chosen] = sign * gains[name] * pins[source][chosen]
        return channels["i"] + 1j * channels["q"]

    return record(wanted_sign), record(-wanted_sign)


def figures(path, sel):
    table = pairing.read_table(path, list(NAMES.values()))
    pairs = pairing.pair_samples(table, NAMES)
    check_start_up(table, frames(pairs))
    gains, idle = fit(pairs, sel)
    wanted, image = records(gains, sel)
    values = {"irr_db": spectrum.image_rejection_db(wanted, image, sel)}
    values.update((name, gains[name]) for name in GAIN_NAMES)
    values["idle_slot_pct"] = 100 * idle
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    sel = os.environ.get("SIGNOFF_SEL")
    if directory is None or sel is None:
        print("core_post: SIGNOFF_DIR and SIGNOFF_SEL must be set", file=sys.stderr)
        return 2
    try:
        values = figures(os.path.join(directory, TABLE), int(float(sel)))
    except (pairing.PairingError, spectrum.SpectrumError, CoreError, ValueError,
            ZeroDivisionError) as error:
        print(f"core_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
