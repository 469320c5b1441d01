"""Figures of the kit-cell macro's wanted-tone record, read as the dqs testbench reads its own."""

import os
import sys

from araqsel import dqs_post, pairing, spectrum

TABLE = "macro_tone.dat"
PRINTED = ("thd_i_dbc", "thd_q_dbc", "floor_i_dbc", "gain_db", "self_image_dbc")


def figures(path, sel):
    pairs = dqs_post.read_pairs(path)
    wanted, wanted_input = pairing.record(pairs, dqs_post.WANTED, spectrum.RECORD)
    values = dqs_post.wanted_figures(wanted, wanted_input, sel)
    return {name: values[name] for name in PRINTED}


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("macro_tone_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    sel = int(float(os.environ.get("SIGNOFF_SEL", "0")))
    try:
        values = figures(os.path.join(directory, TABLE), sel)
    except (pairing.PairingError, spectrum.SpectrumError, ValueError) as error:
        print(f"macro_tone_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    message = dqs_post.check_pairing(values, "macro_tone_post")
    if message:
        print(message, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
