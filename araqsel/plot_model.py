"""Plot the model's image rejection against IF for single path errors."""

import argparse
import sys

import numpy as np

from araqsel import model, model_sweeps

CASES = (
    ("bank B gain +1 %", model_sweeps.both("d", {"gain": 1.01})),
    ("bank B delay 100 ps", model_sweeps.both("d", {"delay_s": 100e-12})),
    ("b paths delay 1 ns", model_sweeps.both("b", {"delay_s": 1e-9})),
)
RECORD = 128


def curves(parameters):
    quiet = model_sweeps.noiseless(parameters)
    rate = quiet["sample_rate_hz"]
    bins = [index for index in range(1, RECORD // 2) if index != RECORD // 4]
    tones = np.array(bins) * rate / RECORD
    figures = {}
    for label, changes in CASES:
        stepped = model_sweeps.changed(quiet, changes)
        figures[label] = [min(model.image_rejection_db(stepped, sel, tone_hz=tone) for sel in (0, 1))
                          for tone in tones]
    return tones, figures


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="JSON parameter set of the model")
    parser.add_argument("output", help="PNG to write")
    options = parser.parse_args(argv)
    try:
        tones, figures = curves(model.load(options.parameters))
    except (model.ModelError, ValueError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    for label, values in figures.items():
        axis.plot(tones / 1e6, values, marker=".", markersize=3, label=label)
    axis.axhline(38, color="gray", linestyle="--", linewidth=1)
    axis.text(0.05, 39, "38 dB", fontsize=7, color="gray")
    axis.set_xlim(0, 5)
    axis.set_xlabel("IF tone (MHz)")
    axis.set_ylabel("image rejection, worse SEL (dB)")
    axis.set_title(f"model from {options.parameters}, noise-free, one error at a time", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, "made by python3 -m araqsel.plot_model", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
