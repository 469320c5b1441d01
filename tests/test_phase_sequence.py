import numpy as np
import pytest

from araqsel import phase_sequence
from araqsel.phase_sequence import (OUTPUTS, RESET_STATE, TICKS, SequenceError, check, expected,
                                    read_wrdata, rows_from_waveform)

PERIOD = 6.25e-9
VDD = 1.8


def high(sample, tick, sel=0):
    return {name for name, value in expected(sample, tick, sel).items() if value}


def record(latency=3, periods=10, sel=lambda row: 0, reset_rows=6):
    """Rows as the generator should give them, with RST_N released before row reset_rows."""
    rows, sel_rows = [], []
    start = reset_rows + latency - 1
    selection = {}
    for index in range(start + periods * TICKS):
        sel_rows.append(sel(index))
        if index < start:
            rows.append(dict(RESET_STATE))
            continue
        offset = index - start
        sample = 1 + offset // TICKS
        frame = sample // 4
        if frame not in selection:
            selection[frame] = sel_rows[index - 1]
        rows.append(expected(sample, offset % TICKS, selection[frame]))
    return rows, sel_rows, reset_rows


def waveform(rows, sel_rows, release_row, step=0.25e-9):
    """Piecewise-linear waveforms with outputs switching 0.5 ns after each CLK edge."""
    first_edge = 1e-9
    end = first_edge + len(rows) * PERIOD
    time = np.arange(0, end, step)
    phase = (time - first_edge) / PERIOD
    clk = np.where((phase >= 0) & (phase % 1 < 0.5), VDD, 0.0)
    index = np.clip(np.floor((time - first_edge - 0.5e-9) / PERIOD).astype(int), 0, len(rows) - 1)
    signals = {"clk": clk}
    for name in OUTPUTS:
        signals[name] = VDD * np.array([rows[row][name] for row in index], dtype=float)
    edge_index = np.clip(np.floor((time - first_edge + 1e-9) / PERIOD).astype(int), 0, len(rows) - 1)
    signals["sel"] = VDD * np.array([sel_rows[row] for row in edge_index], dtype=float)
    release_time = first_edge + (release_row - 0.5) * PERIOD
    signals["rst_n"] = np.where(time > release_time, VDD, 0.0)
    return time, signals


def test_tick_zero_of_sample_zero():
    assert high(0, 0) == {"az_i", "trk_i_pi", "bp_a", "trk_a_p", "hld_b", "mux_b", "cm1"}


def test_hold_ticks_of_sample_one():
    assert high(1, 7) == {"hld_i", "bp_a", "trk_a_n", "hld_b", "mux_i", "cm2", "iq"}
    assert high(1, 15) == {"sh_i", "bp_a", "trk_a_n", "hld_b", "mux_b"}


def test_gap_ticks():
    assert high(2, 5) == {"trk_i_ni", "sh_i", "trk_a_n", "hld_b", "cm1"}
    assert high(2, 6) == {"sh_i", "sh_q"}


def test_frame_only_in_sample_zero_of_four():
    assert "frame" in high(4, 9) and "frame" in high(0, 14)
    assert all("frame" not in high(sample, 9) for sample in (1, 2, 3, 5))
    assert "frame" not in high(0, 15) and "frame" not in high(0, 6)


def test_selection_swaps_signs_of_the_odd_samples():
    assert "trk_i_pq" in high(1, 0, 0) and "trk_i_nq" in high(1, 0, 1)
    assert "trk_i_nq" in high(3, 0, 0) and "trk_i_pq" in high(3, 0, 1)
    assert "trk_b_n" in high(0, 7, 0) and "trk_b_p" in high(0, 7, 1)
    assert "trk_b_p" in high(2, 7, 0) and "trk_b_n" in high(2, 7, 1)
    assert high(0, 3, 0) == high(0, 3, 1) and high(1, 10, 0) == high(1, 10, 1)


@pytest.mark.parametrize("name, count", [
    ("az_i", 5), ("cm1", 6), ("hld_i", 8), ("cm2", 8), ("iq", 8), ("sh_i", 3), ("sh_q", 1), ("mux_i", 6),
])
def test_high_ticks_per_period(name, count):
    for sample in range(4):
        assert sum(expected(sample, tick, 0)[name] for tick in range(TICKS)) == count


@pytest.mark.parametrize("name, count", [
    ("bp_a", 28), ("bp_b", 28), ("mux_a", 12), ("mux_b", 12), ("hld_a", 30), ("hld_b", 30),
    ("trk_a_p", 15), ("trk_a_n", 15), ("frame", 8), ("trk_i_pi", 6),
])
def test_high_ticks_per_frame(name, count):
    total = sum(expected(sample, tick, 0)[name] for sample in range(4) for tick in range(TICKS))
    assert total == count


