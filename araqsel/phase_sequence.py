"""Compare phase generator outputs from a transient with the timing table."""

import argparse
import sys

import numpy as np

TICKS = 16

OUTPUTS = (
    "az_i", "trk_i_pi", "trk_i_ni", "trk_i_pq", "trk_i_nq", "hld_i", "sh_i",
    "bp_a", "bp_b", "trk_a_p", "trk_a_n", "trk_b_p", "trk_b_n", "hld_a", "hld_b",
    "sh_q", "mux_i", "mux_a", "mux_b", "cm1", "cm2", "iq", "frame",
)

RESET_STATE = {name: 0 for name in OUTPUTS}
RESET_STATE.update(az_i=1, hld_a=1, bp_b=1, cm1=1, cm2=1)

# the first period after reset release is sample 1, bank B tracking
FIRST_SAMPLE = 1

# SEL must be steady over these rows before a frame starts
SEL_WINDOW = 3


class SequenceError(Exception):
    pass


def expected(sample, tick, sel):
    """Output levels in one tick of a sample, with sel the selection of that frame."""
    if not 0 <= tick < TICKS:
        raise ValueError(f"tick {tick} out of range")
    if sel not in (0, 1):
        raise ValueError(f"sel {sel} is not 0 or 1")
    early = tick <= 4
    late = tick >= 7
    phase = sample % 4

    # tracking bank takes the next sample from tick 7
    target = (sample + 1) % 4 if late else phase
    holding = phase if late else (sample - 1) % 4
    tracking = tick != 6
    multiplexed = (phase if tick == 15 else (sample - 1) % 4) if (early or tick == 15) else None

    # +q on the i channel in n1 for sel 0 and n3 for sel 1
    plus_q = (phase == 1) == (sel == 0)
    # +i on bank b in n3 for sel 0 and n1 for sel 1
    plus_i = (target == 3) == (sel == 0)

    levels = {
        "az_i": early,
        "trk_i_pi": tick <= 5 and phase == 0,
        "trk_i_ni": tick <= 5 and phase == 2,
        "trk_i_pq": tick <= 5 and phase in (1, 3) and plus_q,
        "trk_i_nq": tick <= 5 and phase in (1, 3) and not plus_q,
        "hld_i": 7 <= tick <= 14,
        "sh_i": tick in (5, 6, 15),
        "bp_a": (early or late) and target % 2 == 0,
        "bp_b": (early or late) and target % 2 == 1,
        "trk_a_p": tracking and target == 0,
        "trk_a_n": tracking and target == 2,
        "trk_b_p": tracking and target % 2 == 1 and plus_i,
        "trk_b_n": tracking and target % 2 == 1 and not plus_i,
        "hld_a": tracking and holding % 2 == 0,
        "hld_b": tracking and holding % 2 == 1,
        "sh_q": tick == 6,
        "mux_i": 7 <= tick <= 12,
        "mux_a": multiplexed is not None and multiplexed % 2 == 0,
        "mux_b": multiplexed is not None and multiplexed % 2 == 1,
        "cm1": tick <= 5,
        "cm2": 7 <= tick <= 14,
        "iq": 7 <= tick <= 14,
        "frame": 7 <= tick <= 14 and phase == 0,
    }
    return {name: int(value) for name, value in levels.items()}


def frame_selection(sel_rows, start):
    """SEL taken by a frame whose first tick starts at row start."""
    window = sel_rows[max(start - SEL_WINDOW, 0):start]
    if len(window) < SEL_WINDOW:
        raise SequenceError(f"no SEL record before row {start}")
    if len(set(window)) != 1:
        raise SequenceError(f"SEL changes within {SEL_WINDOW} cycles of the frame at row {start}")
    return window[0]


