"""Figures of the dqs testbench: image rejection, gain, self-image, THD of both channels and the I floor."""

import os
import sys

import numpy as np

from araqsel import pairing, spectrum

TABLE = "dqs.dat"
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
WANTED, IMAGE = 1, 2
SELF_IMAGE_LIMIT_DBC = -30


def read_pairs(path):
    table = pairing.read_table(path, list(NAMES.values()))
    return pairing.pair_samples(table, NAMES)


def floor_dbc(channel_record):
    """Highest bin of one real channel other than DC and the tone at bin 5, relative to the tone."""
    def power(index):
        # a real tone splits between index and -index, except at fs/2
        if index == spectrum.RECORD // 2:
            return spectrum.bin_power(channel_record, index)
        return spectrum.bin_power(channel_record, index) + spectrum.bin_power(channel_record, -index)

    if np.iscomplexobj(channel_record):
        raise spectrum.SpectrumError("a real channel record is expected")
    tone = power(spectrum.TONE_BIN)
    if tone <= 0:
        raise spectrum.SpectrumError("no tone in the channel record")
    highest = max(power(index) for index in range(1, spectrum.RECORD // 2 + 1) if index != spectrum.TONE_BIN)
    return 10 * np.log10(max(highest, 1e-30) / tone)


def wanted_figures(wanted, wanted_input, sel):
    """Figures of the wanted record alone."""
    return {
        "gain_db": spectrum.gain_db(wanted, wanted_input, sel),
        "self_image_dbc": spectrum.self_image_dbc(wanted, sel),
        "thd_i_dbc": spectrum.thd_dbc(wanted.real),
        "thd_q_dbc": spectrum.thd_dbc(wanted.imag),
        "floor_i_dbc": floor_dbc(wanted.real),
    }


def check_pairing(values, post):
    """Message for a self-image that only wrongly paired I and Q samples give, or None."""
    if values["self_image_dbc"] > SELF_IMAGE_LIMIT_DBC:
        return (f"{post}: self-image {values['self_image_dbc']:.1f} dBc is above "
                f"{SELF_IMAGE_LIMIT_DBC} dBc, so I and Q are paired wrongly")
    return None


def figures(path, sel):
    pairs = read_pairs(path)
    wanted, wanted_input = pairing.record(pairs, WANTED, spectrum.RECORD)
    image, _ = pairing.record(pairs, IMAGE, spectrum.RECORD)
    values = {"irr_db": spectrum.image_rejection_db(wanted, image, sel)}
    values.update(wanted_figures(wanted, wanted_input, sel))
    return values


def main(argv=None):
    directory = os.environ.get("SIGNOFF_DIR")
    sel = os.environ.get("SIGNOFF_SEL")
    if directory is None or sel is None:
        print("dqs_post: SIGNOFF_DIR and SIGNOFF_SEL must be set", file=sys.stderr)
        return 2
    try:
        values = figures(os.path.join(directory, TABLE), int(float(sel)))
    except (pairing.PairingError, spectrum.SpectrumError, ValueError) as error:
        print(f"dqs_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    message = check_pairing(values, "dqs_post")
    if message:
        print(message, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
