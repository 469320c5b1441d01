"""VCM and both OTA output common modes after reset release, at each corner, from make reset."""

import argparse
import sys
from pathlib import Path

from araqsel import pairing, reset_post

CORNERS = ("tt", "slow", "fast")
LABELS = {"vcm": "VCM", "cm_i": "OTA I output common mode", "cm_q": "OTA Q output common mode"}


def traces(folder):
    """Time after release in us, each level's distance from its final level in mV, and sample 0 in us."""
    table = pairing.read_table(Path(folder) / reset_post.TABLE, list(reset_post.NAMES.values()))
    release, start, instants, values = reset_post.levels(table)
    distances = {}
    for name, level in values.items():
        final, _ = reset_post.settling(instants, level)
        distances[name] = 1e3 * (level - final)
    return 1e6 * (instants - release), distances, 1e6 * (start - release)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m araqsel.plot_reset")
    parser.add_argument("runs", help="folder holding one run folder per corner, such as build/records/reset/spec/reset")
    parser.add_argument("output", help="the PNG file")
    options = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        data = {corner: traces(Path(options.runs) / corner) for corner in CORNERS}
    except (pairing.PairingError, reset_post.ResetError) as error:
        print(f"plot_reset: {error}", file=sys.stderr)
        return 1

    figure, axes = pyplot.subplots(1, 3, figsize=(10, 3.2), sharey=True)
    for axis, name in zip(axes, reset_post.LEVELS):
        for corner, (time, distances, _) in data.items():
            axis.plot(time, distances[name], marker=".", label=corner)
        axis.axhspan(-1, 1, color="0.85")
        axis.axvline(data["tt"][2], color="0.5", linestyle=":")
        axis.set_title(LABELS[name], fontsize=9)
        axis.set_xlabel("time after RST_N release (us)")
        axis.set_ylim(-25, 25)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("from final level at tick 12 (mV)")
    axes[0].legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
