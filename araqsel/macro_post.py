"""Figures of the macro testbench: power from both supplies, gain, self-image and THD."""

import os
import sys

from araqsel import pairing, spectrum

TABLE = "macro.dat"
FRAMING = "macro_framing.txt"
NAMES = {
    "time": "time",
    "clock": "v(sclk)",
    "output": "v(outd)",
    "iq": "v(iq)",
    "frame": "v(frame)",
    "window": "v(window)",
    "i_input": "v(ind)",
    "q_input": "v(qnd)",
}
WANTED = 1

# the framing a working phase generator gives at 160 MHz, with its tolerance
EXPECTED = {
    "iq_period": (100e-9, 0.01),
    "iq_high": (50e-9, 0.02),
    "frame_period": (400e-9, 0.01),
}
POWER_FRAMES = 2
QUANTITIES = ("iq_period", "iq_high", "frame_period", "frame_start", "frame_stop",
              "ivdda", "ivddd", "supply")


class FramingError(ValueError):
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
    missing = [name for name in QUANTITIES if name not in values]
    if missing:
        raise FramingError(f"{path}: no {', '.join(missing)}")
    return values


def power(values):
    """Power in uW from both supplies, once the framing is shown to be right."""
    for name, (target, tolerance) in EXPECTED.items():
        if abs(values[name] - target) > tolerance * target:
            raise FramingError(f"{name} is {values[name] * 1e9:.2f} ns, not {target * 1e9:.0f} ns")
    window = values["frame_stop"] - values["frame_start"]
    if abs(window - POWER_FRAMES * values["frame_period"]) > 0.01 * window:
        raise FramingError(f"the power window is {window * 1e9:.1f} ns, not {POWER_FRAMES} frames")
    vdda = -1e6 * values["supply"] * values["ivdda"]
    vddd = -1e6 * values["supply"] * values["ivddd"]
    if vdda <= 0 or vddd <= 0:
        raise FramingError("a supply delivers no power")
    return {"power_uw": vdda + vddd, "power_vdda_uw": vdda, "power_vddd_uw": vddd}


def figures(directory, sel):
    values = power(read_framing(os.path.join(directory, FRAMING)))
    table = pairing.read_table(os.path.join(directory, TABLE), list(NAMES.values()))
    pairs = pairing.pair_samples(table, NAMES)
    wanted, wanted_input = pairing.record(pairs, WANTED, spectrum.RECORD)
    values.update({
        "gain_db": spectrum.gain_db(wanted, wanted_input, sel),
        "self_image_dbc": spectrum.self_image_dbc(wanted, sel),
        "thd_i_dbc": spectrum.thd_dbc(wanted.real),
        "thd_q_dbc": spectrum.thd_dbc(wanted.imag),
    })
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("macro_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    sel = int(float(os.environ.get("SIGNOFF_SEL", "0")))
    try:
        values = figures(directory, sel)
    except (FramingError, pairing.PairingError, spectrum.SpectrumError, ValueError) as error:
        print(f"macro_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
