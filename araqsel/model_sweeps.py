"""Sweeps of the behavioural model that are too long for CI, printed as tables."""

import argparse
import copy
import math
import sys

import numpy as np

from araqsel import model, spectrum

# the plan's hold budget: 60 dB of OTA gain and a feedback factor of 0.85
DC_GAIN_DB = 60.0
FEEDBACK_FACTOR = 0.85

GAIN_STEP = 0.01
DELAY_STEP_S = 100e-12
CAPACITOR_STEP = 0.01
SWEEP_RECORD = 64
NOISE_SEEDS = range(30)
SNR_RECORD = 4096


def flip_around_gain(capacitance_ratio, dc_gain_db=DC_GAIN_DB, feedback_factor=FEEDBACK_FACTOR):
    """Gain of a flip-around hold whose capacitor is capacitance_ratio times nominal.

    The parasitic at the OTA input is the one that gives the nominal feedback factor.
    """
    if not capacitance_ratio > 0 or not 0 < feedback_factor <= 1:
        raise ValueError("capacitance ratio and feedback factor must be positive")
    parasitic = (1 - feedback_factor) / feedback_factor
    factor = capacitance_ratio / (capacitance_ratio + parasitic)
    return 1 / (1 + 1 / (10 ** (dc_gain_db / 20) * factor))


def snr_db(record, index):
    """Power at bin index over the power of every bin but it, DC and fs/2."""
    values = np.asarray(record)
    if values.ndim != 1 or values.size < 8 or values.size % 2:
        raise ValueError("an even record of at least 8 samples is expected")
    if not np.all(np.isfinite(values)):
        raise ValueError("record holds a value that is not finite")
    power = np.abs(np.fft.fft(values) / values.size) ** 2
    wanted = index % values.size
    if wanted in (0, values.size // 2):
        raise ValueError("the tone lies on DC or fs/2")
    rest = np.delete(power, sorted({0, values.size // 2, wanted}))
    if rest.sum() <= 0:
        raise ValueError("the record holds no noise")
    return 10 * math.log10(power[wanted] / rest.sum())


def changed(parameters, changes):
    result = copy.deepcopy(parameters)
    for name, values in changes.items():
        result["paths"][name].update(values)
    return result


def noiseless(parameters):
    result = copy.deepcopy(parameters)
    result["noise_vrms"] = {"i": 0.0, "q": 0.0}
    return result


def both(letter, values):
    return {f"{letter}_{side}": dict(values) for side in ("plus", "minus")}


def figure(value):
    return "above 200" if value > 200 else f"{value:.2f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


def if_sweep(parameters):
    cases = [
        ("bank B gain +1 %", both("d", {"gain": 1 + GAIN_STEP})),
        ("bank B delay 100 ps", both("d", {"delay_s": DELAY_STEP_S})),
        ("b paths delay 1 ns", both("b", {"delay_s": 1e-9})),
    ]
    rate = parameters["sample_rate_hz"]
    rows = []
    for tone_bin in range(1, SWEEP_RECORD // 2):
        if tone_bin == SWEEP_RECORD // 4:
            continue
        tone = tone_bin * rate / SWEEP_RECORD
        row = [f"{tone / 1e6:.4f}"]
        for _, changes in cases:
            stepped = changed(parameters, changes)
            row.append(figure(min(model.image_rejection_db(stepped, sel, tone_hz=tone) for sel in (0, 1))))
        rows.append(row)
    return table(["IF (MHz)"] + [label + " (dB)" for label, _ in cases], rows)


def path_steps(parameters):
    rows = []
    for name in model.PATHS:
        for label, values in ((f"gain +{100 * GAIN_STEP:g} %", {"gain": 1 + GAIN_STEP}),
                              (f"delay {DELAY_STEP_S * 1e12:g} ps", {"delay_s": DELAY_STEP_S})):
            stepped = changed(parameters, {name: values})
            rows.append([name, label, figure(model.worst_image_rejection_db(stepped)[0]),
                         f"{1e6 * model.image_leak_v(stepped, 0):.2f}"])

    # one capacitor pair serves both I-channel paths, and each Q bank has its own
    gain = flip_around_gain(1 + CAPACITOR_STEP) / flip_around_gain(1.0)
    for label, letters in (("I capacitors", "ab"), ("bank A", "c"), ("bank B", "d")):
        changes = {}
        for letter in letters:
            changes.update(both(letter, {"gain": gain}))
        stepped = changed(parameters, changes)
        rows.append([label, f"capacitor +{100 * CAPACITOR_STEP:g} %, gain {gain - 1:+.2e}",
                     figure(model.worst_image_rejection_db(stepped)[0]),
                     f"{1e6 * model.image_leak_v(stepped, 0):.4f}"])
    return table(["Path", "Step", "Image rejection (dB)", "Image leak (uV)"], rows)


def design_review_case(parameters):
    stepped = changed(parameters, both("d", {"delay_s": DELAY_STEP_S}))
    irr, sel = model.worst_image_rejection_db(stepped)
    wanted, image = model.records(stepped, sel)
    index = spectrum.wanted_bin(sel)
    single = 10 * math.log10(spectrum.bin_power(wanted, index) / spectrum.bin_power(image, index))
    rows = [
        ["both image products", figure(irr)],
        ["product at the wanted bin alone", figure(single)],
        ["image leak (uV)", f"{1e6 * model.image_leak_v(stepped, sel):.2f}"],
    ]
    return table(["100 ps on the bank B paths, 937.5 kHz", "Figure"], rows)


def noise_figures(parameters):
    noise = parameters["noise_vrms"]
    rejections = np.array([model.worst_image_rejection_db(parameters, noise_seed=seed)[0]
                           for seed in NOISE_SEEDS])
    tone_bin = round(model.TONE_HZ * SNR_RECORD / parameters["sample_rate_hz"])
    record = model.outputs(parameters, 0, model.TONE_HZ, model.AMPLITUDE_V, SNR_RECORD, noise_seed=0)
    measured = snr_db(record, model.wanted_index(0, SNR_RECORD, tone_bin))
    expected = 10 * math.log10(model.AMPLITUDE_V ** 2 / (noise["i"] ** 2 + noise["q"] ** 2))
    rows = [
        ["noise per channel, I and Q (uV rms)", f"{1e6 * noise['i']:.1f} and {1e6 * noise['q']:.1f}"],
        [f"SNR of a {SNR_RECORD}-sample record, seed 0 (dB)", f"{measured:.2f}"],
        ["SNR from the noise figures (dB)", f"{expected:.2f}"],
        [f"image rejection over seeds 0 to {len(NOISE_SEEDS) - 1}, median (dB)",
         f"{np.median(rejections):.2f}"],
        ["image rejection over those seeds, lowest (dB)", f"{rejections.min():.2f}"],
    ]
    return table(["Ideal paths with noise, 0.4 V tone at 937.5 kHz", "Figure"], rows)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="JSON parameter set of the model")
    options = parser.parse_args(argv)
    try:
        parameters = model.load(options.parameters)
        quiet = noiseless(parameters)
        sections = [
            ("Image rejection against IF, worse SEL, noise-free", if_sweep(quiet)),
            ("Image rejection for each path error alone, 937.5 kHz, noise-free", path_steps(quiet)),
            ("Bank B skew of the design review, noise-free", design_review_case(quiet)),
            ("Noise", noise_figures(parameters)),
        ]
    except (model.ModelError, spectrum.SpectrumError, ValueError) as error:
        print(f"model_sweeps: {error}", file=sys.stderr)
        return 1
    for title, text in sections:
        print(f"{title}\n\n{text}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
