"""Plots of the datasheet from the spec folder of one sign-off run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from araqsel import plot_dqs

CORNERS = ("tt", "slow", "fast")
ROW_LIMIT_DB = 38
_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class PlotError(ValueError):
    pass


def figures(folder):
    """The figures that a run's post or command printed, by name."""
    for name in ("post.log", "command.log", "run.log"):
        path = Path(folder) / name
        if path.exists():
            values = {}
            for key, text in _LINE.findall(path.read_text()):
                try:
                    values[key] = float(text)
                except ValueError:
                    continue
            if values:
                return values
    raise PlotError(f"{folder}: no figures printed")


def runs(record, bench, corner):
    """Run folders of one bench at one corner, under the spec folder of a sign-off run."""
    found = sorted((path for path in (Path(record) / bench).glob(f"{corner}*") if path.is_dir()),
                   key=lambda path: [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", path.name)])
    if not found:
        raise PlotError(f"no {bench} runs at {corner} under {record}")
    return found


def parameter(folder, name):
    match = re.search(rf"{name}_(-?[0-9.]+)", folder.name)
    if not match:
        raise PlotError(f"{folder}: no {name} in the run's name")
    return float(match.group(1).rstrip("."))


def plot_spectra(record, output, pyplot, label):
    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.2), dpi=100, sharey=True)
    for axis, sel in zip(axes, (0, 1)):
        folder = next((path for path in runs(record, "dqs", "tt") if parameter(path, "sel") == sel), None)
        if folder is None:
            raise PlotError(f"no dqs run for SEL {sel} at tt")
        frequency, wanted, image = plot_dqs.spectra_db(folder / "dqs.dat")
        axis.vlines(frequency / 1e6 - 0.04, -150, wanted, color="tab:blue", label="wanted tone")
        axis.vlines(frequency / 1e6 + 0.04, -150, image, color="tab:red", label="image tone")
        axis.set_ylim(-130, 5)
        axis.set_title(f"SEL {sel}", fontsize=9)
        axis.set_xlabel("frequency after rotation (MHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("power (dB below the wanted tone)")
    axes[1].legend(fontsize=8, loc="lower right")
    finish(figure, output, label)


def plot_corners(record, output, pyplot, label):
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for offset, sel, colour in ((-0.15, 0, "tab:blue"), (0.15, 1, "tab:orange")):
        values = []
        for corner in CORNERS:
            chosen = [path for path in runs(record, "dqs", corner) if parameter(path, "sel") == sel]
            if len(chosen) != 1:
                raise PlotError(f"{len(chosen)} dqs runs for SEL {sel} at {corner}")
            values.append(figures(chosen[0])["irr_db"])
        axis.bar(np.arange(len(CORNERS)) + offset, values, width=0.3, color=colour, label=f"SEL {sel}")
    axis.axhline(ROW_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="row limit")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("image rejection (dB)")
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3, axis="y")
    finish(figure, output, label)


def plot_model_samples(record, output, pyplot, label):
    folders = runs(record, "mismatch", "tt")
    values = np.array([figures(folder)["model_irr_db"] for folder in folders])
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(np.arange(1, len(values) + 1), values, "o", color="tab:blue", label="model, worse SEL")
    axis.axhline(ROW_LIMIT_DB, color="black", linestyle="--", linewidth=1, label="row limit")
    axis.set_xlabel("mismatch sample")
    axis.set_ylabel("image rejection (dB)")
    axis.set_ylim(0, max(100, values.max() + 5))
    axis.legend(fontsize=8, loc="lower right")
    axis.grid(alpha=0.3)
    finish(figure, output, label)


def plot_bias(record, output, pyplot, label):
    figure, axis = pyplot.subplots(figsize=(5, 3.2), dpi=100)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:orange", "tab:green")):
        points = {}
        for folder in runs(record, "bias", corner):
            values = figures(folder)
            points.setdefault(parameter(folder, "vdd"), []).append((parameter(folder, "temp"), values["ibias_ua"]))
        for vdd, line in sorted(points.items()):
            line.sort()
            axis.plot([temp for temp, _ in line], [current for _, current in line], "o-", color=colour,
                      alpha=0.4 + 0.3 * (vdd > 1.7), label=f"{corner}, {vdd:g} V")
    axis.axhspan(9.5, 10.5, color="gray", alpha=0.15, label="10 uA +- 5 %")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("IBIAS after the 27 C trim (uA)")
    axis.legend(fontsize=6, ncol=3, loc="lower center")
    axis.grid(alpha=0.3)
    finish(figure, output, label)


def finish(figure, output, label):
    figure.text(0.01, 0.01, f"made by python3 -m araqsel.plot_datasheet from {label}", fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(output)


PLOTS = {
    "dqs_spectra.png": plot_spectra,
    "image_rejection_corners.png": plot_corners,
    "model_image_rejection_samples.png": plot_model_samples,
    "ibias_temperature.png": plot_bias,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m araqsel.plot_datasheet")
    parser.add_argument("record", help="the spec folder of one sign-off run, such as build/signoff/araqsel/spec")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--label", required=True, help="the run that made the folder")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        for name, plot in PLOTS.items():
            plot(options.record, Path(options.output) / name, pyplot, options.label)
    except (OSError, PlotError, KeyError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
