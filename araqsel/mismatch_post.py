"""Untrimmed output offset of both channels from one mismatch sample."""

import os
import sys

import numpy as np

from araqsel import pairing

TABLE = "mismatch.dat"
NAMES = {
    "time": "time",
    "clock": "v(sclk)",
    "output": "v(outd)",
    "iq": "v(iq)",
    "frame": "v(frame)",
    "window": "v(window)",
}

LEAST_PAIRS = 8


def offsets(path):
    table = pairing.read_table(path, list(NAMES.values()))
    pairs = [pair for pair in pairing.pair_samples(table, NAMES) if pair.window == 1]
    if len(pairs) < LEAST_PAIRS:
        raise pairing.PairingError(f"{len(pairs)} pairs in the record, at least {LEAST_PAIRS} needed")
    if len(pairs) % 2:
        pairs = pairs[:-1]
    i_values = [pair.i_value for pair in pairs]
    # bank a takes the even samples and bank b the odd ones
    bank_a = [pair.q_value for pair in pairs if pair.phase % 2 == 0]
    bank_b = [pair.q_value for pair in pairs if pair.phase % 2 == 1]
    offset_a = 1e3 * float(np.mean(bank_a))
    offset_b = 1e3 * float(np.mean(bank_b))
    # The worse bank keeps its sign, so that the 3-sigma statistic over samples
    # sees both tails of the chopped offset instead of a folded magnitude.
    worse = offset_a if abs(offset_a) >= abs(offset_b) else offset_b
    return {
        "offset_i_mv": 1e3 * float(np.mean(i_values)),
        "offset_q_mv": worse,
        "offset_q_bank_a_mv": offset_a,
        "offset_q_bank_b_mv": offset_b,
    }


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("mismatch_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        values = offsets(os.path.join(directory, TABLE))
    except (pairing.PairingError, ValueError) as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
