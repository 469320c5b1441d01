"""Figures of the dqs testbench: image rejection, gain, self-image, THD of both channels and the I floor."""

import os
import sys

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


def wanted_figures(wanted, wanted_input, sel):
    """Figures of the wanted record alone."""
    return {
        "gain_db": spectrum.gain_db(wanted, wanted_input, sel),
        "self_image_dbc": spectrum.self_image_dbc(wanted, sel),
        "thd_i_dbc": spectrum.thd_dbc(wanted.real),
        "thd_q_dbc": spectrum.thd_dbc(wanted.imag),
        "floor_i_dbc": spectrum.floor_dbc(wanted.real),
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
