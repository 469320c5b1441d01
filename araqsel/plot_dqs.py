"""Plot the wanted and image records of one dqs run as complex spectra."""

import argparse
import sys

import numpy as np

from araqsel import dqs_post, pairing, spectrum

SAMPLE_RATE = 10e6


def spectra_db(path):
    table = pairing.read_table(path, list(dqs_post.NAMES.values()))
    pairs = pairing.pair_samples(table, dqs_post.NAMES)
    wanted, _ = pairing.record(pairs, dqs_post.WANTED, spectrum.RECORD)
    image, _ = pairing.record(pairs, dqs_post.IMAGE, spectrum.RECORD)
    power_wanted = np.abs(np.fft.fftshift(np.fft.fft(wanted))) ** 2
    power_image = np.abs(np.fft.fftshift(np.fft.fft(image))) ** 2
    reference = power_wanted.max()
    frequency = np.fft.fftshift(np.fft.fftfreq(spectrum.RECORD, 1 / SAMPLE_RATE))
    floor = 1e-15 * reference
    return (frequency, 10 * np.log10(np.maximum(power_wanted, floor) / reference),
            10 * np.log10(np.maximum(power_image, floor) / reference))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("table", help="dqs.dat of one run")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", required=True, help="the run that made the table")
    options = parser.parse_args(argv)
    try:
        frequency, wanted, image = spectra_db(options.table)
    except (OSError, pairing.PairingError, spectrum.SpectrumError, ValueError) as error:
        print(f"plot_dqs: {error}", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2), dpi=100)
    offset = 0.04e6
    axis.vlines(frequency / 1e6 - offset / 1e6, -150, wanted, color="tab:blue", label="wanted tone")
    axis.vlines(frequency / 1e6 + offset / 1e6, -150, image, color="tab:red", label="image tone")
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency after rotation (MHz)")
    axis.set_ylabel("power (dB below the wanted tone)")
    axis.set_title(f"dqs, 32-sample records: {options.label}", fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    figure.text(0.01, 0.01, "made by python3 -m araqsel.plot_dqs", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
