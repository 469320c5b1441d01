"""Offsets, path fit and model image rejection of one mismatch sample."""

import json
import os
import sys

import numpy as np

from araqsel import model, pairing, path_fit

TABLE = "mismatch.dat"
PARAMETERS = "model_parameters.json"
NAMES = {
    "time": "time",
    "clock": "v(sclk)",
    "output": "v(outd)",
    "iq": "v(iq)",
    "frame": "v(frame)",
    "window": "v(window)",
    "i_input": "v(ind)",
    "q_input": "v(qnd)",
    "vcm": "v(vcm)",
}
TONE_HZ = 937.5e3
# the model's noise draw is the same for every sample
NOISE_SEED = 20261223


def offsets(slot_offsets):
    i_values = slot_offsets["i"]
    q_values = slot_offsets["q"]
    # bank a takes the even samples and bank b the odd ones
    offset_a = 1e3 * float(np.mean(q_values[0::2]))
    offset_b = 1e3 * float(np.mean(q_values[1::2]))
    # The worse bank keeps its sign, so that the 3-sigma statistic over samples
    # sees both tails of the chopped offset instead of a folded magnitude.
    worse = offset_a if abs(offset_a) >= abs(offset_b) else offset_b
    return {
        "offset_i_mv": 1e3 * float(np.mean(i_values)),
        "offset_q_mv": worse,
        "offset_q_bank_a_mv": offset_a,
        "offset_q_bank_b_mv": offset_b,
    }


def fitted(path):
    """The pairs of a record and the model parameters and slot offsets fitted from its frames."""
    table = pairing.read_table(path, list(NAMES.values()))
    pairs = pairing.pair_samples(table, NAMES)
    return (pairs, *path_fit.fit(pairs))


def figures(path):
    _, parameters, slot_offsets = fitted(path)

    values = offsets(slot_offsets)
    irr, _ = model.worst_image_rejection_db(parameters, noise_seed=NOISE_SEED)
    values["model_irr_db"] = irr
    for sel in (0, 1):
        values[f"model_irr_sel{sel}_db"] = model.image_rejection_db(parameters, sel, noise_seed=NOISE_SEED)
    quiet, _ = model.worst_image_rejection_db(parameters)
    values["model_irr_noise_free_db"] = quiet

    gains = path_fit.path_differences(parameters, TONE_HZ)
    values["a_minus_b_pct"] = 100 * float(abs(gains["a"] - gains["b"]))
    values["c_minus_d_pct"] = 100 * float(abs(gains["c"] - gains["d"]))
    values["image_path_error_pct"] = 100 * float(abs((gains["a"] - gains["b"]) - (gains["c"] - gains["d"])))
    for name, entry in parameters["paths"].items():
        values[f"gain_{name}"] = entry["gain"]
        values[f"delay_{name}_ns"] = 1e9 * entry["delay_s"]
    return values, parameters


def report(directory, values, parameters):
    """Print the figures and leave the fitted parameters beside them."""
    with open(os.path.join(directory, PARAMETERS), "w") as handle:
        json.dump(parameters, handle, indent=1)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("mismatch_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        values, parameters = figures(os.path.join(directory, TABLE))
    except (pairing.PairingError, path_fit.FitError, model.ModelError, ValueError) as error:
        print(f"mismatch_post: {error}", file=sys.stderr)
        return 1
    report(directory, values, parameters)
    return 0


if __name__ == "__main__":
    sys.exit(main())
