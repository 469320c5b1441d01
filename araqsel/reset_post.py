"""Settling of VCM and both OTA output common modes after reset release."""

import os
import sys

import numpy as np

from araqsel import pairing

TABLE = "reset.dat"
NAMES = {
    "time": "time",
    "vcm": "v(vcm)",
    "cm_i": "v(cmi)",
    "cm_q": "v(cmq)",
    "reset": "v(rst_n)",
    "start": "v(start)",
}
LEVELS = ("vcm", "cm_i", "cm_q")
TICK = 6.25e-9
PERIOD = 16 * TICK

# levels are read once a period, 1 ns before the end of tick 12, where both channels hold
READ_TICK = 12
READ_AHEAD = 1e-9
BAND = 1e-3
# the final level is the mean of the last periods, which must agree within the band
FINAL_PERIODS = 4


class ResetError(ValueError):
    pass


def release_time(time, reset):
    """First rise of RST_N through half of its final level."""
    half = 0.5 * reset[-1]
    if not half > 0:
        raise ResetError("RST_N never rises")
    above = np.nonzero((reset[:-1] < half) & (reset[1:] >= half))[0]
    if above.size == 0:
        raise ResetError("RST_N never rises")
    index = above[0]
    return float(np.interp(half, reset[index:index + 2], time[index:index + 2]))


def read_instants(time, release, start):
    """One instant a period, on the grid of sample 0's tick 12, from release to the end."""
    first = start + READ_TICK * TICK + TICK - READ_AHEAD
    lowest = int(np.ceil((release - first) / PERIOD))
    highest = int(np.floor((time[-1] - first) / PERIOD))
    if highest - lowest + 1 < 2 * FINAL_PERIODS:
        raise ResetError("the record is too short to show settling")
    return first + PERIOD * np.arange(lowest, highest + 1)


def settling(instants, values, band=BAND):
    """Final level and the first instant from which every later level stays within band of it."""
    if not np.all(np.isfinite(values)):
        raise ResetError("a level is not a number")
    final = float(np.mean(values[-FINAL_PERIODS:]))
    if np.ptp(values[-FINAL_PERIODS:]) > band:
        raise ResetError(f"the last {FINAL_PERIODS} periods spread by more than {1e3 * band:g} mV, "
                         "so the record ends before settling")
    outside = np.nonzero(np.abs(values - final) > band)[0]
    if outside.size == 0:
        return final, float(instants[0])
    return final, float(instants[outside[-1] + 1])


def levels(table):
    """Release time, sample 0's start, the read instants and each level at them."""
    for column in NAMES.values():
        if not np.all(np.isfinite(table[column])):
            raise ResetError(f"{column} holds a value that is not a number")
    time = table[NAMES["time"]]
    release = release_time(time, table[NAMES["reset"]])
    start = float(table[NAMES["start"]][0])
    instants = read_instants(time, release, start)
    values = {name: np.interp(instants, time, table[NAMES[name]]) for name in LEVELS}
    return release, start, instants, values


def figures(table):
    release, start, instants, values = levels(table)
    time = table[NAMES["time"]]
    results = {}
    for name in LEVELS:
        final, settled = settling(instants, values[name])
        at_start = float(np.interp(start, time, table[NAMES[name]]))
        results[f"{name}_settle_us"] = 1e6 * (settled - release)
        results[f"{name}_final_v"] = final
        results[f"{name}_error_at_sample0_mv"] = 1e3 * (at_start - final)
    results["settle_us"] = max(results[f"{name}_settle_us"] for name in LEVELS)
    results["sample0_us"] = 1e6 * (start - release)
    return results


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    if directory is None:
        print("reset_post: SIGNOFF_DIR must be set", file=sys.stderr)
        return 2
    try:
        table = pairing.read_table(os.path.join(directory, TABLE), list(NAMES.values()))
        results = figures(table)
    except (pairing.PairingError, ResetError) as error:
        print(f"reset_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
