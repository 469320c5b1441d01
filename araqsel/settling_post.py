"""Settling of the I and Q slots after a full-scale step on the next stage, and the OTA outputs where hold starts."""

import os
import sys

import numpy as np

from araqsel import pairing

TABLE = "settling.dat"
NAMES = {
    "time": "time",
    "clock": "v(sclk)",
    "output": "v(outp)-v(outn)",
    "held": "v(sp)-v(sn)",
    "ota_i": "v(xanalog.aop)-v(xanalog.aon)",
    "ota_q": "v(xanalog.bop)-v(xanalog.bon)",
    "window": "v(window)",
}
SLOTS = (("i", 1), ("q", 2))
# the next stage holds its sample from shortly after the fall until it reconnects
HELD_DELAY = 2e-9
# the phases leave d_cosim 1 ns after the clock edge that starts tick 7
HOLD_DELAY = 1e-9
LEAST_STEP = 0.7
SETTLED = 2e-6


class SettlingError(ValueError):
    pass


def last_before(edges, instant):
    earlier = edges[edges < instant]
    if earlier.size == 0:
        raise SettlingError(f"no clock edge before {instant:.4g} s")
    return float(earlier[-1])


def figures(path):
    table = pairing.read_table(path, list(NAMES.values()))
    time = table[NAMES["time"]]
    clock = table[NAMES["clock"]]
    falls, _ = pairing.falling_edges(time, clock)
    rises, _ = pairing.falling_edges(time, -clock)

    def at(role, instant):
        return float(np.interp(instant, time, table[NAMES[role]]))

    values = {}
    edges = {}
    for slot, marker in SLOTS:
        inside = np.abs(table[NAMES["window"]] - marker) < 0.5
        if not np.any(inside):
            raise SettlingError(f"no settled window for the {slot.upper()} slot")
        settled = table[NAMES["output"]][inside]
        if np.ptp(settled) > SETTLED:
            raise SettlingError(f"the {slot.upper()} slot moves by {1e6 * np.ptp(settled):.2f} uV "
                                "in its settled window")
        final = float(np.mean(settled))

        edge = last_before(falls, time[inside][0])
        previous = last_before(falls, edge)
        sample = at("output", edge + pairing.READ_DELAY)
        step = sample - at("held", previous + HELD_DELAY)
        if abs(step) < LEAST_STEP:
            raise SettlingError(f"the {slot.upper()} slot steps by {step:.3f} V, not full scale")
        values[f"settle_{slot}_pct"] = 100 * (sample - final) / final
        values[f"step_{slot}_v"] = step
        edges[slot] = edge

    if edges["q"] <= edges["i"]:
        raise SettlingError("the Q slot is sampled before the I slot")
    hold_start = last_before(rises, edges["i"]) + HOLD_DELAY
    values["ota_i_tick7_mv"] = 1e3 * at("ota_i", hold_start)
    values["ota_q_tick7_mv"] = 1e3 * at("ota_q", hold_start)
    return values


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("settling_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        values = figures(os.path.join(directory, TABLE))
    except (pairing.PairingError, SettlingError, ValueError) as error:
        print(f"settling_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
