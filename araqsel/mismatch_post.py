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
# the multiplexer output is read just before the next stage opens
READ_DELAY = -0.3e-9
LEAST_PAIRS = 8


def offsets(path):
    table = pairing.read_table(path, list(NAMES.values()))
    pairs = [pair for pair in pairing.pair_samples(table, NAMES, READ_DELAY) if pair.window == 1]
    if len(pairs) < LEAST_PAIRS:
        raise pairing.PairingError(f"{len(pairs)} pairs in the record, at least {LEAST_PAIRS} needed")
    if len(pairs) % 2:
        pairs = pairs[:-1]
    i_values = np.array([pair.i_value for pair in pairs])
    q_values = np.array([pair.q_value for pair in pairs])
    # bank a takes even samples and bank b odd ones, so the q offset has a dc and an fs/2 part
    alternating = np.array([1 if pair.phase % 2 == 0 else -1 for pair in pairs])
    return {
        "offset_i_mv": 1e3 * float(np.mean(i_values)),
        "offset_q_mv": 1e3 * float(np.mean(q_values)),
        "offset_q_alternating_mv": 1e3 * float(np.mean(alternating * q_values)),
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
