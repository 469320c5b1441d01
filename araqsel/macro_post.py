"""Figures of the macro testbench: power from both supplies, and gain and sign pattern of DC inputs."""

import math
import os
import sys

import numpy as np

from araqsel import model, pairing

TABLE = "macro.dat"
FRAMING = "macro_framing.txt"
NAMES = {
    "time": "time",
    "clock": "v(sclk)",
    "output": "v(outd)",
    "iq": "v(iq)",
    "frame": "v(frame)",
    "i_input": "v(ind)",
    "q_input": "v(qnd)",
}

# the framing a working phase generator gives at 160 MHz, with its tolerance
EXPECTED = {
    "iq_period": (100e-9, 0.01),
    "iq_high": (50e-9, 0.02),
    "frame_period": (400e-9, 0.01),
}
POWER_FRAMES = 2
SAMPLES_PER_FRAME = 4
QUANTITIES = ("release", "iq_period", "iq_high", "frame_period", "power_start", "power_stop",
              "ivdda", "ivddd", "supply")

# settling after reset release at tt, from the reset bench
VCM_SETTLED = 0.89e-6
COMMON_MODE_SETTLED = 1.29e-6

# A working macro misses the pattern by its offsets, about 0.1 % of full scale at tt. With the
# bench's levels a wrong sign, a slip or swapped pairs misses it by 56 % or more, or inverts the gain.
FULL_SCALE_V = 0.4
PATTERN_LIMIT_PCT = 5.0
# the two pairs' levels must differ by this fraction, or swapped pairs would not show
LEVEL_CONTRAST = 0.25


class FramingError(ValueError):
    pass


class PatternError(ValueError):
    pass


def read_framing(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FramingError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        if len(line) != 2 or line[0] not in QUANTITIES or line[0] in values:
            raise FramingError(f"{path}: unexpected line {' '.join(line)!r}")
        try:
            values[line[0]] = float(line[1])
        except ValueError as error:
            raise FramingError(f"{path}: {line[0]} is not a number") from error
        if not math.isfinite(values[line[0]]):
            raise FramingError(f"{path}: {line[0]} is not finite")
    missing = [name for name in QUANTITIES if name not in values]
    if missing:
        raise FramingError(f"{path}: no {', '.join(missing)}")
    return values


def power(values):
    """Power in uW from both supplies, once the framing is shown to be right."""
    for name, (target, tolerance) in EXPECTED.items():
        if abs(values[name] - target) > tolerance * target:
            raise FramingError(f"{name} is {values[name] * 1e9:.2f} ns, not {target * 1e9:.0f} ns")
    window = values["power_stop"] - values["power_start"]
    frames = POWER_FRAMES * values["frame_period"]
    samples = POWER_FRAMES * SAMPLES_PER_FRAME * values["iq_period"]
    if abs(window - frames) > 0.01 * frames or abs(window - samples) > 0.01 * samples:
        raise FramingError(f"the power window is {window * 1e9:.1f} ns, not {POWER_FRAMES} frames")
    if values["power_start"] < values["release"] + VCM_SETTLED:
        raise FramingError(f"the power window starts {(values['power_start'] - values['release']) * 1e6:.2f} us "
                           f"after release, before VCM settles at {VCM_SETTLED * 1e6:.2f} us")
    vdda = -1e6 * values["supply"] * values["ivdda"]
    vddd = -1e6 * values["supply"] * values["ivddd"]
    if vdda <= 0 or vddd <= 0:
        raise FramingError("a supply delivers no power")
    return {"power_uw": vdda + vddd, "power_vdda_uw": vdda, "power_vddd_uw": vddd}


def settled_samples(pairs, start, count=SAMPLES_PER_FRAME):
    """The first count consecutive pairs sampled at or after start."""
    chosen = [pair for pair in pairs if pair.instant >= start][:count]
    if len(chosen) != count:
        raise PatternError(f"the record holds {len(chosen)} samples after {start * 1e6:.2f} us, not {count}")
    return chosen


def expected_pattern(pairs, sel):
    """Outputs and expected outputs of every slot of the pairs, I slot then Q slot of each."""
    slots = {(phase, channel): (sign, source) for phase, channel, _, sign, source in model.slots(sel)}
    outputs, expected = [], []
    for pair in pairs:
        levels = {"I": pair.i_input, "Q": pair.q_input}
        for channel, value in (("i", pair.i_value), ("q", pair.q_value)):
            sign, source = slots[pair.phase, channel]
            outputs.append(value)
            expected.append(sign * levels[source])
    return np.array(outputs), np.array(expected)


def pattern(pairs, sel):
    """DC gain fitted over the slots and the worst slot's miss, relative to full scale."""
    outputs, expected = expected_pattern(pairs, sel)
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(expected))):
        raise PatternError("a sample or input level is not finite")
    levels = [abs(pairs[0].i_input), abs(pairs[0].q_input)]
    if min(levels) <= 0 or max(levels) - min(levels) < LEVEL_CONTRAST * max(levels):
        raise PatternError(f"input levels {levels[0]:.3f} and {levels[1]:.3f} V cannot show swapped pairs")
    gain = float(np.dot(outputs, expected) / np.dot(expected, expected))
    if gain <= 0:
        raise PatternError(f"the fitted gain is {gain:.3f}, so the pattern is inverted or absent")
    miss = np.max(np.abs(outputs - gain * expected)) / (gain * FULL_SCALE_V)
    return {"gain_db": 20 * math.log10(gain), "pattern_error_pct": 100 * float(miss)}


def figures(directory, sel):
    framing = read_framing(os.path.join(directory, FRAMING))
    values = power(framing)
    table = pairing.read_table(os.path.join(directory, TABLE), list(NAMES.values()))
    pairs = pairing.pair_samples(table, NAMES)
    chosen = settled_samples(pairs, framing["release"] + COMMON_MODE_SETTLED)
    values.update(pattern(chosen, sel))
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("macro_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    sel = int(float(os.environ.get("SIGNOFF_SEL", "0")))
    try:
        values = figures(directory, sel)
    except (FramingError, PatternError, pairing.PairingError, model.ModelError, ValueError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    if values["pattern_error_pct"] > PATTERN_LIMIT_PCT:
        print(f"macro_post: a slot misses the sign pattern by {values['pattern_error_pct']:.1f} % of full scale, "
              f"above {PATTERN_LIMIT_PCT} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