def check(rows, sel_rows, release_row):
    """Check every row against reset and the steady sequence.

    rows[k] holds the output levels in the cycle after CLK rising edge k,
    sel_rows[k] the SEL level at that edge, and release_row is the first
    edge after RST_N rises. Returns (latency, sample, mismatches), where the
    latency counts CLK rising edges from the RST_N rise to the first tick 0.
    """
    if len(rows) != len(sel_rows):
        raise SequenceError("rows and SEL rows differ in length")
    if not 0 < release_row < len(rows):
        raise SequenceError(f"release row {release_row} is outside the record")
    for index, row in enumerate(rows):
        missing = [name for name in OUTPUTS if name not in row]
        if missing:
            raise SequenceError(f"row {index} lacks {', '.join(missing)}")

    mismatches = []
    start = None
    for index, row in enumerate(rows):
        state = {name: row[name] for name in OUTPUTS}
        if index >= release_row and state != RESET_STATE:
            start = index
            break
        if state != RESET_STATE:
            wrong = [name for name in OUTPUTS if state[name] != RESET_STATE[name]]
            mismatches.append((index, "reset", ", ".join(wrong)))
    if start is None:
        raise SequenceError("the outputs never leave the reset state")
    if len(rows) - start < 2 * TICKS:
        raise SequenceError("fewer than two periods after reset release")

    # the partial first frame takes SEL at its first edge
    selection = {0: frame_selection(sel_rows, start)}
    for index in range(start, len(rows)):
        offset = index - start
        sample = FIRST_SAMPLE + offset // TICKS
        tick = offset % TICKS
        frame = sample // 4
        if frame not in selection:
            selection[frame] = frame_selection(sel_rows, index)
        want = expected(sample, tick, selection[frame])
        wrong = [name for name in OUTPUTS if rows[index][name] != want[name]]
        if wrong:
            mismatches.append((index, f"sample {sample} tick {tick}", ", ".join(wrong)))

    latency = start - release_row + 1
    return latency, (len(rows) - start) // TICKS, mismatches


def level(values, vdd, name):
    values = np.asarray(values, dtype=float)
    low = values < 0.2 * vdd
    high = values > 0.8 * vdd
    if not np.all(low | high):
        index = int(np.argmax(~(low | high)))
        raise SequenceError(f"{name} is at {values[index]:.3f} V, neither 0 nor 1")
    return high.astype(int)


def rising(time, values, threshold):
    above = values > threshold
    edges = np.nonzero(~above[:-1] & above[1:])[0]
    crossings = []
    for index in edges:
        fraction = (threshold - values[index]) / (values[index + 1] - values[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    return np.array(crossings)


def rows_from_waveform(time, signals, vdd, sample_fraction=0.75):
    """Rows of logic levels sampled once a CLK cycle."""
    for name in ("clk", "rst_n", "sel") + OUTPUTS:
        if name not in signals:
            raise SequenceError(f"no waveform for {name}")
    time = np.asarray(time, dtype=float)
    if time.size < 2 or np.any(np.diff(time) < 0):
        raise SequenceError("time is not increasing")

    edges = rising(time, np.asarray(signals["clk"], dtype=float), vdd / 2)
    if len(edges) < 4:
        raise SequenceError("fewer than four CLK edges")
    period = float(np.median(np.diff(edges)))
    release = rising(time, np.asarray(signals["rst_n"], dtype=float), vdd / 2)
    if len(release) != 1:
        raise SequenceError(f"RST_N rises {len(release)} times, expected once")

    # keep edges whose sampling point lies inside the record
    points = edges + sample_fraction * period
    keep = points <= time[-1]
    edges, points = edges[keep], points[keep]

    def at(name, instants):
        return level(np.interp(instants, time, signals[name]), vdd, name)

    sampled = {name: at(name, points) for name in OUTPUTS}
    rows = [{name: int(sampled[name][index]) for name in OUTPUTS} for index in range(len(edges))]
    sel_rows = [int(value) for value in at("sel", edges)]
    release_row = int(np.searchsorted(edges, release[0]))
    return rows, sel_rows, release_row, period


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.array([[float(field) for field in line.split()] for line in handle if line.strip()])
        except ValueError as error:
            raise SequenceError(f"{path}: {error}") from error
    if not header or any(field[0].isdigit() or field[0] in "+-." for field in header):
        raise SequenceError(f"{path}: no vector names in the first line")
    if data.size == 0:
        raise SequenceError(f"{path}: no data")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise SequenceError(f"{path}: {len(header)} names for rows of another length")

    columns = {}
    for index, name in enumerate(header):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        columns[name] = data[:, index]
    if "time" not in columns:
        raise SequenceError(f"{path}: no time column")
    return columns


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="ngspice wrdata file with clk, rst_n, sel and the outputs")
    parser.add_argument("--vdd", type=float, required=True)
    arguments = parser.parse_args(argv)

    try:
        columns = read_wrdata(arguments.wrdata)
        rows, sel_rows, release_row, period = rows_from_waveform(columns["time"], columns, arguments.vdd)
        latency, periods, mismatches = check(rows, sel_rows, release_row)
    except (OSError, SequenceError) as error:
        print(f"phase_sequence: {error}", file=sys.stderr)
        return 1

    print(f"clk_period_ns {period * 1e9:.4f}")
    print(f"reset_latency_edges {latency}")
    print(f"periods_checked {periods}")
    print(f"mismatches {len(mismatches)}")
    for index, where, names in mismatches[:20]:
        print(f"  row {index} ({where}): {names}")
    return 1 if mismatches else 0


if __name__ == "__main__":
    sys.exit(main())