def test_banks_alternate_and_never_overlap():
    for sample in range(8):
        for tick in range(TICKS):
            levels = expected(sample, tick, sample // 4 % 2)
            assert not (levels["bp_a"] and levels["bp_b"])
            assert not (levels["hld_a"] and levels["hld_b"])
            assert not (levels["trk_a_p"] or levels["trk_a_n"]) or not levels["hld_a"]
            assert not (levels["trk_b_p"] or levels["trk_b_n"]) or not levels["hld_b"]
            assert sum(levels[name] for name in ("trk_i_pi", "trk_i_ni", "trk_i_pq", "trk_i_nq")) <= 1


def test_expected_refuses_bad_arguments():
    with pytest.raises(ValueError):
        expected(0, 16, 0)
    with pytest.raises(ValueError):
        expected(0, 0, 2)


@pytest.mark.parametrize("latency", [3, 5])
def test_clean_record_passes_and_gives_latency(latency):
    rows, sel_rows, release = record(latency=latency)
    assert check(rows, sel_rows, release) == (latency, 10, [])


def test_edge_one_tick_late_is_caught():
    rows, sel_rows, release = record()
    start = release + 2
    late = start + 5 * TICKS + 5
    rows[late]["az_i"] = 1
    result = check(rows, sel_rows, release)
    assert result[2] == [(late, "sample 6 tick 5", "az_i")]


def test_swapped_banks_are_caught():
    rows, sel_rows, release = record()
    for row in rows[release + 2:]:
        row["bp_a"], row["bp_b"] = row["bp_b"], row["bp_a"]
    mismatches = check(rows, sel_rows, release)[2]
    assert len(mismatches) == 10 * 14 and all(names == "bp_a, bp_b" for _, _, names in mismatches)


def test_wrong_reset_level_is_caught():
    rows, sel_rows, release = record()
    rows[1]["hld_a"] = 0
    assert check(rows, sel_rows, release)[2] == [(1, "reset", "hld_a")]


def test_selection_waits_for_the_next_frame():
    change = 6 + 2 + 2 * TICKS + 3
    rows, sel_rows, release = record(sel=lambda row: int(row >= change))
    assert check(rows, sel_rows, release)[2] == []

    # a generator that applies SEL at once is wrong in the rest of that frame
    early = [dict(row) for row in rows]
    start = release + 2
    for index in range(change, start + 3 * TICKS):
        offset = index - start
        early[index] = expected(1 + offset // TICKS, offset % TICKS, 1)
    assert check(early, sel_rows, release)[2]


def test_selection_too_close_to_a_frame_is_refused():
    start = 6 + 2
    rows, sel_rows, release = record(sel=lambda row: int(row >= start + 3 * TICKS - 1))
    with pytest.raises(SequenceError, match="SEL changes"):
        check(rows, sel_rows, release)


def test_stuck_outputs_and_short_records_are_refused():
    rows, sel_rows, release = record()
    with pytest.raises(SequenceError, match="never leave"):
        check([dict(RESET_STATE) for _ in rows], sel_rows, release)
    with pytest.raises(SequenceError, match="two periods"):
        check(rows[:release + 20], sel_rows[:release + 20], release)
    with pytest.raises(SequenceError, match="lacks"):
        check([{name: 0 for name in OUTPUTS[1:]}] * len(rows), sel_rows, release)
    with pytest.raises(SequenceError):
        check(rows, sel_rows[:-1], release)
    with pytest.raises(SequenceError):
        check(rows, sel_rows, len(rows))


def test_waveform_round_trip():
    rows, sel_rows, release = record(sel=lambda row: int(row > 50))
    time, signals = waveform(rows, sel_rows, release)
    sampled, sampled_sel, sampled_release, period = rows_from_waveform(time, signals, VDD)
    assert sampled_release == release
    assert period == pytest.approx(PERIOD, rel=1e-3)
    assert sampled == rows[:len(sampled)] and len(sampled) >= len(rows) - 1
    assert sampled_sel == sel_rows[:len(sampled)]
    assert check(sampled, sampled_sel, sampled_release)[:2] == (3, 10)


def test_waveform_faults_are_refused():
    rows, sel_rows, release = record()
    time, signals = waveform(rows, sel_rows, release)

    half = dict(signals, hld_b=signals["hld_b"] * 0.5)
    with pytest.raises(SequenceError, match="hld_b"):
        rows_from_waveform(time, half, VDD)

    with pytest.raises(SequenceError, match="no waveform for frame"):
        rows_from_waveform(time, {k: v for k, v in signals.items() if k != "frame"}, VDD)

    twice = dict(signals, rst_n=np.where((time > 5e-9) & (time < 10e-9), VDD, signals["rst_n"]))
    with pytest.raises(SequenceError, match="rises 2 times"):
        rows_from_waveform(time, twice, VDD)

    with pytest.raises(SequenceError, match="CLK"):
        rows_from_waveform(time, dict(signals, clk=np.zeros_like(time)), VDD)


def write_record(path, columns, names):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in zip(*columns):
            handle.write(" ".join(f"{value:.6e}" for value in values) + "\n")


def test_command_on_a_clean_and_a_broken_file(tmp_path, capsys):
    rows, sel_rows, release = record()
    time, signals = waveform(rows, sel_rows, release)
    names = ["clk", "rst_n", "sel", *OUTPUTS]
    clean = tmp_path / "clean.txt"
    write_record(clean, [time] + [signals[name] for name in names], ["time"] + [f"v({name})" for name in names])
    assert phase_sequence.main([str(clean), "--vdd", "1.8"]) == 0
    assert "reset_latency_edges 3" in capsys.readouterr().out

    signals["iq"] = signals["frame"]
    broken = tmp_path / "broken.txt"
    write_record(broken, [time] + [signals[name] for name in names], ["time"] + names)
    assert phase_sequence.main([str(broken), "--vdd", "1.8"]) == 1
    assert "iq" in capsys.readouterr().out


def test_unreadable_files_fail(tmp_path):
    assert phase_sequence.main([str(tmp_path / "missing.txt"), "--vdd", "1.8"]) == 1

    bare = tmp_path / "bare.txt"
    bare.write_text("0 1 2\n1 1 2\n")
    with pytest.raises(SequenceError, match="vector names"):
        read_wrdata(bare)

    short = tmp_path / "short.txt"
    short.write_text("time clk\n0 1 2\n")
    with pytest.raises(SequenceError, match="rows of another length"):
        read_wrdata(short)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time clk\n0 x\n")
    with pytest.raises(SequenceError):
        read_wrdata(garbled)

    empty = tmp_path / "empty.txt"
    empty.write_text("time clk\n")
    with pytest.raises(SequenceError, match="no data"):
        read_wrdata(empty)
