"""Figures of the dqs testbench: image rejection, gain, self-image and THD of both channels."""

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


def figures(path, sel):
    table = pairing.read_table(path, list(NAMES.values()))
    pairs = pairing.pair_samples(table, NAMES)
    wanted, wanted_input = pairing.record(pairs, WANTED, spectrum.RECORD)
    image, _ = pairing.record(pairs, IMAGE, spectrum.RECORD)
    return {
        "irr_db": spectrum.image_rejection_db(wanted, image, sel),
        "gain_db": spectrum.gain_db(wanted, wanted_input, sel),
        "self_image_dbc": spectrum.self_image_dbc(wanted, sel),
        "thd_i_dbc": spectrum.thd_dbc(wanted.real),
        "thd_q_dbc": spectrum.thd_dbc(wanted.imag),
    }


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
    if values["self_image_dbc"] > SELF_IMAGE_LIMIT_DBC:
        print(f"dqs_post: self-image {values['self_image_dbc']:.1f} dBc is above "
              f"{SELF_IMAGE_LIMIT_DBC} dBc, so I and Q are paired wrongly", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
