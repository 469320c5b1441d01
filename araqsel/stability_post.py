"""Phase margins of the stability bench, the worst state of each loop as its figure."""

import argparse
import os
import sys
from pathlib import Path

from araqsel.phase_margin import LoopError, margin_of_file

FIGURES = {
    "pm_i_deg": ["i_hold_mux", "i_hold_idle"],
    "pm_q_deg": ["q_hold_cm2", "q_hold_gap", "q_hold_mux"],
    "pm_az_deg": ["i_autozero"],
    "pm_cm_i_deg": ["cm_i_hold_mux", "cm_i_hold_idle"],
    "pm_cm_q_deg": ["cm_q_hold_cm2", "cm_q_hold_gap", "cm_q_hold_cm1"],
    "pm_cm_az_deg": ["cm_i_autozero"],
}


def worst_margins(folder):
    """Each figure's worst margin, and the margin of every loop state behind it."""
    folder = Path(folder)
    states = {}
    for names in FIGURES.values():
        for name in names:
            states[name] = margin_of_file(folder / f"loop_{name}.txt")
    figures = {figure: min(states[name].margin_deg for name in names) for figure, names in FIGURES.items()}
    return figures, states


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder holding the loop_*.txt files (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if not arguments.folder:
        print("error: no run folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    try:
        figures, states = worst_margins(arguments.folder)
    except LoopError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, margin in states.items():
        print(f"loop {name}: unity {margin.unity_hz / 1e6:.1f} MHz, phase margin {margin.margin_deg:.1f} deg, "
              f"gain {margin.low_gain_db:.1f} dB at the lowest frequency")
    for figure, value in figures.items():
        print(f"{figure} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
