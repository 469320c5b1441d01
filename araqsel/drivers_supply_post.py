"""Static current of the switch drivers from VDDA against VDDA - VDDD, phase inputs high and low."""

import os
import sys
from pathlib import Path

import numpy as np

from araqsel import pairing

TABLE = "drivers_supply.dat"
LOG = "run.log"
SUPPLY = "v(vdda_high)"
DIGITAL = "v(vddd)"
CURRENTS = {"high": "i(vvdda_high)", "low": "i(vvdda_low)"}
PHASES = ("trk_i_pi", "trk_i_ni", "trk_i_pq", "trk_i_nq", "trk_a_p", "trk_a_n", "trk_b_p", "trk_b_n",
          "az_i", "bp_a", "bp_b", "hld_i", "hld_a", "hld_b", "mux_i", "mux_a", "mux_b",
          "sh_i", "sh_q", "cm1", "cm2")
EXTRA_LIMIT = 1e-6
# the widest split the supply range allows, 1.98 V against 1.62 V
WIDEST_SPLIT = 0.36
# every gate output within this fraction of VDDA of its rail
RAIL_BAND = 0.05
# ngspice falls back to a transient when the operating point fails, and says only this
TRANSIENT_OP = "transient op started"


class DriversError(ValueError):
    pass


def gate_columns(level):
    """Each driver's outputs as (column, rail), the rail 1 for VDDA and 0 for VSS."""
    high = level == "high"
    columns = []
    for phase in PHASES:
        columns.append((f"v({phase}_g_{level})", 1.0 if high else 0.0))
        columns.append((f"v({phase}_gb_{level})", 0.0 if high else 1.0))
    return columns


def check_log(path):
    path = Path(path)
    if not path.is_file():
        raise DriversError(f"{path.name} is missing, so the operating point cannot be checked")
    if TRANSIENT_OP in path.read_text().lower():
        raise DriversError("the operating point came from a transient, not from a static solution")


def figures(path):
    gates = [name for level in CURRENTS for name, _ in gate_columns(level)]
    table = pairing.read_table(path, [SUPPLY, DIGITAL, *CURRENTS.values(), *gates])
    supply = table[SUPPLY]
    split = supply - table[DIGITAL]
    if len(split) < 3 or not all(np.all(np.isfinite(column)) for column in table.values()):
        raise DriversError("the sweep holds too few points or a value that is not a number")
    if abs(split[0]) > 1e-6 or np.any(np.diff(split) <= 0):
        raise DriversError("the sweep does not start at VDDD = VDDA and widen the split from there")
    if split[-1] < WIDEST_SPLIT - 1e-6:
        raise DriversError(f"the sweep ends at a split of {1e3 * split[-1]:.0f} mV, "
                           f"short of {1e3 * WIDEST_SPLIT:.0f} mV")

    for level in CURRENTS:
        for name, rail in gate_columns(level):
            if np.any(np.abs(table[name] - rail * supply) > RAIL_BAND * supply):
                raise DriversError(f"{name} leaves its rail with the inputs {level}")

    # the sources deliver current out of their positive node, so the drawn current is the negative
    currents = {level: -table[name] for level, name in CURRENTS.items()}
    values = {}
    for level, current in currents.items():
        values[f"current_{level}_ua"] = 1e6 * current[0]
    for level, current in currents.items():
        values[f"current_{level}_360mv_ua"] = 1e6 * float(np.interp(WIDEST_SPLIT, split, current))

    extra = np.maximum(currents["high"] - currents["high"][0], currents["low"] - currents["low"][0])
    over = np.flatnonzero(extra >= EXTRA_LIMIT)
    if over.size == 0:
        raise DriversError(f"the extra current stays below {1e6 * EXTRA_LIMIT:g} uA over the whole sweep, "
                           "so the largest split is beyond it")
    first = over[0]
    fraction = (EXTRA_LIMIT - extra[first - 1]) / (extra[first] - extra[first - 1])
    values["supply_split_mv"] = 1e3 * (split[first - 1] + fraction * (split[first] - split[first - 1]))
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("drivers_supply_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        check_log(os.path.join(directory, LOG))
        values = figures(os.path.join(directory, TABLE))
    except (pairing.PairingError, DriversError) as error:
        print(f"drivers_supply_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
